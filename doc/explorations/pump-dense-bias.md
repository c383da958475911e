# Pump exploration at block level, variants 30 to 32 of tools/pump_variants.py (not an attempt at a row): the unchopped servo of attempt 24 with its bias chain dense and no sink servo

A design exploration of the pump behind the pfd with vctl held (tools/pump_mc.py), recorded so that its figures are
not lost; it changed no cell and no bench of signoff ran it, so it is no attempt at the row static_phase_error_mismatch
(an attempt is a change of the cells measured by the row's bench at every corner).

Row and starting point: static_phase_error_mismatch, attempt 4 (the unchopped servo on the pumping legs' parked
charge; its variant 24 is the cell it tried). Its figures and the failure note "Pump: the reference share in weak
inversion spreads I_CP and rails the servos" give the cause taken up here: the pump current I_CP spread 6 to 8:1
over the seeds, because the bias chain from vbcp and the share that the sink servo A3 copied ran in weak inversion
(about 0.6 to 1.25 uA a fin, gm/Id about 17 to 22 /V).

Not in cells/: pumps tried at block level only, written by `python3 tools/pump_variants.py --attempt N` (kind
"robust"; N = 30, 31, 32) and run behind the tree's pfd and rbias by tools/pump_mc.py; no bench of signoff ran them.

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
sink diode and legs, so that the nmos mirrors reach gm/Id under 10 /V). Variant 32 shortens the sink's chain to one
mirror: the sink legs' gate switches (and A1's trim N107) take vbcp itself, rbias's diode, and N32 and the vbn diode
N33 are left out; N30 (2 fins) into a vbpf diode of 2 fins feeds only A1's trim N105, N34 (2 fins) feeds the vbp
diode (2 fins).

Densities at the parked operating point (`python3 tools/pump_mc.py --pump build/pump_mc/cp_attemptN.spice --kit-cells
KIT --corner tt_0p70v_25c --vctl 0.37 --code 8 --op --out build/pump_mc/opN`, commit 6ae4dd6, variant 32 2bedd9c;
nominal, up and dn off, tt_0p70v_25c; KIT is the cells.spice of a signoff run folder of the model bench, which holds
the kit's BUFx4_ASAP7_75t_R):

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

Variant 32 at the same point: N30 2 fins, 4.65 uA a fin, 12.1 /V; N31 2, 4.65, 9.9; N34 2, 4.62, 12.0; N35 2, 5.24,
9.3; sink legs 1 a unit on vbcp, 4.90 uA, 12.3 /V; source legs 1 a unit, 4.90 uA, 9.0 /V; trims N105 2, 1.27 uA a fin,
N107 2, 1.89 uA a fin.

The copies on vbcp (N30, N34) sit at rbias's density (its diode of 2 fins at 10 uA, about 4.5 uA a fin here, gm/Id
about 12 /V): rbias is not changed, so they cannot go denser. I_CP a unit is 5.27 uA (variant 30) and 7.53 uA
(variant 31) and 4.90 uA (variant 32), against about 6.3 uA in variant 24.

## Figures (schematic, block runs)
Seeds: `python3 tools/pump_mc.py --pump build/pump_mc/cp_attemptN.spice --kit-cells KIT --corner tt_0p70v_25c --vctl
0.37 --code 8 --seeds 20 --jobs 6 [--start-cycles 200] --out build/pump_mc/RUN` on commit 6ae4dd6 (variants 24, 30 and
31) and 2bedd9c (variant 32), the netlists and tool as run; every transistor of pfd, cp and rbias with its own offset
(15 mV sigma), 20 seeds, vctl held at 0.37 V, code 8, tt_0p70v_25c, settle 30 cycles, 8 measured.

