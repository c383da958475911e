# bench_cost and ci_time, attempt 3: a higher loop gain at the slow corners, and why the aims are out of reach

Tried (commit 50f6c26): the trim table generated over the five corners at both wire loads, which raises the pump
code, and so the loop gain, wherever the earlier table left the bandwidth nearest 15 MHz (at 4 GHz: tt 8 -> 9,
ss 0.665 V 0 C 10 -> 11, ff 0.735 V 100 C 7 -> 8 at 0.15 fF). A higher loop gain shortens the loop's lock and the
step bench's runs, which are sized from the model's loop constant.

Runs on 50f6c26 (schematic; `signoff sim signoff/patap.toml BENCH --corner C --out build/verify/NAME`, two to six
at once beside two other simulations on the machine; user time of `/usr/bin/time -v`):
- step at tt_0p70v_25c: 1482 s (24.7 minutes; 30.8 minutes of wall in CI's run of e3b88b3), its transistor decks
  97 / 97 / 95 cycles after the step (twin / up / dn) at a loop constant of 0.0323; agree_pct 53.46 % (64.71 %);
- step at ss_0p665v_0c: 1546 s (25.8 minutes; 26.9 in that run): the bench's own band search ends on band 4, whose
  code the new table leaves at 9, so its runs and figure are the same (37.36 %);
- loop at ss_0p665v_0c: 510 s, vctl drift 4.83 mV at 44 ns (6.2 mV before): the run could end earlier there, but
  ff_0p735v_0c (band 11, code 9 in both tables) still needs 44 ns, so the run length stays.

Then CI's run of cae8cba (`bash .ci/run` on a clean clone with ../shared beside it and an empty HOME, 8 cores,
nothing else on the machine for its first 45 minutes): 52.0 minutes, its `signoff run` 51.3 minutes and 350.7
core-minutes, with the trim table and presets of that commit (taken over both wire loads and the line's follower at
8 fins, for the doubled-load margins). Per corner, wall minutes with every core busy (`python3 tools/run_costs.py`
on its run folder): loop 11.0 to 12.0, tuning 5.1 to 7.8, model 11.6 to 13.6, step 21.6 to 26.9, mismatch 12.2 to
15.4, logic 10.2 once; 357.6 in all. The higher loop gain shortened the step bench's runs at tt (24.7 minutes of one
core against 30.8 of wall before), but the line's wider fine tune moved the lock points and bands at the other
corners, and the step bench as a whole cost the same (124.0 against 119.1 minutes). Unmet.

Why the aims are out of reach with this design and these benches (an estimate from the runs above and CI's run of
e3b88b3, schematic): patap_top costs about 11.4 s of one core a simulated nanosecond at a 3 ps step (44 ns in 480
to 517 s, 16 912 time points, about 29 ms a point, nine tenths of it the BSIM-CMG devices' evaluation). A corner
needs at least the loop's 44 ns (8.4 minutes) and the step bench's factor deck and three transistor decks of 95 to
124 cycles after the step (80 to 95 ns, 15 to 18 minutes), which the row's own figure sets: each run must last its
sign's 90 % crossing plus 1.25 times the model's 90-10 time, ln 9 / K cycles at a loop constant K of 0.025 to 0.045
a cycle. Those two benches alone are 23 to 27 minutes of one core a corner, 115 to 135 core-minutes over the five
corners (181.5 minutes of wall with every core busy in CI's run of cae8cba); the model (block measurements of every
band, pump codes and supply decks), tuning, mismatch (20 seeds) and logic benches add 176 in that run and about 93
at the per-corner guide (model 8, tuning 5, mismatch 5 minutes a corner, logic 3). The loop constant can't rise
much: the trim holds the bandwidth between the rows' 15 and 45 MHz over every rate and band, and its worst figure
is already 38.8 MHz at ff 100 C with doubled loads (in the model on the block measurements of commit 986240d, 13.9 %
of margin); K = 2 pi f_3dB / f_in at 4 GHz leaves no factor of two. A time step over 3 ps moves the rows' figures
(attempt 2). The loop's 44 ns could now be cut to 42 ns (every corner at 0.15 fF passes the lock tests there, ff
100 C with 5.93 mV of drift against 7 mV; `benches/loop_post.py --until 42` on the runs of build/verify2), about 5 %
of the loop bench. So the whole run stays near 300 core-minutes and CI near 45 to 50 minutes on 8 cores: both stand
on signoff/pending with their best figures (336.1 core-minutes and 48.1 minutes, CI's run of e3b88b3).
