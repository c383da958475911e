# tests/cases/flow/tiny_ideal.sdc: tests/cases/flow/tiny.sdc with the clock left ideal: a routed block timed so
# would miss its clock tree, and benches/flow_sta.tcl must refuse it.
create_clock -name clk_div -period 1000 [get_ports clk]
set_input_delay 100 -clock clk_div [get_ports d]
set_output_delay 100 -clock clk_div [get_ports q]
