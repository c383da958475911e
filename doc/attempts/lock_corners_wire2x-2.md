# lock_corners with doubled wire loads, attempt 2: both of the follower's mirror loads wider

Row and cause: as in doc/attempts/lock_corners_wire2x-1.md.

Tried: the follower's two mirror loads (pmos N112, N113 on the nmos pair; nmos N117, N118 on the pmos pair;
slvt, l=42n) from 4 to 8 fins, and to 16 fins, so that the diodes' levels move less with the pairs' current.

Runs (schematic): the study script of attempt 1, `study.py ff0 0.3e-15 CP OUT 0.30,0.38,0.46,0.50,0.54,0.58
screen` (circuit of commit 8f6bb50 with these devices changed), ff_0p735v_0c, cwire 0.3 fF. User time 105 s (8
fins) and 96 s (16 fins).

| vctl (V) | before: charge at 0 ps (1e-16 C) / dum - vctl (mV) | 8 fins | 16 fins |
|---|---|---|---|
| 0.30 | +1.16 / +1.78 | +1.68 / +2.84 | +1.96 / +3.59 |
| 0.38 | -0.53 / -1.22 | -0.91 / -1.46 | -1.23 / -1.80 |
| 0.46 | -0.81 / -1.29 | -2.53 / -4.05 | -3.64 / -5.70 |
| 0.50 | +0.99 / +1.65 | -2.26 / -4.22 | -4.04 / -7.07 |
| 0.54 | (no zero within +-5 ps) | -1.90 / -3.74 | -4.69 / -8.61 |
| 0.58 | | -2.26 / -3.09 | -6.64 / -11.05 |

Static currents at 0.54 V (i_up / i_dn, uA): 8 fins 63.4 / 66.7, 16 fins 62.7 / 67.6 (before, on the compliance
grid below: 65.0 / 64.3).

Result: not kept. The rise at the top is gone (8 fins: flat within 0.4e-16 C from 0.46 to 0.58 V), but the nmos
mirror's change moves the low end (dc sweep at ff 0 C, build/study/grid.py: dum - vctl at 0.10 V moves from -11.1
to +1.4 mV with pmos loads of 8 fins and nmos loads of 6), and the static currents part by 5 % at 0.54 V, which would narrow the
compliance's top. The pmos loads alone do the work at the top (attempt 3).
