# mm: at ff 0 C the detector-and-pump deck ran seed 163's detector on its other branch, and the bench balanced it at 0.003 V

Seen: with the own points and the second edge in the mismatch bench (doc/failures/mm-curve-first-edge-followers.md;
the working tree on commit 28468b0, `signoff sim signoff/patap.toml mismatch --corner ff_0p735v_0c --out
build/signoff/mismatch-ff_0p735v_0c`, schematic), seed 163 at ff 0.735 V 0 C came out at +65.89 ps with its balance
at 0.0027 V, where its closed loop from the loop bench's preset (`make mismatch-loop CORNER=ff_0p735v_0c SEEDS=163
BAND=11 CODE=8 VCTL0=0.1`) settles at +62.28 ps at 0.0348 V. The unchanged bench of 28468b0 gave +62.53 ps at 0.0028
V, close to the loop's figure only because its curve read low there.

What the runs show: the seed's search points (vctl, charge a cycle) were 0.4137 V -2.54e-15 C, 0.1137 V -3.97e-15 C,
0 V +1.42e-15 C, 0.0422 V -1.69e-14 C, 0.0033 V -2.74e-16 C: the point at 0.0422 V four times the charge of the
point at 0.11 V, of the wrong sign for a loop that settles at 0.035 V. The deck's up and dn outputs there: dn high
212 ps a cycle, up 16 to 24 ps, at fb 57 ps late (the points at 0 and 0.0033 V alike, fb 59 to 61 ps late; the point
at 0.11 V, fb 48 ps late, up 72 to 76 ps and dn 28 ps). The detector paired each fb edge with the next reference
edge: a phase-frequency detector holds either reading of a steady offset d, d or d less a period, by its history,
and the deck gave it no history. Each point starts from the seed's saved state at the lock point (the detector's
nets held by .ic) with fb already at the point's delay: in the deck's drive the reference rises 208 ps into the
period and fb 211 ps, so fb 57 ps later rises 18 ps into the first period, before the reference, and the first
edge that the detector sees in the run is fb's. The closed loop moves fb a
fraction of a picosecond a cycle and keeps the branch it started on.

Check (the same deck run alone, outside the bench, build/mmb/ramp-ff0-s163: fb's delay moved from the lock point's to the point's over
the first period): up 80 to 92 ps and dn 24 to 28 ps a cycle at the three points, charges +2.87e-15 C at 0 V,
-0.75e-15 C at 0.0422 V and +2.55e-15 C at 0.0033 V, a balance between 0.0033 and 0.0422 V, where the loop is.

Fix (benches/mismatch.py): fb_ramp moves fb's delay in every point of the detector-and-pump deck from the lock
point's, which the held state belongs to, to the point's over the first period (the deck's charge is read on its
cycles 2 and 3 as before); and a point whose up pulse less dn pulse a cycle lies more than BRANCH_TOL (a quarter
period) from its fb offset is not taken (the seed undecided; a note for a point of the nominal's grid). With it the
bench gives seed 163 at ff 0 C +62.31 ps at 0.0333 V (the loop +62.28 ps at 0.0348 V), and no point of the runs at
tt, ss 0 C, ff 0 C or ff 100 C failed the check.
