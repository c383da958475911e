# pfd, attempt 4: an input inverter and a pmos set stack driving up directly

Tried (aim: pfd-1.md): per side an input inverter on ref (4 + 4 fins), a set node Y = up pulled high by two pmos in
series (gates NOT ref and the arm node enb, 8 + 8 fins) and low by a reset nmos, upb = NOT Y; enb armed low by an nmos
while ref is low and cleared high by a pmos from the C-element's output at the reset; the C-element on up and dn.
38 transistors.

How it was measured: the development deck of pfd-1.md at tt. Not run: the mismatch bench, the detector deck.

Figures (schematic, tt): the nominal run gave a second pulse each period (doc/failures/pfd-arm-latch-double-pulse.md),
so the cell fails; the shifts of the devices off the arm latch gave a root-sum-square of 1.35 ps (the input
inverter's nmos 0.46 ps, the set pmos 0.54 ps, the reset nmos 0.38 ps, upb's inverter 0.35 and 0.28 ps), no better
than attempt 3's 1.24 ps. Not kept.
