# Pump: small steering switches raise the compliance's low end at the top codes

Cause: switches of 8 fins (and 4-fin helpers) on 3-fin units (tools/pump_variants.py --attempt 13), chosen to make the
switch nodes small, dropped about 0.1 V (nmos) and 0.18 V (pmos) at about 90 uA (code 14, ss 0.665 V 100 C): ny sat
at 0.22 V with vctl at 0.33 V, and at low vctl the sink legs left saturation, so the compliance at code 14 was 0.21 ..
0.41 V (meas/pump.py's pump_currents and compliance_range on a 40 mV grid).

Fix: 24-fin switches with 12-fin helpers (attempts 14 on): 0.13 .. 0.45 V at codes 5 and 14 there. The switch nodes
grow by about 3.5 fF a side; the top code's current sets the switches, the lower codes pay for it in C_x / I_CP.
Run: build-time decks of the cell (pump_currents) at ss_0p665v_100c, on the tree of commit 0f14506.
