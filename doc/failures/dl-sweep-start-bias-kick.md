# Line sweep: the first vctl value read long, rbias's outputs kicked at the start

Seen (meas/linesweep.py's deck, schematic, one band held 20 periods at the low end of the compliance and 10 at
the high end, the bench's reading taken at every half period of each hold): tt_0p70v_25c band 1 at 208.3 ps,
vctl 0.09 V, read 204.8 ps at the former first reading (7 periods after the start) and 199.2 ps after 18 periods;
ss_0p665v_100c band 0 at 250 ps, vctl 0.11 V, 227.4 against 222.8 ps. The bench tuning's figures of commit
1f4e4ee (four values a band, the first one read 7 periods after the start) carried that error at the slow end of
every band whose period is short: band 1 at ss_0p665v_100c read 257.6 ps there against 248.9 ps in the bench's
own reference run (`--long-settle`, a switch since removed, 18 periods), so that band_overlap read 32.9 % at that corner where the
settled pair 1-2 gives 24.8 % (still above its 10 %).

Cause: the run starts from uic (doc/failures/bench-kit-buffer-operating-point.md), and the charging of the
stages' internal nodes kicks rbias's vbp from its .ic of vdd - 0.5 V to 0.88 V (tt) through the gate capacitance
of the twenty 64-fin headers; rbias's replicas pull it back over some 3 ns (0.21 V after 6 periods, 0.13 V
settled), and vbn with it. Setting .ic on the supplies, on the switched-off band nodes or on vbn / vbp at their
settled levels did not help: the kick comes from the nodes that start at 0 V and charge in the first picoseconds.

Fix (bench): rbias's outputs in each line copy are clamped through a switch to rbias's own operating point (an .op
of rbias alone, within 1 mV of the line's running average) for the first 2 periods, then released
(meas.linesweep's clamp). The same band then reads within 0.1 ps of its settled delay after 5 periods (tt band
1) and 0.3 ps after 4 (ss band 0). What is left settles partly in time (the fine-tune followers' node vs, through
their weak sinks) and partly in cycles (the switched-off band nodes: ss band 15 at 625 ps still read 4 ps long
after 2.5 periods), so the bench tuning reads the low end after 1 ns and at least 3 periods, and checks every
reading against the same reading one period earlier.
