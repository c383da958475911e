# Cost of the loop bench (bench loop)

What one run of the closed loop on transistors costs at a corner, what was changed to cut it, and the figures
before and after. Every figure here is from the schematic (the leaf cells' netlists with `{cwire}` on every net),
measured by runs on this machine (8 cores, Intel Xeon at 2.00 GHz, shared: load average 10 to 13 during every run
below, each ngspice process getting 75 to 86 % of a core). Run time is the user time of `/usr/bin/time -v`
around the command (one ngspice thread; for `signoff sim` it includes the post script, a second or two).

## The runs

| run | solver | step | tstop | how it was run |
|---|---|---|---|---|
| before | Sparse | 2 ps | 44 ns | `signoff sim signoff/patap.toml loop --corner C --out build/signoff/loop-C-before`, deck of commit 1f4e4ee, post script of commit eb6862e (the lock tests with a 5 mV drift bound; figures below re-read with commit f4b093e's post script, 7 mV) |
| A | KLU | 2 ps | 44 ns | the before run's run.sp with `.options method=trap klu`, ngspice -b in build/var/ss0c-A with signoff's start-up file |
| B | KLU | 3 ps | 44 ns | the same with `tran 3p 44n 0 3p uic` (build/var/ss0c-B) |
| C | KLU | 4 ps | 44 ns | the same with `tran 4p 44n 0 4p uic` (build/var/ss0c-C) |
| S0, S1 | KLU | 3 ps | 6 ns | run B cut to 6 ns, without and with the `save` line (build/var/short-S0, -S1) |
| after | KLU | 3 ps | 44 ns | `signoff sim signoff/patap.toml loop --corner C --out build/signoff/loop-C-after`, the working tree of commit 8f6bf03 (the deck of that commit) |

Figures of the post script (benches/loop_post.py) on each run folder; the runs cut earlier with
`benches/loop_post.py --dir RUN --until NS`.

## ss_0p665v_0c, the slowest corner

| figure | before (Sparse, 2 ps) | A (KLU, 2 ps) | B (KLU, 3 ps) | C (KLU, 4 ps) | after (KLU, 3 ps, save) |
|---|---|---|---|---|---|
| start_error_ps | 44.0837 | 44.0837 | 44.1505 | 44.2060 | 44.1505 |
| static_error_ps | 0.7800 | 0.7800 | 0.8606 | 0.8528 | 0.8606 |
| error_pp_ps | 0.7912 | 0.7908 | 0.8059 | 0.8679 | 0.8059 |
| final_error_ps | -0.9792 | -0.9793 | -1.0590 | -1.0626 | -1.0590 |
| vctl_drift_mv | 6.2099 | 6.2056 | 6.2931 | 7.3816 | 6.2931 |
| locked | 1 | 1 | 1 | 0 (drift) | 1 |
| settle_ns | 30.4807 | 30.4807 | 30.7306 | 30.9806 | 30.7306 |
| gain_fit | 0.0339 | 0.0339 | 0.0337 | 0.0337 | 0.0337 |
| power_mw | 1.8987 | 1.8987 | 1.9009 | 1.9030 | 1.9009 |
| time points | 23953 | 23983 | 16914 | 13043 | 16914 |
| user time | 953.5 s (15.9 min) | 739.8 s (12.3 min) | 535.8 s (8.9 min) | 446.5 s (7.4 min) | 617.4 s (10.3 min) |
| ms a time point | 39.8 | 30.8 | 31.7 | 34.2 | 36.5 |

- KLU (A against before): the same figures to four digits (the drift by 0.004 mV), 0.78 of the run time.
- 3 ps (B against A): the static error moved by +0.081 ps, settle_ns by one cycle (0.25 ns, its resolution),
  the drift by +0.09 mV, error_pp by 0.015 ps, the start error by 0.07 ps; 0.72 of the run time. The static
  error's own resolution at this corner is about 0.1 ps: the run is still settling, and the same figure moves by
  0.085 ps over the run's last nanosecond (0.6948 ps cut at 43 ns, 0.7800 ps at 44 ns, run A). The 3 ps run
  behaves as the 2 ps run about a cycle later.
- 4 ps (C against A): settle_ns by two cycles, the drift by +1.18 mV, and the lock lost at 44 ns (7.38 mV against
  the 7 mV bound); for only 0.83 of run B's time, since the simulator cut more of its steps. Not taken.
- `save` (S1 against S0): the same loop.txt byte for byte and the same power, 77.2 s against 77.9 s (no change in
  time beyond noise), 24 MB against 67 MB resident at 6 ns (a full run without it: 339 MB). Taken for the memory,
  with up to eight runs of the whole sign-off on one machine.

### Run length: the slowest corner's lock, cut earlier

`benches/loop_post.py --dir RUN --until NS` on runs A (2 ps) and B (3 ps):

| cut at | A: error_pp_ps | A: vctl_drift_mv | A: locked | B: error_pp_ps | B: vctl_drift_mv | B: locked |
|---|---|---|---|---|---|---|
| 42 ns | 0.9657 | 7.5911 | 0 | 0.9906 | 7.7428 | 0 |
| 43 ns | 0.8736 | 6.8612 | 1 | 0.8928 | 6.9744 | 1 |
| 44 ns | 0.7908 | 6.2056 | 1 | 0.8059 | 6.2931 | 1 |

On the before run (2 ps, Sparse) cut at 38, 40, 41 ns: error_pp 1.472, 1.184, 1.069 ps and drift 11.48, 9.32,
8.41 mV, none locked, though settle_ns read 27.5 to 29.2 ns. settle_ns compares each cycle with the window's own
mean, and the window still decays, so it reads early; the lock tests over the window set the length. The
slowest corner first holds lock at 43 ns, so 44 ns keeps 1 ns (4 cycles) of margin, and the run can't be
shortened without losing the lock at that corner: 44 ns stays. The last whole run's settle_ns (25 to 30.5 ns)
plus the window (10 ns) would have given 40.5 ns and a loop still moving.

## tt_0p70v_25c

| figure | before (Sparse, 2 ps) | after (KLU, 3 ps, save) |
|---|---|---|
| start_error_ps | 44.1165 | 44.1808 |
| static_error_ps | 0.6834 | 0.6309 |
| error_pp_ps | 0.5248 | 0.5574 |
| final_error_ps | 0.4968 | 0.4325 |
| vctl_drift_mv | 3.7853 | 4.0416 |
| locked | 1 | 1 |
| settle_ns | 28.9686 | 29.2186 |
| gain_fit | 0.0348 | 0.0349 |
| power_mw | 2.4216 | 2.4246 |
| time points | 23952 | 16912 |
| user time | 1007.3 s (16.8 min) | 624.4 s (10.4 min) |

## What a run costs now

At ss_0p665v_0c the deck of commit 8f6bf03 takes 16914 time points against 23953, at 0.78 of Sparse's cost a
point (runs A and before, at about the same load): 0.55 of the former run's time, 8.9 min of one core in run B
(82 % of a core) against 15.9 min (75 %). The after runs themselves, on a machine loaded more heavily (54 to 55 %
of a core each, other benches' ngspice runs beside them), took 10.3 min at ss_0p665v_0c and 10.4 min at
tt_0p70v_25c against 15.9 and 16.8 min: the same deck's user time grows with the load (36.5 ms a point there,
31.7 ms in run B), so the ratios are read between runs at like load.

That is over the aim of about 7 minutes a corner. What would bring it there and was not taken: a 4 ps step (7.4
min in run C) lost the lock at the slowest corner; a shorter run loses it too (42 ns fails the drift test at
ss_0p665v_0c on both steps). What is left is the loop itself: the slowest corner's loop gain (0.034 a cycle) and
its 44 ps start set about 120 cycles from the release to a window at rest, and the row lock_start asks for a
start well above 25 ps, so the run stays near 44 ns at any step.

The same deck at the other corners, `signoff sim signoff/patap.toml loop --corner C --out
build/signoff/loop-C-after` on commit 8f6bf03's deck (the working trees of commit 8f6bf03 for ss 100 C and
ff 0 C, of commit bc91e5a for ff 100 C, which changed a docstring and docs only), against CI's run of commit
1335711 (Sparse, 2 ps; README's table) where this file has no before run:

| figure | ss_0p665v_100c | ff_0p735v_0c | ff_0p735v_100c |
|---|---|---|---|
| start_error_ps (CI's run of 1335711) | 42.4251 (42.33) | 47.3119 (47.27) | 45.8929 (45.87) |
| static_error_ps (CI's run of 1335711) | 1.4168 (1.37) | 0.3967 (0.412) | 2.6396 (2.622) |
| error_pp_ps | 0.1882 | 0.5646 | 0.2142 |
| vctl_drift_mv | 1.3272 | 4.5716 | 1.3729 |
| locked | 1 | 1 | 1 |
| settle_ns | 25.2350 | 29.4580 | 25.4630 |
| gain_fit | 0.0414 | 0.0351 | 0.0390 |
| power_mw (judged at tt only) | 1.8804 | 3.1889 | 3.1248 |
| cut at 42 ns: error_pp_ps, vctl_drift_mv, locked | 0.2642, 1.8178, 1 | 0.7302, 5.9548, 1 | 0.3046, 1.9581, 1 |
| cut at 40 ns: error_pp_ps, vctl_drift_mv, locked | 0.3760, 2.5070, 1 | 0.9484, 7.8501, 0 | 0.4308, 2.7855, 1 |
| time points | 16914 | 16912 | 16912 |
| user time (share of a core) | 588.9 s, 9.8 min (70 %) | 614.8 s, 10.2 min (71 %) | 647.4 s, 10.8 min (99 %) |

Every corner locks by the four tests, and ss_0p665v_0c is the last to come to rest (it alone fails them cut at
42 ns; ff_0p735v_0c fails them at 40 ns). The five corners took 51.5 min of one core in all with this deck
(617.4 + 624.4 + 588.9 + 614.8 + 647.4 s), against 15 to 17 min a corner in CI's run of 1335711.
