# lock_corners with doubled wire loads, attempt 1: the dum follower's input pairs in lvt or slvt

Row: lock_corners (the closed loop on transistors reaches and holds lock at every corner), in the run with every
wire load doubled (cwire 0.3 fF), where it failed at ff 0.735 V 0 C on band 11, pump code 9
(doc/failures/wire2x-ff0c-band11-pump-offset.md). The cause found: the dum follower's offset dum - vctl, which
px and ny share with vctl at each turn-on (doc/failures/cp-follower-offset-against-vctl.md).

Tried: the follower's four input devices (N110, N111 nmos; N115, N116 pmos; nfin 4, l=42n) in lvt, then in slvt,
in place of rvt, so that the pmos pair stays on higher in vctl. Nothing else changed (circuit of commit 8f6bb50
otherwise).

Runs (schematic): a study script, not committed (build/study/study.py: meas/pump.py's pump_currents at code 9
and vctl, then the detector deck at 0 ps shift from that operating point, 8 cycles settled, 8 measured, 2 ps step,
with 0 V sources in series with the steering switches), `study.py ff0 0.3e-15 CP OUT 0.30,...,0.58 screen` at
ff_0p735v_0c's models, vdd, temperature and cscale 0.8, cwire 0.3 fF; CP the cell's netlist with the devices
changed. User time 131 s (lvt) and 139 s (slvt) for 8 points.

| vctl (V) | before: charge at 0 ps (1e-16 C) / dum - vctl (mV) | lvt inputs | slvt inputs |
|---|---|---|---|
| 0.30 | +1.16 / +1.78 | -0.13 / -0.34 | -1.37 / -3.09 |
| 0.38 | -0.53 / -1.22 | +0.13 / -0.06 | +2.16 / +3.72 |
| 0.46 | -0.81 / -1.29 | +3.81 / +7.38 | +17.75 / +32.77 |
| 0.50 | +0.99 / +1.65 | +13.00 / +23.83 | +43.60 / +80.01 |
| 0.54 | (no zero within +-5 ps) | +30.02 / +55.05 | +50.70 / +91.96 |

Static currents at 0.50 V (i_up / i_dn, uA): before 65.6 / 65.6, lvt 69.3 / 61.3, slvt 78.5 / 48.4.

Result: not kept. Both make the follower's offset rise sooner and faster with vctl (the low-threshold pairs carry
more current at the same gate voltage, so the mirror diodes' levels move further from the output o1), the
detector's charge at zero error with it, and they unbalance the static currents by up to 47 %.
