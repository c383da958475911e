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
| reference | line_delay_table called directly, outside the bench, on run A's header and cells (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and the start-up file of the run folder set), bands' own periods and vctl points of run A, clamp 2 periods, first value 12 periods after the start, each later one 6 after its ramp | working tree of bc4d266 | tt bands 2 and 5, ss 0 C bands 1 and 5: every reading within 0.02 ps of the one a period earlier |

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

# Third pass: the pump's compliance by a search for each code's edges

## What each consumer uses, and how finely (model, on the block measurements of the runs below)

- The band search (model.sequencer, patap_ctrl in the logic bench): each trial band's delay at vmid against the
  period, the taps (t2, t4, t6) read there; no pump current (cp_en = 0 while it searches). Trial bands at the cold
  starts: tt 8, 12, 10, 9 (3.2 GHz) and 8, 4, 6, 7 or 5 (3.6 to 4.8 GHz); ss 0 C 8, 4, 6, 5 and 8, 4, 2, 3 or 1.
  Every band of the table can be a trial band at some rate or corner; a band that locks no rate serves only this
  question (which side of the period it lies on), which its two end points answer (the filled bands).
- The pump trim: rtl/icp_trim.memh holds codes 5 to 14 (hex 5 .. e), ten codes, over its 64 lines; the model reads
  the code of (rate code, band) there (model.trim.index); the search reaches no code but through the table. At a
  corner the lock points use only some of them: tt codes 6 to 11 (bands 2 to 8), ss 0 C codes 9 to 14 (bands 1 to
  5); in the cut runs at the other corners ss 100 C codes 8 to 14 (bands 0 to 5), ff 0 C 5 to 11 (bands 5 to 15),
  ff 100 C 5 to 10 (bands 4 to 13). Every code of the table
  is used at some corner, and which codes a corner uses is known only once its delay table is measured, whose
  vctl span is set by the compliance of the codes (their union, 20 mV beyond) and whose mid point (the currents',
  the detector's) by their overlap. The logic bench's cases use codes beyond the rated lock points as well (the
  end codes' bands 0 and 15, the out-of-range rates). So the bench keeps the compliance at all ten codes and makes
  each code cheap instead.
- The bandwidth over rates and bands: at every (rate, band) that locks within its code's compliance, 3.2 to
  4.8 GHz in 0.1 GHz steps: the lock vctl (D - T = offset), K_DL there (the slope of the PCHIP through the band's
  five points: a lock point between points j and j + 1 reads points j - 1 .. j + 2), the pump current of the code,
  the detector's charge per second of error, C1 and the line's capacitance on vctl. Lock points at tt lie at
  0.090 .. 0.513 V (table 0.07 .. 0.55 V, compliance overlap 0.09 .. 0.51 V); at ss 0 C at 0.096 .. 0.486 V (table
  0.05 .. 0.51 V). The table's span is already the compliance's union and 20 mV on each side.
- The ripple jitter: the supply sensitivity at one lock point (the longest delay), scaled to every lock point by
  its delay; one stepped pair of runs.
- The cold start: the band search as above, then the plant from vmid to the lock point with the band's delay
  table, the code's currents and compliance, the detector, the preset.

## What was cut

The compliance (benches/model.py's compliance, compliance_needs, mid_bracket; meas.pump.widest_run): the middle
code of the table (10) runs the first pass's 40 mV grid up to 0.57 V as before, then the 20 mV points next to its
edges; every other code starts from that code's edges: the 20 mV points on both sides of each edge and the
first-pass points at the middle of the range (the interpolated reference reads them), and then asks, a deck at a
time, for the point one step inside a failing point or one step outside a passing end (halfway where it has
walked two steps and the gap is longer than three), until each edge is known to 20 mV and the middle's points are
there. The edges are compliance_range's on each code's points, as before. Inside a range only the middle is run for
the other codes: the search takes every point between the middle and each edge to meet the tolerance, as the edge
points and the middle do (a point inside that failed would have cut the range there on the whole grid and is not
seen); the first code's whole first pass is measured at every corner. Checks:
- the whole 20 mV grid, 0.05 .. 0.65 V, at all ten codes, one deck of meas.pump.pump_currents called directly, outside the bench, on the
  header and cells of the cut runs' folders (SIGNOFF_HEADER and SIGNOFF_NETLIST set; 620 pump runs a corner),
  compliance_range with the interpolated reference on each code: at tt and at ss 0 C the search's edges at every
  code. On that grid the points inside each range, two steps or more from its edges, lie within 4.2 % of the
  reference at tt and 3.9 % at ss 0 C (tolerance 5 %; at ss 0 C code 8 a point inside, 2.97 %, lies farther
  from it than either edge, 2.17 and 2.72 %: the search needs the inside within the tolerance, not below the
  edges);
- the recorded tables of the runs before the change (every first-pass and fine point of the ten codes at tt and
  ss 0 C, read from their logs; the few points that the search asks for and they lack taken by interpolation for
  this check only): the search gives every code's edges; the 20 mV grid's tables of tests/cases
  (pump_currents_20mv.json): the grid's edges;
- the runs below: the same edges as the runs before at every code (tt, ss 0 C), and as tests/cases' parameter files
  at the other three corners.
Pump runs: tt 148 (4 decks), ss 0 C 162 (5 decks), ss 100 C 164, ff 0 C 150, ff 100 C 176, against 320.

## Runs (schematic; `signoff sim signoff/patap.toml model --corner C --out build/signoff/NAME` under `/usr/bin/time -v`)

| run | NAME | tree |
|---|---|---|
| before | before-C, C = tt_0p70v_25c, ss_0p665v_0c (two at once) | commit b5ae60c |
| cut | cut1-C, the same corners (two at once) | commit 54b8b53 |
| cut, other corners | cut1-C, C = ss_0p665v_100c and ff_0p735v_0c (two at once), then ff_0p735v_100c beside the logic run | the tree of 54b8b53 (commit 505a374: the same code, a doc added) |
| rejected (below) | cut2-C, tt and ss 0 C | commit 4c93d34 |
| reference | the whole 20 mV grid at ten codes (Checks above), one deck a corner in build/grid20-C, C = tt_0p70v_25c, ss_0p665v_0c (two at once); 576 and 601 s of user time | meas/pump.py of commit 5925e0e, on the cut1-C folders' header and cells |

Three other simulations ran on the machine beside these (load average 6 to 10 on 8 cores).

## Figures (model, on block measurements of the schematic)

Every printed figure of the cut runs is the same as the run before it at tt and at ss 0 C, to its last digit, and
their parameter files are the same in every field but the run folder (compared field by field):

| figure | tt before | tt cut | ss 0 C before | ss 0 C cut |
|---|---|---|---|---|
| bw_min_mhz | 18.178 | 18.178 | 18.323 | 18.323 |
| bw_max_mhz | 31.412 | 31.412 | 29.163 | 29.163 |
| dj_ripple_ps | 1.7423 | 1.7423 | 2.4493 | 2.4493 |
| locked | 1 | 1 | 1 | 1 |
| lock_time_us | 0.3700 | 0.3700 | 0.3700 | 0.3700 |
| lock_points | 54 | 54 | 40 | 40 |
| bw_min_kdl_ps_per_v (band, rate) | 110.44 (7, 3.7 GHz) | 110.44 | 113.48 (1, 4.4 GHz) | 113.48 |
| bw_max_kdl_ps_per_v (band, rate) | 155.65 (4, 4.4 GHz) | 155.65 | 141.38 (2, 4.4 GHz) | 141.38 |
| k_min / k_max | 0.02544 / 0.05246 | the same | 0.02582 / 0.05206 | the same |
| dj_line_ps_per_v / dj_outside_ps_per_v | -275.072 / -30.206 | the same | -415.051 / -55.621 | the same |
| settle_time_us | 0.2253 | 0.2253 | 0.2266 | 0.2266 |
| kpd_over_icp | 1.321 | 1.321 | 1.257 | 1.257 |
| compliance | 0.09..0.53 V, codes 8, 9 0.09..0.51 | the same at every code | 0.07..0.49 (codes 5..10), 0.09..0.49 (11..14), code 8 0.07..0.47 | the same at every code |
| supply point: line / buffer / tap (ps/V) | band 7, 0.192 V: -318.3 / -53.0 / -348.5 | the same | band 5, 0.235 V: -428.0 / -81.2 / -483.7 | the same |

The tt and ss 0 C figures before are those of CI's run of 25c3749 as well (README's table, to its four digits).
The loop bench's presets (`python3 tools/loop_presets.py` on the cut runs' parameter files): tt band 6 code 8
(lock vctl 0.441 V), ss 0 C band 3 code 10 (0.432 V), the same band and code as tests/cases' files give
(tests/test_loop_presets.py); the lock vctl differs from tests/cases' (0.449 and 0.440 V), which came from earlier
runs, not from this change.

## Cost (user time of signoff and its processes, /usr/bin/time -v; one core)

| | tt before | tt cut | ss 0 C before | ss 0 C cut |
|---|---|---|---|---|
| user time | 1045.4 s (17.4 min) | 854.2 s (14.2 min) | 1100.2 s (18.3 min) | 930.2 s (15.5 min) |
| wall time | 17:50 | 15:34 | 18:48 | 16:50 |
| compliance: pump runs (wall) | 320 (370 s) | 148 (166 s) | 320 (390 s) | 162 (232 s) |
| pump currents, detector (wall) | 38 s, 60 s | 59 s, 67 s | 40 s, 60 s | 42 s, 68 s |
| delay table: line decks simulated (wall) | 72.31 ns (430 s) | 72.31 ns (454 s) | 84.13 ns (484 s) | 84.13 ns (515 s) |
| supply: 3 decks, 37 periods at 3.2 GHz (wall) | 160 s | 177 s | 140 s | 140 s |

The cut takes 170 to 190 s of one core a corner, all of it in the compliance; the other stages are the same decks
and moved only with the machine's load. At 14 to 16 minutes a corner the bench is still short of the aim of 8:
the delay table (about 430 s of wall time at tt on the loaded machine, 16 decks of which 9 at every point) and the
supply's three decks (about 150 s) are now nearly three quarters of it.

## Tried and rejected in this pass

- A band that locks no rate run at the input period nearest its delay (at most 312.5 ps) instead of its own delay
  (runs cut2-C on commit 4c93d34): its first reading did not settle (tt bands 11 to 15, 1.5 to 6.3 ps over the last
  period, the bench stopped) and at ss 0 C bands 10 to 14 lost edges and ran again at 469 ps: the doc/failures
  note on a slow band run at the input period. Reverted.
- The pump runs' operating point solved by ngspice's direct Newton attempt from the previous run's state instead of
  gmin stepping (noopiter), on the tt run's deck of the currents at the middle (32 runs, one process): 38.9 s
  against 35.2 s of one core, slower. In that deck a run's operating point costs 0.63 s (32 `op` alone: 20.2 s)
  and its 140 ps transient 0.51 s (32 transients from uic: 16.3 s): neither is cheap to cut without moving the
  currents (a 4 ps step moved two edges: the second pass above).
- A band run at its two ends first where its prediction from the bands before it does not reach a rate without a
  margin (band 1, predicted from band 0 alone, at every point now): estimated from the decks' times of the runs
  before (band 1 at every point 28 s, a band at its ends about 14 s at tt), it would save about 14 s at tt, where
  band 1 locks no rate, and cost about 16 s at ss 0 C, where band 1 locks 4.4 to 4.8 GHz and would run twice. Not
  taken (not run).

## Not done, and why

- The compliance only at the codes that a corner's lock points use (six of ten at tt and ss 0 C): which codes those
  are is known only after the delay table, whose span the compliance sets; the overlap that sets the currents' and
  the detector's point would move at ss 0 C (code 8's 0.47 V edge), and the logic's cases use other codes. With
  the search a code costs about 12 pump runs (14 s), so the four unused codes cost about 55 s a corner.
