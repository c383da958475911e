# Pump: A1 brought dum along after every move of vctl, and the loop ran faster than its model

Seen (`signoff sim signoff/patap.toml servo --corner C`, the parked pump at the loop preset's 4 GHz lock point,
vctl stepped by +10 mV; cells/cp of commit 3f62a53, schematic): the pump's charge a cycle into the held vctl, whose
settled change for that move is 0.003 fC, rose to 0.146 fC five cycles after the step at tt_0p70v_25c and rang
with a period of some 20 cycles (0.83 fC in all over 60 cycles, against the loop's own restoring charge of 0.126
fC a cycle for that move); over the corners it came within 10 % of its change after 12 to 38 cycles, at most 0.75
to 1.49 times the loop's restoring charge. The detector bench, which holds vctl, cannot see it: at
ss_0p665v_100c the transistor loop's lock transient was some 1.6 times as fast as the model of the block
measurements.

Cause: A1 compares the parking node dum with vctl, and dum's capacitors (Cdm, Cd behind its pass gate) had their
far plates on vss. A move of vctl is then, to A1, dum falling behind vctl: A1 trims the source legs until the
legs' own parked imbalance has brought dum along, C_dum x dV of charge, and the legs carry that trim into vctl too
while they steer to it (the up and down windows, about a fifth of the cycle): some 80 fF of negative capacitance
on vctl at tt (0.83 fC for 10 mV), delivered with A1's dynamics (20 to 30 deg of phase margin), inside the loop's
bandwidth.

Fix: A2, a bootstrap follower (cells/cp's comment): the capacitors' far plate vb is a copy of vctl from a
complementary current-mirror follower, so dum moves with vctl and A1 sees nothing of the move. Sizes tried at
tt_0p70v_25c (the same bench, a work tree each): follower devices nfin=2 and no capacitor on vb: the move settled
in one cycle, but the phase error's share of dum's charge, on vb's few fF, swung vb by some tenths of a volt each
cycle and raised the detector gain by a fifth; nfin=4 with 100 fF on vb: vb lagged vctl by some cycles and A1
made up the lag (0.26 fC in all, settled after 10 cycles); nfin=8 with 100 fF and 50 fF: 0.25 and 0.24 fC, 9 and
4 cycles; nfin=8 with 30 fF (the cell): 0.23 fC of which 0.15 fC is the settled change over the 60 cycles, within
10 % after 3 cycles at tt and 0 to 2 at the other corners, at most 0.06 to 0.28 of the restoring charge. A1's
phase margin rose with it (the follower's output resistance in series with the capacitors adds lead): 35 to 56 deg
nominal, 23 to 47 deg least over the seeds, where it had 20 to 30 and 10 to 23.
