# A max delay from an input with no arrival leaves the synchronisers' inputs untimed

Seen: the first SDC of patap_ctrl's flow gave smp[3:0] and rst_n only `set_max_delay -ignore_clock_latency -from
[get_ports {smp[*] rst_n}]` and `set_false_path -hold` on them (no input delay, since they have no clock). On the
routed block, in a session with one corner's libraries, `check_setup -verbose` listed the four inputs of
u_smp_sync.sync_meta as unconstrained endpoints and the five ports as inputs missing set_input_delay, and the
worst slack left them out; only `report_checks -from [get_ports smp[0]]` timed them (as a path delay, from 0 ps).

Cause: OpenSTA starts a path only where a pin has an arrival; a path-delay exception from an input does not give
one. So neither the flow's timing repair nor a whole-design slack sees these paths.

Fix: a virtual clock, async_in, launches them (`set_input_delay -clock async_in 0.0`); the max delay replaces the
setup check and the hold check stays false, so its period and edges take part in no check. check_setup is then
clean, and the paths show in the path-delay group (slow corner: about 29 ps to the synchroniser, 38 ps to the
reset synchronisers, against 1666.7 ps).
