# Pump exploration at block level, variant 6 of tools/pump_variants.py (not an attempt at a row): variant 5 with the source's reference copied from the sink's bias

A design exploration of the pump behind the pfd with vctl held (tools/pump_mc.py), recorded so that its figures are
not lost; it changed no cell and no bench of signoff ran it, so it is no attempt at the row static_phase_error_mismatch
(an attempt is a change of the cells measured by the row's bench at every corner).

Row and starting point: doc/explorations/pump-chopped-servo-5.md.

Not in cells/: a pump tried at block level only, written by `python3 tools/pump_variants.py --attempt 6` (kind
"chop") and run behind the tree's pfd and rbias by tools/pump_mc.py; no bench of signoff ran it.

## What was tried
Variant 5 with one change: the fixed copy into the source legs' diode vbp (N34) is a 4-fin nmos_rvt on vbn (half a
sink unit, A3-trimmed like the sink legs) instead of one fin on vbcp, so that the source's reference follows each
seed's sink current and the servo's trim device (4 fins on vtr, current added only) covers their mismatch alone.

## Figures (schematic, block runs)
Seeds: `python3 tools/pump_mc.py --pump build/pump_mc/cp_attempt6.spice --kit-cells KIT --corner tt_0p70v_25c
--jobs 3 --start-cycles 160 --settle 56 --out build/pump_mc/runs6-tt` (KIT as in variant 4) on commit bf76690 (its
netlist and tool as run); every transistor of pfd, cp and rbias with its own offset, 20 seeds, vctl held at 0.38 V, code 8.

| corner | vctl V, code | nominal ps | sigma ps | worst \|offset\| ps (seed) | gain fC/ps, nominal (seeds' range) | alternation, worst seed ps |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.38, 8 | +1.305 | 13.108 | 31.765 (17) | 0.0719 (0.0261 .. 0.1926) | 0.862 (1) |

Compliance at ss_0p665v_100c (`python3 tools/pump_mc.py --pump build/pump_mc/cp_attempt6.spice --kit-cells KIT
--corner ss_0p665v_100c --compliance 5,10,14 --out build/pump_mc/comp6-ss100`, commit bf76690): 0.17 .. 0.49 V at codes
5, 10 and 14; I_up / I_dn at 0.37 V 33.5 / 33.8, 61.0 / 61.9, 82.9 / 84.3 uA.

Not run: the other corners, the chop held (--freeze) for comparison, the pump's supply current.

## What the figures say
- The worst seed improves (31.8 against variant 5's 70.9 ps) and seed 17's offset halves, but sigma stays at 13.1
  ps and the offsets still grow as the detector's gain falls (seeds 1, 8, 9, 12, 16, 17: gain 0.026 .. 0.042 fC/ps,
  offsets 13 .. 32 ps). So the servo's range was a part of variant 5's worst seed, not the cause of the spread.
- The gain, that is I_CP, still spreads 7:1: A3 sets the sink legs to a 5-fin share of vbpf (1.25 uA a fin, weak
  inversion, as in cells/cp). Before the chop's figure can be judged, the bias chain from vbcp has to be dense enough
  that I_CP stays within tens of per cent rather than several times; variant 5's study of a
  denser chain (vbpf diode of 3 fins, a 2-fin share) lowered I_CP and raised the compliance's low end to 0.15 ..
  0.25 V at ss 100 C (a study run of the tool's compliance functions, not recorded as an attempt), so it needs the
  share's cascode resized with it.
- The compliance's low end rose again (0.17 V at ss 100 C against variant 5's 0.13 .. 0.15 V): the source copy on
  vbn follows A3, which raises vbn where the sink legs lose headroom, and the source current rises with it there.
- What chopping buys was not isolated at the block level: the seeds' offsets are dominated by the current spread
  above, and a run with the chop held was not made.

Unmet; not taken into cells/cp. Where the chopped structure stands: doc/failures/cp-chop-servo-dc-start.md (its
state at a DC operating point, which every sign-off bench starts from).
