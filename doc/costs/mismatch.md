# Cost of the mismatch bench: before and after the static error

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
own command with --seeds 3 on commit 09d576b (same header and cells) took 411.5 s user (417.7 s wall) for the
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

## The bench at commit 92dd513, tt, whole

`signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c --out build/signoff/mismatch-tt-final` on commit
92dd513 (the bench's files as committed there): 1508.7 s user (25.1 min), 25 min 20 s wall, the machine about as
loaded. signoff judged the rows this time: tap_spacing missed, 11.242 ps (seed 181); mismatch_seeds met, 20;
mismatch_sigma met, 15.04 mV; static_phase_error_mismatch not measured (no static_error_ps printed). 13 of 20
seeds decided: +0.30 ps nominal; seeds 11 -18.81, 37 -19.79, 53 -13.94, 67 +5.58, 79 -19.46, 97 +12.95, 113
+5.07, 127 +7.31, 131 +8.33, 151 -4.56, 181 +10.27, 191 +7.15, and 199 +55.78 ps at vctl 0.0466 V (a balance
near the lower rail). Undecided: 23, 41, 83, 173 (a steady cycle-to-cycle spread of 0.86 to 3.11 ps after running
on), 101, 149, 163 (a start that did not solve once the bench's four retries were spent: retries = 4).
