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
