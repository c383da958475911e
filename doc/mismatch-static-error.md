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

All figures here are from the schematic (the cells' xschem netlists, {cwire} on every net, junction areas, no
layout), at tt_0p70v_25c (band 6, pump code 8) and ss_0p665v_100c (band 2, pump code 11), the bench's own bands.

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
- A seed's own line held at a vctl (a diagnostic by hand, not a bench: meas/mismatch.curve_deck on the seed's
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
  of compliance at 0.04 V; the loop's ripple on vctl, which the held runs leave out, is largest there). At ss 100 C the same seed, near the rail
  too (0.068 V), is 2.2 ps (4 %) further out in its loop. The parts add where the excursion from the lock point is
  small; at seeds that balance near a rail the bench's figure is low by up to about 6 %. What would close it: each seed's own line held at its balance (one point of the macro, about
  12 s a seed), not done for the cost.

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