- A narrower table or fewer points: the table's span is the compliance's union and 20 mV on each side; with five
  points over it a lock point's K_DL reads four of them, and fewer points or other places move K_DL and the
  bandwidth (the fine tune is not linear: doc/failures on the fine tune).
- The supply sensitivity from one deck: stepped within one run it read 1.9 % low (the supply note in doc/failures);
  two copies of the macro in one deck, each from 0 V at its own supply, would simulate 46 copy-periods against the
  37 periods of the three decks, and lines in one deck cost more than in two.

## The other corners (runs cut1-C on the tree of 54b8b53; model, on block measurements of the schematic)

No run before the change was made at these corners here; the reference is CI's run of 25c3749 (README's table, four
digits), whose cells and benches commit b5ae60c keeps (its tt and ss 0 C figures are those of the runs before
above to every digit). Compliance edges: those of tests/cases' parameter files at every code (made by the two-pass
bench on earlier runs).

| figure | ss 100 C cut | CI 25c3749 | ff 0 C cut | CI 25c3749 | ff 100 C cut | CI 25c3749 |
|---|---|---|---|---|---|---|
| bw_min_mhz | 16.366 | 16.37 | 18.187 | 18.19 | 20.118 | 20.12 |
| bw_max_mhz | 29.615 | 29.61 | 30.029 | 30.03 | 32.710 | 32.71 |
| dj_ripple_ps | 2.1467 | 2.147 | 1.2296 | 1.23 | 1.0448 | 1.045 |
| locked, lock_time_us | 1, 0.3700 | 0.37 | 1, 0.3700 | 0.37 | 1, 0.3700 | 0.37 |
| lock_points | 36 | | 65 | | 67 | |
| bw_min_kdl_ps_per_v (band, rate) | 123.76 (1, 4.0 GHz) | | 128.54 (8, 4.0 GHz) | | 152.05 (8, 3.7 GHz) | |
| bw_max_kdl_ps_per_v (band, rate) | 171.72 (4, 3.4 GHz) | | 153.79 (13, 3.3 GHz) | | 155.74 (6, 4.4 GHz) | |
| compliance | 0.09..0.47 (codes 6, 7, 9..12), 0.09..0.45 (5, 8), 0.11..0.47 (13, 14) | | 0.15..0.55 (6..13), 0.17..0.55 (5), 0.13..0.57 (14) | | 0.15..0.57 (8..14), 0.17..0.57 (5..7) | |
| pump runs (decks) | 164 (5) | | 150 (5) | | 176 (6) | |
| user time | 858.5 s (14.3 min) | 15.8 min wall | 961.4 s (16.0 min) | 17.6 min wall | 776.5 s (12.9 min) | 15.7 min wall |
| wall time | 15:15 | | 16:57 | | 13:10 | |

