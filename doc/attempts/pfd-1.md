# pfd, attempt 1: NOR / NAND outputs gated by a common reset, C-element reset

Aim: the PFD's share of the loop's static phase error under the specification's mismatch (15 mV sigma on every
threshold) at most about 0.8 ps sigma and 2 ps worst over the mismatch bench's 20 seeds at tt, with an up/dn overlap
of about 10 to 15 ps and no dead zone; the cell before: 1.53 ps sigma, 2.88 ps worst (doc/static-error-budget.md),
overlap 34.6 ps at tt.

Tried: per side an arm latch (precharged by ref low, cleared at the reset), a set node X pulled low by two nmos in
series (gates ref and arm) and high by a reset pmos, up = NOR(X, rst) and upb = NAND(NOT X, NOT rst), so that the
common reset rst ends both pulses through one device per output; rst from an inverting C-element of the two X
nodes. Every switching device slvt, keepers lvt; 50 transistors.

How it was measured: a development deck (build/dev/pfdtime.py, not committed; benches/pfd_sensitivity.py keeps its
deck: ref and fb through kit buffers and phase buffers with the 20 fF replica load, each output loading an inverter
of 12 + 12 fins of lvt gate and a 32-fin switch gate, the widths taken as the mean of each output pair's switch-gate
crossings) at tt: the nominal, then each transistor with +15 mV alone; the linear sigma is the root-sum-square of the
shifts of the offset. The mismatch bench and the detector deck were not run on it.

Figures (schematic, tt, development deck): linear sigma 1.74 ps; overlap 28.8 ps; ref to up 21.5 ps. The largest
shifts: the input nmos (gate ref) 0.81 ps each side, the NOR's rst nmos 0.57 ps (rst's slow edge from the C-element's
series pmos), the NOR's series pmos 0.40 and 0.33 ps. With a C-element fast enough for a 15 ps reset the NOR's series
pmos no longer charged up in time: up and dn peaked at 0.41 and 0.43 V (doc/failures/pfd-nor-output-runt-pulses.md).
With two inverters after the C-element for a sharp rst the overlap grew to 48 ps. Not kept.
