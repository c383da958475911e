# Pump currents: the shared operating point lost in a start with uic

Seen: the currents deck (meas/pump.py's currents_body) made to solve each code's and vctl point's operating point
once (`op`, gmin stepping) and to start its up and dn runs from it with `tran ... uic` and a start level (.ic) at
every net of the deck, set from the op by alterparam and reset. At tt, code 9 on the 14 vctl points of a compliance
deck of the model bench (0.05 .. 0.57 V; pump_compliance_1_9 of the run `signoff sim signoff/patap.toml model
--corner tt_0p70v_25c --out build/signoff/model-before` on commit 36308f5, schematic, run by itself with `ngspice
-b` in a copy of that run folder), every current came out wrong: i_up 19.3 uA against 66.1 uA from the former deck
at 0.05 V, i_dn near zero. The run's first saved point (14 fs) already lay far from the start levels: xbias.k3
0.115 V against 0.560 V, vbcp 0.373 V against 0.442 V. The same start with the levels of ngspice's own `wrnodev`
file, included as .ic lines, gave the same.

Cause: with uic ngspice takes no operating point, and the kit's devices (BSIM-CMG through OSDI) start the run
without the charges of their start voltages: the first step moves every net, so the run does not start from the
operating point at all. (The detector's runs start with uic on purpose and settle 8 cycles before they measure.)

Also tried: the runs without uic but with the start levels and the deck's noopiter: each run's own operating point
is then held at the start levels, but still found by dynamic gmin stepping (43 gmin runs in the deck against 15
ops), about 10 % less time only. `option noopiter=0` in the control section without the start levels does not help
either: the direct Newton attempt from the previous solution fails here and gmin stepping follows.

Fix: no uic. After reset, `option noopiter=0`: each run's operating point, held at the start levels (the op's own
solution, to about 1e-10 V: each level passed as a rounded part plus the rest), is solved by direct iteration at
once; `option noopiter` again before the next point's op, which still goes straight to gmin stepping with rshunt
(the failure note 'Pump currents: the operating point failed after a code change at ss 0 C'). The 28 currents of
that deck equal the former deck's in every printed digit (6), with 15 gmin runs in the deck instead of 29. The
deck's first op writes every node of the circuit to a file (wrnodev), and pump_currents fails when a node there has
no start level.
