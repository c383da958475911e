# Pump: attempt 2's tailed-pair servo beside A3 left dum off vctl at low common mode

Cause: variant 50 of tools/pump_variants.py (cells/cp's A3 and legs, A1 replaced by attempt 2's servo: an nmos_slvt
pair with its tail on vbn and a pmos_slvt pair with its tail on vbpf, their vctl-side branches into the vbp diode and
their dum-side branches into a replica of it) compared dum with vctl with both pairs on only in mid-range. At ss
0.665 V 100 C, vctl 0.17 V, code 9 (`python3 tools/pump_mc.py ... --op --vctl 0.17`) the nmos pair's tail was starved
(2.7 uA against 10.4 uA at 0.33 V) and its branches unequal (0.78 and 1.90 uA), so the pmos pair had to unbalance to
match it: dum settled below vctl, the parked sink current (51.7 uA) fell under the one into vctl (59.4 uA), and the
compliance's low end rose to 0.21 .. 0.23 V at ss (`... --compliance 5,9,14`). At tt its block run gave sigma 19.1 ps,
worst 64.0 ps, the alternation up to 1.39 ps.

Fix: not taken; attempt 5 kept A1 of attempt 4's cell (complementary pseudo-differential pairs without tails,
mirror loads, its output integrating on Cc), with a wider trim (doc/attempts/static_phase_error_mismatch-5.md).
