# tap_spacing, attempt 2: all-slvt phase buffers and an input stage before t0

Tried: cells/phase_buf as three slvt inverters (1/1 -> 5/6 -> 20/24 fins), the same two-fin load on the tap; the
macro's input stage xin (a dl_stage) before t0, so that t0 has a stage's edges; the line of the tuning bench
(slvt 6-fin input devices, two varactors per output).

Figures (schematic; bench mismatch, `signoff sim signoff/patap.toml mismatch --corner C`, 20 seeds, 15 mV;
worst / median / without mismatch, ps): tt_0p70v_25c 7.81 / 5.32 / 2.06; ss_0p665v_100c 10.43 / 7.22 / 3.96;
ss_0p665v_0c 10.75 / 7.42 / 3.68; ff_0p735v_0c 6.95 / 5.19 / 1.35; ff_0p735v_100c 7.24 / 5.32 / 2.07.
The offsets on one kind of cell alone (bench mismatch --only, a switch since removed): phase buffers 6.20 / 4.36 at tt and 8.88 / 6.15
at ss 100 C; the twelve dl_stage cells 5.30 / 4.02 and 7.59 / 5.29. Unmet at every corner.
