# dl: exact binary band capacitors gave uneven band steps

Seen: with band capacitors of exactly 0.7, 1.4, 2.8 and 5.6 fF, the band steps that turn a large branch on
and smaller ones off were 1.5 to 1.7x the others: at ss_0p665v_100c the 3->4 step was 57 ps against 36 to 46
ps, 0.75 of the band's fine-tune range, so adjacent bands overlapped by only 24 % there (schematic, periodic
4 GHz bench); at tt the 7->8 step was 41 ps against 22 to 29 ps.

Cause: a switched-off branch is not absent: its capacitor stays in series with the {cwire} and switch
capacitance of its lower node (about 0.17 fF), so each branch's on-minus-off capacitance is C^2 / (C + Cx),
which is a larger share of C for the large branches (0.83 of C for 0.7 fF, 0.96 for 5.6 fF). The line's delay
per fF also rises with the load (slower edges), which adds to it.

Fix: trim the larger capacitors to 1.3, 2.4 and 4.7 fF (0.7 fF kept). The ss 3->4 step fell to 36 ps,
0.47 of the fine-tune range (overlap 53 %). The doubled wire load of the later run shifts this again.

Later (junction areas on every device, band switches nmos_slvt nfin=1,1,2,4, capacitors doubled to 1.4, 2.6,
4.8, 9.4 fF; bench tuning): the steps alternated again, 10 to 25 ps at tt and 16 to 35 ps at ss_0p665v_100c:
the bit weights came out about 1 : 1.5 : 3.3 : 6.6 (tt 20, 30, 65, 134 ps; ss 29, 44, 101, 194 ps), because
bit 1's one-fin switch charges its capacitor only in part within a stage delay. Trimmed to 1.15, 2.85, 4.7 and
9.4 fF, then scaled 1.2x for the span at ff_0p735v_0c (1.4, 3.4, 5.6, 11.3 fF), bit 1 fell to 1.2x bit 0 at
ss_0p665v_100c (band 1 -> 2 step 7 ps) and the least overlap there to 14 %. With bit 1's switch at two fins and
2.8 fF (the chosen stage) the steps at the slow corners are 26 to 36 ps over bands 0 to 5 except 3 -> 4, which is 2 to 7 ps (bit 2's
two-fin switch now carries twice bit 1's capacitor: its weight is about w0 + w1): uneven, but monotonic, and the
least overlap over the bands that 3.2 .. 4.8 GHz need is 33 % (ss_0p665v_0c) to 35 % (ss_0p665v_100c). A bit 2
switch of three or four fins would even the 3 -> 4 step; not run.
