# cp: a held DC state is not the pump's state

Seen: an operating point with up held on (dn off) gave I_up and I_dn that differed by up to 10 % from the same
currents in a transient, and dum sat 140 mV below vctl at 0.35 V.

Cause: with one switch held, the whole other current (tens of uA) flows into dum for good; the follower can't
hold dum there, and the replica loop then matches the currents at dum's voltage, not at vctl. In operation up or
dn alone is on for a few ps to tens of ps per cycle.

Fix: pump_currents (meas/pump.py) starts each run from the operating point with both off and turns up (or dn) on
for 120 ps, averaging the current into vctl from 70 to 130 ps, after the switching edges.
