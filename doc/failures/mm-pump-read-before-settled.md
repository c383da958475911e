# Mismatch bench: each pump point read before the servoed pump had settled

Seen: seed 101's pump decks at tt_0p70v_25c (the servoed pump of commit 82223e7, schematic) run on for 60 cycles
from the bench's start: the pump's charge a cycle rings with a period of about 22 cycles under a 4-cycle pattern, and
the bench's fixed read (the mean of cycles 2 and 3 of a 4-cycle run, with a check of cycles 1-2 against 2-3) gave
8.57 ps of phase error at the lock point where the settled charge gives 10.22 ps, and +0.10 ps at vctl 0.500 V where
it settles at -1.22 ps. A check on consecutive cycle pairs passes such a ring early.

Cause: a fixed count of cycles after a DC operating point, shorter than the pump's own servos take to settle (about
0.8 of the settled charge at seed 101's lock point when read), and a settle check that a slow ring passes.

Fix (commit 9d2b44c, runs cut in 24d9645): each point is read once it has settled by the bench's own figure: means
over 4-cycle blocks, settled when the last three blocks agree within PUMP_SETTLE of phase error or 10 % of the
charge, in runs of 20, then 34, then 56 cycles; a point still moving at the last is not taken (the seed undecided),
and the bench prints each point's settle figure (pump_settle_cycles, the largest over the seeds' points: 33 cycles
at seed 131 at tt on 24d9645). The bench's user time at tt rose from 8.4 to 18.8 minutes of one core on one machine.
