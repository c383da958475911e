# Cost of the mismatch bench: before and after the static error

Both runs through signoff at tt_0p70v_25c, schematic (the cells' xschem netlists, {cwire} on every net), one
ngspice thread a run, on the shared 8-core machine. Cost: the user time of the whole `signoff sim` command
(/usr/bin/time -v), the bench's runs being one after another on one core.

| | before | after |
|---|---|---|
| command | `signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c --out build/signoff/mismatch-tt-before` | `signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c --out build/signoff/mismatch-tt-after` |
| tree | commit 1f4e4ee | AFTER_TREE |
| machine load (1-minute load average) | 4.5 at its start, about 10 at its end | 12 to 15 throughout |
| user time | 328.8 s (5.5 min) | AFTER_USER |
| wall time | 5 min 39 s | AFTER_WALL |
| runs | start, 3 search runs, 20 seed runs of 4.5 periods | start, 3 search runs, 2 nominal held runs, 20 seed runs of 4 periods, AFTER_HOLDS held runs of 4 periods |
| band, lock vctl | 5, 0.236 V | 6, 0.4157 V |
| pump code | (pump left out) | 8 |
| transistors with an offset | 684 | 819 (the pump's 131 and the filter's 4 added, drawn last) |
| spacing_error_ps (tap_spacing) | 10.858 (seed 181) | AFTER_SPACING |
| spacing_median_ps | 6.413 | AFTER_MEDIAN |
| spacing_nominal_ps | 2.479 | AFTER_NOMINAL |
| static_error_ps (static_phase_error_mismatch) | not printed | AFTER_STATIC |
| static_nominal_ps | | 0.30 |
| seeds, vt_sigma_mv | 20, 14.99 | AFTER_SIGMA |
| retries | 0 | AFTER_RETRIES |

Where the time goes after: each seed's first run (4 periods, its operating point solved with gmin stepping
allowed, since its offsets move the pump's amplifiers far from the nominal's guesses: about 45 s wall at the
load above) and its held runs (4 periods each, 15 to 30 s wall), 1 to 7 of them a seed: the pump's charge is far
from linear in vctl, and most seeds' loops climb to a second balance near the supply
(doc/failures/cp-second-balance-near-supply.md), which takes the search several steps of up to 0.08 V.

The aim was about 5 minutes a corner on one core, 10 at most. The bench as it stands is well over that. What
would bring it down, not done here: fewer held runs by a better first step (a seed's charge at the lock point
against the nominal's curve of charge over vctl, measured once in the nominal search), held runs shorter than
4 periods once the steps are small (settling is what sets their length), and the seeds' first runs with the
pump's nets guessed from a solution nearer their own (their gmin stepping costs about 7 s each).
