# wire2x: the loop bench's preset band does not follow the doubled wire load

Seen: bench loop at tt with every wire load doubled (`signoff sim signoff/patap.toml loop --corner tt_0p70v_25c
--at cwire=0.3e-15`, commit 62f192c, whose circuit is that of 5980c74, schematic) did not lock within its 44 ns: locked 0, error_pp_ps 3.20,
static_error_ps 1.975, final_error_ps -2.10, gain_fit 0.0266, with vctl still rising at the end (0.526 V at 44 ns).
The same run at 0.15 fF (the same command without --at, the same commit) locked: error_pp_ps 0.535,
static_error_ps 0.670, settle_ns 28.97, gain_fit 0.0348, vctl 0.416 V at 44 ns.

Cause: the bench's preset codes (tt: band 6, pump code 8) are where the model's band search ends at 4 GHz on
block measurements at 0.15 fF (tests/cases). Doubled loads slow the line: bench tuning at tt (`signoff sim
signoff/patap.toml tuning --corner tt_0p70v_25c`, with and without `--at cwire=0.3e-15`, on the line of commit
1f4e4ee, schematic) gives band 6's delay at vctl 0.42 V 252.2 -> 261.6 ps and its lock point at 250 ps 0.439 ->
0.519 V, against the top of the pump's compliance at 0.53 V; band 5's delay at 0.42 V is 233.8 ps and its lock
point 0.303 V. At 0.3 fF the band search (the largest band whose delay at vmid, 0.42 V, is under one period)
would end on band 5; held on band 6, the loop climbs to the top of the fine range, where the pump's currents no
longer match.

Fix: open. The preset should follow the run's load as it follows the corner (the band search's rule on the
corner's line at that load), or the doubled run's loop rows should be read as judged on the nominal load's
presets. The logic bench's slow and fast parameter sets (tests/cases, measured at 0.15 fF) do not follow the load
either; the mismatch bench only starts from a preset band and moves to the next band when the lock point lies
outside the fine range, and the step bench searches its band on transistors at the run's own load.
