# The step bench refused its transistor run at ss 100 C: a reference edge spacing of 234 ps after the release

Seen (bench step at ss_0p665v_100c in CI's whole run of commit d89bc40, schematic): 'a ref spacing of 234.33 ps
away from the step: a missing or extra ref edge'; no figure at that corner.

Cause: the pump was released, and the measurement's edge check began, at 1.5 ns (6 cycles), while the
reference's matched stage (xrin, a dl_stage on the line's biases) was still coming up from the run's uic start.
The step deck's own preset run at ss 100 C (`signoff sim signoff/patap.toml step --corner ss_0p665v_100c`,
schematic, the cells of C1 = 120 fF x cscale) shows it: the buffered reference's first edge after the start comes
at 1.506 ns, and the next ones 232.5, 247.7, 249.3 and 249.8 ps apart; at tt the same edges are 210.7, 245.9, 249.3
ps apart from 1.26 ns, so at tt the first short spacing fell before 1.5 ns and the check passed. The check (every
spacing from the release on within 5 % of the period) protects the pairing of the edges and the place of the step;
it was right to refuse a run whose release fell inside the start-up.

Fix (benches/step.py): the pump is released at 9 cycles (2.25 ns), as the loop bench releases at 2.3 ns, after the
reference's stage gives regular edges at every corner (from about 1.75 ns at ss 0 C, the slowest); the check is
unchanged (tests/test_step.py: a 234.33 ps spacing after the release is refused, the same spacing before it is not
judged).
