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
