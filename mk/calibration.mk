# ==============================================================================
# calibration.mk -- calibration cases around trim code boundaries
# ==============================================================================

CAL_CONFIG   ?= $(CONFIG)
CAL_RUNS     := build/cal_cases
CAL_CORNERS  := tt,ss_hot
CAL_JOBS     ?= 2
CAL_DOC      := doc/calibration_cases.rst

# Injected offsets as signed counts of DAC unit copies, half a step each. A
# boundary between codes c - 1 and c sits at 2c - 63 copies: 15/16 at -31,
# 31/32 (mid-scale carry) at 1 and 47/48 at 33. Each is stepped over +/-2 steps.
# 13 copies is the worked case of 4.2 mV, and +/-48 copies are 4 sigma.
CAL_BOUNDARY_15 := -35,-33,-32,-31,-30,-29,-27
CAL_BOUNDARY_31 := -3,-1,0,1,2,3,5
CAL_BOUNDARY_47 := 29,31,32,33,34,35,37
CAL_INJECT      := -48,$(CAL_BOUNDARY_15),$(CAL_BOUNDARY_31),13,$(CAL_BOUNDARY_47),48

CAL_COMMAND = $(SIGNOFF) sim $(CAL_CONFIG) cal_edge --corner $(CAL_CORNERS) \
	--at inject=$(CAL_INJECT) -j $(CAL_JOBS) --out $(CAL_RUNS)

.PHONY: cal-cases

# The report is written even when runs fail, because a missing or failed run is
# listed as a miss. The script then exits non-zero for any miss.
cal-cases: sar-cosim
	-$(CAL_COMMAND)
	$(PYTHON) design/cal_cases.py --runs $(CAL_RUNS) --corners $(CAL_CORNERS) \
	    --inject=$(CAL_INJECT) --command "$(CAL_COMMAND)" --out $(CAL_DOC)
