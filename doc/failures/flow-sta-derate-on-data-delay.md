# Flow bench: the derate read off a path's arrival is not the SDC's factor

Seen: timing the flow's example design gcd with `set_timing_derate -early 0.90` and `-late 1.10`, a path's data
arrival with the derate against the same path with it unset does not give the factor wherever the path starts at
an input: its external delay (62 ps there) is in the arrival and no derate scales it. The worst early path, from
the input reset at the slow corner, arrives at 96.39 ps with the derate and 100.21 ps without: x0.962, not 0.90.

Cause: a derate scales cell and wire delays only. OpenSTA's path points (`get_property $path_end points`) start at
the startpoint's output (the register's Q, or the input port with its external delay already in its arrival).

Fix: benches/flow_sta.tcl measures the data delay, the endpoint's arrival less the first point's, of the worst
late and the worst early path, then unsets the derate and times the same path again (through each of its pins on
its own edge; the pins found again must be the same), and takes the ratio. On gcd the ratios are 1.0999999 and
0.8999998 (10.000 %), and 1.0000000 with no derate (0.000 %); on the hand-written test netlist 1.1000 and 0.9000.
