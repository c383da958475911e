# cp: steering switches that set the compliance at high codes

Seen: with pmos_slvt / nmos_slvt steering switches of 6 fins (4-fin pmos helpers) and 4-fin unit legs, the
compliance from pump_compliance (both currents within 5 % of their mid-range value and of each other) narrowed
with the code: tt 0.23 .. 0.50 V at code 7 but 0.22 .. 0.43 V at code 15, and 0.20 .. 0.28 V at code 15 at
ss_0p665v_100c (mismatch -24 % at 0.45 V there). That window is too narrow for the tuning bench's bands to overlap.
Cause: the switches carry the summed current of all legs, so their drop grows with the code (about 0.1 V at code
15) while the legs' own headroom stays the same; at code 15 the switch drop, not the legs, set both ends.
Fix: 32-fin switches with 16-fin pmos helpers, and units of 8 fins (half the current density, a lower saturation
voltage; the kit's threshold mismatch is a fixed 15 mV a device, so the width costs no matching). Current runs
(pump_currents, tt, code 15) with 16-fin switches alone already held the mismatch within -2.2 % at 0.5 V.
Cost: larger junctions on px and ny, so a slower recovery of those nodes at code 0 (the low end of code 0's
compliance stays near 0.23 V at tt).
