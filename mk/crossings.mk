# ==============================================================================
# crossings.mk -- block and row benches at the crossing corners
# ==============================================================================

CROSSINGS_CONFIG  := mk/crossings.toml
CROSSINGS_LIMITS  := signoff/luzora.limits.toml
CROSSINGS_BUILD   := build/crossings
CROSSINGS_REPORT  := doc/crossings.rst
CROSSINGS_JOBS    ?= 2
CROSSINGS_CORNERS := ss_cold ff_hot_low ss_cap_low ff_cap_high

# long benches first, so that the two slots stay busy to the end
CROSSINGS_BENCHES := cal settle startup tb_trim_dac tb_sar_cosim tb_comparator \
                     tb_calsw tb_cmfb tb_ota_core tb_bias ac cmloop offset

CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES), \
                    $(foreach corner,$(CROSSINGS_CORNERS), \
                      $(CROSSINGS_BUILD)/$(corner)/$(bench).log))

.PHONY: crossings crossings-runs

# ------------------------------------------------------------------------------
# Whole pass, from an empty folder
# ------------------------------------------------------------------------------
# The fingerprint covers the circuit and bench sources as they are on disk, so
# the report can say whether they changed while the pass ran.
CROSSINGS_TREE = cat $$(git ls-files netlist bench rtl signoff) 2>/dev/null | sha1sum | cut -c1-12

crossings: all
	rm -rf $(CROSSINGS_BUILD)
	mkdir -p $(CROSSINGS_BUILD)
	{ echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"; \
	  git status --porcelain --untracked-files=no -- netlist bench rtl signoff mk design \
	    2>/dev/null | sed 's/^/changed /'; \
	  echo "tree_started $$($(CROSSINGS_TREE))"; \
	  echo "started $$(date +%s)"; } > $(CROSSINGS_BUILD)/source.txt
	$(MAKE) --no-print-directory -j $(CROSSINGS_JOBS) crossings-runs
	{ echo "finished $$(date +%s)"; \
	  echo "tree_finished $$($(CROSSINGS_TREE))"; } >> $(CROSSINGS_BUILD)/source.txt
	$(PYTHON) design/crossings_report.py $(CROSSINGS_BUILD) \
	    --config $(CROSSINGS_CONFIG) --limits $(CROSSINGS_LIMITS) \
	    --corners $(CROSSINGS_CORNERS) --benches $(CROSSINGS_BENCHES) \
	    --out $(CROSSINGS_REPORT)

crossings-runs: $(CROSSINGS_RUNS)

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------
# A failed run must not stop the others, so its exit status and wall time go to
# a status file beside the log and the report judges them. No mismatch is drawn
# (--samples 0), so every run is the nominal circuit at its corner.
$(CROSSINGS_BUILD)/%.log:
	@mkdir -p $(@D)
	@echo "crossings: $(notdir $*) at $(patsubst %/,%,$(dir $*))"
	@start=$$(date +%s.%N); \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(notdir $*) \
	    --corner $(patsubst %/,%,$(dir $*)) --samples 0 -j 1 \
	    --out $(CROSSINGS_BUILD)/$* > $@ 2>&1; \
	status=$$?; \
	echo "exit $$status seconds $$(awk "BEGIN { printf \"%.1f\", $$(date +%s.%N) - $$start }")" \
	    > $(CROSSINGS_BUILD)/$*.status
