# mm: the split static error left three seeds undecided at ss 0 C and ff 0 C

Seen: the mismatch bench with its split static error (the line's curve and each seed's detector-and-pump deck),
`signoff sim signoff/patap.toml mismatch --corner CORNER` on commit 3ee41a3, schematic. tt and ss 100 C decided all
20 seeds; ss 0 C left seed 151 undecided and ff 0 C seeds 11 and 83, so that both printed static_error_ps only as a
lower bound (59.88 and 59.62 ps, static_undecided 1 and 2):

- seed 151, ss 0 C: its second point (vctl 0.124 V, fb 39.8 ps later than recorded) did not solve its operating
  point with Sparse nor with KLU ('Transient op failed, timestep too small', trouble at the detector's node u_ckb).
- seed 11, ff 0 C: its point at the lock point had not settled after running on (1.73 ps of phase error between
  the means of cycles 5-6 and 6-7): its charge went 0.49, 0.51, 0.61, 0.74, 0.45, 0.58, 0.70 x 1e-16 C over cycles
  1 to 7, a steady pattern of about three cycles, not a drift.
- seed 83, ff 0 C: no balance after 8 points: its charge falls slowly from +4.0e-16 C at 0.156 V to +2.7e-17 C at
  0.279 V and then steeply (-5.3e-16 C at 0.321 V); the search's points kept landing near the bracket's positive
  end, where its linear offset between points put the zero.

Cause: (1) the detector's nets were held (.ic) at the seed's saved state while each operating point was solved, and
with fb moved far enough to change its level at the start, that state is not one that the detector can hold; (2)
the settling check compared two-cycle means, which cancel a pattern of two cycles but not one of three; (3) the
search inside a bracket trusted the model's zero with no bound on how slowly the bracket shrinks.

Fix (commit 9c1dd9e): a point whose fb changes its level at the start by more than a tenth of vdd guesses the
detector's state (.nodeset) instead of holding it, and a failed start is tried again with it guessed, then with KLU
(the deck of seed 151's point, run again outside the bench with the detector guessed, solved at once so: in the
bench of 3ee41a3 that point's deck is seed151_p1.sp, TAG_pN with N from 0, in the run folder; the record names
neither that folder nor the command); a point that runs on runs 9 periods and is judged on the
means of cycles 1-4 and 5-8; inside a bracket, a point that did not halve the bracket is followed by its middle; up
to 12 points a seed and 8 retries of the static part's own. Tests: tests/test_mismatch.py (the detector guessed
after a failed start, the bracket halved).

Later runs: on 9c1dd9e the four-cycle check failed the nominal's grid at ss 0 C and ff 0 C (points far from the
balance still settling by about 10 % a cycle), leaving every seed undecided; on 0f57e01 (grid points taken as they
end) and 04d2ba0 (within half the charge, sign kept) it still failed seeds 23, 37 and 41 at ss 0 C, because its
early block held the start, which from a far vctl takes two cycles to leave (seed 41: -362, -108, -21, -25, -26,
-27, -28, -28, -29 x 1e-16 C); those runs were stopped. On 9bb861b (the run-on's figure the mean of its last four
cycles, their halves within PUMP_SETTLE or 10 %) ss 0 C left seed 41 undecided (a point at 0.0225 V, 5.25 ps between
the halves) and ff 0 C seeds 11 and 67 (1.96 and 2.41 ps: seed 11's pattern of about three cycles, which halves of
two cycles do not cancel). Not fixed: a run-on long enough for a pattern of three cycles (a mean over six), and for
a point beside a rail, where the pump has no headroom, a settling check on the charge's sign alone.
On 9bb861b ss 0 C left 9 seeds undecided and ff 0 C 4 (signoff sim signoff/patap.toml mismatch at both corners):
worse than 3ee41a3. Commit 5938e55 put 3ee41a3's first start (the detector held) and run-on check (8 periods, its
last three cycles) back, keeping the fallbacks of a failed start (the detector guessed, KLU, from scratch), the grid
as a guide and the bracket halving; it was run at ff 100 C only ('Cost of the mismatch bench', its first section).
