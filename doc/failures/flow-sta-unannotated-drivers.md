# Flow bench: a good SPEF leaves drivers "unannotated"

Seen: on the flow's example design gcd (asap7, routed, 6_final.odb with its own 6_final.spef),
`report_parasitic_annotation -report_unannotated` lists 13 unannotated drivers: the SN outputs of half and full
adders that synthesis left unused, and the outputs of the clock tree's dummy loads (clkload*). A check that every
driver is annotated fails the bench on a correct SPEF. Asking OpenSTA for the net of such a pin with
`get_nets -of_objects` does not give an empty list where the pin is on no net: it gives the object NULL, and the
next query on it warns "object 'NULL' not found". On patap_ctrl the list also names two input ports
(reg_wdata[14] and [15], which no logic reads), and `get_nets -of_objects` on a port stops the session with
"STA-0100 unsupported object type Port".

Cause: the extractor writes no *D_NET for a net with no load (or a pin on no net), so there is nothing to
annotate; only a driver that has a load needs its wire.

Fix: benches/flow_sta.tcl fails only on an unannotated driver whose net has a load (an input pin or an output
port), treating NULL as no net and taking a port's net from the database's terminal, and on any partially
annotated driver. A SPEF that misses a loaded net fails the session (the tests drop a cell output's net and an
input port's net from the hand-written netlist's parasitics).
