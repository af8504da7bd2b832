# ==============================================================================
# config.mk -- stock OpenROAD flow settings of the calibration SAR
# ==============================================================================

SAR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SAR_ROOT     := $(abspath $(SAR_FLOW_DIR)/../..)
SAR_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = sar
export DESIGN_NICKNAME    = sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SAR_ROOT)/rtl/sar.sv
export SDC_FILE           = $(SAR_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the period from the SDC as picoseconds, and the SDC is in
# nanoseconds, so the 5 us period is given to ABC here.
export ABC_CLOCK_PERIOD_IN_PS = 5000000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The cells are slowest cold at low supply (ss_cold) and fastest cold at high
# supply (ff_cold). 1.95 V is the kit's highest view, 30 mV below ff_cold.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.5

# Only the outputs are buffered. A port buffer on cmp costs about 0.26 ns at
# the slow corner, which the path to the trim registers cannot spare.
export BUFFER_PORTS_ARGS = -outputs

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(SAR_FLOW_DIR)/corner_slack.tcl
