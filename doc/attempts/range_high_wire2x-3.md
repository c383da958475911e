# range_high with doubled wire loads, attempt 3: the 8-fin follower and bit 3 at 11.6 fF (kept)

Row: range_high, held with 10 % of margin (5.28 GHz or more) at ss 0.665 V 100 C with every wire load doubled
(cwire 0.3 fF); the stage as it stood gave 5.161 GHz (7.5 %). The rows that bound it: range_low (10 % of margin,
2.88 GHz or less, at ff 0.735 V 0 C at both loads), band_overlap (over 11 % everywhere), power, and tap_spacing
(not worse by more than 0.3 ps at tt).

What was changed: the follower Nfo at nfin=8 (attempt 2) and bit 3's band capacitors Cb3P/Cb3N at 11.6 fF x cscale
instead of 11.3 fF. Bit 3 is on only in bands 8 to 15, which ss 100 C does not use for 3.2 .. 4.8 GHz (its 3.2 GHz
band is 3 or 4), so the fast end at ss is untouched, while band 15 at ff 0 C (all four bits on) gets back the
slow end that the follower took; the residue of a switched-off bit 3 (its capacitor in series with its lower
node) hardly changes with a 3 % larger capacitor.

Runs (schematic; bench tuning through signoff, the pump's compliance, every band; each under /usr/bin/time -v,
one ngspice on one thread, at most two at once):
- before: `signoff sim signoff/patap.toml tuning --corner C --at cwire=0.3e-15 --out build/signoff/base_ss100_w2`
  (and `base_ff0_w2`), commit 8f6bb50; at 0.15 fF, CI's run of commit 7e23abb (the same circuits).
- after: `signoff sim signoff/patap.toml tuning --corner C [--at cwire=0.3e-15] --out build/signoff/new_NAME`, the
  commit that brings this file (its stage is the only change against 8f6bb50).

Figures (bench tuning, schematic; range_low and range_high in GHz, band_overlap in %, margins against 3.2 GHz,
4.8 GHz and 10 %):

| corner | cwire | before: range_low / range_high / band_overlap | after: range_low / range_high / band_overlap | before run | after run |
|---|---|---|---|---|---|
| ss 0.665 V 100 C | 0.3 fF | 1.2355 / 5.1606 (7.5 %) / 22.59 | 1.2277 / 5.3815 (12.1 %) / 33.35 | base_ss100_w2 | new_ss100_w2 |
| ss 0.665 V 100 C | 0.15 fF | 1.2411 / 5.7120 (19.0 %) / 24.06 | 1.2333 / 5.9849 (24.7 %) / 35.84 | base_ss100 | new_ss100 |
| ff 0.735 V 0 C | 0.3 fF | 2.8301 (11.6 %) / 8.7245 / 68.15 | 2.8223 (11.8 %) / 9.2946 / 69.24 | base_ff0_w2 | new_ff0_w2 |
| ff 0.735 V 0 C | 0.15 fF | 2.8497 (10.9 %) / 9.4437 / 68.49 | 2.8425 (11.2 %) / 10.168 / 71.87 | base_ff0 | new_ff0 |
| tt 0.70 V 25 C | 0.15 fF | 1.889 / 7.83 / 49.13 | 1.8737 / 8.2676 / 54.52 | CI's run of 7e23abb | new_tt |
| ss 0.665 V 0 C | 0.15 fF | 1.337 / 6.495 / 35.17 | 1.3259 / 6.7887 / 43.44 | CI's run of 7e23abb | new_ss0 |
| ff 0.735 V 100 C | 0.15 fF | 2.588 / 8.747 / 68.94 | 2.5908 (19.0 %) / 9.3975 / 71.49 | CI's run of 7e23abb | new_ff100 |

