# buffers that the RTL places on the clock and comparator inputs
set_dont_touch [get_cells {clock_buffer det_p_buffer det_n_buffer}]
