# Flow bench: two units of time in one OpenROAD session

Seen: in an OpenROAD session on the ASAP7 libraries, `get_property` and `worst_slack` give times in ps (the
libraries' unit: `report_units` says time 1ps), while the SWIG methods on the same objects (`$clock period`,
`$path_end data_arrival_time`, `sta::worst_slack_cmd`) give seconds. A figure taken from one and converted as if
it were the other is off by 1e12, and one printed in ps where ns belongs is off by 1000 and still looks like a
plausible slack. `sta::unit_scale time` is 9.99999996e-13, not 1e-12 exactly (a float).

Cause: OpenSTA keeps times in seconds and shows them in the command units, which it takes from the first library
read; the kit's libraries are in ps.

Fix: benches/flow_sta.tcl converts by the unit that the session reports (`sta::unit_scale time`) and prints each
time three ways (ns, the libraries' unit, seconds); benches/flow.py fails unless the three agree to 1e-5, so a
figure in the wrong unit cannot pass. The tests feed it a slack in ps printed as ns, and libraries in ns.
