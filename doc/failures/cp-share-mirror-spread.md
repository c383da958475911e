# Pump: the reference share in weak inversion spreads I_CP and rails the servos

Cause: the share of the reference that A3 sets the sink legs to (pmos_rvt nfin 6 on the vbpf diode, nfin 8 at 10 uA,
about 1.25 uA a fin in weak inversion) moves with each device's 15 mV offset by tens of percent. In tools/pump_mc.py's
seed 3 at tt (attempt 17: code 8, vctl 0.37 V) A3 drove the sink legs to about twice their current (ob at 0.18 V,
nd 0.43 V against vctl 0.37 V) and A1 could not follow with the source legs (oa at the supply, dum at 0.23 V): offset
+27.0 ps, the worst of the 20 seeds. Over the seeds the detector's gain spread 0.027 .. 0.162 fC/ps.

Not fixed in the cell: a denser share pair (the vbpf diode at 4 fins, attempt 16) lowered the compliance's top at ss
0.665 V 100 C to 0.37 .. 0.41 V through the share cascode's headroom (its gate is vbpf). A separate, lower cascode
bias would let the pair run dense. Run: `python3 tools/pump_mc.py --pump build/pump_mc/cp_attempt17.spice --kit-cells
KIT --corner tt_0p70v_25c --vctl 0.37 --code 8 --jobs 2` on the tree of commit 0f14506.
