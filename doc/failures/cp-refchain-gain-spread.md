# Pump: a denser reference share does not hold the detector gain under mismatch

Cause: the detector gain is I_CP, and I_CP is the share (N132's copy of the vbpf diode, which N30 feeds from rbias's
diode Nd0) times the ratio of the sink legs to Nr (N130, the unit leg that A3 sets to the share). Every one of
these devices sits in or near weak inversion, and a 15 mV offset moves its current by gm/Id x 15 mV. Making the
share pair alone dense does not narrow the gain's spread, because the other terms are as large.

tools/pump_mc.py, 20 seeds, code 8, vctl 0.38 V held, offsets on pfd, cp and rbias, 200 nominal cycles first
(`--seeds 20 --blocks pfd,cp,rbias --code 8 --vctl 0.38 --start-cycles 200`), on cells/cp of commit 82223e7 and on
the same cell with the densest share pair that keeps the compliance (pmos_slvt nfin 8 and 6 at l=126n, 16-fin slvt
cascode: doc/failures/cp-share-dense-cascode-headroom.md; N132 at gm/Id 10.9 /V at tt against 16.3):

| corner | cell | gain fC/ps nominal | least .. most | sigma of ln(gain) | offset sigma ps | worst offset ps |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | cells/cp | 0.0831 | 0.0362 .. 0.1602 | 42.7 % | 4.156 | 11.147 |
| tt_0p70v_25c | dense share | 0.0798 | 0.0344 .. 0.1832 | 45.8 % | 4.670 | 14.353 |
| ss_0p665v_0c | cells/cp | 0.0830 | 0.0396 .. 0.1372 | 38.5 % | 4.870 | 11.346 |
| ss_0p665v_0c | dense share | 0.0803 | 0.0366 .. 0.1411 | 41.3 % | 5.145 | 14.446 |
| ff_0p735v_0c | cells/cp | 0.0857 | 0.0328 .. 0.2115 | 50.9 % | 4.183 | 10.865 |
| ff_0p735v_0c | dense share | 0.0839 | 0.0289 .. 0.1806 | 52.9 % | 4.986 | 13.808 |

The least gain comes from seed 12 in both cells at each corner, the most from seed 3 at tt and ff 0 C (19 and 20
at ss 0 C); at ss 0 C seed 3 leaves A1's output oa at 0.645 V in cells/cp (0.620 V with the dense share), near
the supply. Where the spread comes from, from the
pump's operating point with each seed's offsets (tools/pump_mc.py's --op deck, up and dn off, the servos settled,
vctl 0.38 V, code 8, the seeds' draws of tools/pump_mc.py; the sink legs' current as I_CP), at tt: the share's log
sigma over the seeds fell from 27.1 % to 21.6 % with the dense pair (32.9 to 26.0 % at ff 0 C), I_CP's did not
(45.0 and 45.7 % at tt, 52.9 and 53.8 % at ff 0 C). With the offsets of the base leg N42, the 8-unit leg N74 and Nr
removed, I_CP's log sigma is 27.0 % (21.6 % with the dense share); with those of Nd0 and N30 removed 41.8 %. N74
and Nr are each one device at the legs' density (gm/Id 15.2 /V at tt, `--op`), and N30 copies Nd0 at its density
(gm/Id 12.2 /V): each of these terms is about as large as the share pair's was, and in 20 seeds their mix decides
the extremes.

Why the vbcp copies N30 and N34 stay at the diode's density: Nd0's gate is also the gate of Nm1, the line's header
mirror in rbias, which runs in triode, so a denser diode raises Nm1's gate and moves vbp and vbn. A copy of another,
denser device type on vbcp instead of a matched one copies a current that moves with the corner: an nmos_slvt nfin=1
l=84n (the diode's gate area, gm/Id 5.8 /V at tt) carried 0.84 (ss 100 C) to 1.23 (ff 0 C) times the matched copy's
current (an operating point of Nd0 at 10 uA and both copies, drains at 0.25 V, at each corner), and the share and
the design inputs would move with it.

Fix: not in the reference chain alone; cells/cp keeps its chain. The gain holds when Nr against the legs (in
particular the single 8-unit leg) and the vbcp copies get denser too: vbcp from a diode whose gate no other device
shares would let rbias's diode and the copies run dense, and the legs' density is held by the compliance that the
line's bands need (doc/failures/cp-dense-legs-compliance.md). Then the dense share pair pays: with the legs' and
Nr's offsets removed, I_CP's log sigma at tt 27.0 % in cells/cp, 21.6 % with it. The scripts of the operating-point
analysis were design explorations and are not in the tree.
