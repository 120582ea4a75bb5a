# Torrix logic constraints

current_design torrix_logic

# 10 MHz comparator clock on din[0]
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports {din[0]}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Inputs and outputs
# The comparators decide right after the rising edge, so their outputs may change at once
# (minimum delay 0) and must settle within a fifth of the period.
set data_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports {din[0]}]]
set_input_delay -clock clk -max [expr {$clk_period * 0.2}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max [expr {$clk_period * 0.2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
