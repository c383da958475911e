# logic bench: the out-of-range case's rate took the codes' overlap of the compliance as the line's rail

Seen: CI's run of cae8cba (`bash .ci/run` on a clean clone; bench logic at tt, model): failures = 1,
out_of_range_flagged = 0. The case out_of_range_hi at 8.9 GHz ended with STATUS locked = 1, band 0, trim 10,
cal_fail 0: the line railed on band 0 within the tap-4 sampler's aperture of one period read as locked.

Cause: tests/logic/checks.py's out_of_range_rates placed the rate beyond band 0's reach at the top of
Params.vctl_range(), the overlap of the compliance over the trim codes (0.51 V on that run's typical set), while
the plant clips vctl to the range of the code in use (code 10: 0.53 V). With the line's follower widened (commit
5cd2d77) band 0 gains about 2.7 ps over those 20 mV, enough to bring the railed line inside the samplers'
ambiguity (|D - T| under 2 x 5 ps) at 8.9 GHz.

Fix (commit 83c9a6e): the rail is the widest range over the codes whose compliance was measured
(widest_vctl_range); the case moves to 9.1 GHz and passes on the same set (`python3 benches/logic.py --params-tt`
on that run's typical parameters: failures 0 of 24, out_of_range_flagged 1) and in CI's run of 83c9a6e. The rate of
the rule before stays in as a probe, printed and not counted (the known limit of
doc/failures/logic-out-of-range-aperture.md); tests/test_logic.py holds the rail to a known answer in both orders
of the codes.
