# Ripple: the model's formula leaves out the input stage on vctl and the detector's offset against vctl

Seen (`make ripple`, schematic, the cells of commit 5aeb164, doc/ripple.md): the closed loop of the loop bench with
20 mVpp at 5 MHz on the macro's supply gives, at the last tap against the clock input, 1.28 / 1.08 / 1.93 / 1.46 /
4.39 ps pk-pk at tt / ss 100 C / ss 0 C / ff 0 C / ff 100 C, where the row's formula (model.loop.ripple_jitter_pp,
2A |S_line E + S_out| on the model bench's parameter sets) gives 1.16 / 1.45 / 2.01 / 0.74 / 0.79 ps at the same
bands and codes: within 10 % at tt and ss 0 C (the row's worst corner), 34 % high at ss 100 C, and a half and a
fifth of the transistors at the fast corners, where ff 100 C's 4.39 ps is over the specification's 3 ps.

Cause: two terms the formula leaves out, read from the runs' phasors against the supply:
1. S_out, the input stage and one buffer, is measured with vctl held; in the loop the input stage is a line stage
   on the loop's vctl, so the loop's correction of the line moves it too: the reference path's ripple in the loop is
   +0.008 .. +0.042 ps/mV where the model takes -0.013 .. -0.055 ps/mV.
2. The detector's offset depends on vctl, and vctl follows the ripple by 30 to 52 mV pk-pk: the loop's
   equilibrium D - T = offset(vctl) moves with it. At ff 100 C the loop leaves +0.119 ps/mV in phase with the
   supply against the formula's -0.007, and vctl moves 52 mV against the model's 29 mV.
At tt and ss 0 C the two nearly cancel; at the fast corners the second dominates.

Fix, in part: model.loop.ripple_tap_per_volt holds both terms (tap/v = S_out + S_line [E + H (sigma - kdl_in)/G],
G = K_DL + sigma), benches/ripple_blocks.py measures sigma and the reference path's vctl gain on the blocks, and
benches/ripple_post.py --blocks sets the corrected model beside each run (doc/ripple.md): rho 0.102 to 0.112 and
sigma -35.4 (ff 100 C) to +21.8 ps/V (tt) measured; the corrected model gives 1.124 / 1.230 / 1.767 / 0.655 /
1.988 ps, within 14 % of the transistors at tt, ss 100 C and ss 0 C, and still under them at the fast corners (ff
100 C: the offset's curvature over the excursion; ff 0 C: an in-phase term neither gives). Not done: the model bench
measuring both at each corner's lock points so that the row stands on the corrected formula (signoff/pending:
supply_ripple_transistors).
