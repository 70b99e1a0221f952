current_design flip_sequencer

# gated 10 MHz clock from the chip oscillator
set period 100.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# CLK_REQ leaves the block through 2 pF of pad and wire, the others drive nearby cells
set_load 0.01 [get_ports {ON_LX ON_INN HOLD_CLR}]
set_load 2.0 [get_ports CLK_REQ]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
