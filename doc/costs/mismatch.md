# Cost of the mismatch bench

## The split static error (--static), every corner

Each row one `signoff sim signoff/patap.toml mismatch --corner CORNER --out build/signoff/mm2-COMMIT-CORNER`,
schematic (the cells' xschem netlists, {cwire} on every net), one ngspice thread a run, at most two of these runs at
once on the shared 8-core machine (1-minute load average 7 to 9 throughout: three other simulations on the machine beside them).
User time: the whole `signoff sim` command under `/usr/bin/time -v`. Static share: the part of the user time that
the static error's ngspice runs took: the wall time of each of the bench's decks (the time of its .log less that of
its .sp, in the run folder), summed over the static part's decks (curve, pump_*, nominal_bal*, seed*_p*) against
the spacing runs' decks, applied to the user time (the bench's runs go one after another).

| corner | commit | user time (min) | wall | static share (min) | spacing share (min) | detector-and-pump points | static retries | seeds decided | static_error_ps | spacing_error_ps (CI's run of 25c3749) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 3ee41a3 | 13.1 | 13:20 | 4.9 (4.5 against the run before, below) | 8.2 | 97 | 0 | 20 | 57.844 | 11.046 (11.05) |
| ss_0p665v_100c | 3ee41a3 | 12.4 | 12:52 | 5.3 | 7.1 | 102 | 0 | 20 | 53.976 | 13.8 (13.8) |
| ss_0p665v_0c | 3ee41a3 | 17.2 | 17:26 | 5.2 | 12.0 | 92 | 1 | 19 | 59.881, a lower bound | 12.951 (12.95) |
| ff_0p735v_0c | 3ee41a3 | 14.6 | 14:45 | 6.1 | 8.5 | 115 | 0 | 18 | 59.621, a lower bound | 8.916 (8.916) |
| ss_0p665v_0c | 9bb861b | 19.7 | 19:59 | 8.1 | 11.6 | 114 | 2 | 11 | 50.893, a lower bound | 12.951 |
| ff_0p735v_0c | 9bb861b | 15.8 | 15:56 | 7.7 | 8.1 | 123 | 5 | 16 | 63.759, a lower bound | 8.916 |
| ff_0p735v_100c | 5938e55, the static part switched on for the run | 16.0 | 16:08 | 8.7 | 7.2 | 157 | 0 | 18 | 48.26, a lower bound | 9.561 (9.561) |

The ff 100 C run was made on commit 5938e55 with its one line `do_static = args.static` set to True in the working
tree for that run alone (the sign-off command passes no --static), `--out build/signoff/mm2-5938e55s-ff_0p735v_100c`.
The static part costs 4.5 to 8.7 minutes a corner on this machine: within the aim of about 5 at tt, ss 100 C and
ss 0 C on 3ee41a3, over it at both fast corners (more points a seed where the charge is flat along vctl), and over
it on the later commits.

Every spacing figure (spacing_error_ps, the median, the nominal's, the ph side's rising edges, the worst seed,
vt_sigma_mv 15.041, the band and pump code) is the same as without the static part: the seeds' spacing runs are
the same runs. The ss 0 C runs made 3 retries of spacing runs (the spacing part's own budget, as before).
The commits between (9c1dd9e to 9bb861b) changed the static part's starts and settling checks for the seeds that
3ee41a3 left undecided at ss 0 C and ff 0 C; their run-on check decided fewer seeds and cost more (the failure note
'mm: the split static error left three seeds undecided at ss 0 C and ff 0 C'), and commit 5938e55 put 3ee41a3's
first start and run-on check back, keeping the fallbacks of a failed start, the grid as a guide and the bracket
halving.

Before (the spacing alone, the static error left out of the sign-off run): `signoff sim signoff/patap.toml mismatch
--corner tt_0p70v_25c --out build/signoff/mm2-base-tt` on b5ae60c, 513.0 s user (8.6 min), 8 min 40 s wall, under
the same load; its figures were the same as the run at tt above (spacing_error_ps 11.046, median 6.284, nominal
2.378, ph rise 7.66, worst seed 181, vt_sigma_mv 15.041, band 6, pump code 8, retries 0): the static part leaves the
spacing runs as they were. The other corners were not run before the change on this machine; CI's run of 25c3749
(README, 'What a sign-off costs') took 6.3 to 11.5 minutes of wall time a corner for the spacing alone, with every
core busy.

Where the static part's time goes (tt, 3ee41a3, from the decks' wall times): the line's curve, one ngspice run of
the macro held at seven vctl, 2.3 periods each, about 70 s; the nominal's gain pair and its grid of 15 points of the
detector-and-pump deck, about 40 s; each seed's points, 2 to 6 of them (about 2.6 s each: 4 periods of a deck of
195 transistors, at the bench's 4 ps step), about 10 s a seed. Cut or tried: a ramp of vctl in place of the
curve's held points (one run of 10.5 periods, about 30 s) lagged by 0.04 V and was dropped (the failure note 'mm:
a ramp of vctl gave the line's curve 0.04 V late'); the held-run search of the whole macro that it replaces cost
about 20 minutes a corner (below). What would cut more, not done: the seed's point at the lock point taken from its
spacing run's own charge (the two agree within 0.6 ps; about 50 s a corner, but the split check would go), a grid
of 11 points (about 10 s), six curve levels (about 10 s).

