# ==============================================================================
# plots.mk -- datasheet curves from fresh bench runs
# ==============================================================================

PLOTS_RUNS := build/plots
PLOTS_JOBS ?= 4
PLOTS_PNG  := doc/settling.png doc/loop_gain.png doc/calibration.png doc/residuals.png

.PHONY: plots

# Each run starts from an empty folder, so the curves are those of the sources
# on disk. The four runs are independent and may go in parallel (make -j).
$(PLOTS_RUNS)/%.done: all
	rm -rf $(PLOTS_RUNS)/$*
	$(SIGNOFF) sim $(CONFIG) $* --corner $(PLOTS_CORNERS_$*) $(PLOTS_OPTIONS_$*) -j $(PLOTS_JOBS) --out $(PLOTS_RUNS)/$*
	touch $@

PLOTS_CORNERS_model     := tt,ss_cold,ss_hot,ff_cold
PLOTS_CORNERS_ac        := tt
PLOTS_CORNERS_cal       := tt
PLOTS_CORNERS_model_cal := tt

# the nominal calibration only, not the mismatch samples of its residual row
PLOTS_OPTIONS_cal := --samples 0

plots: $(PLOTS_RUNS)/model.done $(PLOTS_RUNS)/ac.done $(PLOTS_RUNS)/cal.done $(PLOTS_RUNS)/model_cal.done
	$(PYTHON) design/plots.py --runs $(PLOTS_RUNS) --out doc
