# Servo bench: a servo at a rail under some mismatch seeds (no loop gain)

Seen: the servo bench at every corner, on cells/cp of commit 82223e7 and after the compensation's change alike (the
rail is a DC state, which the compensation does not touch): under the mismatch bench's offsets of seed 173, A3's
output ob sits at 16 to 35 mV (tt, ss 0.665 V 0 C, ff 0.735 V 0 C) and its loop gain never reaches 0 dB (-47.6 dB at
most at tt); under seed 163 A1's output oa sits at 0.61 to 0.66 V (ss 100 C, ss 0 C). At tt, seed 173: the reference
share vbpf at 0.358 V against 0.331 V nominal, N32's copy 3.6 uA against 9.5 uA, nd at 0.578 V against vctl 0.370 V:
the trim (N142/N143 on vbpf) is at its end and still short of holding Nr's drain at vctl.

Cause: the reference chain's spread under the seed's offsets (weak inversion at about 1.25 uA a fin): the servo's
trim range, which scales with the same reference, does not cover it. It is a range, not a stability, question: a
loop with |T| < 1 everywhere has no crossover.

Not fixed here: the reference chain (N30..N35, N105, N107, N132, N133, N142, N144) and rbias are being changed in
their own work. The bench prints NAME_nogain_seeds and nogain_seeds, names each such seed with its output level in a
comment line, leaves it out of the phase margins and takes -max |T| as its gain margin.
