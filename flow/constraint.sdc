current_design zoom_ctrl
source /opt/signoff/sdc.tcl

# CLOCK
# 1 MHz at the pin; q_s takes the falling edge, so half-period paths are timed too.
create_clock -name clk -period 1000 -waveform {0 500} [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [get_ports {rst_n sar_q quant_q}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n sar_q quant_q}]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Level shifters on both sides; 200 ns a side leaves the half-period paths 300 ns.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 200 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