The loop bench's presets from the cut runs' parameter files (`python3 tools/loop_presets.py`): ss 100 C band 2 code
11 (lock vctl 0.367 V), ff 0 C band 11 code 9 (0.476 V), ff 100 C band 9 code 7 (0.417 V); with tt band 6 code 8 and
ss 0 C band 3 code 10 above, the bands and codes that tests/cases' files give at every corner (their lock vctl
0.378, 0.477, 0.422 V came from earlier runs). A parameter file copied from a cut run is the same as one from the
bench before it (tt and ss 0 C above), so this change moves no file of tests/cases.

## The logic bench (run `signoff sim signoff/patap.toml logic --out build/signoff/logic-cut1` under `/usr/bin/time -v`, the tree of 54b8b53)

Its cases need nothing that the model bench's block measurements leave out but the supply sensitivity, which none
uses: the plant reads the delay table of every band (the search's trial bands at vmid, the locked band's path to
its lock point, the end codes' bands 0 and 15 on their fine tune), each code's currents and compliance (the end
codes' and out-of-range cases use codes of bands that lock no rated rate), the detector, C1 and the line's
capacitance, the preset. So it keeps measure(..., supply=False), which now takes the compliance search. Figures:
failures 0, cases 24, out_of_range_flagged 1, lock_time_us 0.3775, unknown_outputs 0 (those of CI's run of 25c3749);
its block measurements printed the tt cut run's compliance, currents, detector and delay table to every digit.
User time 669.7 s (11.2 minutes), wall 11:22, of which the block measurements 645 s of wall time; CI's run of
25c3749 took 14.6 minutes of wall time, the final run of the second pass 735.4 s of user time. The aim of 3 minutes
is not met: its cost is the block measurements', whose delay table alone takes about 7 minutes at tt.

# Fourth pass: the pump's operating point solved once for its two runs; fewer codes and KLU looked at

## Runs (schematic; `signoff sim signoff/patap.toml model --corner tt_0p70v_25c --out build/signoff/NAME` under `/usr/bin/time -v`, each in its own tree)

| run | NAME | tree | beside it |
|---|---|---|---|
| before | model-A-before | commit 36308f5 (a `git worktree` of it) | model-A-cut1, started 7 s later |
| cut | model-A-cut1 | commit d053179 | model-A-before |
| cut, again | model-B-cut1 | commit d053179 | model-B-cut3 for its first 2 minutes, then single decks |
| KLU, rejected | model-B-cut3 | the tree of d053179 with benches/model.py passing klu=True to its compliance, currents, detector and delay-table decks | model-B-cut1 |

The machine's 8 cores were shared with other runs (load average 4 to 7). The run before alone, earlier and on a
busier machine (model-before), took 659.9 s of user time (11:01 wall) and printed the same figures.

## Figures (model, on block measurements of the schematic)

Every figure that the cut run prints (38 of them) is the same as the run before it to its last digit (model-A-cut1
and model-B-cut1 alike), and so are those of CI's run of 0051b27 at tt (its model folder at
tt). The parameter files are the same in every field but the run folder and icp_a[0], 6.484715e-06 against
6.48471e-06 A: one of the two currents of code 0 moved in its sixth printed digit (7.7e-7 of it).

| figure | before | cut |
|---|---|---|
| bw_min_mhz | 17.599 | 17.599 |
| bw_max_mhz | 32.944 | 32.944 |
| dj_ripple_ps | 2.0036 | 2.0036 |
| locked, lock_time_us | 1, 0.3750 | 1, 0.3750 |
| settle_time_us | 0.2284 | 0.2284 |
| k_min / k_max | 0.02849 / 0.05609 | the same |
| lock_points | 54 | 54 |
| bw_min_kdl_ps_per_v, bw_min_icp_ua | 111.46, 64.331 | the same |
| bw_max_kdl_ps_per_v, bw_max_icp_ua | 182.91, 57.938 | the same |
| kpd_over_icp | 1.321 | 1.321 |
| dj_line_ps_per_v / dj_outside_ps_per_v | -316.059 / -29.727 | the same |
| vctl_room_mv / vctl_room_after_ripple_mv | 129.85 / 114.80 | the same |
| compliance | 0.09..0.53 V (codes 5, 6, 7, 10, 11, 13), 0.09..0.51 V (8, 9) | the same at every code |
| pump currents at 0.300 V, codes 0..15 (uA) | 6.5 12.9 19.4 25.8 32.3 38.7 45.1 51.5 57.9 64.3 70.7 77.1 83.5 89.9 96.3 102.6 | the same |
| detector offset, charge per second, overlap | -1.74 ps, 85.01 uA, 34.6 ps | the same |

## Cost (one core each)

| | A before | A cut | B cut |
|---|---|---|---|
| user time (whole run) | 522.9 s (8.7 min) | 481.0 s (8.0 min) | 493.6 s (8.2 min) |
| wall time | 8:43 | 8:02 | 8:15 |
| gmin-stepping solutions in the pump decks | 165 | 85 | 85 |
| compliance, 128 pump runs in 4 decks (wall) | 80 s | 60 s | 79 s |
| currents at 16 codes (wall) | 20 s | 15 s | 18 s |
| detector, delay table, supply (wall) | 37, 282, 98 s | 33, 267, 101 s | 36, 262, 90 s |

Only the pump decks changed; the other stages moved with the machine's load (run B shared the machine with
single-deck measurements on the second core: its pump stages took 97 s of wall time, against A's 100 s before and
75 s cut). The pump decks measured alone, the five of each run (the A runs' decks, each with `ngspice -b` in a copy
of its run folder, the two sets at once on two cores, twice): 113.3 and 98.5 s of user time before, 87.8 and 72.9 s
cut, 25 s (23 to 26 %) less. The same cut serves every bench that runs these decks: the logic bench's block
measurements at tt (the same decks), the tuning bench's compliance search (the model bench's compliance(), about 20
s of these 25 s) and the step bench's (one code), so a whole sign-off run saves about 25 s at each of the model
bench's five corners and at the logic bench and about 20 s at each of the tuning bench's, some 4 core-minutes on
this machine (estimated from these tt figures, not measured at the other corners or benches). That is less than the
80 operating points dropped would give at 0.63 s each (about 50 s): each run still solves an operating point, held
at the start levels and by direct iteration, and the deck is reset once a point.

