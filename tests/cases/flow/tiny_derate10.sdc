# tests/cases/flow/tiny_derate10.sdc: tests/cases/flow/tiny.sdc with a 10 % derate, early and late: the measured
# derate must be 10 %.
create_clock -name clk_div -period 1000 [get_ports clk]
set_propagated_clock [get_clocks clk_div]
set_input_delay 100 -clock clk_div [get_ports d]
set_output_delay 100 -clock clk_div [get_ports q]
set_load 2 [get_ports q]
set_timing_derate -early 0.90
set_timing_derate -late 1.10