The runs named base_* and new_* are the `--out build/signoff/NAME` folders above (base_* at 0.15 fF run on commit
8f6bb50's stage too); CI's run of commit 7e23abb has the same circuits as 8f6bb50 (no cell, level, bench or
measurement file differs between them).

The delays behind them (ps; band 0 at the compliance's top, band 15 at its bottom):

| corner | cwire | compliance | band 0 before / after | band 15 before / after | fine range before / after |
|---|---|---|---|---|---|
| ss 0.665 V 100 C | 0.3 fF | 0.110 .. 0.450 V | 193.8 / 185.8 | 809.4 / 814.5 | 47.2-55.9 / 54.1-64.5 |
| ss 0.665 V 100 C | 0.15 fF | 0.110 .. 0.450 V | 175.1 / 167.1 | 805.8 / 810.8 | 47.5-57.1 / 54.3-65.9 |
| ff 0.735 V 0 C | 0.3 fF | 0.170 .. 0.550 V | 114.6 / 107.6 | 353.3 / 354.3 | 46.7-51.4 / 52.5-58.8 |
| ff 0.735 V 0 C | 0.15 fF | 0.170 .. 0.550 V | 105.9 / 98.3 | 350.9 / 351.8 | 46.7-52.3 / 52.8-59.5 |

K_DL (each band's chord slope over the compliance) rises with the fine range: 138.7-164.5 -> 159.1-189.6 ps/V at
ss 100 C with doubled loads, 122.8-137.7 -> 139.0-156.7 ps/V at ff 0 C (0.15 fF), 135.4-156.7 ps/V at tt after.

Band steps: at ss 0.665 V 0 C the 3 -> 4 step at the top of vctl is -0.08 ps after the change (band 3 235.2 ps,
band 4 235.1 ps at 0.490 V; bit 2's two-fin switch leaves that step short, 2.1 to 2.2 ps at tt and ss 100 C): the two
bands meet there, and their overlap is the larger for it; no row asks for a positive step.

Cost (user time of each command under /usr/bin/time -v, one core; the machine shared with other runs): before
346.6 s (ss 100 C, 0.3 fF), 294.2 s (ss 100 C), 308.7 s (ff 0 C, 0.3 fF), 255.9 s (ff 0 C); after 286.9, 293.7, 249.0,
238.1 s, and 313.6 s (tt), 335.4 s (ss 0 C), 287.6 s (ff 100 C). The decks are the same; the
simulated time (line_ns) moved by under 1 %, so the differences are the machine's load.

Kept: range_high at ss 100 C with doubled loads has 12.1 % of margin, range_low keeps over 10 % at ff 0 C at both
loads, and the least band overlap at every run corner rose. What else it moves is in the stage's opening comment
and the report of this change (power and the loop at tt, the rows not run).

Other rows on this stage (schematic; each a `signoff sim signoff/patap.toml BENCH --corner C [--at cwire=0.3e-15]
--out build/signoff/NAME` under /usr/bin/time -v; before from commit 8f6bb50's stage or from CI's run of 7e23abb
and the doubled run of the same circuits that the table of every margin at doubled wire loads is made from):

| bench, corner, cwire | figure | before | after | after run, user time |
|---|---|---|---|---|
| loop, tt, 0.15 fF | locked / power / static_phase_error / lock_start / settle | 1 / 2.427 mW / 0.586 ps / 44.07 ps (CI, 7e23abb) | 1 / 2.416 mW / 0.167 ps / 43.17 ps / 25.5 ns | new_loop_tt, 557.9 s |
| mismatch, tt, 0.15 fF | tap_spacing / static_phase_error_mismatch | 11.046 / 57.844 ps (base_mismatch_tt, 8f6bb50's stage, 663.5 s) | 11.107 / 58.036 ps | new_mismatch_tt, 662.3 s |
| model, tt, 0.3 fF | bandwidth_low / bandwidth_high / supply_ripple_jitter | 15.71 / 31.05 MHz / 1.951 ps (doubled run of ebddafc) | 17.334 / 37.62 MHz / 1.763 ps | new_model_tt_w2, 658.7 s |
| model, ff 100 C, 0.3 fF | bandwidth_low / bandwidth_high / supply_ripple_jitter | 19.71 / 34.12 MHz / 1.138 ps (doubled run of ebddafc) | 19.003 / 38.837 MHz / 1.277 ps | new_model_ff100_w2, 674.7 s |

tap_spacing at tt moves by +0.06 ps (unmet before and after). The loop bandwidth follows the larger K_DL:
bandwidth_high at ff 100 C with doubled loads keeps 13.7 % of margin (24.2 % before), bandwidth_low at tt with
doubled loads rises to 15.6 % of margin (4.7 % before). Not run on this stage: the model bench at the other
corners and loads, the loop at every corner but tt, the step bench (model_agreement), the mismatch bench at every
corner but tt, and the tuning bench at ss 0 C and ff 100 C with doubled loads.
