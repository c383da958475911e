# mm: the line's curve was read on its first edge, before the followers had settled, and the bench read low near the lower rail

Seen: closed loops of seeds 163, 127 and 67 at tt from the loop bench's preset (`make mismatch-loop
CORNER=tt_0p70v_25c SEEDS="163 127 67" BAND=6 CODE=8 VCTL0=0.1`, schematic) settled at +56.90, +54.44 and -33.88 ps,
where the mismatch bench (the tt run of commit 3f2e654; the circuits and the bench's static part as on 28468b0) had
+53.33, +52.14 and -35.00 ps: 3.57, 2.30 and 1.12 ps apart, the bench low by 4 to 7 % at the two seeds near the lower
rail (doc/mismatch-static-error.md).

What the runs show (build/mmb/own_line.py, a diagnostic script, not committed: meas/mismatch.curve_deck on the seed's own transistors
from its spacing run's saved state in the bench's folder, the followers solved at the vctl held, as the bench's
curve points are; schematic, tt):

| seed | vctl held | e on the first edge (2.3 periods, as the bench's curve read) | second edge | third edge | settled (40 or 12 periods) | closed loop at that vctl |
|---|---|---|---|---|---|---|
| 163 | 0.0338 V | +55.21 ps | +56.86 ps | +56.92 ps | +56.97 ps | +56.90 ps |
| 127 | 0.0980 V | +52.95 ps | +54.33 ps | +54.39 ps | +54.46 ps | +54.44 ps |
| 67 | 0.6809 V | -33.33 ps | -33.66 ps | -33.66 ps | -33.65 ps | -33.88 ps |

The seed's own line held at the loop's vctl agrees with the loop within 0.07, 0.02 and 0.23 ps once it has run for
more than a period: the difference that doc/mismatch-static-error.md put down to "the closed loop against a held
vctl" (ripple, the pump out of compliance) was the held run read too early. The operating point solves each stage
follower's output vs at DC (near vctl 0 the follower is off and vs comes out at 0.2 mV); the line's switching pumps
vs up through the stages' varactors within the first period (to 10.5 mV at xin and 5.2 mV at stage 4 for seed 163 at
0.0338 V), and only then does the line run at its steady delay. The curve's points (CURVE_PERIODS = 2.3) measured the
first fb edge, 1.5 to 1.8 ps short of the settled figure near the lower rail; near vdd the follower is on and the
first edge lay 0.3 ps off.

The other half of the difference was the line's part of the split: the seed's own line held at the bench's balance
(first edges, as the curve) gave +55.36, +53.82 and -33.28 ps where the split, from the nominal's curve, had +53.33,
+52.14 and -35.00 ps: each seed's line moves 3 to 5 % more or less than the nominal's over its 33 to 50 ps of curve.

Fix (benches/mismatch.py, its docstring and constants): the curve's points and the seeds' own points run 3.3 periods
and read fb's second edge (within 0.13 ps of the settled figure in the runs above); a seed whose balance lies more
than OWN_SPAN (5 ps of curve) from its lock point has its own line held there, its e and d there set the seed's own
scale of the curve, and the balance is searched again with it. With both (and fb moved into each point of the
detector-and-pump deck: doc/failures/mm-pump-deck-detector-branch.md), the tt bench gives +56.85, +54.43 and -33.62 ps
for the three seeds, 0.05, 0.01 and 0.26 ps from the loops (doc/mismatch-static-error.md, last section).
