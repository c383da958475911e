# Pump exploration at block level, variants 30 and 31 of tools/pump_variants.py (not an attempt at a row): the unchopped servo of attempt 24 with its bias chain dense and no sink servo

A design exploration of the pump behind the pfd with vctl held (tools/pump_mc.py), recorded so that its figures are
not lost; it changed no cell and no bench of signoff ran it, so it is no attempt at the row static_phase_error_mismatch
(an attempt is a change of the cells measured by the row's bench at every corner).

Row and starting point: static_phase_error_mismatch, attempt 4 (the unchopped servo on the pumping legs' parked
charge; its variant 24 is the cell it tried). Its figures and the failure note "Pump: the reference share in weak
inversion spreads I_CP and rails the servos" give the cause taken up here: the pump current I_CP spread 6 to 8:1
over the seeds, because the bias chain from vbcp and the share that the sink servo A3 copied ran in weak inversion
(about 0.6 to 1.25 uA a fin, gm/Id about 17 to 22 /V).

Not in cells/: pumps tried at block level only, written by `python3 tools/pump_variants.py --attempt N` (kind
"robust"; N = 30, 31) and run behind the tree's pfd and rbias by tools/pump_mc.py; no bench of signoff ran them.

## What was tried
Variant 24 (the legs, switches, drivers, A1 with its bidirectional trim into the source diode vbp, the tie from dum
to vctl, the zero in the servo loop, Cd 200 fF) with the bias chain dense and A3 removed:
- every mirror from vbcp to the legs' diodes at a few microamps a fin: N30 (nmos_rvt, 4 fins on vbcp, about 18 uA)
  into the vbpf diode N31 (pmos_rvt, 3 fins); N32 (pmos_rvt on vbpf) into the vbn diode N33 (nmos_rvt, 2 fins);
  N34 (nmos_rvt on vbcp) into the vbp diode N35 (pmos_rvt, 2 fins); all at l = 42 nm;
- legs of one fin a unit (base leg 1 fin, binary legs 1, 2, 4, 8 fins), so that they run at their diodes' density
  with about the former current a unit;
- A3, its servo leg, its share of vbpf and its trims removed: the sink legs are set by their diode vbn alone, and A1
  matches the source legs to them at dum = vctl;
- A1's trims sized to the source side's spread at that density: 2 fins on vbpf (up to about 12 uA pushed into vbp)
  and 2 fins on vbn (up to about 11 to 15 uA pulled), against a vbp diode current of about 11 to 17 uA.

Variant 30 has N32 of 2 fins and N34 of 3 fins; variant 31 has N32 of 3 fins and N34 of 4 fins (more current in the
sink diode and legs, so that the nmos mirrors reach gm/Id under 10 /V).

Densities at the parked operating point (`python3 tools/pump_mc.py --pump build/pump_mc/cp_attemptN.spice
--kit-cells KIT --corner tt_0p70v_25c --vctl 0.37 --code 8 --op --out build/pump_mc/opN`, commit 6ae4dd6; nominal,
up and dn off, tt_0p70v_25c; KIT is the cells.spice of a signoff run folder of the model bench, which holds the
kit's BUFx4_ASAP7_75t_R):

| mirror device | variant 30: fins, uA a fin, gm/Id /V | variant 31: fins, uA a fin, gm/Id /V |
|---|---|---|
| N30 (vbcp copy, nmos) | 4, 4.56, 11.9 | 4, 4.56, 11.9 |
| N31 (vbpf diode, pmos) | 3, 6.08, 8.7 | 3, 6.08, 8.7 |
| N32 (vbpf copy, pmos) | 2, 5.39, 8.0 | 3, 5.19, 7.8 |
| N33 (vbn diode, nmos) | 2, 5.39, 11.8 | 2, 7.78, 9.5 |
| sink legs (nmos) | 1 a unit, 5.27, 11.8 | 1 a unit, 7.53, 9.5 |
| N34 (vbcp copy, nmos) | 3, 4.59, 12.0 | 4, 4.36, 11.6 |
| N35 (vbp diode, pmos) | 2, 5.68, 9.0 | 2, 8.45, 7.2 |
| source legs (pmos) | 1 a unit, 5.27, 8.6 | 1 a unit, 7.53, 6.7 |
| trim N105 (on vbpf) / N107 (on vbn) | 2, 2.20 / 2, 1.00 | 2, 1.81 / 2, 1.54 |

The copies on vbcp (N30, N34) sit at rbias's density (its diode of 2 fins at 10 uA, about 4.5 uA a fin here, gm/Id
about 12 /V): rbias is not changed, so they cannot go denser. I_CP a unit is 5.27 uA (variant 30) and 7.53 uA
(variant 31), against about 6.3 uA in variant 24.

## Figures (schematic, block runs)
Seeds: `python3 tools/pump_mc.py --pump build/pump_mc/cp_attemptN.spice --kit-cells KIT --corner tt_0p70v_25c
--vctl 0.37 --code 8 --seeds 20 --jobs 6 [--start-cycles 200] --out build/pump_mc/RUN` on commit 6ae4dd6 (its netlists
and tool as run); every transistor of pfd, cp and rbias with its own offset (15 mV sigma), 20 seeds, vctl held at
0.37 V, code 8, tt_0p70v_25c, settle 30 cycles, 8 measured.

| variant | start | nominal ps | sigma ps | worst \|offset\| ps (seed) | gain fC/ps nominal (seeds' range; median) | seeds' gain std / mean | alternation worst ps |
|---|---|---|---|---|---|---|---|
| 30 | 0 V | -11.494 | 12.170 | 55.080 (18) | 0.0786 (0.0300 .. 0.0815; 0.0597) | 21 % | 1.237 |
| 30 | nominal run of 200 cycles | -0.850 | 15.676 | 65.032 (18) | 0.0782 (0.0283 .. 0.0781; 0.0636) | 23 % | 0.508 |
| 31 | nominal run of 200 cycles | -0.590 | 10.279 | 34.400 (18) | 0.1038 (0.0446 .. 0.0994; 0.0839) | 19 % | 0.322 |
| 24 | nominal run of 200 cycles | -0.100 | 10.575 | 38.777 (3) | 0.0917 (0.0406 .. 0.1509; 0.0884) | 29 % | 1.959 |

A seed is a draw in the netlist's line order, so with another number of transistors (179 in variants 30 and 31, 195 in
24) a seed's offsets fall on other devices: compare the variants by sigma, worst and spread, not seed by seed.
From a 0 V start variant 30's servo had not settled within 30 cycles (the nominal at -11.5 ps against -0.85 ps after
the 200-cycle start), so the settled rows are the ones to compare.

