# range_high with doubled wire loads, attempt 2: a stronger fine-tune follower (Nfo nfin 2 -> 4, 2 -> 8)

Row: range_high, held with 10 % of margin (5.28 GHz or more) at ss 0.665 V 100 C with every wire load doubled
(cwire 0.3 fF); the stage as it stood gave 5.161 GHz (7.5 %). See attempt 1 for the row and the study's method.

What was tried: the follower Nfo (nmos_slvt l=21n, gate vctl, drain vdd, source vs; vs is the source/drain of the
shifted MOS capacitors NwP/NwN) at nfin=4 and at nfin=8 instead of 2, nothing else changed. At the sink's fixed
current a wider follower needs less gate-source voltage, so vs sits nearer vctl; at the fast end of the fine tune
the shifted capacitors then invert over less of the output's swing (less capacitance), while at the slow end vs
is near 0 V either way. The follower alone at DC (the corner's header, vbn at rbias's operating point, an ngspice
.op of Nfo and Nsk; schematic): vs = 0.177 V at vctl 0.450 V and 0.004 V at 0.110 V with nfin=2, 0.254 V and
0.013 V with nfin=8 (ss 0.665 V 100 C); 0.228 / 0.007 V against 0.314 / 0.018 V at vctl 0.550 / 0.170 V (ff 0.735 V
0 C).

Runs (schematic, the study of attempt 1 on commit 8f6bb50's cells with the stage's subcircuit replaced): bands 0, 1,
2 at vctl 0.110 / 0.450 V at ss 0.665 V 100 C, cwire 0.3 fF; bands 14, 15 at vctl 0.170 / 0.550 V at ff 0.735 V
0 C, cwire 0.15 fF (two bands only, so band 15 ran at a 299 to 303 ps period, shorter than the bench's 329 ps: its
delay there is 2 to 3 ps shorter than the bench's, and only the differences between the stages count).

| figure | stage as it stood (Nfo 2 fins) | Nfo 4 fins | Nfo 8 fins |
|---|---|---|---|
| ss 100 C, 0.3 fF, band 0 at 0.110 / 0.450 V | 240.95 / 193.78 ps | 240.61 / 189.25 ps | 240.02 / 185.80 ps |
| ss 100 C, 0.3 fF, band 1 | 264.67 / 217.40 ps | 263.95 / 212.61 ps | 263.05 / 208.96 ps |
| ss 100 C, 0.3 fF, band 2 | 303.47 / 254.00 ps | 302.73 / 248.92 ps | 301.81 / 245.01 ps |
| range_high there (1 / band 0 at 0.450 V) | 5.161 GHz (7.5 %) | 5.284 GHz (10.1 %) | 5.382 GHz (12.1 %) |
| ff 0 C, 0.15 fF, band 15 at 0.170 / 0.550 V | 348.61 / 299.04 ps | 347.57 / 293.85 ps | 346.56 / 290.60 ps |

The slow end hardly moves (band 0 at 0.110 V: -0.9 ps with 8 fins) while the fast end gains 8.0 ps: the fine
tune's range grows (band 0: 47.2 -> 54.2 ps) instead of the whole line getting faster. The overlap of bands 1 and 2
at ss 100 C (band 1's slow end against band 2's fast end, over the smaller fine range) rises from 22.6 % to 33.5 %.

Why not kept as it is: with 4 fins range_high has 10.1 % of margin, no more than the 10 % asked. With 8 fins,
band 15's slow end at ff 0 C gets 2.05 ps shorter, which from the bench's 350.9 ps (range_low 2.850 GHz, CI's run
of commit 7e23abb) leaves about 348.9 ps, 2.866 GHz, 10.4 % of range_low's margin: too near 10 %. Attempt 3 keeps
the 8-fin follower and gives the slow end back through bit 3's capacitor.
