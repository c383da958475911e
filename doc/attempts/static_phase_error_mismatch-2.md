# static_phase_error_mismatch, attempt 2: attempt 1's pump with full-swing (triode) switches and a stronger servo

Row and starting point: doc/attempts/static_phase_error_mismatch-1.md.

Not in cells/: a pump tried at block level only, written by `python3 tools/pump_variants.py --attempt 2` and run
behind the tree's pfd and rbias by tools/pump_mc.py; no bench of signoff ran it.

## What was tried
Attempt 1's ideal rails cannot be built as drawn. Here the switch gates swing the whole supply (vhn = vdd for the
nmos switches, vlp = vss for the pmos ones): buildable without rails, the switches in triode while they conduct.
Drivers of 4 fins. The servo made stronger to hold dum at vctl against the larger switch-node swing: pairs of 8
fins, tails of 8 (nmos) and 32 (pmos) fins; dum's capacitor 600 fF x cscale. Legs, units and switches as attempt 1.

## Figures (schematic, block runs)
`python3 tools/pump_mc.py --pump build/pump_mc/cp_attempt2.spice --kit-cells build/pump_mc/kit_buf.spice --corner
tt_0p70v_25c --jobs 2 --out build/pump_mc/runs2` on commit 75aa3de (`make pump-mc PUMP_ATTEMPT=2`); every
transistor of pfd, cp and rbias with its own offset, 20 seeds, vctl held at 0.38 V, code 8, 4 GHz:

| corner | vctl V, code | nominal ps | sigma ps | worst \|offset\| ps (seed) | gain fC/ps, nominal (seeds' range) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.38, 8 | -0.916 | 3.376 | 7.067 (1) | 0.1082 (0.046 .. 0.189) |

Not run at the other corners: the attempt misses the row at tt by more than attempt 1 does.

## What the figures say
- Worse than attempt 1 (sigma 3.38 against 3.00 ps, worst 7.07 against 6.49 ps). With the gates at the full
  supply the switches are in triode, so the switch node follows vctl while the switch conducts and swings toward
  dum when it is parked: the voltage step that each turn-on shares with vctl is no longer the switch pair's offset
  alone but the difference of the two nodes that the servo can only hold on average, and the gate's larger swing
  couples more charge through the overlap capacitances.
- The nominal moved to -0.92 ps (attempt 1: +0.38 ps): the full-swing gates' feedthrough is not symmetric between
  the nmos and the pmos side.

Unmet; not taken into cells/cp.
