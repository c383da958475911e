# Cost of the bench tuning

What the bench tuning costs at one corner, before and after it was cut to the two ends of each band's fine tune,
and what its figures were. Schematic, every figure from the bench's own runs:
`signoff sim signoff/patap.toml tuning --corner CORNER --out build/signoff/tuning-CORNER-LABEL`, run under
`/usr/bin/time -v` from a worktree of the project (run time on one core = the user time of that command and its
children: signoff, the bench's Python and its ngspice runs, each ngspice on one thread).

## What changed

Before (commit 1f4e4ee): every band 0..15 at four values of vctl over the pump's compliance, the first read 7
periods after the start, each of the others one period after a step of a third of the range; 16 periods of the
band's own input period a band.

After (commit 71b794b): every band at the two ends of the compliance only (the rows need each band's
greatest and least delay, which are at the ends: the delay falls monotonically with vctl). rbias's outputs are
clamped at their operating point for the first 2 periods (doc/failures/dl-sweep-start-bias-kick.md); the low end
is read max(1 ns, 4 periods) after the start, the high end max(0.875 ns, 2.5 periods) after the step, and each
reading is checked against the same reading one period earlier (at most 1 ps apart, else the bench fails). 10 to
11.5 periods a band (fewer simulated nanoseconds where the period is long).

The compliance (benches/model.py's compliance(), the pump's currents at codes 5 and 14, two decks) is the same in
both and is not this bench's to cut; it took about 70 to 80 s of one core a corner in these runs.

## Figures and cost

| corner | figure | before (1f4e4ee) | after (71b794b) | reference (--long-settle at 71b794b) |
|---|---|---|---|---|
| tt_0p70v_25c | f_low_ghz (range_low, <= 3.2) | 1.8880 | 1.8888 | (bands 0..6 only) |
| tt_0p70v_25c | f_high_ghz (range_high, >= 4.8) | 7.7559 | 7.8295 | 7.8305 |
| tt_0p70v_25c | overlap_pct (band_overlap, >= 10) | 53.6369 (pair 5-6) | 49.1295 (pair 5-6) | 49.2256 (pair 5-6) |
| tt_0p70v_25c | settle_drift_max_ps | (not read) | 0.1845 | 0.0003 |
| ss_0p665v_100c | f_low_ghz | 1.2410 | 1.2411 | (bands 0..3 only) |
| ss_0p665v_100c | f_high_ghz | 5.6528 | 5.7120 | 5.7196 |
| ss_0p665v_100c | overlap_pct | 32.9466 (pair 2-3) | 24.0598 (pair 1-2) | 24.8015 (pair 1-2) |
| ss_0p665v_100c | settle_drift_max_ps | (not read) | 0.5235 | 0.0015 |

The delays that set them (ps; low end / high end of the compliance, tt 0.090 / 0.530 V, ss 0.110 / 0.450 V):

| corner | band | before | after | reference |
|---|---|---|---|---|
| tt_0p70v_25c | 0 (f_high) | 183.5 / 128.9 | 180.7 / 127.7 | 180.8 / 127.7 |
| tt_0p70v_25c | 5 and 6 (overlap) | 272.1 / 210.4, 300.6 / 239.2 | 266.7 / 209.0, 296.7 / 238.3 | 266.8 / 209.0, 296.8 / 238.3 |
| tt_0p70v_25c | 15 (f_low) | 529.7 / 470.8 | 529.4 / 470.8 | |
| ss_0p665v_100c | 0 (f_high) | 227.4 / 176.9 | 222.6 / 175.1 | 222.9 / 174.8 |
| ss_0p665v_100c | 1 and 2 (overlap) | 257.6 / 203.4, 292.8 / 239.4 | 248.7 / 200.9, 287.0 / 237.2 | 248.9 / 200.7, 287.2 / 237.0 |
| ss_0p665v_100c | 15 (f_low) | 805.8 / 757.6 | 805.8 / 758.1 | |

Runs: before, `signoff sim signoff/patap.toml tuning --corner CORNER --out build/signoff/tuning-CORNER-before` on a
worktree at commit 1f4e4ee; after, the same command (`--out build/signoff/tuning-CORNER-after3`) on a worktree at
commit 71b794b; reference, the bench at commit 71b794b run outside signoff in a folder with the after run's header and
cells (`SIGNOFF_DIR`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_VDD`, `SIGNOFF_CORNER` set, then
`python3 benches/tuning.py --long-settle --bands 0..6` at tt and `--bands 0..3` at ss; switches of the bench at
that commit, since removed: the bench takes no argument now), whose bands ran at the
same periods as the after run's. The reference's f_low_ghz covers only its bands and is not the row's figure.

Run time on one core (user time, /usr/bin/time -v) and the simulated time of the line's decks (line_ns, a count
that does not depend on the machine's load):

| corner | before: user s (wall) | before: line ns | after: user s (wall) | after: line ns |
|---|---|---|---|---|
| tt_0p70v_25c | 599.9 (12:58, 77 % of a core) | 83.7 | 354.8 (12:09, 48 %) | 53.1 |
| ss_0p665v_100c | 722.6 (15:11, 79 %) | 116.3 | 409.0 (13:11, 52 %) | 70.2 |

Both include the compliance (about 75 s) and rbias's operating point (0.03 s). The line's decks of the cut bench
cost 63 % (tt) and 60 % (ss) of the former simulated time; the user time fell to 59 % and 57 % of the former,
with the machine more loaded after than before. A run of the same schedule with the low end's least count at 3
periods (commit c97ee75) took 270.1 s at tt with the machine at 12 (line decks about 50 ns). The reference runs
took 362.2 s (tt, 7 bands) and 247.9 s (ss, 4 bands).

For the sign-off's sum (signoff/patap.toml runs the bench at five corners): about 4.5 to 7 minutes of one core
a corner, by the machine's load, against 10 to 12 before; about 25 to 35 minutes in all against 50 to 60.

At ff_0p735v_0c (the corner where the line settled slowest in the former stage's runs), the bench at commit
71b794b (`--out build/signoff/tuning-ff_0p735v_0c-after3`) gave f_low_ghz 2.8497, f_high_ghz 9.4437,
overlap_pct 68.4856 (pair 9-10), largest settle drift 0.058 ps, 44.3 ns of line decks, 305.7 s of one core; no
run before was made there. The README's table, from CI's run of commit 1335711 (its bench and circuits are those
of 1f4e4ee, only comments differ; the runs before at tt and ss gave that table's figures), gives 2.833, 9.402 and
71.09 there.

Machine: 8 cores shared with other runs; load average 8 to 13 during the runs before, 12 to 14 during the runs
after (other benches and their tests), so the user times carry some of the load's slowing (two runs at tt of
nearly the same schedule, commits c97ee75 and 96eb2cd with 50 and 53 ns of line decks, took 270 s and 338 s);
line_ns is exact.

## Resolution

The delay at a vctl end is one measured wavefront through each stage, its edges interpolated on a time step of at
most 5 ps (against 2 ps the delay moved by at most 0.4 ps, the same in both). After the cut, the settling checks
bound what is left of the settling to about the largest drift printed (settle_drift_max_ps, at most 0.6 ps here);
the reference runs (`--long-settle` at 71b794b: 18 periods before the low end, 12 after the step) give the settled
delays.
So the after figures resolve a delay to about 0.5 ps: f_high_ghz to about 0.4 % (0.03 GHz at tt, 0.02 at ss),
f_low_ghz to about 0.1 %, overlap_pct to about 2 points (two delays of 0.5 ps over a fine range of 50 ps). Against
the reference they were within 0.1 ps at tt and 0.3 ps at ss (the low ends still a little short, the high ends a
little long, so that f_high_ghz and overlap_pct read low: 0.13 % and 0.74 points at ss), within that resolution.

The figures before carried the settling error of their first vctl value (7 periods after an unclamped start) and
of their high end (one period after each step): against the reference, at ss_0p665v_100c the slow ends of bands
0 to 3 read 3.4 to 8.7 ps long and their fast ends 1.4 to 2.7 ps long, at tt (bands 0, 5, 6) 2.7 to 5.3 ps and
0.9 to 1.4 ps, which moved f_high_ghz by 1.2 % (ss) and 1.0 % (tt) and overlap_pct by 8.1 points (ss) and 4.4
points (tt). The figures before and after agree within that error, and each differs in the direction that it
gives: the delays before read long, so f_high_ghz before is lower, and overlap_pct before is larger, since the
overlap of a pair is the faster band's slow end, which read longest, less the slower band's fast end. f_low_ghz,
from band 15 at its long period (7 periods there were 3.5 and 4.4 ns), agrees within 0.05 %.

## The plot

benches/tuning_plot.py draws what the bench measures: each band's two ends, joined by a dotted straight line that
is no measurement. The rows' quantities (each band's range, the overlap of adjacent bands, the delays of 3.2, 4.0
and 4.8 GHz) read off it as before; the fine tune's curvature within a band (its slope falls about 1.4x from the
low end to the high end) is no longer drawn, and is in the model bench's delay table (five points a band).
