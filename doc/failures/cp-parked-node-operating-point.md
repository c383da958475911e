# Pump: the operating point failed with the parked node dum on a capacitor alone

Cause: with dum a capacitor and gates only (tools/pump_variants.py --attempt 17), dum's DC level is set only by the loop
of A1, the source trim and the legs' output conductance, a high-gain DC loop with no path of its own; meas/pump.py's
pump_currents at ss 0.665 V 0 C, code 5, failed its operating point at vctl 0.33 V (after 0.29 V) in dynamic gmin,
true gmin and source stepping ('Transient op failed, timestep too small').

Fix: a long always-on pass gate (nmos_rvt and pmos_rvt, 1 fin, l = 336 nm) from dum to vctl (attempt 18, taken into cells/cp on commit 0f14506):
the same deck solved every point at codes 5 and 14 (compliance 0.13 .. 0.49 V and 0.13 .. 0.45 V). Its current at
the servo's residual offset (tens of mV over some hundreds of kohm) flows into vctl as a small static charge.
Run: build-time decks of the cell at ss_0p665v_0c, on the tree of commit 0f14506.
