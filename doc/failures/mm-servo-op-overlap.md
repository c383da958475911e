# Mismatch bench: operating points solved inside the reset overlap took the pump's match servo to a rail

Cause: with the servoed pump in cells/cp (no follower: dum is a capacitor on which the parked legs' imbalance
integrates, and A1 integrates dum - vctl on its output oa) the mismatch bench decided 1 seed of 20 at ff 0.735 V
100 C (`signoff sim signoff/patap.toml mismatch --corner ff_0p735v_100c -j 1`, the cell of tools/pump_variants.py
--attempt 56, before the fix). Every undecided seed failed on its detector-and-pump deck: 'the charge per cycle moves
by 1.6 to 32 ps of phase error after running on'. The bench's saved states lie on a rising clock edge, inside the
detector's reset overlap (up 0.67 V and dn 0.68 V at the start of seed 173's point deck), and every operating point
of the bench was solved with the detector's outputs at those levels: with both pump halves steering into vctl the
parked legs are cut off from dum, A1 has no DC balance, and the operating point takes oa to a rail. The point's run
then starts with the servo far from its state; seed 173's charge per cycle went -18.8, -33.4, -49.3, -44.9, -62.6,
-42.2, -9.7 and +7.2 ps of phase error over the eight periods of its run (the follower pump of the earlier cells had
no such integrator: its replica loop held dum at vctl in either state).

First fix tried, not kept: oa held at its saved level (.ic) while each operating point was solved, and a seed's own
level from its bias block, pump and filter solved parked. The nominal's balance points away from the lock point
then did not settle (ss 0.665 V 100 C and ff 0.735 V 100 C: 'nominal_bal_p2_on point 0 ... not settled'), since the
servo's level at the lock point is not its level at another vctl.

Fix (meas/mismatch.py, PUMP_PARKED and parked, on commit 1930e09, with the servoed pump; both left the tree with the
cell, doc/attempts/static_phase_error_mismatch-5.md, and the bench is the one before again): every operating point of the bench (the macro's runs from a saved
state, the detector-and-pump points, a seed's bias block, pump and filter solved alone) is solved with the pump's
four inputs at their parked levels (up and dn low, upb and dnb high: the state that the pump holds for most of a
cycle, where its servo's DC balance is its working one), held while it is solved and driven by the detector from
the run's first step. Tests: tests/test_mismatch.py, test_operating_points_are_solved_with_the_pump_parked.