## Two other corners, after the cut (figures only)

Runs model-final-C, C = ss_0p665v_0c and ff_0p735v_0c (`signoff sim signoff/patap.toml model --corner C --out
build/signoff/model-final-C`, two at once, commit b98d86c: the decks of d053179), against CI's run of 0051b27 at
the same corners (that run's model folders; another machine and load, so its times are not compared):
all 38 printed figures equal to their last digit at both corners, and the parameter files in every field but the
run folder and, at ss 0 C, icp_a[11] (7.49031e-05 against 7.490305e-05 A, one current's sixth printed digit).

| figure | ss 0 C, CI | ss 0 C, cut | ff 0 C, CI | ff 0 C, cut |
|---|---|---|---|---|
| bw_min_mhz / bw_max_mhz | 17.510 / 33.510 | the same | 21.681 / 35.134 | the same |
| dj_ripple_ps | 2.5788 | 2.5788 | 1.1385 | 1.1385 |
| locked, lock_time_us | 1, 0.3750 | the same | 1, 0.3750 | the same |
| k_min / k_max, lock_points | 0.02795 / 0.05876, 46 | the same | 0.02998 / 0.06510, 74 | the same |
| kpd_over_icp | 1.257 | 1.257 | 1.347 | 1.347 |
| compliance (overlap) | 0.09 .. 0.47 V | the same at every code | 0.17 .. 0.55 V | the same at every code |
| user time, wall | | 622.8 s, 10:25 | | 656.3 s, 10:59 |
| gmin solutions in the pump decks | | 87 | | 82 |

## What was cut

- meas/pump.py's currents deck: each code's and vctl point's operating point (up and dn both off) by one `op`
  (gmin stepping with noopiter and rshunt, as before), its level at every net made a start level (.ic through
  alterparam and reset), and the up and dn runs, without uic, from it (the failure note 'Pump currents: the
  shared operating point lost in a start with uic').

## Not done, and why

- The currents only at the codes that something reads: the model's own figures read the codes of its lock points
  and cold starts (6..10 at tt) and the detector's (9), but the trim table's generator reads every code: model.trim's
  best_code tries codes 0..15 for each band, and rtl/icp_trim.memh is generated from parameter files that this
  bench writes (tests/cases/params_*.json, copied from its runs, named in the table's header and checked by
  tests/test_model_cases.py); the logic bench's cases (its own block measurements, the same function) also read
  codes that no lock point uses (the end codes' and out-of-range cases, on bands that lock no rated rate) and, in
  the force_trim case, the table's code plus 3. The eight codes outside the table cost about 7 s at tt (half of the
  currents deck).
- The compliance only at the codes that some lock point uses (6..10 of the eight at tt, 8..11 and 13 at ss 0 C,
  5..10 at ff 0 C): which codes those are is known only after the delay table, whose span the compliance of every
  code sets, and the currents and the detector are measured at the middle of the overlap of every code's range
  (the third pass's note), so the bench would have to be reordered; the trim table's generator reads each code's
  own range where it is measured (model.trim's lock_point at each code), and the logic bench's cases (the same
  measure) clip vctl at the compliance of codes that no lock point uses (end codes, out-of-range rates). At these
  three corners the lock points' codes alone give the same overlap and span as every code (tt 0.09 .. 0.51 V and
  0.09 .. 0.53 V, ss 0 C 0.09 .. 0.47 and 0.07 .. 0.49 V, ff 0 C 0.17 .. 0.55 and 0.15 .. 0.55 V), so the figures
  there would not move; the generator's input would. Codes 5, 11 and 13 took 21 of tt's 64 points, about 18 s
  after this cut.
- KLU in the pump's and the line's decks (run model-B-cut3): the operating point of code 11 at 0.55 V failed with
  KLU at tt (every stepping, NaN at iref), where the default solver solves it (the failure note 'Pump currents:
  KLU's operating point failed at tt'). KLU in the pump's transients only (the operating points by sparse) took
  5.08 s against 5.14 s on a compliance deck, a detector run 11.6 s against 10.6 s, a line deck 20.1 s against
  20.0 s (each alone, the least of two or three runs), with the same figures (currents within 1.4e-6, edges within
  2e-6 ps): no gain worth a change. The decks keep the default solver.

# Fifth pass: the detector read from its own settle figure

## Runs (schematic; `signoff sim signoff/patap.toml model --corner tt_0p70v_25c --out build/signoff/NAME` under `/usr/bin/time -v`, one core each)

| run | NAME | tree | beside it |
|---|---|---|---|
| before | model-base | commit 82223e7 (a copy of its tree made by `git archive`) | the step bench's run of the new rule |
| settle, first | model-settle | commit 8782d33 (the rule with a check of the means' trend, since left out) | the step bench's run of 82223e7, then of 38d60e7 |
| settle | model-settle2 | commit 3c4b545 | the step bench's run of 3c4b545 |

The machine's 8 cores were shared with other runs. The detector runs before: 8 cycles from the pump's operating
point, then 8 measured (16 cycles a run, three shifts). Now: 72 cycles a run, each cycle's charge printed, read
from the largest settle figure of the three runs (meas.pump.detector_settled, DET_SETTLE_TOL_S = 0.2 ps of phase
error over 8-cycle means, 16 cycles held; the failure note 'Model and step benches: the servoed pump read before
its charge a cycle had settled'). The length comes from development runs of 96 cycles at tt (code 7, 0.32 V): the
runs settled at cycles 21, 24 and 25, and on their first 48, 56, 64, 80 or 96 cycles the rule gave cycle 25 each
time; at ss_0p665v_0c (below) the runs settle at cycles 42, 44 and 52, inside the 72.

## Figures (model, on block measurements of the schematic; both settle runs print the same figures to the last digit; every other figure as before within the jitter estimate's third digit)

| figure | before | settle |
|---|---|---|
| det_settle_cycles | (not measured: 8 fixed) | 27 (the runs at -5, 0, +5 ps: 21, 18, 27) |
| detector at code 8, 0.330 V: offset, charge per second of error, overlap | -0.09 ps, 91.19 uA, 34.6 ps | -0.192 ps, 84.98 uA, 34.6 ps |
| kpd_over_icp | 1.589 | 1.481 |
| bw_min_mhz (band 9 at 3.2 GHz) | 20.198 | 18.743 |
| bw_max_mhz (band 3 at 4.4 GHz) | 34.522 | 32.155 |
| k_min / k_max | 0.03089 / 0.06098 | 0.02867 / 0.05679 |
| dj_ripple_ps | 1.8110 | 1.9258 |
| rj_ps | 0.3026 | 0.3008 |
| lock_time_us, settle_time_us | 0.3750, 0.2278 | 0.3750, 0.2288 |
| vctl_room_mv / vctl_room_after_ripple_mv | 139.97 / 124.82 | 139.36 / 124.21 |

The figures before are CI's of 3dc75ed at tt (bandwidth 20.20 / 34.52 MHz, ripple 1.811 ps, random jitter 0.3026
ps). Read at cycles 8..15 of the new runs, the old rule gives the old figures (91.19 uC/s, -0.090 ps: the runs are
the same simulation up to cycle 16). The trim table and the loop presets were made from the old detector's gain
(make design-inputs); they were not made again here.

## Cost (one core each)

| | before | settle |
|---|---|---|
| user time (whole run) | 286.9 s (4.8 min) | 351.6 s (5.9 min); model-settle2 381.7 s (6.4 min) |
| wall time | 4:49 | 5:55; 6:24 |
| detector (three runs, wall) | 21 s (16 cycles each) | 90 s (72 cycles each); 92 s |

The detector's 69 s more are the change; the rest of the 65 to 95 s more is the machine's load (the delay table took
132 s before and 131 and 142 s after). At the other
corners the runs are as long (the length is fixed; the settle figure is read, not run to), about 1 core-minute a
corner more, 5 in a whole sign-off run and as much again for the fault that reruns the model bench (estimated from
tt, not measured).

## The other corners (`signoff sim signoff/patap.toml model --corner C --out build/signoff/model-settle-C` on 3c4b545, one at a time beside the step bench; ss 0 C's folder model-settle-ss0)

| | ss_0p665v_0c | ss_0p665v_100c | ff_0p735v_0c | ff_0p735v_100c |
|---|---|---|---|---|
| det_settle_cycles (each shift's) | 52 (42, 44, 52) | 41 (31, 32, 41) | undecided: the -5 ps run still moves by 0.612 ps | undecided: the -5 ps run still moves by 0.445 ps |
| detector: offset, charge per second of error (code 8) | -0.067 ps, 83.59 uC/s at 0.310 V | -0.157 ps, 83.69 uC/s at 0.300 V | none: the bench fails | none: the bench fails |
| the old rule on the same runs (cycles 8..15) | -1.090 ps, 73.64 uC/s | -0.999 ps, 79.87 uC/s | +0.388 ps, 76.32 uC/s | -0.113 ps, 82.35 uC/s |
| bw_min_mhz / bw_max_mhz (CI's run of 3dc75ed) | 19.246 / 36.821 (17.14 / 32.2) | 24.133 / 36.392 (23.16 / 34.67) | none (20.04 / 32.38) | none (20.86 / 34.43) |
| dj_ripple_ps (CI) | 2.4086 (2.442) | 1.7677 (1.813) | none (1.294) | none (1.111) |
| rj_ps (CI) | 0.294 (0.2915) | 0.3565 (0.3519) | none | none |
| user time, wall | 364.6 s, 6:07 | 388.2 s, 6:30 | 137.0 s, 2:19 (stopped at the detector) | 133.0 s, 2:14 |

At both ff corners the detector's read is undecided and the bench fails: the pump's charge a cycle there does
not settle. A run of 200 cycles at ff_0p735v_0c (code 8, 0.350 V, the same deck at -5 and +5 ps, from the model
bench's header and netlist of that corner) shows why: from cycle 80 on the charge a cycle swings by 1.4 to 1.6 fC
peak to peak with a period of 4.17 cycles (0.96 GHz, or its alias), and does not decay; its beat with the clock
moves the 8-cycle means by 40 aC (0.45 ps of error) over some 100 cycles, at 96, 150 and 200 cycles alike and with
means of 8 to 32 cycles alike. The fixed count read it without a word. The pump's oscillation at the fast corners
is a design failure of cells/cp (not looked into here); the bench reports it as undecided, as the rule asks.
