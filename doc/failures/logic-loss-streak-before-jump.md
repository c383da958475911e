# Logic bench: a loss of lock read 2 clk early, where a t8 streak ran into the rate jump

Cause: the loss-of-lock case (tests/logic/test_patap_ctrl.py, case_loss_of_lock) finds the words that make the
loss by counting the presented sampler words from the clk of the rate jump (tests/logic/checks.py,
first_unlocked_clk), and asks that the pump go off N_SYNC + 1 = 3 clk after the last of them. patap_lock_det's pair
counts run on through the jump: they clear only on entering WAIT_LOCK or LOCKED. On the tt block measurements of
the servoed pump (CI's run of 3f96126, its logic bench on the run's own tt parameter set) the lock at 3.2 GHz on
band 8 read t8 = 0 for the two clk just before the jump to 4.8 GHz, so the RTL's t8 streak reached N_BAL = 32 two clk
before the bench's count did, and the case failed: 'the pump went off 1 clk after the words that make the loss, 3
expected' (logic_bench 1, met before). The same case passed on the follower pump's sets, whose lock there read t8 = 1
up to the jump.

Fix: the words are counted from the lock (STATUS's first locked read of that acquisition; the case asks that the
jump come at least N_BAL clk after it, so that the count is exact), and a streak done before the jump fails the
case. `python3 benches/logic.py --params-tt P` with P that run's tt set: 56 cases, 0 failures, the loss's words
ending 30 clk after the jump and the pump off 3 clk later; the bench before the fix on the same set: 1 failure,
this case. The held-offset case counts its words the same way.
