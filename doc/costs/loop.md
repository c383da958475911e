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

## A 4 ps step against 3 ps on the circuit of CI's run of 25c3749

The runs above were made on earlier circuits. These are on the circuit and deck of commit b5ae60c (the same as CI's
run of 25c3749: only docs and signoff/pending changed between them), at 0.15 fF, schematic, on this machine with
three other simulations on the machine beside them (load average 7 to 8; each run 90 to 97 % of a core):

| run | how it was run |
|---|---|
| 3 ps, ss 0 C | `signoff sim signoff/patap.toml loop --corner ss_0p665v_0c --out build/signoff/base-ss0c-2da24cd` on commit 2da24cd (its deck is b5ae60c's at 0.15 fF: the presets there are unchanged) |
| 3 ps, tt | `signoff sim signoff/patap.toml loop --corner tt_0p70v_25c --out build/signoff/base-tt-2da24cd`, the same commit |
| 4 ps | that deck as signoff composes it (run.sp, the corner's header and cells), with `tran 4p 48n 0 4p uic` and the power still taken over 34 to 44 ns, `ngspice -b` with signoff's start-up file (build/diag/s0_4ps, build/diag/tt_4ps); read at 44 to 47 ns with `benches/loop_post.py --dir RUN --until NS` (a run is causal, so the cut is the shorter run) |

| figure | ss 0 C, 3 ps, 44 ns | ss 0 C, 4 ps, cut at 44 ns | ss 0 C, 4 ps, cut at 45 ns | tt, 3 ps, 44 ns | tt, 4 ps, cut at 44 ns | tt, 4 ps, cut at 45 ns |
|---|---|---|---|---|---|---|
| start_error_ps (lock_start, at least 25) | 43.985 | 44.0836 | 44.0836 | 44.065 | 44.1564 | 44.1564 |
| static_error_ps (static_phase_error, at most 5) | 1.0849 | 1.1058 | 1.0222 | 0.5856 | 0.5717 | 0.5123 |
| error_pp_ps (lock test, under 1) | 0.8111 | 0.8676 | 0.7794 | 0.5626 | 0.6106 | 0.5485 |
| final_error_ps | -1.0526 | -1.0146 | -1.0991 | 0.3906 | 0.3891 | 0.3295 |
| vctl_drift_mv (lock test, at most 7) | 6.205 | 6.9259 | 6.2105 | 4.1418 | 4.5881 | 4.1872 |
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| settle_ns | 30.733 | 30.9831 | 31.4830 | 28.969 | 28.9691 | 29.4690 |
| gain_fit | 0.0338 | 0.0337 | 0.0335 | 0.0349 | 0.0351 | 0.0349 |
| power_mw (34 to 44 ns; judged at tt) | 1.9239 | 1.92598 | (35 to 45 ns not taken) | 2.42744 | 2.43093 | |
| time points | 16914 | 13043 | 13339 | 16912 | 13041 | 13337 |
| user time | 608.4 s (10.1 min, 95 % of a core) | 515 s (8.6 min)* | 527 s (8.8 min)* | 651.2 s (10.9 min, 98 %) | 560 s (9.3 min)* | 572 s (9.5 min)* |

\* the 48 ns run's user time (ss 0 C 561.3 s for 14227 points, 39.5 ms a point, 92 % of a core; tt 610.7 s for
14225, 42.9 ms) scaled to the cut's points; the 3 ps runs took 36.0 and 38.5 ms a point.

The 3 ps runs reproduce CI's run of 25c3749 (lock_start 43.98 and 44.07 ps, static error 1.085 and 0.5856 ps).
At 44 ns the 4 ps step moves the start error by +0.10 / +0.09 ps, the static error by +0.021 / -0.014 ps (under
its resolution of about 0.1 ps at ss 0 C, where it falls by 0.08 ps over the run's last nanosecond), error_pp by
+0.06 / +0.05 ps, settle_ns by one cycle / none and the power by 0.1 %; but the drift by +0.72 / +0.45 mV: the
4 ps run behaves as the 3 ps one about a nanosecond later (the 3 ps run cut at 43 ns: 6.8996 mV, locked; at 42 ns
7.6754 mV, not locked), and at the slowest corner it leaves 0.07 mV of the 7 mV bound (1 %) against 0.80 mV
(11 %). So a 4 ps step at 44 ns is not taken: the lock test's margin at ss 0 C would go. With 4 ps the run needs
45 ns to keep that margin (6.2105 mV against 6.205 mV), which takes 0.79 of the points and, at the larger cost of
a 4 ps point (39.5 against 36.0 ms at ss 0 C), about 0.87 of the time: 8.8 min at ss 0 C against 10.1. At 45 ns
every figure of the two corners stays within its resolution of the 3 ps run's or moves toward the settled value
that a longer run reads (static error -0.06 ps; settle_ns +3 cycles, since it is read against a later window); the
power's window would move with the end of the run (35 to 45 ns).

### The clock sources' breakpoints (tried, not taken)

A 3 ps run takes 16914 points where 44 ns / 3 ps is 14667: the pulse sources' edges are breakpoints (four each
250 ps), and after each one ngspice restarts with a small step and grows it back. The same trapezoid (0 to vdd in
15 ps, high to 125 ps, down by 140 ps) from B-sources of `time` sets no breakpoints. At ss 0 C (0.15 fF, the deck
of commit 2da24cd composed by signoff with the two `pulse` sources replaced, ngspice -b, build/diag/s0_bsrc) it
took 14688 points (0.87) and 575.6 s against 608.4 s (0.95: its points cost 39.2 against 36.0 ms), and moved
error_pp from 0.8111 to 0.9514 ps (1 ps bound, 5 % left), the start error by +0.12 ps (44.1014) and the static
error by +0.045 ps (1.1301); drift 6.1421 mV, locked, settle 30.7331 ns, gain 0.0340, power 1.92374 mW. The edges
now fall at a different phase of the time grid each cycle, which adds cycle-to-cycle noise to the measured error;
the breakpoints keep the grid on the source's edges. Not taken.

### 4 ps at 45 ns at the other corners (not taken)

The same 4 ps deck run to 45 ns (power over 35 to 45 ns), 0.15 fF, ngspice -b on the composed deck of commit
2da24cd (build/diag/CORNER_4ps45), against the 3 ps runs: CI's run of 25c3749 (the rows' figures only) and, at
ff 0 C, `signoff sim signoff/patap.toml loop --corner ff_0p735v_0c --out build/signoff/base-ff0c-81ffb12` on
commit fb3d33e (the deck of 81ffb12, the same as b5ae60c's at 0.15 fF):

| figure | ff 0 C, 3 ps, 44 ns | ff 0 C, 4 ps, cut at 44 ns | ff 0 C, 4 ps, 45 ns | ff 100 C, 3 ps (CI) | ff 100 C, 4 ps, cut at 44 ns | ff 100 C, 4 ps, 45 ns |
|---|---|---|---|---|---|---|
| start_error_ps | 47.189 | 47.1974 | 47.1974 | 45.82 | 45.8510 | 45.8510 |
| static_error_ps | 0.8743 | 1.4002 | 1.4912 | 1.47 | 1.7455 | 1.7353 |
| error_pp_ps | 0.8134 | 0.9430 | 0.8644 | | 0.1097 | 0.0908 |
| vctl_drift_mv | 6.5781 | 7.8524 | 7.1270 | | 0.6944 | 0.5764 |
| locked | 1 | 0 | 0 | 1 | 1 | 1 |
| settle_ns | 29.707 | 31.2062 | 31.7061 | | 24.2131 | 24.2131 |
| gain_fit | 0.0349 | 0.0341 | 0.0339 | | 0.0391 | 0.0391 |
| power_mw | 3.1683 | | 3.18492 | | | 3.10843 |
| time points | 16912 | | 13337 | | | 13337 |
| user time | 583.7 s | | 535.6 s | | | 515.4 s |

At ff 0 C the 4 ps run does not lock by 45 ns (drift 7.13 mV) and its static error reads 0.5 ps above the 3 ps
run's (1.4002 against 0.8743 ps at 44 ns); at ff 100 C the static error reads 0.27 ps above CI's. The ss 100 C run and a doubled-load tt run at 4 ps
were stopped unfinished once ff 0 C had failed. ff 0 C's band 11 locks near 0.48 V, where the pump's offset already
falls with vctl (doc/failures/wire2x-ff0c-band11-pump-offset.md, measured there at 0.3 fF); why the step moves that
corner more than the others was not measured. The 3 ps step stays.

## What a run costs now (the deck of commit 81ffb12)

Unchanged at 0.15 fF: the deck's runs there are those of before (the vctl presets there are still 0.1 V), 44 ns at
3 ps, KLU: 16912 to 16914 points, on this machine with three other simulations beside it 608.4 s (10.1 min) at
ss 0 C and 651.2 s (10.9 min) at tt (36.0 and 38.5 ms a point), 583.7 s (9.7 min) at ff 0 C, 556.6 s (9.3 min) at
ss 100 C; at 0.3 fF 639 to 658 s. The aim of about 7 minutes is not met: neither a 4 ps step (its lock margin,
above) nor breakpoint-free sources (its error_pp) keeps what the run measures, and the length is set by the
slowest corners' lock. The 3 ps run at ss 0 C cut at 43 ns: drift 6.8996 mV, locked; at 42 ns 7.6754 mV, not
locked. ff 0 C is now as slow to come to rest: its 3 ps run (base-ff0c-81ffb12) cut at 43 ns fails the drift test
(7.1192 mV) and at 42 ns too (7.6731 mV), and at 44 ns keeps 0.42 mV of the 7 mV bound (6 %; vctl 0.462 V and
still rising, the band 11 lock near the pump's falling offset). The 44 ns run has no margin to give back at
either corner. The same deck at ss 100 C (base-ss100c-81ffb12, commit fb3d33e, which sets its preset through the
control section's alterparam and reset) gave CI's figures to the digit (start 42.227 ps, static error 0.7672 ps;
error_pp 0.1834 ps, drift 1.2881 mV, locked, settle 24.988 ns, gain 0.0414, power 1.9042 mW, 16914 points). What would bring it down is in the loop, not the
bench: a larger loop gain at ss 0 C (0.0338 a cycle) and a lock at ff 0 C away from the pump's falling offset
would shorten the run in proportion.

## The doubled-load corners with the derived preset

The vctl preset now comes from tools/loop_presets.py (start_preset; doc/failures/wire2x-loop-start-near-lock.md):
at 0.3 fF ss 0 C starts from 0 V and ss 100 C from vdd; every other corner and load keeps 0.1 V, so its runs are
those of before. Every wire load 0.3 fF, schematic; 'doubled run': doc/wire2x.md's (loop on commit 803c4cc, whose
deck and circuit equal b5ae60c's), of which only the rows' figures are kept there; the others `signoff sim
signoff/patap.toml loop --corner C --at cwire=0.3e-15 --out build/signoff/w2-C-2da24cd` on commit 2da24cd, whose
presets at ss 0 C and ss 100 C are those of commit 81ffb12 (81ffb12 moved only tt back to 0.1 V).

| figure | ss 100 C, doubled run (0.1 V) | ss 100 C, vdd | ss 0 C, doubled run (0.1 V) | ss 0 C, 0 V | tt, 0 V (2da24cd only) | tt, doubled run (0.1 V, kept) |
|---|---|---|---|---|---|---|
| start_error_ps (lock_start, at least 25) | 22.77 | 41.988 | 27.36 | 35.585 | 36.206 | 28.4 |
| static_error_ps | 0.3527 | 0.7859 | 0.5929 | 0.7019 | 0.1852 | 0.6069 |
| error_pp_ps | | 0.7901 | | 0.4372 | 1.1301 | |
| vctl_drift_mv | | 4.7095 | | 2.7966 | 6.9244 | |
| locked | 1 | 1 | 1 | 1 | 0 | 1 |
| settle_ns | | 31.239 | | 28.987 | 32.722 | |
| gain_fit | | 0.0338 | | 0.0302 | 0.0245 | |
| power_mw | | 1.9004 | | 1.8927 | 2.3899 | 2.389 |
| user time | | 650.3 s (10.8 min) | | 657.9 s (11.0 min) | 639.1 s (10.7 min) | |

From 0 V, tt with doubled loads starts 36.2 ps from lock and its loop (0.0245 a cycle, the slowest of these runs)
still moves by 1.13 ps over the window at 44 ns; from 0.1 V it locked. So the preset moves only where the model
starts under 26 ps from 0.1 V (ss 0 C 25.0 ps, ss 100 C 18.9 ps; tt 26.9 ps keeps 0.1 V). ff 0 C with doubled
loads does not lock on band 11 at any preset tried here for a reason of the design's
(doc/failures/wire2x-ff0c-band11-pump-offset.md): ngspice on the composed deck (build/diag/f0w_b11, 677.9 s)
reproduced the doubled run's miss (drift 23.5875 mV, error_pp 2.4399 ps, start 50.96 ps, static 3.5545 ps), and
band 10 / code 8 there (build/diag/f0w_b10, 720.5 s) locked (drift 0.3010 mV, error_pp 0.0460 ps, static
1.0008 ps, start 39.87 ps, gain 0.0383, power 3.1036 mW).

## The run cut at 42 ns (checked, not taken; commit 36308f5)

The check with no simulation: each corner's run folder of CI's run of 0051b27 (spec/loop/CORNER/, schematic)
copied to build/loopcut/CORNER/, its loop.txt cut after 42 ns and loop.params' tstop set to 4.2e-08, then
`benches/loop_post.py --dir build/loopcut/CORNER` (the same figures as `--until 42` on the kept folder, at every
corner). Then the deck itself at tt, both at once on one machine (load average 3 to 4 on 8 cores, one core each):
`signoff sim signoff/patap.toml loop --corner tt_0p70v_25c --out build/signoff/loop-tt-before` on a clean checkout
of commit 36308f5 (44 ns), and the same (out build/signoff/loop-tt-after) on that commit with benches/loop.sp's run
and power window moved to 42 ns and 32 to 42 ns.

| figure: 44 ns / cut at 42 ns | tt | ss 0 C | ss 100 C | ff 0 C | ff 100 C |
|---|---|---|---|---|---|
| start_error_ps (lock_start) | 43.1194 / 43.1194 | 44.3051 / 44.3051 | 42.4133 / 42.4133 | 47.0033 / 47.0033 | 43.8023 / 43.8023 |
| static_error_ps (static_phase_error) | 0.0067 / 0.0690 | 1.8744 / 1.7819 | 2.8452 / 2.8146 | 2.1021 / 2.1349 | 2.5653 / 2.5862 |
| error_pp_ps (lock test, under 1) | 0.2631 / 0.3487 | 0.3852 / 0.5233 | 0.1220 / 0.1784 | 0.1291 / 0.1951 | 0.0829 / 0.1240 |
| final_error_ps | 0.0075 / 0.0701 | -1.8732 / -1.7803 | -2.8448 / -2.8141 | 2.1025 / 2.1355 | 2.5655 / 2.5866 |
| vctl_drift_mv (lock test, at most 7) | 1.5277 / 2.0233 | 2.2071 / 2.9255 | 0.7454 / 1.0454 | 0.7928 / 1.1887 | 0.4442 / 0.6645 |
| order_ok, locked (lock_typical, lock_corners) | 1, 1 / 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 | 1, 1 / 1, 1 |
| settle_ns | 25.2187 / 24.9687 | 27.9793 / 27.4794 | 23.7344 / 23.4844 | 24.9602 / 24.9602 | 22.2141 / 22.2141 |
| gain_fit | 0.0410 / 0.0412 | 0.0358 / 0.0360 | 0.0437 / 0.0438 | 0.0409 / 0.0410 | 0.0446 / 0.0446 |
| power_mw (power, judged at tt; 34-44 / 32-42 ns) | 2.35184 / 2.35177 | 1.87812 / not run | 1.84055 / not run | 3.05809 / not run | 3.05852 / not run |

The deck's own run at tt gave every figure of the cut waveform above to its last digit (so the cut reads what a
42 ns run does) and the power 2.35177 mW against 2.35184; the 44 ns run reproduced CI's figures to the last digit.
Cost at tt: 16144 time points against 16912, 426.4 s of user time (7.1 min wall) against 448.6 s (7.5 min), 0.95.

Every corner still locks, the start error is the same and the static error moves by 0.02 to 0.09 ps, within its
resolution of about 0.1 ps (section "ss_0p665v_0c, the slowest corner"). But the two lock tests' figures move
well beyond theirs, toward their bounds: error_pp by +0.04 to +0.14 ps (+32 to +51 %) and the drift by +0.22 to
+0.72 mV (+32 to +50 %; ss 0 C 2.93 mV of 7), where a change of the time step from 2 to 3 ps moved them by 0.015 ps
and 0.09 mV; settle_ns moves by up to two cycles. The window is read 2 ns earlier in a loop that is still settling,
so these figures are of a less settled loop, not the same figures read more cheaply. Not taken: the cut saves
about 5 % of the bench's run (22 s of user time at tt, under 2 core-minutes over five corners) and moves printed
figures beyond their resolution; and with doubled wire loads (0.3 fF) the ss corners already fail the lock tests
at 44 ns (doc/wire2x.md), where a shorter window would take the other corners nearer to their bounds too.

## The loop run's time in CI's run of 8c35518

The same deck (44 ns at 3 ps, KLU) took 5.0 to 5.2 minutes of wall a corner in CI's run of 8c35518, every run on a
core of its own (`python3 tools/run_costs.py` on its run folder), under the aim of about 7 minutes of one core;
10.5 to 10.8 minutes in CI's run of 1ac46a4, 11.0 to 12.0 in cae8cba's. No change of the deck since accounts for
it: that run's machine ran every bench in about half the time of 0051b27's (README, "What a sign-off costs"), so the
aim is met there by the machine, not by a cut; on a machine like the earlier one a run would take about 10 minutes
again.
In CI's run of e5559a8 an hour later, the same machine and deck: 5.7 to 6.1 minutes a corner.
