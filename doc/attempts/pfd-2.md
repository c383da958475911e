# pfd, attempt 2: an input inverter, a pmos set stack, NAND / NOR outputs

Tried (aim: pfd-1.md): per side an input inverter on ref (2 + 2 fins), a set node Y pulled high by two pmos in series
(gates NOT ref and the arm node), reset low by an nmos; upb = NAND(Y, rstb), up = NOR(NOT Y, rst); rstb from an
inverting C-element of the two Y nodes, rst = NOT rstb. The inverter was to switch at mid-rail, where ref's edge is
steepest, and so read less of its devices' offsets than a single nmos does near its threshold. 54 transistors.

How it was measured: the development deck of pfd-1.md at tt. Not run: the mismatch bench, the detector deck.

Figures (schematic, tt): linear sigma 1.78 ps; overlap 25.2 ps; ref to up 36.3 ps, upb 8.2 ps before up. The input
inverter's nmos moved the offset by 0.59 ps and its pmos by 0.13 ps (the inverter's output fell mostly by its nmos);
the set pmos (gate NOT ref) 0.61 ps, the inverter NOT Y 0.48 ps, the NAND's devices 0.41 ps, the NOR's 0.22 to
0.24 ps. Four stages between ref and up
cost more than the input inverter saved. Not kept.
