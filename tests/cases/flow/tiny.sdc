# tests/cases/flow/tiny.sdc: constraints of tests/cases/flow/tiny.v, in the ASAP7 libraries' units (ps, fF), with
# no derate: the measured derate must be 0. The period, 1000 ps, is the known answer for period_ns (1.0).
create_clock -name clk_div -period 1000 [get_ports clk]
set_propagated_clock [get_clocks clk_div]
set_input_delay 100 -clock clk_div [get_ports d]
set_output_delay 100 -clock clk_div [get_ports q]
set_load 2 [get_ports q]
