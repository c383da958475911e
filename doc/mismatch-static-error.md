# Static phase error under threshold mismatch: the mismatch bench's split balance point against closed loops

The row static_phase_error_mismatch asks for the largest static error over the mismatch bench's 20 seeds. The
bench (benches/mismatch.py; its module text has the whole method) does not close each seed's loop. It finds the
balance point of the seed's detector and pump with the line's control held, in two parts that add:

- the line's part: how the tap error e = t_fb - t_phb0 - period and the detector's input offset d = t_fb - t_ref
  move with vctl. The nominal macro is held at seven vctl from 0 to vdd, each point with its own operating point
  from the nominal's lock state and the line stages' source followers solved there (a ramp of vctl lagged: the
  failure note 'mm: a ramp of vctl gave the line's curve 0.04 V late'); with the lock run this gives the line's
  curve. A seed's e and d at any vctl are its own at the lock point (its spacing run) moved by the curve's change;
- the detector's and pump's part: the net charge per cycle into a held vctl of the seed's detector, pump and
  filter alone (their transistors with the seed's offsets, vbcp and vmid held at the seed's values), driven by
  the seed's own recorded ref and fb, fb delayed so that d is the seed's at that vctl.

The loop moves vctl the way that charge pushes it and settles where it first crosses zero that way from the lock
point; e there is the seed's static error e*. The search runs one point of the small deck at a time, guided by the
nominal's charge along the line's curve on a grid over the whole supply. A point of the small deck costs about a
tenth of a run of the macro. The approximations: the seed's line is taken to move with vctl as the nominal's does
(its own e and d only at the lock point), vctl is held (no ripple), and the bias lines vbcp and vmid are held at
their DC values.

Since commit 7e05ba0 (the last section, 'Own points, the second edge and fb moved in'): each
seed's own line is held at its balance and the balance searched again with the seed's own scale of the curve; every
held point of the line is read on fb's second edge; and the detector-and-pump deck moves fb to each point's delay
over its first period. Against closed loops from the loop bench's preset the bench then lies within 0.26 ps at tt,
0.32 ps at ss 0.665 V 0 C (the row's worst corner with the change) and 0.86 ps at ff 0.735 V 0 C for the three seeds
run at each (and 0.57 ps at a fourth at ff 0 C).

All figures here are from the schematic (the cells' xschem netlists, {cwire} on every net, junction areas, no
layout), at tt_0p70v_25c (band 6, pump code 8) and ss_0p665v_100c (band 2, pump code 11), the bench's own bands, and
in the last section ff_0p735v_0c (band 11, pump code 8).

## Runs

- Bench: `signoff sim signoff/patap.toml mismatch --corner CORNER --out build/signoff/mm2-COMMIT-CORNER`, the
  static part on by default on those commits: every corner but ff 100 C on commit 3ee41a3; ss 0 C and ff 0 C again
  on 9bb861b (its changes, for the seeds that 3ee41a3 left undecided there, decided fewer: the failure note 'mm: the
  split static error left three seeds undecided at ss 0 C and ff 0 C'); ff 100 C on 5938e55 (3ee41a3's starts and
  settling checks again, with the fallbacks of a failed start, the grid as a guide and the bracket halving). The
  static part ran with `--static` only from commit acbdef3 to the merge of that work, and by default again from
  commit e156586 on (`--no-static` left it out until the bench's switches were removed; it always runs now), as in CI's run of 7e23abb, whose figures at every corner are
  README's: 57.84 ps at tt, 53.98 at ss 100 C, and lower bounds of 59.88 at ss 0 C, 59.62 at ff 0 C and 48.26 at
  ff 100 C (1, 1 and 2 seeds undecided), the same as the runs above.
- A seed's own line held at a vctl (a diagnostic run outside the bench, not a bench: meas/mismatch.curve_deck on the seed's
  transistors from its spacing run's state, in build/dev), to tell the line's part of a difference from the rest.
- Closed loops: `python3 benches/mismatch_loop.py --seed S --band B --code K --vctl0 0 --ns 14 --from-run
  FOLDER:seedS --vctl-at V` (the script as of commit c431003, unchanged since) with the header, cells and start-up
  file of the tt or ss 100 C bench run's folder (as `make mismatch-loop` sets them): the seed's loop closed (vctl
  free on the filter, the pump at the bench's code), starting from the state of the seed's spacing run at the lock
  point, with vctl preset to V, the bench's balance for that seed, and the line stages' followers solved there by
  the operating point. If the bench's balance is the loop's, the loop stays there; the window is the run's last 40
  cycles (4 to 14 ns), half drift the window's second half's mean error less its first half's.

## The bench against closed loops

| corner | circuit | bench: e* at its balance vctl | closed loop: e (ps) | vctl at end | error p-p | half drift | the seed's own line held at the loop's vctl: e |
|---|---|---|---|---|---|---|---|
| tt | seed 41 (the row's worst) | +57.84 ps at 0.0424 V | +61.62 | 0.0435 V | 0.08 ps | -0.02 ps | +59.91 ps at 0.0435 V |
| tt | seed 23 | -21.93 ps at 0.6611 V | -22.69 | 0.6627 V | 0.01 ps | +0.00 ps | |
| ss 100 C | seed 41 (the row's worst there) | +53.98 ps at 0.0685 V | +56.17 | 0.0663 V | 0.03 ps | +0.02 ps | |
| ss 100 C | seed 11 | +0.50 ps at 0.3772 V | +0.10 | 0.3799 V | 0.06 ps | +0.02 ps | |
| ss 100 C | seed 23 | -23.73 ps at 0.5943 V | -24.75 | 0.5963 V | 0.05 ps | +0.02 ps | |

## What the runs show

- Every loop closed from the bench's balance stayed there (peak to peak 0.01 to 0.08 ps over the window, half drift
  0.02 ps at most), within 1.1 to 2.7 mV of the bench's vctl: the bench finds the loop's balance.
- Near the lock point (seed 11 at ss 100 C: +0.50 ps at 0.377 V) and near the supply (seed 23: -21.9 ps at 0.661 V
  at tt, -23.7 ps at 0.594 V at ss 100 C) the closed loop's error lies within 0.4, 0.8 and 1.0 ps of the bench's,
  the closed loop's a little further from zero each time.
- Near the lower rail (seed 41 at tt, the row's worst: +57.8 ps at 0.042 V) the loop settles within 1.1 mV of the
  bench's vctl but 3.8 ps further out. The seed's own line held at the loop's vctl gives +59.9 ps, so 2.1 ps of the
  difference is the line's part (over that excursion of 0.37 V the seed's line moves about 4 % more than the
  nominal's, whose shape the split takes), and 1.7 ps is the closed loop against a held vctl there (the pump is out
  of compliance at 0.04 V; the loop's ripple on vctl, which the held runs leave out, is largest there). [Later runs
  read that 1.7 ps otherwise: held runs of the line read on their first edge, before the stage followers settle,
  lie 1.5 to 1.8 ps short near the lower rail, and the same held runs read later agree with the loop within 0.07 ps:
  doc/failures/mm-curve-first-edge-followers.md and the last section.] At ss 100 C the same seed, near the rail
  too (0.068 V), is 2.2 ps (4 %) further out in its loop. The parts add where the excursion from the lock point is
  small; at seeds that balance near a rail the bench's figure is low by up to about 6 %. What would close it: each seed's own line held at its balance (one point of the macro, about
  12 s a seed), not done for the cost. [Done since, with the held points read on their second edge: the last
  section.]

- The detector-and-pump deck reproduces the macro's own pump charge at the lock point: over every seed the two
  differ by 0.02 to 0.54 ps of phase error (tt and ss 100 C, the deck's first run against the spacing run, the
  bench's stderr line for each seed), except seed 41 at tt, whose pump is still settling by about 10 % a cycle
  in both runs alike (cycle by cycle -14.1, -12.0, -10.6, -9.6 x 1e-15 C in the macro and -13.7, -12.0, -10.7,
  -9.7 x 1e-15 C in the deck); the bench prints the figure over the seeds near their balance as split_check_ps.
- The line's curve against the nominal's own held search runs at tt: 0.35 V +9.49 ps (curve +9.23), 0.55 V
  -14.39 ps (curve -14.34) (curve_check_ps 0.26; those search runs start from the previous run with the followers
  held, so they settle for six periods, while the curve's points start settled).
- The nominal circuit balances within 1.2 ps at both corners (+0.80 ps at 0.4127 V at tt, +1.18 ps at 0.3605 V at
  ss 100 C). Its charge along the line at tt (the bench's grid) is positive up to about 0.42 V, negative from there to
  about 0.53 V, positive again to about 0.63 V and negative above (the failure note 'cp: the pump's charge turns positive again at
  high vctl, a second balance near the supply'); a seed's pump offset moves that curve up or down, so its loop stops
  near the lock point, climbs to the balance near the supply (-10 to -32 ps at 0.54 to 0.69 V) or falls to one
  near the lower rail (+36 to +58 ps at 0.04 to 0.15 V, where the pump's down current runs out of headroom).

## The row

| corner | commit | seeds decided | static_error_ps (worst seed, its balance vctl) | static_median_ps | static_nominal_ps | split_check_ps (seeds) | curve_check_ps |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 3ee41a3 | 20 | 57.844 (seed 41, +57.84 ps at 0.0424 V) | 20.783 | 0.802 | 0.137 (2) | 0.26 |
| ss_0p665v_100c | 3ee41a3 | 20 | 53.976 (seed 41, +53.98 ps at 0.0685 V) | 23.606 | 1.183 | 0.544 (3) | (no other held run in band 2) |
| ss_0p665v_0c | 3ee41a3 | 19 | 59.881, a lower bound (seed 41 at 0.0451 V; 151 undecided) | | 0.927 | 0.292 (5) | |
| ff_0p735v_0c | 3ee41a3 | 18 | 59.621, a lower bound (seed 37 at 0.0040 V; 11, 83 undecided) | | 1.410 | 0.133 (2) | |
| ss_0p665v_0c | 9bb861b | 11 | 50.893, a lower bound | | 0.927 | 0.292 (5) | 0.185 |
| ff_0p735v_0c | 9bb861b | 16 | 63.759, a lower bound (seed 41 at 0.0035 V) | | 1.411 | 0.133 (2) | 0.194 |
| ff_0p735v_100c | 5938e55 (the static part switched on for the run) | 18 | 48.26, a lower bound (seed 37 at 0.0846 V; 79, 163 undecided: no balance within 0.3 ps after 12 points, the charge flat along vctl) | | 0.217 | 0.556 (8) | 0.154 |

Seeds over the row's 5 ps at tt: 18 of 20 (all but 11, -0.07 ps, and 67, +1.02 ps); they lie from -28.8 to +57.8
ps. The decided seeds already put the figure over 5 ps at every corner, so where seeds stay
undecided the bench prints the figure as a lower bound with static_undecided (9bb861b and 3ee41a3 alike); no
corner has every seed decided but tt and ss 100 C.

static_phase_error_mismatch fails at every corner: the nominal balances within 1.2 ps, but under 15 mV of
mismatch the decided seeds' loops settle up to about 58 ps from zero, most of them at a balance that the pump's
charge curve makes near one rail or the other. The design that holds the row (the pump's charge against vctl
away from the lock point, its offset under mismatch) is a later step's.

## Before: the held-run search

The bench's first static-error measurement (commits f22edf5 to 25c3749, `--static`) followed each seed's loop with
held runs of the whole macro, up to eight a seed (about 20 minutes more a corner at tt). At tt on 92dd513 it decided
13 of 20 seeds (4.6 to 55.8 ps); closed loops of the nominal and of seeds 11, 37, 67 and 79 from its held states
agreed with it within 0.26 ps. It left 7 seeds undecided (the charge of its two-cycle window alternating between
cycles, or starts that did not solve), could not find the nominal's balance at ss 100 C, and its failed starts ran
out the retries at both fast corners in CI's run of 0abc4b9 (the failure note 'Mismatch bench: the static error's
held runs took the spacing rows down at three corners'). Those figures are of an earlier circuit (819 transistors
with offsets, now 825).

## Closed loops from the loop bench's preset, since the PFD's reference moved to phb0

`make mismatch-loop CORNER=tt_0p70v_25c SEEDS="163 127 67" BAND=6 CODE=8 VCTL0=0.1` on commit 75aa3de, with the
header, cells and start-up file of the tt bench run of commit 3f2e654 (`signoff sim signoff/patap.toml mismatch
--corner tt_0p70v_25c`; the circuits, meas/mismatch.py and benches/mismatch_loop.py are the same in both commits):
each seed's whole macro with its offsets, vctl preset to the loop bench's 0.1 V, the pump enabled at 2.3 ns, 44 ns
at 2 ps, one thread each, schematic. Seeds 163 and 127 are the row's two worst at tt, 67 the worst of the other sign.

| seed | bench: e* at its balance vctl | closed loop: e (ps) | vctl at end | error p-p | half drift | settle |
|---|---|---|---|---|---|---|
| 163 | +53.33 ps at 0.0325 V | +56.90 | 0.0338 V | 0.006 ps | +0.003 ps | 6.3 ns |
| 127 | +52.14 ps at 0.0916 V | +54.44 | 0.0980 V | 0.016 ps | +0.007 ps | 13.3 ns |
| 67 | -35.00 ps at 0.6791 V | -33.88 | 0.6809 V | 0.005 ps | +0.003 ps | 18.4 ns |

Each loop settles from the preset (peak to peak under 0.02 ps over the window, half drift under 0.01 ps) within 1.3,
6.4 and 1.8 mV of the bench's vctl. The closed loop's error lies 3.57, 2.30 and 1.12 ps from the bench's, further
from zero at the two seeds near the lower rail, as above (the line's part and the pump out of compliance there):
the bench's figure is confirmed within 1 ps at none of the three, and is low by 4.4 to 6.7 % at the seeds near the
rail. The row's worst corner was not run this way (no mismatch run at the other corners on these circuits).

## Own points, the second edge and fb moved in (commit 7e05ba0)

What changed (benches/mismatch.py, committed as 7e05ba0; the runs below were made from the working tree on commit
28468b0 before that commit, whose bench differs from theirs only in the vctl from which a second own point is
judged due, and none of these runs took a second own point; the cells, meas/ and spice/ as on 28468b0, the circuits
unchanged since bc08efb; rtl/icp_trim.memh moved in 5aeb164, but not at the 4 GHz codes of the bands used here):

- Every held point of the line (the nominal's curve, and the seeds' own points below) runs 3.3 periods and is read on
  fb's second edge (CURVE_PERIODS, was 2.3: the first edge). The operating point solves the stage followers' vs at
  DC, the line's switching pumps them up in the first period, and near the lower rail the first edge read 1.5 to
  1.8 ps short of the settled figure (doc/failures/mm-curve-first-edge-followers.md). This was the part that the
  sections above put down to the closed loop against a held vctl.
- Own points: a seed whose balance lies more than OWN_SPAN (5 ps of the curve's move) from its lock point has its
  own macro held there (deck seedN_line1); its e and d there against its own at the lock point give its own scale
  of the nominal's curve (ke, kd), and the balance is searched again with it (a deck point at the own point, then
  secant steps; at most OWN_POINTS = 2 own points). The seeds' scales came out 0.95 to 1.18 at tt and 0.96 to 1.08 at
  ff 0 C, and 0.67 for seed 199 at ff 0 C (its line 306.5 ps at the lock point, its bias 0.16 V off).
- fb moved in: each point of the detector-and-pump deck starts fb at the lock point's delay (the one that the
  detector's held state belongs to) and moves it to the point's delay over the first period (fb_ramp). Started at the
  point's delay, the deck put the detector of seed 163 at ff 0 C, fb 57 to 61 ps late at vctl 0 to 0.042 V, on its
  other branch (dn high 212 ps a cycle, up 16 to 24 ps; -1.69e-14 C a cycle at 0.0422 V where the branch of the loop
  gives -0.75e-15 C), and the search found a balance at 0.0027 V where the loop settles at 0.0348 V. A point whose up
  pulse less dn pulse a cycle lies more than BRANCH_TOL (62.5 ps) from its fb offset is now not taken (the seed
  undecided; a note for a grid point); none was in the runs below.

Runs (all schematic):

- Bench: `PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/patap.toml mismatch --corner C --out
  build/signoff/mismatch-C` for C = tt_0p70v_25c and ff_0p735v_0c, then ss_0p665v_0c and ff_0p735v_100c ('v2'
  below: all three changes). 'v1': the same without fb moved in (a first pass, folders overwritten by v2; its
  stderr kept in build/mmb/v1/). 'before': at tt the run of commit 3f2e654 (the bench's static part as on 28468b0), at ff 0 C the
  unchanged bench of 28468b0 (`--out build/mmb/base-ff_0p735v_0c`, the same figures as CI's run of 6d6fcb8).
- Closed loops from the loop bench's preset: `make mismatch-loop CORNER=C SEEDS="..." BAND=B CODE=K VCTL0=0.1`
  (benches/mismatch_loop.py: every node at 0 V but vctl and the pump's px, ny and dum at 0.1 V, the pump released at
  2.3 ns, 44 ns at 2 ps, one thread; B and K the bench's own band and code, so that each loop closes the bench's
  circuit: 6 and 8 at tt and 11 and 8 at ff 0 C, the loop bench's too, and 3 and 9 at ss 0 C, where the loop bench's
  preset at 0.15 fF is band 4, code 8). At tt the runs of seeds 163, 127 and 67 from the section above (commit
  75aa3de): the decks that 28468b0 writes for them are the same text (each deck body made again from the tt folder's
  cells and found in the stored deck), so they were not run again. At ff 0 C seeds 199 (the row's worst there), 163
  (the worst near the lower rail) and 67 (the worst of the other sign), and 127, on 28468b0 with the working tree
  (benches/mismatch_loop.py as in 7e05ba0). Seed 199's first
  analysis failed ("phb0 edges at 3.2579 ns and 3.4528 ns are 194.94 ps apart"): from 0 V its bias charges slowly,
  phb0 first switches at 3.26 ns with one short period of 195 ps, and fb stays still from 3.99 to 6.51 ns (10
  cycles); from 6.51 ns both run one period apart and the loop locks. It was analysed again with
  `MM_LOOP_ARGS="--post --from-ns 7"` (benches/mismatch_loop.py --from-ns: the edge checks and settle_ns from 7 ns
  instead of from the release; the window is the run's last 40 cycles either way). At ss 0 C, once its bench run
  (below) had made it the row's worst corner, seeds 199 (the worst there), 163 and 67, likewise.

| corner | seed | bench before: e* at vctl | bench v1 | bench v2: the split alone | v2: own point, e (ke) | bench v2: e* at vctl | closed loop: e at vctl | loop p-p, half drift, settle | v2 - loop |
|---|---|---|---|---|---|---|---|---|---|
| tt | 163 (the row's worst) | +53.33 ps at 0.0325 V | +56.87 ps at 0.0337 V | +55.07 ps at 0.0332 V | +56.93 ps (1.038) | +56.85 ps at 0.0339 V | +56.90 ps at 0.0338 V | 0.006, +0.003 ps, 6.3 ns | -0.05 ps |
| tt | 127 | +52.14 ps at 0.0916 V | +54.49 ps at 0.0968 V | +53.23 ps at 0.0941 V | +54.86 ps (1.039) | +54.43 ps at 0.0972 V | +54.44 ps at 0.0980 V | 0.016, +0.007 ps, 13.3 ns | -0.01 ps |
| tt | 67 | -35.00 ps at 0.6791 V | -33.62 ps at 0.6794 V | -35.28 ps at 0.6790 V | -33.61 ps (0.948) | -33.62 ps at 0.6794 V | -33.88 ps at 0.6809 V | 0.005, +0.003 ps, 18.4 ns | +0.26 ps |
| ff 0 C | 199 (the row's worst) | +66.00 ps at 0.3646 V | +63.79 ps at 0.3628 V | +66.08 ps at 0.3650 V | +63.55 ps (0.666) | +63.83 ps at 0.3624 V | +64.69 ps at 0.3548 V | 0.034, -0.016 ps, 17.0 ns | -0.86 ps |
| ff 0 C | 163 | +62.53 ps at 0.0028 V | +65.89 ps at 0.0027 V | +60.67 ps at 0.0330 V | +62.35 ps (1.029) | +62.31 ps at 0.0333 V | +62.28 ps at 0.0348 V | 0.001, +0.001 ps, 6.3 ns | +0.03 ps |
| ff 0 C | 67 | -30.58 ps at 0.7176 V | -29.73 ps at 0.7182 V | -30.67 ps at 0.7175 V | -29.71 ps (0.963) | -29.73 ps at 0.7181 V | -29.88 ps at 0.7204 V | 0.001, +0.001 ps, 17.2 ns | +0.15 ps |
| ff 0 C | 127 | +59.30 ps at 0.0935 V | +61.53 ps at 0.0985 V | +60.09 ps at 0.0947 V | +62.03 ps (1.038) | +61.53 ps at 0.0985 V | +60.96 ps at 0.1049 V (88 ns; at 44 ns +60.33 ps at 0.1094 V, not settled) | 0.001, +0.000 ps, 35.5 ns | +0.57 ps |
| ss 0 C | 199 (the row's worst) | (not run) | (not run) | +63.42 ps at 0.0382 V | +66.87 ps (1.068) | +66.80 ps at 0.0388 V | +67.12 ps at 0.0380 V | 0.002, +0.001 ps, 13.1 ns | -0.32 ps |
| ss 0 C | 163 | (not run) | (not run) | +53.40 ps at 0.0383 V | +54.68 ps (1.025) | +54.57 ps at 0.0392 V | +54.76 ps at 0.0374 V | 0.002, +0.001 ps, 6.3 ns | -0.19 ps |
| ss 0 C | 67 | (not run) | (not run) | -28.21 ps at 0.6439 V | -27.39 ps (0.967) | -27.39 ps at 0.6441 V | -27.63 ps at 0.6453 V | 0.002, +0.001 ps, 16.2 ns | +0.24 ps |

The row (v2): tt_0p70v_25c 56.854 ps (seed 163 at 0.0339 V; every seed decided, static_median_ps 20.476,
static_nominal_ps 0.296, split_check_ps 0.716 over 4 seeds, 18 own points, 162 deck points, one static retry: a
start of seed 83's own point that did not solve with KLU, solved with Sparse); ff_0p735v_0c 63.832 ps (seed 199 at
0.3624 V; every seed decided, static_median_ps 18.897, static_nominal_ps 0.273, split_check_ps 0.717 over 6 seeds,
curve_check_ps 0.081, 14 own points, 159 deck points). The spacing figures are the same as before the change at
both corners (tap_spacing 11.244 and 11.983 ps, seeds 20, vt_sigma_mv 15.033; the change touches nothing that the
spacing runs use). At the other two corners that CI's run of 6d6fcb8 gave the largest figures, the same command:
ss_0p665v_0c 66.799 ps (seed 199 at 0.0388 V; band 3, code 9; every seed decided, 15 own points;
62.76 ps in CI's run of 6d6fcb8) and ff_0p735v_100c 62.529 ps (seed 41 at 0.0605 V; band 9, code 7; every seed
decided, 13 own points, split_check_ps 1.034 over 11 seeds; 58.89 ps in that run). With the change the row's worst
corner is ss 0.665 V 0 C (66.80 ps), no longer ff 0.735 V 0 C (66.00 ps in CI's run of 6d6fcb8, 63.83 ps now); ss
100 C was not run again (51.19 ps in that run).

What the runs show:

- At tt the bench lies within 0.26 ps of the closed loop at the three seeds (0.05 ps at the row's worst), at ss 0 C,
  the row's worst corner now, within 0.32 ps (0.32 ps at the row's worst, seed 199, the bench low), and at ff 0 C
  within 0.86 ps (0.86 ps at the row's worst there, seed 199, the bench low; 0.03, 0.15 and 0.57 ps at seeds 163, 67
  and 127). The check of 1 ps holds at the three corners for these seeds, at ff 0 C's worst seed with 0.14 ps left.
  The bench's row figure lies under the loops' largest by 0.05 ps at tt, 0.32 ps at ss 0 C and 0.86 ps at ff 0 C.
- Seed 199 at ff 0 C balances mid-range (0.36 V), where the charge moves little with vctl, so a small charge offset
  moves the balance far. Its whole macro (pump in) held at the loop's vctl, 0.3548 V, for 48 periods settles at
  e = +64.58 ps (the loop +64.69) with a net charge of +5.0e-17 C a cycle (0.7 ps at the nominal's detector gain),
  and held at 0.3628 V (10 periods) gives +63.85 ps and -2.3e-17 C: the held macro balances near 0.360 V, about
  6 mV above the loop, whose vctl ripples by 6.2 mV peak to peak there, and the bench's deck 2 mV above the held
  macro (build/mmb/held_q.py, a diagnostic script, not committed). So about 0.6 of the 0.86 ps is the closed loop against a held
  vctl and about 0.2 ps the deck against the macro; the bench reads it low. The held macro's e also falls by 0.2 ps
  from its fourth period to its fortieth (+64.78 to +64.58 ps), a slower settling than the seeds' 4-period runs see.
- At seed 67 (both corners, near the upper rail) the loop lies 0.15 and 0.26 ps further from zero than the bench; at
  tt its own line held 12 periods at the loop's vctl gives -33.65 ps against the loop's -33.88 ps (ripple 2.7 mV
  peak to peak): the same closed-loop part, small there.
- Seed 127 at ff 0 C had not settled in 44 ns from the preset (half drift +0.47 ps; vctl 0.1094 V against the
  bench's 0.0985 V); run for 88 ns (`MM_LOOP_ARGS="--ns 88"`, the 44 ns outputs kept in build/mmb/loop44-ff0-s127/)
  it settled at +60.96 ps at 0.1049 V (settle_ns 35.5), 0.57 ps under the bench's +61.53 ps: the bench reads high
  there, its balance 6 mV below the loop's.

Cost (the runs' own file times, ngspice decks only; the machine ran 8 to 10 simulations on 8 cores during these
runs, so the minutes are high and the shares are the better guide): at tt the 18 own points took 434 s and the 27
deck points of the searches again 105 s, 539 s of the run's 1947 s of decks (28 %); in the v1 pass at tt, on a
less loaded machine, 241 s and 58 s of 1229 s (24 %); at ff 0 C 335 s and 104 s of 1992 s (22 %); at ss 0 C 241 s
and 67 s of 1401 s (22 %); at ff 100 C 215 s and 96 s of 1482 s (21 %). The curve's points, 3.3 periods instead of
2.3, took 90 to 120 s against 91 s before. On one free core that is about 3 to 5 minutes more a corner on the
bench's 12 to 17, or about 20 core-minutes more over the five corners.
