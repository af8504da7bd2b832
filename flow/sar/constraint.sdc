# ==============================================================================
# constraint.sdc -- timing constraints of the calibration SAR
# ==============================================================================

current_design sar

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 5000.0

create_clock -name sar_clk -period $period [get_ports sar_clk]
set_clock_uncertainty 0.1 [get_clocks sar_clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# cmp and sar_clk come from output inverters of the comparator, slightly
# stronger than inv_1, which stands for the driver of every input.
set inputs  [get_ports {sar_clk rst_n cal_en cmp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $inputs
set_load 0.01 $outputs

# ------------------------------------------------------------------------------
# Comparator decision
# ------------------------------------------------------------------------------
# The comparator raises sar_clk only after cmp is valid. Its bench gives that
# lead as 0.65 ns at ff_cold and 1.44 ns at ss_cold, and one SDC serves both
# corners, so the least lead is used at each. The SR latch then holds cmp until
# the next strobe, which comes less than 4 ns ahead of the next sar_clk edge at
# every corner.
set cmp_lead    0.6
set strobe_lead 10.0

set_input_delay -max [expr {$period - $cmp_lead}]    -clock sar_clk [get_ports cmp]
set_input_delay -min [expr {$period - $strobe_lead}] -clock sar_clk [get_ports cmp]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# cal_en comes from the power manager, and neither it nor rst_n bears a phase
# relation to sar_clk. Neither is timed against the clock or has a hold check.
# Each is held to async_bound from its port instead, so that every register
# that reads it sees a change within that window.
set async_bound  2.0
set asynchronous [get_ports {cal_en rst_n}]

set_input_delay 0 -clock sar_clk $asynchronous
set_max_delay $async_bound -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# The trim code, input shorts and zero permission must settle before clk falls
# and the output shorts open, half a period after sar_clk rises.
set_output_delay -max [expr {$period / 2}] -clock sar_clk $outputs
set_output_delay -min 0                    -clock sar_clk $outputs
