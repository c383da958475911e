# Pump: legs dense enough for gm/Id under 10 /V raise the compliance's low end past what the bands need at ss

Cause: the pump variants 40 to 47 of tools/pump_variants.py (attempt 2's single-integrator servo, tailed pairs into
the vbp diode, with legs of 1 to 4 fins a unit at 2.5 to 7.5 uA a fin, l = 42 to 168 nm) gave sigma 3.3 to 3.8 ps at
tt in block runs (`python3 tools/pump_mc.py --pump build/pump_mc/cp_attemptN.spice --kit-cells KIT --corner
tt_0p70v_25c --vctl 0.38 --code 8 --jobs 2`: variant 40 sigma 3.76 ps, worst 8.09 ps; 41 3.34 / 7.32 ps; attempt 2
itself 3.38 / 7.07 ps), but their compliance at ss 0.665 V 100 C (`... --corner ss_0p665v_100c --compliance 3,8,14`)
was 0.27 .. 0.35 V (40, code 3), 0.29 .. 0.43 V (42, code 8), 0.25 .. 0.31 V (43, code 3), 0.39 .. 0.47 V (45, code
8), with no range at all at code 14 for 40 and 44. Two causes: a dense sink leg's saturation voltage (about 0.2 V at
gm/Id 8 to 10 /V, ss 100 C), and at l = 42 nm its current rising with its drain voltage (variant 45, code 8: 52.6 uA
at 0.17 V, 63.0 uA at 0.37 V), so that no 5 % band spans the range; at l = 168 nm (variant 43) the current is flat
above 0.25 V but the low end stays at 0.25 .. 0.29 V. The line's bands need the low end at or under about 0.17 V at
both ss corners: the least overlap computed from tests/cases' delay tables (meas/tuning.py's rule on each band's
delays interpolated linearly at the compliance's ends) is 21.7 % (ss 100 C) and 23.1 % (ss 0 C) for 0.17 .. 0.45 V,
7.4 and -35.1 % for 0.21 .. 0.45 V, 11.3 and 13.6 % for 0.17 .. 0.41 V. The range rows' margins (range_low 2.84 GHz at ff 0 C against
3.2 GHz) leave no room for smaller band steps, and more bands would change the logic.

Fix: none within this cell's structure; attempt 5's cell kept 2-fin units at l = 42 nm (about 3.3 uA a fin at tt, gm/Id about
10.6 /V sink, 8.5 /V source) with A3 holding the sink current flat over vctl, whose compliance at ss 100 C is
0.11 .. 0.45 V (doc/attempts/static_phase_error_mismatch-5.md).
