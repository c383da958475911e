# What bench step costs, and what it gives

Bench step (row model_agreement) at one corner: the band search and the block measurements for one band and pump
code, the loop's factors at the lock point, the model, then the corner's whole transistor loop on a 10 ps step of
the reference. This file holds the runs that set its sizes, the bench's figures before and after the change to a
twin measurement, and its cost. Every figure names its run; "schematic" is the transistor loop, "model" the loop
model on block measurements of the schematic.

## The runs

- before: `signoff sim signoff/patap.toml step --corner tt_0p70v_25c --out build/signoff/step-tt-before` on
  commit 1f4e4ee (`python3 benches/step.py --jobs 2`: two calibration decks, then the +10 ps and -10 ps decks, two
  at a time, each run's response from its own baseline before the step; 2 ps step);
- after: `signoff sim signoff/patap.toml step --corner tt_0p70v_25c --out build/signoff/step-tt_0p70v_25c-after`
  and the same at ss_0p665v_0c, on commit c68bd27 (one simulation at a time: the factor deck, then the twin, the
  +10 ps and the -10 ps decks; each sign's response is its run less the twin; 3 ps step), both runs at once.

All on a machine shared with other runs (load average 9 to 12 on 8 cores throughout); the minutes below are the
processes' user time (`/usr/bin/time -v` around `signoff sim`) and the wall-clock times of the run folders' files.

## Figures, before and after (model and schematic)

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

## Cost (one core)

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
  model's factors and the transistor loop see the same step. The figures were not run at 2 ps with the twin
  (no time left in this session): how much the 3 ps step moves agree_pct is not measured.
- The default solver: `.options klu` gave the same factors to six digits in 101 s of user time against 92 s
  without it (the same four-cycle factor deck at tt, at the same time on the same machine).
- The run's length: the model's slowest response (the cycle plant's two signs and H(z)) at its 10 % crossing plus
  2 cycles, no margin. At ss 0 C the +10 ps response stood at 0.101 of the step at the run's last cycle, so that
  sign's figure is undecided and the bench fails there (its bound, at least 23.5 %, is printed on a comment line).
