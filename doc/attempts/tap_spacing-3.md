# tap_spacing, attempt 3: a second input stage before the line and the reference (trial)

Tried: attempt 2's design with a second dl_stage in front of the input stage xin and of the reference's stage
xrin (a copy of the levels above; not kept), against the systematic error of the first two spacings that the
input stage still shows when driven by the kit buffers' sharp edges.

Figures (schematic; bench mismatch on that copy, 20 seeds drawn anew since the device count changed, 15 mV):
without mismatch 0.83 ps at tt_0p70v_25c and 1.60 ps at ss_0p665v_100c (from 2.06 and 3.96); worst 8.14 ps and
9.74 ps, medians 5.80 and 6.76 ps. Unmet.

Analysis of the three attempts: the random part sets the row. In this simulation a transistor's threshold offset
is 15 mV whatever its size (the kit has no mismatch model that scales with area), so widening devices doesn't
average it down. A buffer's spread is mostly its first inverter's switching threshold read against the tap's
edge (25 to 36 ps, 20-80 %): offset / slope, about 1 ps an edge at tt and 30 % more at ss; the line's stages add
their own offsets on the single-ended taps. The capacitor-tuned stage makes its delay by charging its load, so
its edges are about as slow as its delay: shrinking the error needs faster tap edges at the same delay (a
stage that delays by other means, or a sharpening stage per tap whose own offset is smaller than what it removes)
or a per-tap trim, which the row excludes (untrimmed). The row stays pending with its best figure: 10.75 ps at
its worst corner (ss_0p665v_0c, attempt 2).

The final cells of this step (attempt 2's phase buffers with the line as the tuning bench left it and the pump
and PFD that came after) gave, in CI's whole signoff run of commit d89bc40 (bench mismatch, 20 seeds, 15 mV):
ff_0p735v_0c 8.63 ps, ff_0p735v_100c 9.55 ps, ss_0p665v_0c 13.53 ps, ss_0p665v_100c 14.38 ps (tt in the table of
the README): worse at the slow corners than attempt 2's runs, whose line was an earlier version; not analysed yet.