Not run: the compliance at the slow corners and the nominal's settling at ff 0 C (the next steps, left because the
gain's spread did not come within the +-25 % asked of it first), every other corner, and a look into seed 18.

## What the figures say
- The gain's spread over the seeds fell from 6 to 8:1 (variants 14 .. 24 and the chopped variants) to 2.8:1
  (variant 30) and 2.2:1 (variant 31): from the seeds' median -55 % .. +23 % and -47 % .. +18 %. That is not within
  about +-25 %: two seeds (12 and 18) sit near half the median in both variants.
- The seeds' gain lies mostly below the nominal's (median 0.064 against 0.078 fC/ps in variant 30): the spread is
  not a symmetric spread of I_CP alone. The nominal gain (variant 31: 0.1038 fC/ps, 103.8 uA) is also about 1.5
  times the sink's I_CP at code 8 (9 x 7.53 uA), so a part of the slope comes from elsewhere (the switch nodes'
  charge, which a seed's offsets move too, is one candidate); not looked into.
- Sigma: variant 31 10.3 ps, variant 30 15.7 ps (seed 18 at -65 ps), against variant 24's 10.6 ps in the same run (worst 38.8 ps, seed 3): the denser chain narrowed the gain's spread (3.7:1 in variant 24's run) but did not lower sigma. The worst seed (18) has the
  lowest gain in both, as before: the charge that each switch node shares, C_x (dum - vctl), over a small I_CP.
- The remaining spread is set by the copies on vbcp (gm/Id about 12 /V, rbias's density) and by three mirrors in
  series on the sink side (N30 against rbias's diode, N31 against N32, N33 against the legs), each adding about
  gm/Id x 21 mV of current error. A shorter chain (the sink legs' diode fed from vbcp through one mirror) and a
  denser vbcp (rbias's diode) are the next steps; each changes a cell outside cells/cp or the loop's I_CP.

Unmet; not taken into cells/cp.
