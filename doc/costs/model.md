# What the model bench costs, and what was cut

The model bench (benches/model.py through `signoff sim signoff/patap.toml model --corner C`) measures patap's
blocks on transistors at the corner (schematic) and then runs the loop model. All its time is ngspice; the model
itself takes about 1 s. The logic bench (benches/logic.py) makes the same block measurements at the typical
corner, less the supply sensitivity, before its cocotb run.

## Runs

| run | command | tree | machine |
|---|---|---|---|
| before, tt | `signoff sim signoff/patap.toml model --corner tt_0p70v_25c --out build/signoff/model-tt_0p70v_25c-before` under `/usr/bin/time -v` | commit 1f4e4ee | 8 cores, load average 12 to 15 (other benches' runs) |
| after, tt | the same, `--out build/signoff/model-tt_0p70v_25c-after` | commit 9d14634 | 8 cores, load average 11 to 15 |
| after, ss 0 C | the same at `--corner ss_0p665v_0c` | commit 9d14634 | the same, beside the run above |
| logic, after | `signoff sim signoff/patap.toml logic --out build/signoff/logic-after` under `/usr/bin/time -v` | commit 6bc974f with patap.toml's comment edited (the tree of 47881be but its doc) | the same |

The run at ss_0p665v_0c before the change was stopped in its compliance deck to free a core for the
measurements below; its figures before the change are those of CI's run of commit 1335711 (README), whose cells
and benches 1f4e4ee keeps.

## Figures (model, on block measurements of the schematic)

| figure | tt before | tt after | ss 0 C, CI's run of 1335711 | ss 0 C after |
|---|---|---|---|---|
| bw_min_mhz | 18.371 | 18.371 | 19.45 | 19.454 |
| bw_max_mhz | 32.758 | 32.758 | 30.25 | 30.247 |
| dj_ripple_ps | 1.7147 | 1.7147 | 2.387 | 2.3874 |
| lock_time_us | 0.3700 | 0.3700 (locked = 1) | 0.37 | 0.3700 (locked = 1) |
| lock_points | 57 | 57 | | 41 |
| dj_line_ps_per_v | -294.865 | -294.868 | | |
| compliance | 0.09..0.53 V (codes 8, 9: 0.09..0.51) | the same at every code | 0.07/0.09..0.49 (code 8: 0.47) | the same at every code |

Every other printed figure of the tt runs is the same to its last printed digit.

## Cost (one core, the processes' user time from `/usr/bin/time -v`; the machine was loaded, which inflates it)

| | tt before | tt after | ss 0 C after |
|---|---|---|---|
| user time | 1092.5 s (18.2 min) | 887.2 s (14.8 min) | 985.2 s (16.4 min) |
| wall time | 23:09 | 23:54 | 25:36 |
| compliance: transients (simulated) | 360 (50.4 ns) | 320 (44.8 ns) | |
| pump currents at the middle | 32 (4.5 ns) | 32 (4.5 ns) | |
| detector | 3 (12.2 ns) | 3 (12.2 ns) | |
| delay table | 16 decks (78.0 ns) | 16 decks (78.0 ns) | |
| supply sensitivity | 3 decks (8.75 ns) | 3 decks (7.19 ns) | |

The stage times that the bench prints moved with the load more than with the change (wall: compliance 538 s
before, 602 s after); the counts of transients and the simulated time are the load-free measure. A pump run (an
operating point and a 140 ps transient) costs about 1.1 s of one core, a line deck about 5 s of one core for each
ns that it simulates: at tt the compliance is about 350 s of one core and the delay table about 390 s, the rest
about 150 s. The aim of 8 minutes a corner is not met.

## What was cut, and what was tried and kept out

- Compliance: its first pass stops at 0.57 V; the points 0.61 and 0.65 V run only for a code whose range
  reaches 0.57 V (none at tt or ss 0 C). Two runs fewer a code and state. Same edges at every code.
- Supply sensitivity: the first run from 0 V takes 9 periods, not 14 (9 against 14 at tt: -313.417 against
  -313.414 ps/V).
- Tried and not taken (doc/failures, the pump's and the supply's notes): up and dn in one transient (dn off by 2
  to 8 %), nodesets for the pump's operating points (the direct attempt failed at most points), the supply stepped
  within one deck (1.9 % low), shorter stepped supply runs (5 and 6 periods: 3.5 and 1.2 % low), a coarser first
  pass of the compliance (60, 80, 100 mV grids gave other edges on the recorded 20 mV tables of tt and ss 0 C).
- Not changed: the delay table (meas/linesweep.py). Of its 78 ns at tt, bands 1 and 10, which lock no rate within
  the compliance, ran at every point (3.9 and 6.9 ns) because their predicted ranges lay within its 15 % margin;
  the bands that run at every point also spend their interior points where no rate locks.

## The logic bench

measure(..., supply=False): the plant uses no supply slope, so the logic bench runs the model bench's decks but
the three supply decks. Its run after the change (the logic run of the table above): failures 0, cases 24,
out_of_range_flagged 1, lock_time_us 0.3775, unknown_outputs 0 (the figures of CI's run of 1335711); user time
840.7 s (14.0 minutes), wall 17:32, of which the block measurements took 1012 s of wall time and the cocotb bench
and the reset test well under a minute. The aim of 3 minutes is not met: the bench's cost is the block
measurements' (no run of the logic bench before the change was made here; CI's run of 1335711 took 19 minutes).

# Second pass: the delay table's settling, the supply runs' length, the compliance's time step

## Runs (schematic; `signoff sim signoff/patap.toml BENCH --corner C --out build/signoff/NAME` under `/usr/bin/time -v`)

| run | bench, corners | tree | what it measures |
|---|---|---|---|
| before | model, tt and ss 0 C | commit 9d14634 (the after runs above); the model of commit f61d150 on their parameter files (`python3 benches/model.py --params FILE`) gives every printed figure the same | the settings of the first pass |
| A | model tt, ss 0 C (`model-C-after`); logic (`logic-after`) | commit bc4d266 | the delay table from a start clamped 2 periods at rbias's operating point, its first value read max(4 periods, 1 ns) after the start (drift check 1 ps), the later values 1 period after their ramp as before; guess margin 5 %; stepped supply runs 14 periods |
| B | model tt, ss 0 C (`model-C-after2`) | commit a972168 | A, the later values read 2 periods after their ramp, the compliance's pump runs at a 4 ps step (rejected: below) |
| final | model tt, ss 0 C (`model-C-final`); logic (`logic-final`) | commit a39b01c | B with the compliance back at 2 ps (the bench's settings now) |
| reference | line_delay_table called by hand on run A's header and cells (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and the start-up file of the run folder set), bands' own periods and vctl points of run A, clamp 2 periods, first value 12 periods after the start, each later one 6 after its ramp | working tree of bc4d266 | tt bands 2 and 5, ss 0 C bands 1 and 5: every reading within 0.02 ps of the one a period earlier |

## The delay table against the reference (ps; vctl 0.07 / 0.19 / 0.31 / 0.43 / 0.55 V at tt, 0.05 / 0.165 / 0.28 / 0.395 / 0.51 V at ss 0 C)

| corner, band | before | A (later values 1 period) | B and final (2 periods) | reference |
|---|---|---|---|---|
| tt, 2 | 228.5 210.1 192.7 176.3 163.6 | 222.6 208.6 192.2 176.1 163.6 | 222.6 208.5 191.8 175.4 162.8 | 222.68 208.38 191.60 175.19 162.44 |
| tt, 5 | 274.6 255.5 237.9 221.4 208.0 | 269.3 255.1 237.0 220.7 208.2 | 269.1 254.4 237.0 220.4 207.4 | 269.33 254.46 236.92 220.48 207.28 |
| ss, 1 | 238.6 220.8 205.7 190.2 178.0 | 232.7 219.3 205.2 190.0 178.0 | 232.7 219.5 204.5 188.9 176.6 | 232.84 219.45 204.15 188.45 175.88 |
| ss, 5 | 339.1 321.5 307.0 289.7 276.4 | 336.8 321.0 306.8 289.6 276.4 | 336.8 322.0 305.9 289.4 276.2 | 336.91 322.19 305.75 289.28 276.00 |

The first value, read 7 periods after an unclamped start, read 1.3 to 5.9 ps long at tt (bands 1..9) and 1.4 to
6.0 ps at ss 0 C (bands 0..6) against the clamped start; clamped, it lies within 0.2 ps of the reference, and its
reading moved by at most 0.21 ps (tt) and 0.26 ps (ss) over its last period (line_first_drift_max_ps). The later
values read one period after their ramp lay -1.2 to +2.1 ps from the reference; two periods after it, -0.2 to
+0.72 ps (the largest at ss band 1's last value). Resolution of the table now: about 0.3 ps at the first value
and 0.7 ps at the later ones, a vctl step's delay difference (14 to 18 ps) to about 5 %, against up to 30 % at the
table's first step before (ss band 1: 154.8 against 116.5 ps/V). The doc/failures note on the delay table's start
and later values has the cause. The bands run at their ends only moved by -0.5 .. -0.0 ps (ss) and -2.6 .. -0.0
ps (tt) and lock no rate either way; the line's capacitance on vctl moved by at most 0.3 fF.

Guess margin: at tt band 10 (8.5 % outside the input periods) now runs at its ends only; band 1, predicted from
band 0 alone (its prediction 11 % short), keeps the 15 % margin and every point; no band ran twice at tt or ss.

## Figures (model, on block measurements of the schematic)

| figure | tt before | tt A | tt B | tt final | ss 0 C before | ss 0 C A | ss 0 C B | ss 0 C final |
|---|---|---|---|---|---|---|---|---|
| bw_min_mhz | 18.371 | 18.089 | 18.178 | 18.178 | 19.454 | 18.641 | 18.323 | 18.323 |
| bw_max_mhz | 32.758 | 32.260 | 31.412 | 31.412 | 30.247 | 30.272 | 29.163 | 29.163 |
| dj_ripple_ps | 1.7147 | 1.7529 | 1.7447 | 1.7447 | 2.3874 | 2.4455 | 2.4504 | 2.4504 |
| locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lock_time_us | 0.3700 | 0.3700 | 0.3700 | 0.3700 | 0.3700 | 0.3700 | 0.3700 | 0.3700 |
| lock_points | 57 | 54 | 54 | 54 | 41 | 39 | 40 | 40 |
| k_min | 0.02570 | 0.02393 | 0.02544 | 0.02544 | 0.02567 | 0.02551 | 0.02582 | 0.02582 |
| k_max | 0.05188 | 0.05176 | 0.05246 | 0.05246 | 0.05453 | 0.05439 | 0.05206 | 0.05206 |
| bw_min_band | 7 | 7 | 7 | 7 | 2 | 1 | 1 | 1 |
| bw_min_rate_ghz | 3.70 | 3.70 | 3.70 | 3.70 | 4.70 | 4.40 | 4.40 | 4.40 |
| bw_max_band | 3 | 4 | 4 | 4 | 5 | 5 | 2 | 2 |
| bw_max_rate_ghz | 4.40 | 4.40 | 4.40 | 4.40 | 3.40 | 3.40 | 4.40 | 4.40 |
| dj_ripple_band | 8 | 7 | 7 | 7 | 5 | 5 | 4 | 4 |
| dj_ripple_rate_ghz | 3.40 | 3.70 | 3.70 | 3.70 | 3.20 | 3.20 | 3.30 | 3.30 |
| dj_line_ps_per_v | -294.868 | -275.172 | -274.913 | -274.913 | -419.550 | -426.297 | -413.646 | -413.646 |
| dj_outside_ps_per_v | -30.569 | -30.484 | -30.481 | -30.481 | -55.710 | -56.208 | -56.166 | -56.166 |
| settle_time_us | 0.2253 | 0.2253 | 0.2253 | 0.2253 | 0.2275 | 0.2278 | 0.2266 | 0.2266 |
| kpd_over_icp | 1.321 | 1.321 | 1.321 | 1.321 | 1.257 | 1.257 | 1.257 | 1.257 |
| supply | band 8 at 0.337 V: -313.4 / -55.7 / -344.0 | band 7 at 0.191 V: -318.4 / -53.0 / -348.9 | band 7 at 0.192 V: -318.1 / -53.0 / -348.6 | band 7 at 0.192 V: -318.1 / -53.0 / -348.6 | band 5 at 0.238 V: -419.5 / -80.7 / -475.3 | band 5 at 0.236 V: -426.3 / -81.1 / -482.5 | band 5 at 0.235 V: -426.6 / -81.2 / -482.7 | band 5 at 0.235 V: -426.6 / -81.2 / -482.7 |

The final runs gave every printed figure of runs B (their tables, detectors and supply runs the same decks; the
compliance's edges of codes 10 at tt and 9 at ss 0 C back to those of run A). supply: the lock point of the supply sensitivity and its line / one buffer / last tap slopes (ps/V). Every other
printed figure is in the runs' command logs (build/signoff/NAME/spec/model/C/command.log).

What moved, and why:

- bw_min_mhz and bw_max_mhz: the fine tune's slope K_DL at the lock points, from the table. At ss 0 C the least
  bandwidth's lock point moved from band 2 at 4.7 GHz (vctl 0.482 V) to band 1 at 4.4 GHz (0.099 V), in the table's
  first step, whose slope the unclamped start had made up to a third steep; at tt bw_max's point moved from band 3
  to band 4 at 4.4 GHz, at ss 0 C from band 5 at 3.4 GHz to band 2 at 4.4 GHz. The figures before carried that settling error (several ps at the first value, up to 2 ps
  at the later ones), so they do not agree with the after figures within the after figures' resolution; they agree
  within the before figures' own error, and each moved the way that error says (a first value read long makes the
  first step steep: K_DL and the bandwidth read high at low vctl). The after figures resolve a delay to about
  0.3 ps (first value) and 0.7 ps (later values), K_DL over a step to about 5 %, the bandwidth with it (the
  model's bandwidth is nearly in proportion to K_DL).
- lock_points: lock points at the ends of bands whose delays moved across a rate's period (57 -> 54 at tt, 41 -> 40
  at ss 0 C); uncovered_rates stays 0, the cold start locks at every rate with the same lock time.
- dj_ripple_ps: the supply runs now settled (14 periods after the step, within about 0.2 % of settled: the supply
  note in doc/failures) and the table's delays. At ss 0 C, at the same supply point (band 5, 3.2 GHz), the line's
  slope read 1.7 % steeper than at 7 periods; at tt the point moved (band 7 at 0.19 V, the lowest vctl among the
  3.2 GHz lock points, which the rule states and which the last bits of the lock search had overturned before:
  the doc/failures note on the supply point's tie). dj_ripple_ps rose by 1.7 % (tt) and 2.6 % (ss 0 C; its worst point now band 4 at 3.3 GHz), on the pessimistic side, as
  the first pass's estimate said (1.748 ps at tt, 2.433 at ss 0 C).

## Tried and rejected in this pass

- The compliance's pump runs at a 4 ps step (run B): every current within 0.21 % of the 2 ps run (codes 5, 9, 14 at
  five points, tt), 0.85 against 1.14 s of one core a run, about 90 s less a corner; but code 10 at tt and code 9
  at ss 0 C each lost an edge point (0.53 -> 0.51 V, 0.49 -> 0.47 V): a 0.2 % change at a point near the 5 %
  tolerance moves an edge by a 20 mV step, and the trim judges each code by its own edges. Back at 2 ps (final).
  The pump's operating points and transients already share one ngspice process a pass (the first pass's deck
  holds 280 transients, the fine pass's the rest, with alter between them), so no start-up or parsing is paid per
  point; the fine pass is already one bisection step (40 -> 20 mV) on each edge, and coarser first passes gave
  other edges (the first pass above).
- The later values one period after their ramp (run A): cheaper (60.3 against 72.3 ns of line decks at tt) but up
  to 2.1 ps off the reference.

## The logic bench

The logic's plant (model.plant) reads every block measurement but the supply sensitivity: the delay table
(Plant.line_delay), the detector's offset and its charge per second of error (model.loop.pump_charge through
detector_ratio), the pump currents and each code's compliance (Params.icp_up_dn, Params.vctl_range), the line's
capacitance on vctl (model.loop.vctl_capacitance), the PFD's up/dn overlap (Plant.pfd_range_s) and the preset
(Plant.preset_tau_s, vmid): nothing else can be left out there, and measure(..., supply=False) stays as it was.
Its block measurements take the model bench's new settings.

## Cost (one core: the processes' user time from `/usr/bin/time -v`; counts of the ngspice runs)

| | tt before | tt A | tt B | tt final | ss 0 C before | ss 0 C A | ss 0 C B | ss 0 C final |
|---|---|---|---|---|---|---|---|---|
| user time | 887.2 s | 882.1 s | 853.8 s | 913.0 s | 985.2 s | 955.9 s | 916.9 s | 903.81 s |
| wall time | 23:54 | 14:54 | 14:24 | 15:26 | 25:36 | 16:07 | 15:27 | 15:16.85 |
| load average (8 cores) | 11 to 15 | 5 to 12 | 9 to 12 | 12 to 14 | 11 to 15 | 5 to 12 | 9 to 12 | 12 to 14 |
| compliance: pump runs | 320 | 320 | 320 (4 ps step) | 320 | 320 | 320 | 320 (4 ps step) | 320 |
| delay table: line decks simulated | 78.0 ns | 60.3 ns | 72.3 ns | 72.3 ns | 89.7 ns (one run a band) | 71.5 ns | 84.1 ns | 84.1 ns |
| supply: 3 decks | 7.19 ns | 11.56 ns | 11.56 ns | 11.56 ns | 7.19 ns | 11.56 ns | 11.56 ns | 11.56 ns |

line_ns is printed by the bench now (meas.linesweep's simulated_s: every deck run, retries included); at ss 0 C
before it is the schedule's sum with one run a band (the same sum gives 77.96 ns at tt, the recorded 78.0), and
at ss 0 C runs A and B ran one deck twice (2.0 ns above one run a band). The user times moved with the machine's
load as much as with the settings: the counts are the load-free measure. Against the first pass's settings:

- delay table: the first value 4 to 5 periods after the start instead of 7 (-2 to -3 periods a band), band 10 at
  tt at its ends (-7.5 periods), the later values 2 periods after their ramp instead of 1 (+1 period each: +4 a
  band run at every point, +1 a band at its ends): 78.0 -> 72.3 ns at tt (-7 %), 89.7 -> 84.1 ns at ss 0 C (-6 %),
  about 30 s of one core a corner;
- supply: the stepped runs 14 periods instead of 7: +4.4 ns of the open-loop macro, about 40 s of one core;
- compliance: unchanged (320 runs, about 350 s of one core at tt).

So the bench costs about what it did, 14 to 16 minutes of one core a corner, for figures that are settled where
they were not: the aim of 8 minutes a corner is not met. What is left is the compliance (about 40 % of the time)
and the delay table (about 40 %): the compliance's 320 runs each solve their own operating point (0.6 s) as the
trim needs, and the table's 72 ns are the line's start (4 to 5 periods a band) and its settling after each step.
What was not tried here: fewer vctl points for the bands that lock rates over part of their range only (at tt
band 2 locks 4.6 to 4.8 GHz at its slow end; its last two points serve the band search's side of the period, which
the filled ends would give), a shorter pump transient (its averaging window 70 to 130 ps after the edges, not
measured against a shorter one).

Runs of the logic bench (`signoff sim signoff/patap.toml logic --out build/signoff/NAME`, the block measurements at
tt): A (commit bc4d266) and final (commit a39b01c): A: line_first_drift_max_ps=0.2115, line_later_drift_max_ps=9.3715, line_ns=60.27, failures=0, cases=24, out_of_range_flagged=1, lock_time_us=0.3775, unknown_outputs=0; user time 762.75 s, wall 12:55.04. Final: line_first_drift_max_ps=0.2115, line_ns=72.31, failures=0, cases=24, out_of_range_flagged=1, lock_time_us=0.3775, unknown_outputs=0; user time 735.36 s, wall 12:29.24. Before (the first pass's logic run above): failures 0, cases 24, out_of_range_flagged 1, lock_time_us 0.3775, unknown_outputs 0, 840.7 s.
