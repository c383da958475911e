# wire2x: at ss 0 C with doubled wire loads the loop has not settled by 44 ns (lock point near 0.47 V)

Seen: `signoff sim signoff/patap.toml loop --corner ss_0p665v_0c --at cwire=0.3e-15 --out
build/verify2/loop-ss_0p665v_0c-2x` on the tree of commit 986240d with the loop bench's new presets (band 3, code
9, preset 0.1 V; schematic): locked 0, start 54.25 ps, static error 0.69 ps, error_pp 1.66 ps, vctl drift 15.09
mV over the 40-cycle window (the lock test's bound 7 mV), gain_fit 0.0326. The same corner locked with doubled
loads before the line's follower was widened (band 2, code 11, lock point 0.29 V in the model, started from 0 V).

vctl over the run: 0.137 V at 4 ns, 0.382 at 16, 0.422 at 22, 0.444 at 28, 0.457 at 34, 0.467 at 40, 0.472 V at
43 ns, still rising 1.4 mV a ns; its rise over each 3 ns falls by a ratio of 0.70 at 16 to 19 ns but only 0.89 at
40 to 43 ns, so the restoring force weakens as vctl nears the model's lock point (0.463 V).

Cause (from these runs and doc/failures/cp-follower-offset-against-vctl.md; the detector's offset against vctl
was not measured at ss 0 C): the line's wider fine tune (commit 5cd2d77) moved this corner's band search to band
3, whose lock point lies at 0.46 V with 0.3 fF, where the dum follower's offset dum - vctl starts to rise and the
detector's offset to fall with vctl (at tt -2.00 ps at 0.46 V and -3.95 ps at 0.50 V, a slope of about 50 ps/V
against the line's gain of about 140 ps/V): the loop's restoring force near lock is the line's gain less that
slope. The same cause left ff 0 C with doubled loads without a lock on band 11 before; the line's change moved that
lock point down to 0.47 V, where it locks now.

Fix: not made in this step. The follower's offset against vctl is the pump's (attempts 1 to 4 of
doc/attempts/lock_corners_wire2x-*.md: the 7-fin follower loads flatten it and lock the ff 0 C case, but their
compliance deck found no operating point at ff 0 C). Row lock_corners at ss 0 C stands as failing with doubled
loads in doc/wire2x.md.
