# Logic bench: the zero-period pairing case set its pairing a clk after the release

Seen (`signoff sim signoff/patap.toml logic` on commit ab4b8b8, the tt block measurements of that run): the case
zero_pairing_tt_0p70v_25c_4.0GHz_band5 failed with "the zero-period pairing did not hold (n = 1)"; the plant's line
stood at 0.8836 periods one clk after the release, where band 5's delay at vmid is 0.8489 periods (212.2 ps) and the
pairing holds below T - t_reset = 215.4 ps. The same case had failed on the doubled wire loads before (doc/wire2x.md,
zero_pairing at 4.0 GHz on band 4).

Cause: the case set the plant's pairing to n = 0 only once the release had been seen, a clk (8 reference cycles)
after it; over that clk the pump ran on the normal pairing, where the line reads 38 ps fast, and moved vctl down
and D up by some 9 ps, past T - t_reset, so the pairing stepped back to n = 1 before the case began. The band the
case picks lies only 3 ps inside that limit at vmid (tests/logic/checks.py, pick_zero_pairing_band), so a clk of
pumping was enough; on the block measurements before, it had not been.

Fix: the case sets n = 0 before the release, while the pump is off and vctl held at vmid, as its text says ("from
the release on"). The same case then passes (no_lock in DIAG, no false lock), run alone through benches/logic.py's
run_cocotb on the same parameter set.
