# lock_corners with doubled wire loads, attempt 3: the follower's pmos mirror loads alone at 6, 8 or 10 fins

Row and cause: as in doc/attempts/lock_corners_wire2x-1.md.

Tried: only the pmos mirror loads of the follower's nmos pair (N112 diode fa, N113 output at o1; slvt, l=42n)
wider: 6 fins, 8 fins, and 10 fins with the inverter second stage changed to nmos 3 / pmos 5 fins (N121, N122;
the best of a dc sweep over loads of 6, 7, 8, 10 fins and second stages of 3 .. 6 / 3 .. 8 fins at every corner,
build/study/grid2.py, not committed).

Runs (schematic, circuit of commit 8f6bb50 with these devices changed):
- charge at 0 ps and dum - vctl: the study script of attempt 1, `study.py ff0 0.3e-15 CP OUT
  0.30,0.38,0.46,0.50,0.54,0.58 screen`, ff_0p735v_0c, cwire 0.3 fF (user time 85 s / 86 s / 118 s);
- compliance at code 9: build/study/comp.py (not committed): meas/pump.py's pump_currents at code 9 on its
  COMPLIANCE_GRID (0.05 .. 0.65 V, 10 mV) and compliance_range (5 %), the same corner and load (user time 124 s
  before, 93 / 127 / 134 s).

| vctl (V) | before | 6 fins | 8 fins | 10 fins, second stage 3 / 5 |
|---|---|---|---|---|
| 0.30 | +1.16 / +1.78 | +1.10 / +1.71 | +1.05 / +1.64 | +1.55 / +2.59 |
| 0.38 | -0.53 / -1.22 | -0.72 / -1.59 | -0.82 / -1.77 | -0.67 / -1.17 |
| 0.46 | -0.81 / -1.29 | -1.88 / -3.14 | -2.46 / -4.08 | -2.10 / -3.32 |
| 0.50 | +0.99 / +1.65 | -1.19 / -2.38 | -2.21 / -4.22 | -1.72 / -3.28 |
| 0.54 | (no zero within +-5 ps) | +0.02 / -0.21 | -1.89 / -3.75 | -1.29 / -2.65 |
| 0.58 | | +1.24 / +3.36 | -2.26 / -3.11 | -1.57 / -1.87 |
| compliance, code 9 | 0.14 .. 0.56 V | 0.14 .. 0.55 V | 0.14 .. 0.53 V | 0.14 .. 0.54 V |

(each cell: charge at 0 ps in 1e-16 C / dum - vctl in mV). With the detector's gain of about 80 uA at the top, a
charge step of 1e-16 C is 1.25 ps of offset: 6 fins still falls by about 40 ps/V from 0.50 to 0.58 V (the
offset from about +1.5 to -1.6 ps), 8 fins falls by at most about 10 ps/V (0.50 to 0.54 V).

Currents at the top of the compliance grid (i_up / i_dn, uA, code 9): at 0.54 V before 65.0 / 64.3, 6 fins 63.8 /
66.0, 8 fins 63.4 / 66.7, 10 fins 63.5 / 66.4.

Result: not kept as they stand. The flatter the follower's offset at the top, the narrower the compliance: the
replica sits at dum, and the follower's rise above vctl had held the source legs' current up there (before:
i_up 65.0 uA at 0.54 V against 63.4 uA with 8 fins). 8 fins costs 0.03 V of the compliance's top at code 9; 6
fins 0.01 V but leaves a fall of about 40 ps/V. 7 fins is attempt 4.
