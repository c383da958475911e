# dl: the first tap spacing is short when kit buffers drive the line input

Seen: with BUFx4_ASAP7_75t_R driving inp/inn directly, the t0 -> t1 stage delay was 22 to 26 ps against
35 to 37 ps for the other stages (tt, band 5, vctl 0.28 V; ss: 25 against 42 ps), and the buffered phase
spacing ph0 -> ph1 was 4.5 ps short of the mean (schematic, periodic 4 GHz bench).

Cause: a stage's delay depends on the slope of its input edges; the kit buffer's edges are several times
sharper than a stage output's, and phase_buf is faster on a sharp input as well.

Fix: drive inp/inn from a dummy dl_stage (same band, vctl and biases) fed by the input buffers, so that t0
has a stage's own edges. With it, ph0 -> ph1 is within 1.5 ps of the mean spacing (tt) and 2 ps (ss);
the dummy belongs to the level above dl (patap_top). A stronger cross-coupled pair (nfin=3 instead of 1)
cut the spacing alternation along the line from +-5 ps to under 1 ps past the second tap.
