# cp: a flatter dum follower lowers the compliance's top (the follower's offset had been holding it up)

Seen: with the follower's pmos mirror loads widened so that dum - vctl stays flat at the top of vctl (the fix of
doc/failures/cp-follower-offset-against-vctl.md), the pump's compliance at code 9 at ff 0.735 V 0 C with 0.3 fF
falls from 0.14 .. 0.56 V to 0.14 .. 0.55 V (6 fins), 0.14 .. 0.54 V (7 fins, attempt 4, not kept) and 0.14 .. 0.53 V (8
fins). Run: build/study/comp.py (a study script, not committed): meas/pump.py's pump_currents at code 9 on its
COMPLIANCE_GRID (0.05 .. 0.65 V, 10 mV) and compliance_range (5 %), on commit 8f6bb50's cells with N112 and N113
set to each size (7 fins: the circuit of commit c00c4f5); schematic.

| code 9, ff 0 C, 0.3 fF | i_up / i_dn at 0.50 V (uA) | at 0.54 V | at 0.58 V | compliance |
|---|---|---|---|---|
| 4 fins (before) | 65.6 / 65.6 | 65.0 / 64.3 | 62.7 / 61.4 | 0.14 .. 0.56 V |
| 6 fins | 65.0 / 66.4 | 63.8 / 66.0 | 61.1 / 65.3 | 0.14 .. 0.55 V |
| 7 fins | 64.8 / 66.6 | 63.6 / 66.4 | 60.7 / 66.1 | 0.14 .. 0.54 V |
| 8 fins | 64.7 / 66.7 | 63.4 / 66.7 | 60.5 / 66.6 | 0.14 .. 0.53 V |

Cause: the replica (and with it the match amplifier A1's balance) sits at dum, the legs at vctl. Near the top the
source legs work close to their saturation edge, where their current falls steeply with vctl (about 0.08 uA a mV
at 0.57 V on the 4-fin grid: 64.2, 63.5, 62.7 uA at 0.56, 0.57, 0.58 V). With 4-fin loads dum rose above vctl there (+9.3 mV at 0.54 V, dc sweep), so A1 balanced a replica with
less headroom than the legs and drove the source legs harder, and the sink legs (A3 compares nd with dum) less: i_dn fell with i_up (65.6
to 61.4 uA from 0.50 to 0.58 V, against 66.6 to 66.1 uA with 7 fins), and the two stayed within 5 % of each other. The same rise is what made the
detector's offset fall by up to 165 ps/V. With dum at vctl the source legs' fall shows as it is.

Fix (not made): more headroom for the source legs at the top (wider source legs at a lower saturation voltage,
with the vbp reference diode scaled with them so that A1's trim range still covers it; or wider up switches
N84 / N85, whose drop at 66 uA was not measured here), so that the compliance's top comes back to 0.56 V with the flat
follower. Not tried in this attempt: the legs' and reference's sizes reach into the trim table's codes and every
corner's currents, which were not measured again here.
