# Logic bench: the drift case at 3.57 GHz no longer railed the loop, and asked for a loss of lock all the same

Seen (CI's run of 9a4be7d, `bash .ci/run` on a clean clone, the parameter sets of make design-inputs on 2aeffb8):
logic_bench 1, the case drift_ss_0p665v_0c_to_100c_3.57GHz failed with "the drift ran from 0 to 100 C with
neither a loss of lock nor a failure". The plant's search ended on band 4, code 8 (its parameters already 3 % of the
way to 100 C and the samplers' 5 ps aperture), whose lock point stays inside the compliance at 100 C: the loop
followed the drift and ended locked at 0.369 V with no error; it never railed, and the logic held LOCKED rightly.

Cause: the case was written for sets on which the drift at 3.57 GHz rails the loop, and asked for a loss of lock or
a failure whatever the loop did; the rate was a number, not a rule. On the new sets the model's own cold start at
that rate ends on band 5 (code 10), which does lose its lock point at 100 C, but the case's search can end on band 4.

Fix: the case asks for a loss of lock or a failure where the loop has railed beyond the samplers' resolution, and
never for LOCKED while railed (as before); and a second drift case runs at the rate nearest 3.57 GHz at which every
band that the search can reach at 0 C loses its lock point within its code's compliance at 100 C
(tests/logic/checks.py, pick_drift_rate: 3.52 GHz on these sets, where the search can end on band 5 only), and
fails where the loop does not rail, so that the loss of lock is tested on every set.
