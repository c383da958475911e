# Supply sensitivity: the lock point chosen by the last bits of the lock search

The model bench measures the supply sensitivity at one lock point: the longest line delay among the lock points,
"at the lowest vctl among equals" (benches/model.py, supply_points). Every band that locks the lowest rate, 3.2
GHz, locks it at the same delay (the period plus the detector's offset), so the choice is a tie; but the delays
came out of the lock search unequal in their last bits, and the comparison took them as they were. In the model
bench's run at tt_0p70v_25c on commit 9d14634 band 8 at 0.337 V (delay 310.757405738548 ps) won over band 7 at
0.195 V (310.757405762 ps, in its parameter file) and the bench measured the slope there; in the run on commit
bc4d266 band 7 at 0.191 V won by the same kind of difference. A measurement that moves between bands by rounding
is not the rule that the bench states.

Fix: delays within 1 fs (SUPPLY_DELAY_RES_S) count as equal and the lowest vctl wins among them (pick_longest;
tests in tests/test_model_bench.py with delays 2e-20 s apart in three orders). On the parameter files of both tt
runs above and of both ss_0p665v_0c runs it chooses band 7 (tt) and band 5 (ss 0 C), the points that the runs on
commit bc4d266 measured. The line's slope at the two tt points differs little, read 14 periods after the step: band 8 at 0.337 V
-319.6 ps/V (the supply note's run, doc/failures/supply-one-deck-and-run-length.md), band 7 at 0.191 V -318.4 ps/V
(the run on commit bc4d266).
