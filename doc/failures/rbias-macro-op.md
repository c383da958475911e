# rbias: the open-loop macro has no DC operating point from a cold start

Seen (the first cut of benches/rbias.py, schematic, tt_0p70v_25c, band 6, vctl 0.38 V): its DC and AC deck was the
open-loop macro of meas/mismatch.py (spice/patap_top.spice flattened, pump and filter left out, the clock at its
sources' first levels) with `dc vdd` and `ac`; ngspice ran for some 6 minutes of one core and ended with every node
NaN. An `op` of the same netlist alone did the same (5 min 47 s, every node and branch NaN).

Cause: the macro's benches never solve it from nothing: every transient starts from 0 V with uic or from a saved
state (meas/mismatch.py's deck_body). The whole macro, with the kit's clock buffers, the samplers, the divider and
the latching pairs of every stage, does not converge under gmin and source stepping from no guess.

Fix: the bias's DC and AC deck holds rbias and the loads that it drives: the twelve dl_stages of patap_top
connected as there (the line, its input stage, its dummy and the reference path's two stages), their inputs static,
vctl and the band held (benches/rbias.py, LOAD_LINES). At DC the stages' gates draw no current, so rbias's
operating point is the macro's; in the .ac the gates' capacitance is that of static stages. The deck runs in about
3 s. The line's supply sensitivity stays on the open-loop macro, from a transient's state, as meas/supply.py runs it.