| variant | start | nominal ps | sigma ps | worst \|offset\| ps (seed) | gain fC/ps nominal (seeds' range; median) | seeds' gain std / mean | alternation worst ps |
|---|---|---|---|---|---|---|---|
| 30 | 0 V | -11.494 | 12.170 | 55.080 (18) | 0.0786 (0.0300 .. 0.0815; 0.0597) | 21 % | 1.237 |
| 30 | nominal run of 200 cycles | -0.850 | 15.676 | 65.032 (18) | 0.0782 (0.0283 .. 0.0781; 0.0636) | 23 % | 0.508 |
| 31 | nominal run of 200 cycles | -0.590 | 10.279 | 34.400 (18) | 0.1038 (0.0446 .. 0.0994; 0.0839) | 19 % | 0.322 |
| 32 | nominal run of 200 cycles | -0.551 | 13.090 | 33.905 (12) | 0.0740 (0.0275 .. 0.0956; 0.0697) | 25 % | 0.288 |
| 24 | nominal run of 200 cycles | -0.100 | 10.575 | 38.777 (3) | 0.0917 (0.0406 .. 0.1509; 0.0925) | 31 % | 1.959 |

The servo's state in variant 31's seeds (the same run again with `--state-nets oa,dum,vbp,vbn`, commit bfefb2f,
every figure above repeated; end levels at the shifts -5 / +5 ps): A1's output oa lies at 0.25 .. 0.46 V and dum
within 0.33 .. 0.42 V (vctl 0.37 V) in most seeds; in the worst ones A1 is at or near a rail and dum stays away from
vctl: seed 18 oa 0.053 / 0.081 V, dum 0.457 / 0.443 V (-34.4 ps, gain 0.0469); seed 12 oa 0.170 / 0.203 V, dum
0.392 / 0.387 V (-15.6 ps, gain 0.0446); seed 15 oa 0.583 / 0.626 V, dum 0.328 / 0.306 V (+14.5 ps). vbn spreads
0.428 .. 0.505 V over the seeds (nominal 0.482 V).

A seed is a draw in the netlist's line order, so with another number of transistors (179 in variants 30 and 31, 177 in
32, 195 in 24) a seed's offsets fall on other devices: compare the variants by sigma, worst and spread, not seed by
seed. From a 0 V start variant 30's servo had not settled within 30 cycles (the nominal at -11.5 ps against -0.85 ps
after the 200-cycle start), so the settled rows are the ones to compare.

Not run: the compliance at the slow corners and the nominal's settling at ff 0 C (the next steps, left because the
gain's spread is not within about +-25 %, the condition for them), and every other corner.

## What the figures say
- The gain's spread over the seeds fell from 3.7:1 in variant 24's run (and 6 to 8:1 in the earlier runs of
  static_phase_error_mismatch, attempt 4, and of the chopped variants) to 2.8:1 (variant 30), 2.2:1 (variant 31) and
  3.5:1 (variant 32): from the seeds' median -55 % .. +23 %, -47 % .. +18 % and -61 % .. +37 %. None is within about
  +-25 %: in each two seeds sit near half the median or below (30 and 31: seeds 12 and 18; 32: seeds 12 and 20) while
  the other 18 lie within about +-25 %. In variant 31 the two low-gain seeds are seeds whose servo is at or near its
  rail (A1's output oa at 0.05 .. 0.20 V, dum 20 to 90 mV above vctl): the trims' range (2 fins each way) or A1's
  output swing does not cover the source side's spread there, and the parked charge stays unbalanced.
- The shorter sink chain (variant 32, one mirror at gm/Id about 12 /V) did not narrow the spread against variant 31
  (three mirrors at 7.8 .. 11.9 /V): the sink's mirrors are not the whole of the gain's spread.
- The seeds' gain lies mostly below the nominal's (median 0.064 against 0.078 fC/ps in variant 30): the spread is
  not a symmetric spread of I_CP alone. The nominal gain (variant 31: 0.1038 fC/ps, 103.8 uA) is also about 1.5
  times the sink's I_CP at code 8 (9 x 7.53 uA), so a part of the slope comes from elsewhere (the switch nodes'
  charge, which a seed's offsets move too, is one candidate); not looked into.
- Sigma: variant 31 10.3 ps, variant 32 13.1 ps, variant 30 15.7 ps (seed 18 at -65 ps), against variant 24's
  10.6 ps in a run of the same settings (worst 38.8 ps, seed 3): the denser chain narrowed the gain's spread (3.7:1
  in variant 24's run, seeds' gain std / mean 31 %) but did not lower sigma. The worst seed has the lowest gain in
  each (18 in 30 and 31, 12 in 32), as before: the charge that each switch node shares, C_x (dum - vctl), over a
  small I_CP.
- What remains: the copies on vbcp sit at rbias's density (gm/Id about 12 /V), which no variant here can change;
  the servo's range (wider trims, or A1's output swing) for the seeds at its rail is the next step to try, then the
  compliance at the slow corners and the settling at ff 0 C.

Unmet; not taken into cells/cp.
