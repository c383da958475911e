# static_phase_error_mismatch, attempt 6: the servoed pump with a 2-fin switch copy, in cells/cp

Row: the largest static phase error over the mismatch bench's 20 seeds (15 mV sigma on every transistor's
threshold), at most 5 ps, at every corner. Before this attempt the cells (the follower pump) gave 56.85 ps at tt,
53.79 ps at ss 100 C, 65.47 ps at ss 0 C, 63.83 ps at ff 0 C and 62.53 ps at ff 100 C (CI's run of 152c0d1), every
seed decided; attempt 5 (the same servoed pump with a 1-fin switch copy) gave 18.32 to 51.03 ps and left cells/
again because band_overlap fell to 3.56 % at ss 100 C.

The cell: tools/pump_variants.py --attempt 60, drawn as cells/cp.sch: attempt 5's cell (variant 57) with A3's
switch copy N131 at 2 fins (was 1). No follower and no replica: the pumping legs park on dum, a capacitor, A1
trims the source legs until dum sits at vctl, so that the parked source and sink currents of the very legs that
pump are equal, and A3 holds the sink legs' current flat over vctl. With the copy at 1 fin beside the 16-fin
switches the copy dropped more than the switches, by an amount that moves with vctl, and the sink current fell 7 %
over code 5's compliance at ss 100 C (doc/failures/cp-servo-copy-switch-compliance.md); at 2 fins it falls 2.0 %.

What else changed with it:
- meas/pump.py: every pump-currents operating point after a deck's first starts from the point before it (a
  `.nodeset` of every net at the previous op's level, direct iteration first). Solved straight by gmin stepping, the
  operating point at ss 0 C, code 8, 0.31 V failed from the previous transient's state and from 0 V alike
  (doc/failures/cp-servo-op-continuation.md). The currents at tt and ff 0 C are the same to the printed digits.
- meas/mismatch.py solves every operating point with the pump's inputs parked, as in attempt 5
  (doc/failures/mm-servo-op-overlap.md), and the two pump faults are made again on the cell.
- Every design input made again from the cells by `make design-inputs` on commit 50994ff (commit 867f982): the ten
  model runs and their parameter sets, the trim table and ROM, the loop presets (tt band 6 code 7, ss 100 C band 2
  code 9, ss 0 C band 3 code 9, ff 0 C band 11 code 9, ff 100 C band 9 code 7) and the samplers' thresholds. It
  ran in 19.8 minutes on 8 cores.

## Figures of the cell (schematic, the cells' xschem netlists, {cwire} on every net)
Compliance, `python3 tools/pump_mc.py --pump build/v60.spice --kit-cells KIT --corner C --compliance
5,6,7,8,9,10,11,12` (the nominal pump's currents on a 20 mV grid, meas/pump.py's compliance_range; KIT the
cells.spice of a model bench run): ss 100 C 0.13 .. 0.45 V at codes 5 .. 8 and 0.15 .. 0.45 V at 9 .. 12; ss 0 C
0.11 .. 0.49 V at 5 and 6 down to 0.15 .. 0.47 V at 11 and 12; tt 0.11 .. 0.51 V to 0.15 .. 0.51 V; ff 0 C
0.13 .. 0.55 V and ff 100 C 0.13 .. 0.53 V, the low end 0.15 V at codes 10 .. 12.

Loop bench (`signoff sim signoff/patap.toml loop --corner C`, make design-inputs' own runs on the presets made for
the cell): locked at every corner.

| corner | static_phase_error ps | error peak to peak ps | vctl drift mV |
|---|---|---|---|
| tt_0p70v_25c | 0.405 | 0.006 | 0.061 |
| ss_0p665v_100c | 1.716 | 0.035 | 0.156 |
| ss_0p665v_0c | 1.662 | 0.004 | 0.033 |
| ff_0p735v_0c | 0.857 | 0.676 | 0.187 |
| ff_0p735v_100c | 1.450 | 0.090 | 0.247 |

Power at tt 2.314 mW (2.352 mW with the follower pump).

Mismatch bench (`signoff sim signoff/patap.toml mismatch --corner C -j 1` on commit 867f982) and tuning bench
(`signoff sim signoff/patap.toml tuning --corner C -j 1`, same tree):

| corner | static_phase_error_mismatch ps (worst seed) | median ps | decided | tap_spacing ps | band_overlap % |
|---|---|---|---|---|---|
| tt_0p70v_25c | 25.65 (101) | 7.40 | 20 of 20 | 11.24 | not run here |
| ss_0p665v_100c | 18.22 (97) | 5.98 | 20 of 20 | 13.69 | 28.02 |
| ss_0p665v_0c | 18.32 (101) | 6.51 | 20 of 20 | 12.98 | 31.91 |
| ff_0p735v_0c | 50.04 (199) | 5.95 | 20 of 20 | 11.98 | 73.62 |
| ff_0p735v_100c | 24.93 (101) | 8.06 | 20 of 20 | 9.87 | not run here |

Restoring slope (`make pump-slope CORNER=C`, benches/pump_slope.py, the lock code's compliance at the loop bench's
preset band): see doc/pump-slope.md, its section on this cell.

## What the figures say
- Better than the follower pump at every corner by a factor of 1.3 (ff 0 C) to 3.6 (ss 0 C), far from 5 ps, and
  every seed decided at every corner (attempt 5 left seed 127 undecided at ss 100 C and ff 100 C). band_overlap is
  back above 10 % at ss 100 C (28.02 %; 35.84 % with the follower pump, whose compliance reached 0.47 V there).
- Seed 101 sets the figure at tt, ss 0 C and ff 100 C and seed 199 at ff 0 C (its bias block starts off the
  nominal's state there, as in attempt 5); the medians lie at 6 to 8 ps, so the spread of every seed, not one
  outlier, keeps the row unmet.
- The split at tt (doc/pump-slope.md, its section on the servoed pump's device split): first-order, every pump
  transistor with +15 mV alone, the pump's sigma is 4.70 ps, 4.63 ps of it A1's eight transistors (1.2 to 2.0 ps
  each), every other transistor together 0.78 ps. A1 holds dum at vctl plus its offset, and at each turn-on the
  switch nodes px and ny (about 13 fF together) carry that offset's charge into vctl, both of one sign. The mismatch
  bench's split at tt (each seed's offsets on one block alone, `make mismatch-diag`): cp 21.33 ps worst (median
  7.98), pfd 6.16 ps (1.13), rbias 0.88 ps, the line and the rest 0.89 ps.
- Next: take A1's offset out of dum - vctl (a chopped A1, its inputs and mirrors exchanged every cycle, or a servo
  that compares the switch nodes' charge rather than two voltages), then the PFD's share.

## Doubled wire loads
`signoff sim signoff/patap.toml loop --corner C --at cwire=0.3e-15 -j 1` on commit 867f982 (the presets at 0.3 fF
from the same make design-inputs): locked at every corner, where the follower pump did not settle at ss 100 C.

| corner | static_phase_error ps | error peak to peak ps | vctl drift mV |
|---|---|---|---|
| tt_0p70v_25c | 0.235 | 0.037 | 0.167 |
| ss_0p665v_100c | 0.995 | 0.015 | 0.043 |
| ss_0p665v_0c | 0.884 | 0.069 | 0.150 |
| ff_0p735v_0c | 1.083 | 0.661 | 0.195 |
| ff_0p735v_100c | 0.665 | 0.477 | 0.080 |

## CI's run of 3f96126
`bash .ci/run` on a clean clone with ../shared beside it and an empty HOME, 8 cores (the cell and the design inputs
made from it; one core of `make pump-sensitivity` beside its first 8 minutes). It ended in SIGNOFF FAIL, on two
things that this cell brought out in benches, both since repaired: the logic bench's loss-of-lock case read the
pump's reaction 2 clk early, where a t8 streak ran into the rate jump (logic_bench 1, met before;
doc/failures/logic-loss-streak-before-jump.md), and the step bench's loop-factor deck read K_PD < 0 at both ss
corners while the pump's servos settled, so model_agreement had no figure there
(doc/failures/step-factor-plateaus-servo-settle.md). The rows that the cell moves:

| corner | static_phase_error_mismatch ps (seed) | undecided | tap_spacing ps | static_phase_error ps | band_overlap % | bandwidth_low / high MHz | supply_ripple_jitter ps | random_jitter ps |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 25.65 (101) | 0 | 11.24 | 0.405 | 45.83 | 20.20 / 34.52 | 1.811 | 0.303 |
| ss_0p665v_100c | 18.22 (97) | 0 | 13.69 | 1.716 | 28.02 | 23.16 / 34.67 | 1.813 | 0.352 |
| ss_0p665v_0c | 18.32 (101) | 0 | 12.98 | 1.662 | 31.91 | 17.14 / 32.20 | 2.442 | 0.292 |
| ff_0p735v_0c | 50.04 (199) | 0 | 11.98 | 0.857 | 73.62 | 20.04 / 32.38 | 1.294 | 0.214 |
| ff_0p735v_100c | 24.93 (101) | 0 | 9.87 | 1.450 | 71.55 | 20.86 / 34.43 | 1.111 | 0.294 |

Every loop locked (lock_corners), power at tt 2.314 mW (2.352 mW with the follower pump), and the pump's two planted
faults were caught at every corner: the trim bits swapped by bandwidth_low (9.04 to 12.22 MHz), the steering
reversed by static_phase_error (49.62 to 57.95 ps). Against the follower pump (CI's run of 152c0d1): band_overlap
lower at tt and both ss corners, about the same at the fast ones, and above 10 % (28.02 against 35.84 % at ss 100 C,
its least); bandwidth_low higher at tt, ss 100 C and ff 100 C and lower at ss 0 C (17.14 against 17.51 MHz, its
least) and ff 0 C (20.04 against 21.68); bandwidth_high 32.20 to 34.67 MHz against 32.94 to 36.62;
supply_ripple_jitter lower at tt and both ss corners (2.442 against 2.579 ps at ss 0 C, its worst) and higher at ff
0 C (1.294 against 1.139) and ff 100 C (1.111 against 1.056); random_jitter within 0.01 ps but at ss 0 C (0.292
against 0.394 ps); tap_spacing the same; power 1.6 % lower. model_agreement, in the step bench's runs with the
repaired factor deck (`signoff sim signoff/patap.toml step --corner C -j 1` on commit 3dc75ed's tree): 18.76 % at tt
(met), 51.09 % at ss 100 C, 89.02 % at ss 0 C, 67.89 % at ff 0 C and 41.21 % at ff 100 C, every figure decided (the
follower pump: 27.75 to 41.74 %, three of them lower bounds): the servoed pump's balance settles over some cycles
after each move of vctl, a second pole that the model's first-order loop leaves out.
