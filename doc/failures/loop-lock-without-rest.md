# Loop bench: locked = 1 for a loop resting far from its lock point, or still moving

Seen: benches/loop_post.py as of commit 1f4e4ee prints locked = 1 for the test case tests/cases loop_offset (a
reference-to-last-tap error held still at -2 ps, a static error of 51.6 ps) and for loop_drift (vctl rising 12 mV
over the 40-cycle window while the error moves 0.6 ps): measured by running that commit's post script on the two
cases. On the transistor runs, the slowest corner's settle_ns (30.5 ns at ss 0.665 V 0 C) said the loop had
settled 3.5 ns before its window, yet cut at 42 ns the same run (loop_post.py --until 42) still varies by 0.97 ps
and its vctl drifts by 7.6 mV over the window.

Cause: locked meant only that the error varied by under 1 ps over the window and that the samplers read the taps
in order. An error that has stopped moving far from the lock point (a railed control, a wrong lock) passed, and
nothing looked at the control itself. settle_ns compares each cycle with the window's own mean, so a window that
still decays makes it read early.

Fix: locked now also asks for a static error within the specification's 5 ps and a fitted vctl drift within
7 mV over the window (1 ps of line delay at the bench's lock points); the post script prints vctl_drift_mv and
says which test failed. The run length is chosen from the four tests on runs cut with --until, not from
settle_ns.
