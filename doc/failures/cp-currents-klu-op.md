# Pump currents: KLU's operating point failed at tt

Seen: bench model at tt_0p70v_25c with `.options klu` in the pump's and the line's decks (the tree of d053179 with
benches/model.py passing klu to the compliance, currents, detector and delay-table decks; `signoff sim
signoff/patap.toml model --corner tt_0p70v_25c --out build/signoff/model-B-cut3`, schematic) stopped in its fourth
compliance deck, pump_compliance_4_5_6_7_10_11_13: the operating point of code 11 at 0.55 V gave NaN at iref, and
dynamic gmin, true gmin and source stepping and the transient operating point all failed ('Transient op failed,
timestep too small', trouble with node iref). The same deck with ngspice's default sparse solver solves every point
(the run beside it, on d053179 itself, and the deck alone in a copy of the run folder).

Cause: the solver, not the circuit: the same operating point from the same state solves with sparse and not with
KLU (the mismatch bench has met seeds that one of the two solves and the other does not).

Also measured (each deck alone with `ngspice -b` in a copy of a tt run folder, the least user time of two or three
runs each, on a machine shared with other runs): the same compliance deck with KLU in its transients only (the
operating points by sparse, `option klu` / `option sparse` before each analysis) 5.08 s against 5.14 s, the same
currents within 1.4e-6; a detector run (pfd + pump, 24 cycles) 11.6 s against 10.6 s; a line deck (band 8, five
vctl values) 20.1 s against 20.0 s, its edges within 2e-6 ps. KLU's gain in the pump decks was in the operating
points, the part that failed.

Fix: the decks keep the default sparse solver; KLU is not taken in the model bench's block measurements.
