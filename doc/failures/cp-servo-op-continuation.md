# Pump currents: the servoed pump's operating point at ss 0 C, code 8, 0.31 V failed from any cold start

Cause: meas/pump.py solved each code's and vctl point's operating point straight by dynamic gmin stepping
(noopiter), from the state that the previous transient left (up or dn on). With the servoed pump (A1 and A3, two
integrating servos, and dum behind a pass gate; pump variant 60 of tools/pump_variants.py, A3's switch copy at 2 fins)
the operating point at ss_0p665v_0c, code 8, vctl 0.31 V failed there ('DC solution failed', NaN in every node, in
`python3 tools/pump_mc.py --pump build/v60.spice --kit-cells CELLS --corner ss_0p665v_0c --compliance 5,6,7,8,9,10,11,12`),
and with a reset before each op, so that it started from 0 V, dynamic and true gmin stepping, source stepping and the
transient op all failed at the same point. A plain ngspice deck of the same bench that solved code 8 at 0.29 .. 0.33 V
in 5 to 10 mV steps, each op by direct iteration from the one before, solved every point (dum 0.3084 V at 0.31 V).

Fix: every op after the deck's first starts from the point before it: reset gives each net its level at the
previous op as a `.nodeset` (the parameters that already held the transients' `.ic`), and the op runs with direct
iteration first (noopiter off), gmin and source stepping behind it. The same grid then solved codes 5 .. 12 at
ss 0 C (compliance 0.11 .. 0.49 V at code 5, 0.15 .. 0.47 V at 12), and at tt and ff 0 C gave the same currents as
before to the printed digits.
