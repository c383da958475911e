# range_high with doubled wire loads, attempt 1: a weaker cross-coupled pair (nfin 3 -> 2)

Row: range_high (1 / the least line delay: the fastest band at the fast end of its fine tune, within the pump's
compliance; at least 4.8 GHz), held with 10 % of margin (5.28 GHz or more) at ss 0.665 V 100 C with every wire
load doubled (cwire 0.3 fF), where the stage as it stood gave 5.161 GHz (7.5 %).

What was tried: the stage's cross-coupled pair (NlpP, NlnP, NlpN, NlnN, pmos_rvt and nmos_rvt l=42n) at nfin=2
instead of 3, nothing else changed: its drains and gates are part of the fixed load of both outputs.

Run (schematic, a study, not a bench of signoff): meas/linesweep.py's line_delay_table with bench tuning's
settling (rbias clamped at its operating point for 2 periods, the low end read max(1 ns, 4 periods) after the
start, the high end max(0.875 ns, 2.5 periods) after the step, period "auto"), on the header and cells that
`signoff sim signoff/patap.toml tuning --corner ss_0p665v_100c --at cwire=0.3e-15` wrote for commit 8f6bb50,
with the stage's subcircuit replaced; bands 0, 1, 2 at vctl 0.110 and 0.450 V (the pump's compliance there). The
same study on the unchanged stage gave the bench's own delays to 0.01 ps (band 0: 240.95 / 193.78 ps; the bench
240.9 / 193.8 ps).

Figures (line delay at 0.110 / 0.450 V, ss 0.665 V 100 C, cwire 0.3 fF):

| band | stage as it stood | pair at nfin=2 |
|---|---|---|
| 0 | 240.95 / 193.78 ps | 227.97 / 181.57 ps |
| 1 | 264.67 / 217.40 ps | 249.65 / 203.88 ps |
| 2 | 303.47 / 254.00 ps | 287.03 / 239.26 ps |

Band 0 at 0.450 V: 181.57 ps, 5.51 GHz (14.7 % of margin).

Why not kept: the pair is a fixed load, so every band gets faster by about the same share, band 15 at the slow
end of the fine tune too; at ff 0.735 V 0 C, where range_low has 11 % of margin (2.850 GHz against 3.2), the same
cut would take band 15 below the 347.2 ps that 10 % of margin needs unless every band capacitor grew with it
(wider band steps against the overlap at ss 100 C). The pair also sets how even the single-ended taps are
(tap_spacing, unmet), which a weaker pair can only worsen. Not run at ff: the follower change (attempt 2) widens
the fast end alone and was taken instead.
