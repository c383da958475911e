# buf: the tap spacing under mismatch stays over 6 ps with the slvt buffer

Seen: bench mismatch with the slvt phase buffers (cells/phase_buf.sch) and the line of this writing, 20 seeds,
15 mV on every transistor (schematic): tt_0p70v_25c 7.81 ps worst, 5.32 ps median, 2.06 ps without mismatch;
ss_0p665v_100c 10.43 / 7.22 / 3.96 ps, against the specification's 6 ps. With the same seeds and lock points and
the offsets on one kind of cell alone (bench mismatch --only, a switch since removed): phase buffers alone 6.20 / 4.36 ps at tt and
8.88 / 6.15 ps at ss; the twelve
dl_stage cells alone 5.30 / 4.02 ps at tt and 7.59 / 5.29 ps at ss.

Cause: three parts of about equal weight. (1) A buffer's spread: resizing the slvt chain (first stage 1 to 3 fins
a side, later stages 4/5 to 8/10 and 16/20 to 32/40) moved a buffer's spread per edge only between about 0.9 and
1.1 ps at tt, because most of it is the first inverter's switching threshold read against the tap's 25-36 ps
edge (its offset over the edge's slope); the ss corner's slower tap edges raise it about 30 %. (2) The line
stages' own offsets on the single-ended taps. (3) A systematic error of the first two spacings without any
mismatch (+2 / -1 ps at tt, +4 / -2 ps at ss, decaying along the line): the input stage xin is driven by the
clock's kit buffers, whose edges are sharper than a stage's, so t0 and t1 differ from the later taps.

Fix: none in this cell yet. A trial outside the project's files (bench mismatch on a copy of the levels above with
a second input stage in front of xin and of the reference's xrin) removed most of part (3): 0.83 ps at tt and
1.60 ps at ss without mismatch; but over 20 seeds (drawn anew, since the device count changed) the worst stayed
8.14 ps at tt and 9.74 ps at ss, medians 5.80 and 6.76 ps, so the random parts (1) and (2) set the row. Faster
tap edges in dl_stage would shrink part (1) in proportion. The row stays in signoff/pending.
