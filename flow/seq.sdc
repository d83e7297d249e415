# Sequencer: one 1 MHz clock, track while clk is high and hold while it is low
current_design seq

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n and test come from the chip's logic, and test is synchronised
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n test}]
set_input_transition 1.0 [get_ports clk]
set_input_delay -clock clk -max 100.0 [get_ports {rst_n test}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n test}]

# selects go to cgen's latches and valid to the ADC's logic
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 100.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
