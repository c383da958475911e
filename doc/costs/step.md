# What bench step costs, and what it gives

Bench step (row model_agreement) at one corner: the band search and the block measurements for one band and pump
code, the loop's factors at the lock point, the model, then the corner's whole transistor loop on a 10 ps step of
the reference. This file holds the runs that set its sizes, the bench's figures before and after the change to a
twin measurement, the runs sized to decide the row at every corner (the rule of commit 43a89d9, since replaced by runs
sized from the model's settling) and the time step that they can take, and its cost. Every figure names its run; "schematic" is the transistor loop, "model" the loop model on block measurements
of the schematic.

## The runs

- before: `signoff sim signoff/patap.toml step --corner tt_0p70v_25c --out build/signoff/step-tt-before` on
  commit 1f4e4ee (`python3 benches/step.py --jobs 2`: two calibration decks, then the +10 ps and -10 ps decks, two
  at a time, each run's response from its own baseline before the step; 2 ps step);
- after: `signoff sim signoff/patap.toml step --corner tt_0p70v_25c --out build/signoff/step-tt_0p70v_25c-after`
  and the same at ss_0p665v_0c, on commit c68bd27 (one simulation at a time: the factor deck, then the twin, the
  +10 ps and the -10 ps decks; each sign's response is its run less the twin; 3 ps step), both runs at once.

- decided: `/usr/bin/time -v signoff sim signoff/patap.toml step --corner tt_0p70v_25c --out
  build/signoff/step2-tt-3ps` on commit 43a89d9 (the runs sized to decide the row, below; 3 ps step), and the same
  at ss_0p665v_100c and ss_0p665v_0c (out build/signoff/step2-ss100, -ss0) on commit e982634 and at
  ff_0p735v_0c and ff_0p735v_100c (out build/signoff/step2-ff0, -ff100) on commit 1f8d962, whose bench is
  43a89d9's but for comments (and, in 1f8d962, the plot's label); two at a time;
- 4 ps: the same at tt on commit dad2b21 (43a89d9 with a 4 ps step; out build/signoff/step2-tt-4ps), at the same
  time as the 3 ps run at tt; 5 ps: the same on commit b02df37 (out build/signoff/step2-tt-5ps), stopped after its
  factor deck.

All on a machine shared with other runs (load average 9 to 12 on 8 cores for the runs of c68bd27, 7 to 8 for the
runs of 43a89d9 .. e982634); the minutes below are the processes' user time (`/usr/bin/time -v` around `signoff
sim`) and the wall-clock times of the run folders' files or of `/usr/bin/time`.

## Figures before and after the twin measurement, commit c68bd27 (model and schematic)

| | before, tt | after, tt | after, ss 0.665 V 0 C |
|---|---|---|---|
| agree_pct (the worse sign) | 20.48 % (-10 ps) | 54.25 % (+10 ps) | none: +10 ps undecided (at least 23.5 %), -10 ps 47.94 % |
| agree_up_pct / agree_dn_pct | 9.11 / 20.48 % | 54.25 / 10.60 % | undecided / 47.94 % |
| t90_10 model, +10 / -10 ps (cycle plant) | 17.54 / 17.69 ns | 21.77 / 22.00 ns | 16.54 / 21.36 ns |
| t90_10 transistors, +10 / -10 ps | 16.08 / 14.68 ns (own baselines) | 14.11 / 19.89 ns (less the twin) | not at 10 % in the run (0.101 at its end) / 14.44 ns |
| antisymmetric pair against H(z) | 15.56 / 17.47 ns | 15.83 / 21.70 ns | 16.20 / 18.28 ns |
| the model's K | 0.03096 (block measurements) | 0.02499 (macro; block measurements 0.03096) | 0.02960 (macro; block measurements 0.03538) |
| K_DL, K_PD, C_vctl | 153.8 ps/V, 60.49 uC/s, 300.5 fF | 155.1 ps/V, 53.10 uC/s, 329.5 fF | 136.5 ps/V, 87.50 uC/s, 403.6 fF |
| the transistors' K (fit of the pair) | 0.02349 | 0.02424 | 0.02814 |
| each sign's last cycle (less the twin) | | -0.084 / +0.081 of the step | +0.101 / -0.060 |
| each sign against the plant there | | -0.177 / -0.014 | +0.052 / -0.156 |
| vctl at the release / at the step | 0.2507 / 0.2474 V (calibrated .ic 0.3143 V) | 0.2626 / 0.2578 V (.ic 0.3350 V) | 0.3879 / 0.3852 V (.ic 0.5371 V) |

The model's small-signal constant from the macro's factors now agrees with the transistors' fitted one (0.02499
against 0.02424 at tt, 3 %; 0.02960 against 0.02814 at ss 0 C, 5 %), where the block measurements' constant was
28 % and 26 % above them, and both signs at tt follow the cycle plant within 0.02 of the step over their first 10
cycles. The row's figure is worse for it: from there one sign drifts away from the model by a share of the step
that grows with vctl's excursion (at tt the +10 ps response ends 0.177 of the step below the plant and at -0.084;
at ss 0 C the -10 ps one ends 0.156 below), the static error moving with vctl that the model's one offset leaves
out (doc/failures/step-response-not-first-order.md). The block measurements' higher constant made up for it by
chance at tt.

## Cost of commit c68bd27 (one core)

| | before, tt (two at a time) | after, tt | after, ss 0 C |
|---|---|---|---|
| user time of the whole bench | 33.0 min | 28.4 min | 26.5 min |
| wall clock | 25.0 min | 28.5 min | 26.6 min |
| preset and band search | 1.1 min (two preset decks) | 0.8 min (one preset deck) | 0.9 min |
| block measurements (benches/model.py's measure) | 2.4 min | 2.0 min | 2.4 min |
| calibration decks / factor deck | 3.9 min, two decks of 26 cycles at once | 3.4 min, one deck of 46 cycles | 3.0 min |
| transistor decks | 17.6 min, two decks of 122 cycles at once | 22.3 min, three decks of 108 cycles | 20.1 min, three of 105 |

The aim of about 10 minutes a corner is not met: the three transistor decks are about 80 % of it. Their length is
the model's 10 % time (92 cycles after the step at tt on K = 0.025, 89 at ss 0 C) plus 2, after 13 cycles of
start-up and settling; a lower K makes them longer. At 3 ps a deck of patap_top costs about 50 ms of wall clock a
time point on this loaded machine.

## What was chosen, and why

- The twin: the three decks are one deck but for the reference's PWL points from the step on, so up to the step
  they are one simulation: the twin and each stepped run differed by 0.0000 ps at every cycle before the step in
  both runs (twin_pre_max). The step comes 4 cycles after the release (N_SETTLE) instead of 14: the twin holds
  what the loop has left to settle.
- No calibration decks: the factor deck lets vctl float from .ic = the lock vctl up to the release, as the step
  decks do, and the step decks' .ic is moved by the shortfall over C1 / C_vctl. At tt vctl stood at 0.2626 V at
  the release against the model's 0.2647 V (the former calibration reached 0.2507 V, the transistors' own lock).
- The preset deck runs once: its result is handed to the model bench's measure (benches/step.py's
  measure_once_preset).
- Time step 3 ps in every deck of the bench: the factor deck at tt (four-cycle plateaus, development runs outside
  signoff on the working tree before commit 4b59dcc) gave K_DL 155.48 / 154.74 ps/V, K_PD 71.23 / 73.46 uC/s,
  C_vctl 334.2 / 334.3 fF, K 0.03314 / 0.03400 at 3 / 2 ps: 2.6 % in K, in 92 s against 150 s of user time. The
  model's factors and the transistor loop see the same step. The whole bench was not run at 2 ps. 4 ps and 5 ps
  against 3 ps: section "The time step" (neither kept).
- The default solver: `.options klu` gave the same factors to six digits in 101 s of user time against 92 s
  without it (the same four-cycle factor deck at tt, at the same time on the same machine).
- The run's length, on commit c68bd27: the model's slowest response (the cycle plant's two signs and H(z)) at its
  10 % crossing plus 2 cycles, no margin. At ss 0 C the +10 ps response stood at 0.101 of the step at the run's
  last cycle, so that sign's figure was undecided and the bench failed there (its bound, at least 23.5 %, printed
  on a comment line); in CI's run of 25c3749 it failed so at four corners. Replaced on commit 43a89d9 by runs sized
  to decide the row (next section).

## Runs sized to decide the row (commit 43a89d9; replaced, next section)

The row's verdict needs no more of a run than the point where a transistor response still above 10 % alone puts
the figure over the row's 20 %: a 90-10 time over the model's / (1 - 0.20) = 1.25 x the model's. Each stepped
run now lasts, after the step, its own sign's cycle-plant 90 % crossing plus 1.25 x the plant's 90-10 time for
that sign, rounded up, plus 4 cycles: the cycle that a 10 % crossing interpolates to, the fb edge that the
pairing drops at a run's end, and 2 cycles by which the transistors' 90 % crossing may come after the model's (at
tt it came 0.9 cycles after it at +10 ps and 0.3 at -10 ps; 0.7 to 2.3 at the other corners, section "The five
corners"). The twin lasts as long as the longer stepped run.
Where the transistors have not fallen to 10 % by their run's end, the run's end bounds their 90-10 time from
below (the run's last cycle less their own 90 % crossing), and with it the sign's figure, over 20 %: the bench
prints that bound as the sign's figure and, where it is the worse sign, as agree_pct, with agree_bound = 1 and a
comment line "agree_pct_is_lower_bound"; an exact figure has agree_bound = 0. A model with no 90-10 time fails
the bench before any transistor deck runs; a missing, short or garbled run, a response that can't be read, or a
run whose end bounds a sign to 20 % or less still fails it.

At tt this took the transistor decks from three of 108 cycles (commit c68bd27: the model's 10 % time plus 2
after the step) to 137 (twin), 137 (+10 ps) and 134 (-10 ps), of which 124 / 124 / 121 after the step: 26 % more
transistor cycles.

## Runs sized from the model's settling (since the repairs after CI's run of 83c9a6e)

The rule above took its length from the row's 20 % (1 / (1 - 0.20) = 1.25), which a bench must not read: a bench
prints its figure and signoff judges it. Each stepped run now lasts, after the step, until its sign's cycle plant
has settled: its response fallen to 5 % of the step and 3 loop time constants (3 / K cycles, K the model's loop
constant per cycle from the macro's factors) passed, the later of the two (meas.step.settle_cycles; for a
first-order loop the two coincide, e^-3 = 5 %), rounded up, plus the same N_TAIL = 2 and N_LATE90 = 4 cycles; the
twin as long as the longer one. On a first-order loop the old rule came to about 2.85 / K + 6 cycles after the step
(the 90 % crossing at 0.105 / K plus 1.25 x 2.197 / K) and this one to 3.0 / K + 6: at K = 0.025 (tt's loop, the
slowest) 126 against 120 cycles, at 0.045 73 against 70, about 5 % more transistor cycles after the step and some
3.5 to 4.5 % more of the whole bench (the transistor decks are 15 to 32 of its 21 to 38 minutes, some 70 to 85 %;
section "Cost, before and after").
These are estimates from that arithmetic: no run of the step bench was made with the new rule before CI's next run.
A transistor response still above 10 % at its run's end gives the lower bound that the end sets, whatever its value,
printed as agree_pct with agree_bound = 1; the bench ends 0 then, and the project's row model_agreement_decided
(agree_bound at most 0) keeps a bound from passing as a figure. A run whose end gives no bound at all (not past the
model's 90-10 time after the transistors' 90 % crossing) still fails the bench.

## The time step: 3, 4 and 5 ps at tt (model and schematic)

The decided bench at tt on commit 43a89d9 (3 ps) and on dad2b21 (4 ps), run at the same time, and the 5 ps run
(b02df37) to the end of its factor deck:

| tt_0p70v_25c | 3 ps | 4 ps | 5 ps |
|---|---|---|---|
| factor deck: K_DL, K_PD, C_vctl | 154.5 ps/V, 53.14 uC/s, 329.7 fF | 154.2 ps/V, 54.88 uC/s, 329.9 fF | 154.9 ps/V, 45.38 uC/s, 329.5 fF |
| the model's K (macro's factors) | 0.02491 | 0.02565 (+3.0 %) | 0.02133 (-14.4 %) |
| t90_10 model (cycle plant), +10 / -10 ps | 22.98 / 22.38 ns | 22.32 / 21.73 ns | not run |
| t90_10 transistors, +10 / -10 ps | 13.95 / 20.36 ns | 14.88 / 16.92 ns | not run |
| agree_up_pct / agree_dn_pct | 64.71 / 9.92 % | 49.98 / 28.42 % | not run |
| agree_pct (the worse sign) | 64.71 % (+10 ps) | 49.98 % (+10 ps) | not run |
| the pair against H(z) | 15.79 / 21.77 ns | 15.51 / 21.14 ns | not run |
| the transistors' K (fit of the pair) | 0.02445 | 0.02425 | not run |
| time points: factor deck; twin, +10, -10 ps | 4435; 13163, 14403, 14087 | 3423; 9853, 11293, 11038 | 2871 |
| user time of the whole bench | 37.7 min | 30.2 min | |
| wall clock (bench_minutes) | 38.9 min | 30.9 min | |
| of which transistor decks / factor deck | 32.2 / 3.4 min | 24.7 / 2.7 min | - / 2.5 min |

A point costs the same at either step (46.4 and 46.1 ms of the transistor decks' wall clock a point), so the decks'
time goes with their points: 4 ps gives 23 % fewer of them (not 25 %: each source edge is a breakpoint, after
which ngspice takes shorter steps, some 12 to 13 points a cycle at either step; the stepped runs have 9 % more points
than the twin because their reference's edges no longer fall on the line clock's). But the figures move: the
responses differ by up to 0.037 of the step between 3 and 4 ps (the +10 ps one by 0.027 at cycle 40 and 0.036
at 60, the -10 ps one by -0.030 at cycle 60 and -0.033 at 80), and where a response flattens out near 10 % (the
-10 ps one falls by 0.003 of the step a cycle around cycle 80) that moves its 10 % crossing by 13 cycles: the
-10 ps time from 20.36 to 16.92 ns (-17 %) and its figure from 9.9 to 28.4 %, agree_pct from 64.7 to 50.0 %. 5 ps
took 15 % off the factor deck's K_PD (presumably the pump's short pulses at lock on too few points; not looked
into). The
bench stays at 3 ps. Whether 3 ps is itself close enough to a finer step is not known: the whole bench was not
run at 2 ps (about 50 to 55 minutes of one core), and its responses can move by a few hundredths of the step
with the time step, which shifts a flat response's 10 % crossing by many cycles.

## The five corners (model and schematic)

The decided bench (`/usr/bin/time -v signoff sim signoff/patap.toml step --corner C --out build/signoff/step2-N`:
tt on commit 43a89d9, ss 100 C and ss 0 C on e982634, ff 0 C and ff 100 C on 1f8d962, the same bench code at a
3 ps step; two runs at a time, with other runs on the machine, load average 7 to 8 on 8 cores). "bound" marks a
lower bound: that sign's transistor response had not fallen to 10 % at its run's end, which puts its figure over
20 % (agree_up_bound / agree_dn_bound = 1), and agree_pct is then a lower bound too (agree_bound = 1).

| | tt_0p70v_25c | ss_0p665v_100c | ss_0p665v_0c | ff_0p735v_0c | ff_0p735v_100c |
|---|---|---|---|---|---|
| agree_pct (the worse sign) | 64.71 % (+10 ps) | 22.84 % (+10 ps), bound | 37.36 % (-10 ps), bound | 4.42 % (-10 ps) | 22.59 % (+10 ps), bound |
| agree_up_pct (+10 ps) | 64.71 % | 22.84 % (bound) | 22.66 % (bound) | 2.77 % | 22.59 % (bound) |
| agree_dn_pct (-10 ps) | 9.92 % | 20.38 % | 37.36 % | 4.42 % | 12.88 % |
| t90_10 model (cycle plant), +10 / -10 ps, ns | 22.98 / 22.38 | 12.76 / 14.65 | 16.74 / 19.91 | 10.22 / 11.10 | 12.43 / 13.57 |
| t90_10 transistors, +10 / -10 ps, ns | 13.95 / 20.36 | at least 16.54 / 12.17 | at least 21.65 / 14.50 | 10.51 / 11.62 | at least 16.06 / 12.02 |
| each sign's last cycle (less the twin), of the step | -0.190 / +0.059 | +0.105 / -0.040 | +0.100 / -0.135 | +0.043 / +0.033 | +0.101 / -0.053 |
| the pair against H(z), ns | 15.79 / 21.77 | 13.52 / 13.37 | 16.27 / 17.89 | 11.23 / 10.79 | 13.01 / 12.74 |
| K: the model's (macro) / the transistors' (pair's fit) / the block measurements' | 0.02491 / 0.02445 / 0.03155 | 0.04026 / 0.03741 / 0.04193 | 0.03024 / 0.02842 / 0.03371 | 0.04965 / 0.03347 / 0.04365 | 0.04219 / 0.03244 / 0.04021 |
| K_DL ps/V, K_PD uC/s, C_vctl fF (macro) | 154.5, 53.14, 329.7 | 148.4, 107.81, 397.4 | 137.1, 89.03, 403.5 | 144.3, 85.00, 247.1 | 145.7, 75.62, 261.2 |
| band, pump code, the model's lock vctl | 5, 6, 0.2626 V | 2, 11, 0.3637 V | 4, 9, 0.3784 V | 10, 8, 0.3634 V | 9, 7, 0.4052 V |
| cycles after the step: twin / +10 / -10 ps | 124 / 124 / 121 | 80 / 71 / 80 | 108 / 92 / 108 | 62 / 58 / 62 | 75 / 69 / 75 |
| user time of the whole bench (one core) | 37.7 min | 25.7 min | 31.9 min | 21.2 min | 22.6 min |
| wall clock | 38.9 min | 26.9 min | 33.2 min | 21.6 min | 22.9 min |
| of which transistor decks / factor deck (wall) | 32.2 / 3.4 min | 20.4 / 3.0 min | 26.7 / 3.0 min | 15.0 / 3.3 min | 17.0 / 3.3 min |

The row is decided at every corner: signoff read agree_pct at each of the five and judged it, met at ff 0.735 V 0 C
(4.42 %) and missed at the other four (64.71 % at tt; at least 22.84 %, 37.36 % and 22.59 % at ss 100 C, ss 0 C
and ff 100 C). At those three the +10 ps response stood at 0.100 to 0.105 of the step at its run's end, against
the model's 0.049 to 0.051, so its figure is a bound over 20 % (22.6 to 22.8 %); where agree_pct is a bound the
row's verdict (missed) is exact and the figure is at least the printed one. The transistors' 90 % crossing came
0.3 to 2.3 cycles after the model's (the latest at ff 0 C, -10 ps, which reached 10 % within its run); the run's
end gives a bound over 20 % while that delay stays under 3 cycles (the 4 cycles on top of the decision point less
the run's last cycle, with N_LATE90 = 2), so at ff 0 C the margin was 0.7 cycles. After these runs N_LATE90 became 4 (commit f1f92e3), which adds 2 cycles to every stepped run and the twin (about 2 % of the transistor cycles at tt); no run of the five corners was made with it before CI's run. At ff 0 C the 90-10 times agree
although the curves do not: the transistors' responses lie up to 0.15 of the step (-10 ps; +10 ps 0.08) above
the model's in the middle (the plot of that run), the pair's fitted K is 0.0335 against the model's 0.0497, and
the two meet again near 10 %. The model's K from the macro's factors is within 2 to 8 % of the transistors' fit at tt and ss,
and 30 to 48 % above it at ff (C_vctl from the factor deck 247 and 261 fF at ff against 330 to 404 fF at tt and
ss): an error of the loop constant at ff that this work did not look into.

## The PFD's reference driven by the bench (commit a03cc45; model and schematic)

Since b91061d patap's PFD compares phb0 with fb (pref tied to phb0), so the bench drives patap_top's pref itself:
its stepped PWL source through 100 ohm into a kit buffer on vddb and an IP phase_buf on vdd loaded like phb0 (20 fF,
a sampler_load, {cwire}), the line's clock unstepped and the samplers' reference input on it. A new deck comes
first, the alignment (16 cycles, vctl forced to the lock vctl): with the reference's source at the clock's timing it
gives phb0 less pref, and the factor and step decks run with the source that much later, so that pref meets phb0 at
the lock point and the loop locks where patap does. The run lengths are as before. Run: `signoff sim
signoff/patap.toml step --corner tt_0p70v_25c --out build/signoff/refpath-step`, one thread, beside one other
transistor run on a machine shared with other simulations.

- Alignment: phb0 came 26.463 ps after pref, so the source follows the clock's by 26.463 ps (the input stage's
  delay, less the difference of the two phase_bufs' input edges); in the factor deck phb0 less pref was +0.015 ps
  about the lock vctl (pref_residual_ps, the mean of its low and high plateaus).
- Factors at 0.3784 V (band 6, code 8): K_DL 178.9 ps/V in the macro against the delay table's 163.1 ps/V. The
  input stage is inside the loop here (the clock reaches fb through it, pref passes no stage on vctl), so the gain is
  that of nine stages, about 9/8 of the table's eight; K_PD 82.57 uC/s, C_vctl 332.4 fF, K = 0.04443.
- Responses: +10 ps, not at 10 % at its run's end (0.116 of the step 73 cycles after it; the model at 0.031), so
  agree_up_pct = 33.845 is a lower bound (agree_up_bound = 1, its 90-10 time at least 17.37 ns against the model's
  11.49 ns); -10 ps, 90-10 16.58 ns against the model's 14.13 ns, agree_dn_pct = 14.807. agree_pct = 33.845,
  agree_bound = 1. The fitted loop constant of the pair's antisymmetric part, 0.04484, lies within 1 % of the
  model's 0.04443; its uncorrected share, 0.066 (0.081 for +10 ps, 0.046 for -10 ps), keeps the +10 ps sign above
  10 %: the static error moving with vctl, as before (doc/failures/step-response-not-first-order.md).
- Cost (wall clock of the run folder's files): the bench 30.2 minutes (its own clock), the alignment deck 1.5
  minutes, the factor deck 4.3, the twin, +10 ps and -10 ps decks 7.9, 6.3 and 6.9 (tran_minutes 21.1).

Not run: any other corner, the doubled wire load.

## Cost, before and after (one core)

| user minutes of the whole bench | tt | ss 100 C | ss 0 C | ff 0 C | ff 100 C |
|---|---|---|---|---|---|
| before: CI's run of 25c3749 (wall time of each run folder, about one core with every core busy) | 29.5 | 21.5 | 25.1 | 19.6 | 21.5 |
| before: commit c68bd27 (`/usr/bin/time -v`, section "Cost of commit c68bd27") | 28.4 | | 26.5 | | |
| after: runs sized to decide, 3 ps (`/usr/bin/time -v`, section "The five corners") | 37.7 | 25.7 | 31.9 | 21.2 | 22.6 |
| after, wall clock | 38.9 | 26.9 | 33.2 | 21.6 | 22.9 |

Over the five corners 139.1 minutes of one core after, against 117.2 in CI's run of 25c3749 (19 % more; per
corner 5 to 28 % more, the most at tt, whose loop is the slowest). The runs sized to decide the row are the
cause: at tt 26 % more transistor cycles, at the ff corners, whose loops are fast, little. The aims are not met:
about 10 minutes a corner (the transistor decks alone are 15 to 32 minutes of it), and no more than before.
What was measured against them: a 4 ps step would have brought tt back to 30.2 minutes, about its cost before,
but it moves agree_pct there by 15 points and the -10 ps time by 17 % (section "The time step"), and 5 ps moves
the factors further; stopping
each stepped run at its 10 % crossing would save about 23 % of the transistor cycles at tt and nothing on a
sign that gives a bound (section "Levers looked at and not taken"). The block measurements (the model bench's
measure, 1.7 to 2.3 minutes by their own count, 2.5 to 3.5 by the bench's clock with the preset and the band
search) and the factor deck (3.0 to 3.4 minutes) are the rest. These runs' minutes are from a machine with
load average 7 to 8 on 8 cores; CI's are from a machine with every core busy.

## Levers looked at and not taken

- Stopping each stepped run once its response has fallen to 10 % (plus the 2 cycles that the crossing and the
  pairing need), the twin run first and as long as now: checked on the data of the 3 ps run at tt (commit
  43a89d9) by cutting the stepped runs' waveforms there and measuring again: the same 90-10 times to the
  digit (13.9533 and 20.3615 ns), the +10 ps run ending 64 cycles after the step instead of 124 and the -10 ps
  run 89 instead of 121, 316 transistor cycles instead of 408 (23 % fewer; 304 instead of 396 at 4 ps). Not
  built: it needs a stop inside ngspice (a `stop when` on an observer of fb against the twin's fb edges, which
  must leave the circuit's solution as it is) and transistor runs at every corner to show that it gives the
  figures of the full runs; and where a sign gives a bound it saves nothing on that sign's run.
- Sources without corners: each edge of the line's clock and of the reference is a breakpoint of ngspice, after
  which it takes shorter steps: 96 points a cycle at 3 ps against 83.3 (13 % more). Edges made of smooth
  functions would take that off, but they change the stimulus of the reference's path and the line's input; not
  tried.
- A shorter start-up before the release (9 cycles, then 4 to the step, in each of the four decks of patap_top):
  the reference's matched stage needs about 2.25 ns to give regular edges at every corner (the measurement
  refuses irregular spacings from the release on); 3 cycles less in each deck would save 3 %. Not tried.
- Solver options: `.options klu` is no faster on the factor deck (section "What was chosen, and why"); reltol,
  gear, bypass and abstol were not run on this bench's decks. A point costs the same at 3 and 4 ps (section "The
  time step"): the cost follows the number of points.

## KLU in the macro decks, N_RELEASE and the shared prefix (on commit 36308f5)

The runs, at the same time on one machine (8 cores, load average 3.5 to 4.5, each run one core):

- before: `signoff sim signoff/patap.toml step --corner tt_0p70v_25c --out build/signoff/step-tt-before` on a
  clean checkout of commit 36308f5 (the default solver in the alignment, factor and step decks);
- after: the same (out build/signoff/step-tt-after) on commit 36308f5 with `KLU = True` in benches/step.py
  (`.options method=trap klu` in the alignment deck, the factor deck and the three step decks; the block
  measurements' decks, which are the model bench's, unchanged).

Minutes are the user time of `/usr/bin/time -v` around `signoff sim` and the wall clock between the run folder's
files. Schematic; the model on the bench's own block measurements.

| tt_0p70v_25c | before (Sparse) | after (KLU) |
|---|---|---|
| agree_pct (a lower bound, agree_bound = 1) | 33.845 % | 33.858 % |
| agree_up_pct / agree_dn_pct | 33.845 / 14.807 % | 33.858 / 14.814 % |
| t90_10_tran_dn_ns / t90_10_tran_up_min_ns | 16.5828 / 17.3672 ns | 16.5842 / 17.3707 ns |
| t90_10_model_up_ns / dn (cycle plant) | 11.4893 / 14.1274 ns | the same |
| gain_model (macro) / gain_model_table | 0.04443 / 0.04327 | the same |
| kdl_macro_ps_per_v, kpd_macro_uc_per_s, c_vctl_macro_ff | 178.886, 82.574, 332.433 | the same |
| pref_delay_ps, pref_residual_ps, factor_drift_ps | 26.463, 0.015, -0.132 | the same |
| gain_tran (up / dn) | 0.04484 (0.04776 / 0.04178) | 0.04485 (0.04780 / 0.04177) |
| tran_uncorrected (up / dn) | 0.0657 (0.0814 / 0.0464) | 0.0658 (0.0815 / 0.0463) |
| tran_end_up / tran_end_dn | 0.1156 / 0.0787 | 0.1155 / 0.0787 |
| vctl_ic_v, vctl_release_v, vctl_step_v, twin_error_at_step_ps | 0.5402, 0.3692, 0.3686, 0.412 | the same |
| run_cycles twin / up / dn | 84 / 74 / 84 | the same |
| time points: align, factors, twin, up, dn | 1550, 4985, 10487, 9701, 10655 | 1550, 4985, 10487, 9729, 10677 |
| wall clock: align, factors, twin, up, dn | 57, 164, 367, 328, 330 s | 60, 169, 370, 317, 316 s |
| tran_minutes / factor_minutes / bench_minutes (the bench's clock) | 17.08 / 3.69 / 23.44 | 16.70 / 3.82 / 23.12 |
| user time of the whole bench | 1409.6 s (23.5 min) | 1391.3 s (23.2 min) |

Every figure up to the step decks is the same to its last digit; the transistors' figures move by 0.013 points
(agree_pct) and 1.4 to 3.5 ps of 16.6 to 17.4 ns (the 90-10 times), within their resolution (a 90-10 time is
read between cycles of 0.25 ns). The cost does not move: 18.4 s (1.3 %) less user time, the twin deck 3 s slower
with KLU and the stepped decks 11 and 14 s faster, the alignment and factor decks 3 and 5 s slower, about as much
as two like runs differ. KLU is not taken: it changes no figure beyond its resolution, and it cuts nothing that
these runs can tell from their own spread (on the factor deck it was no faster before either, section "What was
chosen, and why"). The loop bench's 0.78 of Sparse's time (its run at ss 0 C, 16914 points) does not carry over:
in these decks of the same macro a KLU point costs what a Sparse one does.

N_RELEASE 6 instead of 9 (not taken, not run): the pump must wait until the line gives regular edges, and it does
not by cycle 6 at any corner. In the twin decks of CI's run of 0051b27 (step_twin.txt of each corner, fb's rising
edges at vdd / 2; schematic) fb, the buffered last tap, gives its first edge after the start at 1.736 ns (tt),
1.995 ns (ss 0 C), 1.783 ns (ss 100 C), 1.727 ns (ff 0 C) and 1.737 ns (ff 100 C), and its next spacings differ
from the period by -14.5, -1.7 ps (tt) and by -36.4, -5.9, -1.3 ps (ss 100 C). A release at cycle 6 (1.5 ns) would
let the detector compare pref with a line that has not yet given one edge; at cycle 8 (2.0 ns) ss 0 C has given
one. Cycle 9 (2.25 ns) is the first at which every corner's fb spacing lies within about 6 ps of the period; the
alignment deck's bias comes up by then too (meas/step.py, ALIGN_CYCLES). The factor deck's plateaus start at fixed
cycles (13, 25, 37), so a shorter start-up would save only the step decks' 3 cycles each: 9 of about 280 cycles.

The 13-cycle prefix (N_RELEASE + N_SETTLE) that the twin, +10 ps and -10 ps decks simulate alike can't be shared
in ngspice without changing what is measured: ngspice keeps no whole state of a transient to start other runs from
(a run can be paused and resumed, once, but not forked), and a restart from saved node voltages (`.ic`, uic) drops
the devices' own charges and the integration history at the restart, so the stepped runs would start from a
disturbance at the step instead of continuing the twin's simulation, and the bench's check that they are one
simulation up to the step (twin_pre_max, 0.0000 ps in both runs above) would no longer hold. The three decks
would save 26 of about 280 cycles (9 %) with a shared prefix.

## The plateaus and the step after the pump's measured settling (commit 3c4b545; model and schematic)

The loop-factor deck's plateaus waited 28 cycles after the release and after each ramp, and the step decks stepped
4 cycles after the release: fixed counts that the servoed pump outlasts (the failure note 'Model and step benches:
the servoed pump read before its charge a cycle had settled'). Now each plateau waits as long as its own charge a
cycle says (meas.step.factor_settling: the first cycle from which the pump's 8-cycle means stay within 0.2 ps of
phase error of each other, times the detector's K_PD, with 16 cycles after it): the first deck's waits are the
detector's settle figure from the block measurements plus 7, a plateau that has not settled before its measured
comparisons makes the bench run the deck again with a longer wait (1.5 times, or 1.25 times the decay estimate of
meas.step.settle_estimate plus 7; at most 3 decks and 128 cycles of wait, beyond which the factors are undecided
and the bench fails), and the step decks step the settle figure of the release plateau plus one cycle after the
release. The alignment deck floats vctl up to the release as the step decks do, and the loop-factor deck's .ic is
set from where it stands there (vctl 0.3327 V at the release for a first plateau at 0.3379 V; before, it jumped
from 0.2488 V to 0.3381 V at the release).

The runs, on one machine (8 cores shared with other runs, each run one core): before, `signoff sim
signoff/patap.toml step --corner tt_0p70v_25c --out build/signoff/step-base` on 82223e7; after, the same (out
build/signoff/step-settle, under `/usr/bin/time -v`) on 3c4b545, beside the model bench's runs.

| tt_0p70v_25c | before (82223e7) | after (3c4b545) |
|---|---|---|
| det_settle_cycles (block measurements, code 7, 0.320 V) | (8 fixed) | 25 |
| the block measurements' K_PD (detector) | 81.305 uC/s | 75.416 uC/s |
| loop-factor decks: cycles, waits after the release / the ramps | one of 120: 28 / 28 | 132 (32 / 32: no plateau settled), then 262 (94 / 66) |
| settle figures after the release / the up ramp / the down ramp | (not measured) | 73 / 47 / 49 cycles |
| K_DL, K_PD, C_vctl (macro) | 180.469 ps/V, 94.302 uC/s, 320.002 fF | 180.579 ps/V, 70.994 uC/s, 313.768 fF |
| the model's K (macro's factors) / the block measurements' | 0.05318 / 0.04673 | 0.04086 / 0.04336 |
| step_settle_cycles (release to step) | 4 | 74 |
| cycles after the step: twin / +10 / -10 ps | 69 / 63 / 69 | 88 / 80 / 88 |
| vctl at the release / at the step (twin), its error at the step | 0.3600 / 0.3664 V, +1.179 ps | 0.3586 / 0.3697 V, -0.618 ps |
| t90_10 model (cycle plant), +10 / -10 ps | 10.048 / 11.258 ns | 13.171 / 14.720 ns |
| t90_10 transistors, +10 / -10 ps | 8.461 / 10.925 ns | 7.986 / 9.942 ns |
| agree_up_pct / agree_dn_pct | 18.757 / 3.040 % | 64.925 / 48.063 % |
| agree_pct (agree_bound) | 18.757 % (0) | 64.925 % (0) |
| the pair against H(z) | 9.427 / 10.052 ns | 8.769 / 13.167 ns |
| the transistors' K (fit of the pair; +10 / -10 ps) | 0.03652 (0.02897 / 0.04278) | 0.04557 (0.03732 / 0.05383) |
| each sign's last cycle (less the twin) | -0.0105 / +0.0386 | -0.0452 / +0.0356 |
| factor_minutes / tran_minutes / bench_minutes (the bench's clock) | 3.62 / 6.29 / 10.89 | 11.40 / 13.18 / 26.73 |
| user time of the whole bench | (not timed) | 1602.8 s (26.7 min) |

The loop-factor deck's K_PD before was the unsettled first plateau's: its charge a cycle stood at +0.90 fC 28
cycles after the release against +0.38 fC on the second low plateau, and the mean of the two put K_PD at 94.3
uC/s. Read where the pump has settled, K_PD is 71.0 uC/s and the model's K 0.0409; the model's 90-10 times are
then 13.2 / 14.7 ns (1.31 times its own before), while the transistors', stepped once the pump has settled, are a little
faster than before (8.0 / 9.9 ns) and their fitted K 0.0456 is 12 % above the model's. The row's figure goes from
18.8 % (met) to 64.9 % (missed), decided. The transistors' responses overshoot (each ends below its level: the
antisymmetric part's uncorrected share -0.124), which shortens their 90-10 times beyond what their K gives; the
model's first-order loop has no second pole (the servos). That the tt figure met the row before came from the
unsettled K_PD.

The cost is 2.5 times the bench's before at tt, on the pump of this tree: the first deck (132 cycles) settles no
plateau, so the second (262) runs as well, 394 cycles of the macro against 120, and the step decks carry 70 more
cycles each before the step and 11 to 19 more after it (a lower K). A pump whose charge a cycle settles sooner
shortens every part of it: the first deck's waits follow the detector's settle figure, the later ones the
estimate from the plateaus' own decay, and the step's cycle the release plateau's figure; no count is fixed.

At ss_0p665v_0c (`signoff sim signoff/patap.toml step --corner ss_0p665v_0c --out build/signoff/step-settle-ss0`
on 3c4b545, beside the model bench's runs at the other corners) the bench fails, undecided: the detector settled at
cycle 55 (code 7, 0.310 V: 73.56 uC/s, +0.089 ps), so the first loop-factor deck waited 62 cycles (222 cycles) and
settled no plateau (the last 16 cycles' spread 2.280, 0.430 and 0.358 ps of error after the release and the two
ramps); the second waited 128 cycles after the release and 117 after each ramp (398 cycles): the ramps' plateaus
settled at cycles 85 and 99, the release plateau had not (0.394 ps) at the longest wait, and the bench stopped
('the loop's factors are undecided'), after 19.8 minutes (1186.9 s of user time). On this pump the step bench
gives no figure at ss 0 C; a pump whose charge a cycle settles within the waits gives one.

At ff_0p735v_0c (the same command, out build/signoff/step-settle-ff0) the bench stops in its block measurements:
the detector's read at code 9, 0.340 V is undecided (the -5 ps run still moves by 0.789 ps of error over its last 16
of 72 cycles: the pump's oscillation at the fast corners, the model bench's costs note, its fifth pass), 1.8 minutes
in. ss_0p665v_100c and ff_0p735v_100c were not run.

That rule was withdrawn again (the failure note above, its last section): at ss_0p665v_0c on the cell of 1e6e71e
the first deck of 213 cycles settled none of its plateaus and the ring needed about 130 cycles of wait; the bench
keeps its fixed waits, and the costs before this section hold.
