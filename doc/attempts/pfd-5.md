# pfd, attempt 5: a light set node and two-stage outputs of equal depth

Tried (aim: pfd-1.md): attempt 4's front end with the set node Y kept light: up = NOT(NOT Y) through two inverters
(4 + 4, then 8 + 8 fins) and upb = NOT Y behind an always-on transmission gate (1 + 1 fins, then 8 + 8), so that up and
upb have the same depth; an equaliser (a transmission gate between the two Y nodes during the reset); 52 transistors.

How it was measured: the development deck of pfd-1.md at tt, the up side's transistors only (the dn side is the same
circuit). Not run: the mismatch bench, the detector deck.

Figures (schematic, tt): the up side's root-sum-square 1.08 ps (both sides about 1.5 ps); overlap 26.3 ps; ref to up
29 ps. The inverter behind the transmission gate read its input's slow RC edge: its pmos moved the offset by 0.43 ps,
the first output inverter by 0.31 and 0.38 ps, the set pmos by 0.50 ps and the input inverter's nmos by 0.51 ps.
Every extra stage with a slow input edge added its threshold over that slope. Not kept.
