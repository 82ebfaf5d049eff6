current_design arkos_sequencer

# 50 MHz, with the benches' 0.5 ns clock edge
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.5 [get_ports clk]

# ports
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
