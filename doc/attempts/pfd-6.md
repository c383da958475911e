# pfd, attempt 6: upb through a matched transmission gate, an equaliser on the set nodes

Tried (aim: pfd-1.md): attempt 3's cell with upb = X through an always-on transmission gate (nmos 2 gate vdd, pmos 1
gate vss) whose delay matches the up inverter's, so that up and upb switch together; a transmission gate that joins
the two X nodes during the reset (nmos 8 gate rst_eq = NOT rstb, pmos 8 gate rstb), so that the reset pmos of either
side does not set its pulse's end alone; stack 16 + 16 fins. 42 transistors.

How it was measured, schematic, tt: the development deck of pfd-1.md; the mismatch bench with the PFD's offsets
alone (`signoff sim build/mismatch-cal.toml mismatch --corner tt_0p70v_25c -D "mmargs=--only pfd" --out
build/signoff/cal-e1`, commit 25f6267 with an uncommitted cells/pfd.spice); the detector deck (benches/pfd_detector.py
from build/, shifts -3 .. +3 ps, pump code 8, vctl 0.35 V).

Figures:
- development deck: linear sigma 1.16 ps; overlap 28.8 ps; up and upb within 0.15 ps; largest shifts: input nmos
  0.67 ps each side, output inverter 0.27 and 0.25 ps, reset pmos 0.20 ps, arm stack nmos 0.15 ps;
- mismatch bench, 20 seeds: sigma 1.11 ps, worst 2.21 ps (seed 67), median 0.67 ps, mean +0.50 ps, nominal +0.82 ps,
  every seed decided. Each seed's e* against the first-order prediction from the development deck's shifts and the
  bench's own draw for the same transistors: correlation 0.98, bench = 0.85 x prediction + 0.80 ps (on attempt 3:
  0.98, 0.79 x prediction - 1.30 ps). The bench's 20 draws give this cell a larger predicted sigma than attempt
  3's (1.28 against 1.11 ps) although its linear sigma is smaller (1.16 against 1.24 ps): with 20 seeds the figure
  moves by some 15 % with the draw;
- detector deck: offset +0.03 ps, overlap 28.8 ps, gain through zero 73.2 uA, 74.1 uA between +-1 and +-3 ps (ratio
  0.99), monotonic.
The skew-free outputs removed attempt 3's pump offset. Faster resets (C-element pmos 12 to 16 fins, rstb inverter 12
to 16 / 10 to 12, reset pmos 20, equaliser 4) shortened the overlap to 22.3 and 20.9 ps but raised the up side's
root-sum-square from 0.82 ps to 0.97 and 1.05 ps, almost all through the input nmos (0.67 to 0.81 and 0.89 ps); a
third nmos in the stack gated by rstb (no fight between the stack and the reset pmos) did not change that. Kept the
slower reset; went on with an equaliser on the outputs (attempt 7).
