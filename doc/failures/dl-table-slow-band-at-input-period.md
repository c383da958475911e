# Delay table: a band slower than the input, run at the input period, did not settle

Tried (bench model, schematic): a band that locks no input rate and is run at its two ends only, run at the input
period nearest its delay (at most 312.5 ps, 3.2 GHz) instead of at its own delay (up to 625 ps), since the band
search compares it with an input period. Runs: `signoff sim signoff/patap.toml model --corner C --out
build/signoff/cut2-C` on commit 4c93d34, C = tt_0p70v_25c and ss_0p665v_0c.

Seen:
- tt: the bench stopped after the delay table, "a first reading's settling drift is not a number (edges lost before
  the reading)". The first reading's move over its last period of settling (meas.linesweep's settle_drifts, read
  again from the run's waveform files): band 10 +0.08 ps, 11 -1.48, 12 -4.49, 13 -6.31 ps, bands 14 and 15 no
  reading a period earlier (edges not yet through the line), against +0.03 to +0.06 ps for the same bands at their
  own delay in the run before the change (`--out build/signoff/before-tt_0p70v_25c`, commit b5ae60c). Their first
  values read 392.6, 413.0, 427.9, 448.0, 472.6 and 506.2 ps, against 402.6, 429.0, 452.2, 477.6, 505.9 and
  531.9 ps at their own delay (2.5 to 5 % shorter).
- ss 0 C: bands 10 to 14 lost edges at 312.5 ps (phb6 to phb7, no edge in the first value's hold) and were run
  again at 469 ps by the table's retry, so each cost more than one run at its own delay; the run was stopped.

Cause: a line whose delay is 1.3 to 2 periods holds two wavefronts at once; from the start its first reading
settles much more slowly than at a period equal to its delay (the bench's 4 periods and 1 ns leave several ps),
and at ss 0 C the pulses did not get through the first stages within the first hold. The delay also depends on the
period (as the delay table's module text says for ss 100 C band 1), so the rows would have moved by a few per cent.

Fix: not taken; reverted (the commit after 4c93d34). A band that locks no rate keeps its own delay as its period.
