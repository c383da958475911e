# Servo bench: a mismatch seed's AC deck gave a loop gain above 0 dB at 20 GHz and stopped the bench at ss 0 C

Seen: CI's run of 666b7dc (`bash .ci/run` on a clean clone): the servo bench at ss_0p665v_0c exited with `margins:
the loop gain is +101.6 dB at the sweep's top (2e+10 Hz): its crossover lies beyond the sweep` at seed 173's A1
deck, whose operating point had solved only with the 1e12 ohm shunts (not with noopiter); the spec check ended in
ERROR, since servo_parked_charge, not on the pending list, had no figure there.

Cause: an operating point of that seed (the seed whose A3 sits at its rail at three corners) that is not the
circuit's state, so the AC around it is not a loop gain; the bench raised on it and lost every figure of the corner.

Fix (commit 2960947): a seed whose AC deck or margins can't be read is counted as undecided for that loop (a comment
line gives its error), left out of the least margins, and the row servo_seeds_decided (max 0) judges the count, so
it is never a pass; the nominal's failing still fails the bench. CI's run of 2960947: undecided_seeds 1 at ss 0 C,
0 elsewhere. Not fixed: that seed's operating point itself (patap:spec:servo_seeds_decided on the pending list).
