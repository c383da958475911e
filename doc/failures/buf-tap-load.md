# buf: a larger first stage slowed the line

Seen: slvt phase buffers with a 3/3-fin first stage (3/3 -> 8/10 -> 28/34) gave the same spacing spread as a
1/1-fin first stage in bench mismatch at tt (seeds 11, 23, 37: 4.21, 5.15, 3.31 ps with 3/3 fins, 4.37,
5.10, 3.69 ps with 1/1; schematic), but the
nominal line delay at band 2, vctl 0.55 V, rose from 245.9 ps (1-fin buffers) to 258.4 ps, so that band 2 no
longer reached 250 ps and the bench moved to band 1; with 2/2 fins it was 252.6 ps.

Cause: each tap drives one buffer per side; a stage output carries only a few fF, so a few fins of gate more
on each of the 18 buffered tap sides add up along the line, and eat the fast end of the range that the slow
corner at 4.8 GHz needs.

Fix: the first inverter stays at one fin each; the buffer's spread is set by its first stage's threshold
against the tap's edge, not by that stage's size.
