# Pump servo: the source trim ran out of range under mismatch

Cause: with cells/cp's replica and follower removed and A1 comparing the parked node dum with vctl (tools/pump_variants.py
--attempt 10: 6-fin units at l = 21 nm, 0.54 uA a fin in weak inversion, gm/Id about 20 /V), seed 1 of tools/pump_mc.py
at tt (code 8, vctl 0.37 V) left A1's output oa at the supply and dum at 0.34 V: a 15 mV offset a device moves a
weak-inversion leg's current by about 30 %, and the trim that A1 steers into the source diode (cells/cp's, about +5 /
-2.5 uA on the diode's 10 uA) could not make the source legs equal to the sink legs. The seed's detector offset was
+155 ps, its gain 0.0057 fC/ps.

Fix: denser legs (2-fin units at l = 42 nm, gm/Id about 10 /V, a third of the current error a device) and trims of
about +-10 uA on each diode (attempts 13 on). Run: `python3 tools/pump_mc.py --pump build/pump_mc/cp_attempt10.spice
--kit-cells KIT --corner tt_0p70v_25c --vctl 0.37 --code 8 --seeds 1` on the tree of commit 0f14506.
