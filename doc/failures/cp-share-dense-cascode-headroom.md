# Pump: a denser share pair starves the share's cascode and lowers the compliance's top at ss 100 C

Cause: the share that A3 sets the sink legs to comes from N132 on the vbpf diode N31, under the cascode N133 whose
gate is vbpf; nd (at vctl) needs vdd - nd >= Vsd(N132) + Vsd(N133). In cells/cp (pmos_rvt nfin 8 and 6 at l=42n,
N133 pmos_slvt nfin 6) N132 already runs at the edge at ss 0.665 V 100 C: pcs 0.535 V, Vsd(N132) 0.13 V, and the
compliance's top there is 0.45 V at every code. A denser pair buys matching with overdrive, and the overdrive comes
out of that budget:
- pmos_rvt nfin 4 and 3 at l=84n (the gate area kept; the trims and N32 alike): vbpf fell from 0.312 to 0.197 V at
  ss 100 C; a pmos_rvt cascode (a higher threshold than the slvt one, to raise pcs) of 6, 12 or 16 fins gave pcs
  0.529, 0.495 and 0.482 V, and N132 ran in triode: with the 6- and 16-fin cascodes the current at code 8 fell from
  54.5 to 43.0 and 49.3 uA and the top to 0.43 V.
- pmos_slvt nfin 4 and 3 at l=84n: vbpf held (0.314 V), but with the 6-fin slvt cascode N132 ran in triode (the
  current 48.4 uA, the top 0.43 V), with a 16-fin one pcs was 0.482 V, the top 0.43 V and the low end 0.15 V.
- pmos_lvt nfin 4 and 3 at l=84n under the 6-fin slvt cascode, pmos_slvt nfin 4 and 3 at l=168n under a 12-fin
  one: pcs 0.485 and 0.436 V, the top 0.41 and 0.39 V at code 8.
The top falls where the share droops as nd rises (N133 near triode moves pcs), and A1, which matches the parked
source to the sink, takes the droop into i_up too.

Fix (the densest pair found that keeps the compliance): pmos_slvt nfin 8 and 6 at l=126n for N31 and N132 (N32
alike, the trims N105 and N142 pmos_slvt nfin 16 l=126n) with N133 pmos_slvt nfin 16 l=42n: N132 at gm/Id 10.9 /V
at tt (16.3 in the cell), 8.1 at ss 100 C, 13.3 at ff 0 C; pcs 0.514 V and Vsd(N132) 0.151 V at ss 100 C; compliance
0.13 .. 0.45 V at codes 5 .. 8 and 0.15 .. 0.45 V at 9 .. 12 at ss 100 C (as the cell), 0.13 .. 0.55 V at 5 .. 11 and
0.15 .. 0.55 V at 12 at ff 0 C (the cell: 0.15 V at the low end from code 10). It is not in cells/cp: it did not
narrow the detector gain's spread (doc/failures/cp-refchain-gain-spread.md). A wider N133 (24 fins) gave N132 more
Vsd but raised the current at ss 100 C by 5 % and the low end there to 0.15 V at code 8.

Run: cells/cp.spice of commit 82223e7 with those device lines changed (nfin, l and model, the junction areas by the
per-fin rule), `python3 tools/pump_mc.py --pump FILE --kit-cells KIT --corner ss_0p665v_100c --compliance
5,6,7,8,9,10,11,12` (KIT: the cells.spice of a model bench run); the node voltages from the operating point of
tools/pump_mc.py's --op deck (up and dn off, vctl 0.38 V, code 8).
