# The logic bench's zero-period pairing case at doubled wire loads: the case's own precondition fails

Seen: `make wire2x WIRE2X_JOBS=4` on commit 2c6c7af (every bench at cwire = 0.3 fF; build/wire2x.log): the logic
bench, whose typical parameter set the run measures at the doubled load, gives failures = 1 of 56 cases:
`zero_pairing_tt_0p70v_25c_4.0GHz_band4: FAIL: the zero-period pairing did not hold (n = 1)`. At 0.15 fF the same
case passes (CI's run of e5559a8, logic_bench 0).

What fails: not the logic's verdict but the case's precondition (tests/logic/test_patap_ctrl.py, case_zero_pairing):
four clk after the release on the forced band, the plant (model.plant) is to hold the detector paired with the edge
that launched the line (n = 0), which the case's band choice (tests/logic/checks.py, pick_zero_pairing_band: the
slowest band whose delay at vmid lies beyond 2T/3 and 3 ps short of the PFD's range T - t_reset) is meant to
guarantee. With the doubled load's set the plant's pairing moved to n = 1 within those four clk.

Cause: not analysed yet. The band choice reads the delay at vmid and the PFD's range from the set, while the plant
moves vctl from vmid from the release on; a band whose delay lies within a few ps of the range may leave it in the
first cycles. Fix: not made. The case stays as it is (a case that fails stays in); the miss is recorded in
signoff/pending's doubled_wire_load_run and doc/wire2x.md.