## Before: the held-run search (--static)

Both runs through signoff at tt_0p70v_25c, schematic (the cells' xschem netlists, {cwire} on every net), one
ngspice thread a run, on the shared 8-core machine. Cost: the user time of the whole `signoff sim` command
(/usr/bin/time -v), the bench's runs being one after another on one core.

| | before | after |
|---|---|---|
| command | `signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c --out build/signoff/mismatch-tt-before` | `signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c --out build/signoff/mismatch-tt-after` |
| tree | commit 1f4e4ee | commit a12fbd6 |
| machine load (1-minute load average) | 4.5 at its start, about 10 at its end | 12 to 15 throughout |
| user time | 328.8 s (5.5 min) | 1210.9 s (20.2 min) |
| wall time | 5 min 39 s | 26 min 18 s |
| runs | start, 3 search runs, 20 seed runs of 4.5 periods | start, 3 search runs, 2 nominal held runs, 20 seed runs of 4 periods, 49 held runs of 4 periods (0 to 7 a seed) and 1 retry |
| band, lock vctl | 5, 0.236 V | 6, 0.4157 V |
| pump code | (pump left out) | 8 |
| transistors with an offset | 684 | 819 (the pump's 131 and the filter's 4 added, drawn last) |
| spacing_error_ps (tap_spacing) | 10.858 (seed 181) | 11.242 (seed 181) |
| spacing_median_ps | 6.413 | 6.310 |
| spacing_nominal_ps | 2.479 | 2.525 |
| static_error_ps (static_phase_error_mismatch) | not printed | not printed: 8 seeds undecided; the 12 decided 4.6 to 19.5 ps (seed 79, -19.46 ps) |
| static_nominal_ps | | 0.299 |
| seeds, vt_sigma_mv | 20, 14.99 | 20, 15.04 |
| retries | 0 | 1 |

That run exited 1 (its seeds' balances undecided), so signoff judged none of the bench's rows; the figures above
are the bench's own printed ones (its command.log). The bench's later commits (a held run or a seed's first run
that has not settled runs on once; exit 0 when only balances failed) were not run over all 20 seeds: a run of its
own command with --seeds 3 (a switch of the bench then, since removed) on commit 09d576b (same header and cells) took 411.5 s user (417.7 s wall) for the
start, the search, the nominal's balance and seeds 11, 23, 37, which puts a whole corner at about 20 to 25 minutes
of one core at tt. No slow corner was run after the change (the slow corners before: CI's run of 1335711, 6 to 7
minutes a corner, README's figures).

The change in tap_spacing is the change of operating point: the bench now locks at the band that the loop locks on
at the corner (band 6 at tt, the loop bench's preset, vctl 0.4157 V) instead of band 5 at 0.236 V, with the pump and
filter in; each transistor outside the pump and filter keeps its offset.

Where the time goes after: each seed's first run (4 periods, its operating point solved with gmin stepping
allowed, since its offsets move the pump's amplifiers far from the nominal's guesses: about 45 s wall at the
load above) and its held runs (4 periods each, 15 to 30 s wall), 1 to 7 of them a seed: the pump's charge is far
from linear in vctl, and most seeds' loops climb to a second balance near the supply
(the failure note 'cp: the pump's charge turns positive again at high vctl, a second balance near the supply'), which takes the search several steps of up to 0.08 V.

The aim was about 5 minutes a corner on one core, 10 at most. The bench as it stands is about four times over it
(20.2 minutes at tt), and its static figure is not decided for 8 of 20 seeds. What
would bring it down, not done here: fewer held runs by a better first step (a seed's charge at the lock point
against the nominal's curve of charge over vctl, measured once in the nominal search), held runs shorter than
4 periods once the steps are small (settling is what sets their length), and the seeds' first runs with the
pump's nets guessed from a solution nearer their own (their gmin stepping costs about 7 s each).

### The bench at commit 92dd513, tt, whole

`signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c --out build/signoff/mismatch-tt-final` on commit
92dd513 (the bench's files as committed there): 1508.7 s user (25.1 min), 25 min 20 s wall, the machine about as
loaded. signoff judged the rows this time: tap_spacing missed, 11.242 ps (seed 181); mismatch_seeds met, 20;
mismatch_sigma met, 15.04 mV; static_phase_error_mismatch not measured (no static_error_ps printed). 13 of 20
seeds decided: +0.30 ps nominal; seeds 11 -18.81, 37 -19.79, 53 -13.94, 67 +5.58, 79 -19.46, 97 +12.95, 113
+5.07, 127 +7.31, 131 +8.33, 151 -4.56, 181 +10.27, 191 +7.15, and 199 +55.78 ps at vctl 0.0466 V (a balance
near the lower rail). Undecided: 23, 41, 83, 173 (a steady cycle-to-cycle spread of 0.86 to 3.11 ps after running
on), 101, 149, 163 (a start that did not solve once the bench's four retries were spent: retries = 4).

## The seeds' first operating points

A seed's offsets move the pump's replica and servo amplifiers far from the nominal's operating point, so its first
run, started from the nominal's saved state, solved by gmin stepping, which starts every node of the macro from
0 V. The cut: the seed's bias block, pump and filter solved alone first, with its offsets, every other net held at
the saved state's value (meas/mismatch.dc_deck, deck seedN_dc), and the whole deck started from those levels as
guesses by direct iteration with KLU (benches/mismatch.py, DC_SOLVER); where that fails (dc_start_misses counts
it, no retry) the start goes on as before (deck seedN_again, then Sparse, then from 0 V). The whole deck's
operating point is still the one its run starts from.

Runs (schematic), both at once on one machine, one core each, nothing else running but the tests for their
first five minutes: `signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c -j 1 --out OUT` under
`/usr/bin/time`, before on commit fd8cd29's tree (the bench as in CI's run of 0051b27), cut on commit d1b0299's tree with this
section's change (its cells, benches and meas/ the same as fd8cd29's but for the change).

| tt_0p70v_25c | before | cut |
|---|---|---|
| spacing_error_ps, spacing_median_ps, spacing_nominal_ps, spacing_ph_rise_ps | 11.244, 6.339, 2.369, 7.802 | the same |
| static_error_ps, static_median_ps, static_nominal_ps, split_check_ps | 56.854, 20.476, 0.296, 0.716 | the same |
| worst_seed, static_worst_seed, static_worst_vctl_v | 181, 163, 0.0339 | the same |
| vt_sigma_mv, vt_mean_mv, static_decided_seeds | 15.033, -0.115, 20 | the same |
| retries, static_retries | 1, 1 | the same |
| dc_start_misses | (none) | 1 (seed 181, which then took Sparse as before) |
| pump_points | 162 | 164 |
| each seed's worst spacing error | | the same for all 20 seeds |
| each seed's static error | | the same for 19 seeds; seed 37 -1.25 ps against -1.28 |
| the 20 seeds' first runs (their first deck's start to its waveform's end) | 233.1 s | 173.2 s |
| user time, wall | 658.2 s, 11:01 | 592.7 s, 9:56 |

The seeds' runs start from levels within about 1e-7 V of gmin stepping's, so their waveforms differ in the last
digits; the static part's search, which steps from them, took other points at seeds 11, 37 and 131 (two points
more in all) and moved seed 37's balance by 0.03 ps, within the search's resolution; no row's figure moved. The
cut takes 10 % of the bench's user time at tt (65 s), about 5 core-minutes over the five corners if the other
corners save as much (not measured there). Taken.
