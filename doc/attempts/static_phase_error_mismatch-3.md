# static_phase_error_mismatch, attempt 3: attempt 1's saturated switches with rails built from diodes, a single-ended servo

Row and starting point: doc/attempts/static_phase_error_mismatch-1.md.

Not in cells/: a pump tried at block level only, written by `python3 tools/pump_variants.py --attempt 3` and run
behind the tree's pfd and rbias by tools/pump_mc.py; no bench of signoff ran it.

## What was tried
Attempt 1's ideal rails built as they would be drawn: vhn is the gate-source voltage of a diode-connected nmos_rvt
of 2 fins fed 40 uA from a 32-fin pmos mirror (about 0.56 V at tt), vlp the source-gate voltage of a pmos_rvt diode
of 2 fins fed from an 8-fin nmos mirror (vlp about vdd - 0.59 V), each rail decoupled by 100 fF x cscale. The servo's
pairs are each made single-ended by a mirror onto vbp (vbp2), so that their standing currents cancel at any common
mode; the source legs' diode is 4 fins fed from a 5-fin mirror; dum 500 fF x cscale; drivers of 4 fins.

## Figures (schematic, block runs)
`python3 tools/pump_mc.py --pump build/pump_mc/cp_attempt3.spice --kit-cells build/pump_mc/kit_buf.spice --corner
tt_0p70v_25c --jobs 2 --out build/pump_mc/runs3` on commit 75aa3de (`make pump-mc PUMP_ATTEMPT=3`); every
transistor of pfd, cp and rbias with its own offset, 20 seeds, vctl held at 0.38 V, code 8, 4 GHz:

| corner | vctl V, code | nominal ps | sigma ps | worst \|offset\| ps (seed) | gain fC/ps, nominal (seeds' range) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.38, 8 | -1.497 | 4.608 | 12.840 (12) | 0.1053 (0.047 .. 0.161) |

Not run at the other corners: the attempt misses the row at tt by more than attempts 1 and 2 do.

## What the figures say
- The rails' own offsets enter: a 15 mV offset on a rail's diode moves every switch's gate drive on that side, so
  the switch's saturation and the node it parks at move with it, and the single-ended servo's mirrors add their
  offsets to the pairs'. Sigma 4.61 ps, worst 12.84 ps, nominal -1.50 ps.
- Compliance: with the switches in saturation under a rail that tracks a threshold, the output needs the legs'
  saturation voltage plus the switch's below vctl (and above it on the pmos side), two stacked saturation voltages
  at this density instead of one triode drop; arithmetic on these sizes puts the low end of the flat range near
  0.25 to 0.3 V at the ss corners, against cells/cp's 0.09 V, which would leave no room for the lock points of
  the lower bands (the line's band overlap rests on the pump reaching them). Not measured by a committed bench.

## Where the three attempts leave the row
The term that none of them removes is the charge each turn-on shares between a switch node and vctl:
C_x x dV / I_CP per side, where dV is at least the offset of a pair of devices (about 21 mV sigma at 15 mV each)
and C_x the node's junctions and wires. At 0.665 V the compliance forces legs of low density and wide switches
(cells/cp: C_x / I_CP about 0.7 fF a uA, about 15 ps at 21 mV); dense legs (these attempts: about 0.04 fF a uA)
bring the term near 1 ps but raise the compliance's low end toward 0.25 to 0.3 V. A pump that holds the row would
need both a dense pump and a line whose bands step finely enough that a narrow compliance still overlaps them (the
range rows have margin for it: the line's reach is 1.23 to 10.17 GHz against 3.2 to 4.8 GHz), with the filter
capacitor grown with I_CP to keep the loop's per-cycle gain; that is a change of the line, the trim, the presets and
the pump together, not made here. The row stays pending with its best figure (53.33 ps at tt from the bench on the
cells in use).
