# Mismatch bench: the static error's held runs took the spacing rows down at three corners

Seen: CI's run of commit 0abc4b9 (`bash .ci/run` on a clean clone, 8 cores, shared with the doubled-load run of the
mismatch bench), stopped 43 minutes in once this was seen, before its own verdict. The mismatch bench, which then
measured each seed's static error from the balance point of its detector and pump (held runs of vctl), exited 1 at
ss 0.665 V 100 C ("the nominal pump's charge does not fall as vctl rises (0.3325 V: +1.525e-15 C, 0.3025 V:
+8.325e-16 C)"), and was running out of retries at ff 0.735 V 0 C (seed 41's run-on, then its Sparse retry, failed
their starts: "Transient op failed, timestep too small") and at ff 0.735 V 100 C (the nominal's first held run and
its Sparse retry likewise). A bench that exits 1 leaves every one of its rows without a figure, so tap_spacing,
mismatch_seeds and mismatch_sigma (the last two met before) had none at those corners: a sign-off FAIL. The bench had
been run whole at tt alone before it was merged.

Cause: two, both of the static error's part. (1) A failure of the nominal circuit's balance (its slope of charge
against vctl, from which every seed's search starts) raised out of the bench instead of leaving the static figure
out. (2) The held runs took their retries from the bench's one budget of four, so that the balance search's failed
starts ended the spacing runs too. At 0.3 fF wire loads the same nominal check failed at tt, ss 100 C and ff 0 C
(`signoff sim signoff/patap.toml mismatch --at cwire=0.3e-15 -j 5` on commit 0abc4b9).

Fix: the static error runs only with `--static`, which the sign-off command leaves out until it holds at every
corner (static_phase_error_mismatch stands pending with the figures of the run at tt); with it, a nominal whose
balance can't be found leaves every seed's static error unmeasured and the spacing rows keep their figures, and the
held runs have a retry budget of their own (tests/test_mismatch.py). Not yet done: the measurement itself at ss
100 C, where the pump's charge at the lock point rises with vctl (the second balance of
doc/failures/cp-second-balance-near-supply.md, met here at 0.33 V), and a start for the held runs that solves at the
fast corners.

Fixed since (commits c431003 to 9c1dd9e): the held-run search is replaced by a split measurement (the line's curve
from the nominal macro held at seven vctl, and each seed's detector, pump and filter alone in a small deck driven by
its own recorded edges; the bench's module text and 'Static phase error under threshold mismatch: the mismatch
bench's split balance point against closed loops'), which runs by default in the sign-off command. Its range is the
whole supply, where the charge always changes sign, so that the nominal's slope at the lock point no longer has to
fall (at ss 100 C it decides the nominal at 0.3605 V, +1.18 ps), and its points' failed starts come from a retry
budget of its own. An undecided seed is never a pass: the bench exits 1 unless the decided seeds already exceed the
row's limit, and then prints the figure as a lower bound with static_undecided.

Since (the commit after the merge of that work): the static part is in the sign-off command again, and the bench no
longer exits 1 when the static part gives no figure. An exit of 1 would leave the spacing, seed and sigma rows
without their figures at that corner, as in CI's run of 0abc4b9; instead static_error_ps is then not printed (a
comment line and stderr say why), so that only static_phase_error_mismatch is not met there. The lower-bound rule
with seeds undecided stays as above. The 25-minute time-out of the bench became 35 (12 to 17 minutes of one core a
corner with the static part on a loaded machine).
