# pfd, attempt 3: one output inverter on the set node, upb the set node itself

Tried (aim: pfd-1.md): per side the arm latch and the two-nmos set stack of pfd-1.md, the reset pmos on X driven by
rstb, up = NOT X through one inverter (8 + 8 fins), upb = X itself (X drives the pump's upb input); the reset an
inverting C-element of the two X nodes (pmos 8, nmos 4) with a keeper, rstb = NOT c_m; the arm node cleared by c_m.
Stack 12 + 12 fins, reset pmos 14. 34 transistors.

How it was measured, schematic, tt:
- development deck of pfd-1.md: every transistor's shift;
- the mismatch bench with the PFD's offsets alone: `signoff sim build/mismatch-cal.toml mismatch --corner tt_0p70v_25c
  -D "mmargs=--only pfd" --out build/signoff/cal-c1c` (build/mismatch-cal.toml is the file that make mismatch-diag
  writes), on commit 25f6267 with an uncommitted cells/pfd.spice (this cell, from a generator in build/);
- the detector deck (benches/pfd_detector.py, run from build/ on the same netlist with the tt header, shifts -3 .. +3 ps
  only, pump code 8, vctl 0.35 V).

Figures:
- development deck: linear sigma 1.24 ps; overlap 25.2 ps; largest shifts: input nmos 0.68 ps each side, reset pmos
  0.35 ps, output inverter 0.23 ps each device, arm stack nmos 0.20 ps, the arm's clearing nmos 0.19 ps; upb 7.2 ps
  before up;
- mismatch bench, 20 seeds: sigma 0.89 ps, worst 2.68 ps (seed 79), median 0.83 ps, mean -1.00 ps, nominal static
  error -1.22 ps (the cell before: +0.48 ps), every seed decided;
- detector deck: offset -2.51 ps, overlap 24.7 ps, gain through zero 71.6 uA, 72.7 uA between +-1 and +-3 ps (ratio
  0.99), monotonic.
The nominal offset came from upb switching 7 ps before up: the pump's switch pair turned the skew into charge
(doc/failures/pfd-up-upb-skew-offset.md). Not kept.
