# Lock test: the tap-8 sampler reads one value at a true lock, so a "t8 must toggle" balance test fails every lock

Seen: a balance test that calls the loop locked only while the tap-8 sampler (fbb against the reference) reads
both values within a few cycles was the first design for telling a loop at balance from a line held off it
(railed, a dead pump, a rate it can't follow). Read against the closed transistor loop before it was built
(`signoff sim signoff/patap.toml loop --corner C` at all five corners on commit 769fe15, schematic; figures by
`python3 tools/sampler_crossings.py` on each run folder), the samplers read (t2, t4, t6, t8) = 0111 at every one of
the last 40 cycles at every corner: t8 is constant at lock (1, "short") and t4 is constant too (1, "long").

Cause: the t8 sampler decides about 6.4 to 8.5 ps long of the PFD's zero (t8 changed from 0 to 1 during the pull-in
from the long side when fb - phb0 was +6.92 ps at tt, +8.46 at ss 100 C, +6.90 at ss 0 C, +6.44 at ff 0 C and
+7.04 at ff 100 C, the cycle before at +7.26, +9.01, +7.29, +6.64, +7.27 ps), while the loop rests at -2.84 to
+2.10 ps (the loop bench's final_error_ps); the sampler is clocked by the reference's own matched stage, not by the PFD's reference, and a TSPC
flip-flop's decision lies off its clock edge by its own set-up. A noiseless transient never dithers across a
threshold 4 to 10 ps away, and in silicon the loop's jitter is far under that. t4's threshold, D = 2(1 - d)T with
d the duty at ph4 plus the same path offsets, lies on the short side of every corner's lock point: t4 never changed
in these runs, and in runs that start short (`make loop-point` with LOOP_POINT = 5,0.5 at tt, 2,0.5 at ss 0 C, 9,0.55
at ff 0 C, 8,0.55 at ff 100 C and 2,0.5 at ss 100 C, on commit 12fef26) it changed at -19.07 ps at tt, -26.54 at
ss 0 C, -12.33 at ff 0 C and -12.85 at ff 100 C (the cycle before at -19.89, -27.38, -13.04, -13.64 ps); at ss 100 C
the run started at -12.88 ps with t4 already at 1, so its threshold lies beyond that.

Fix: the lock test reads the two crossing samplers as a pair that straddles the lock point: t8 = 1 says the line
is not too long (D below t8's threshold), t4 = 1 says it is not too short (D above t4's); a line held beyond
either threshold for N_BAL clk (t8 at 0, or t4 at 0, throughout) is not at balance. The pattern 0111 is then the
lock pattern, and the contradictory one, with t4's threshold below t8's, is 0010 (its analogue near 3T, 1000),
which the sampler-fault test reads. What this leaves: a line held inside the straddle reads as balanced, so the
lock test resolves the line's error to about -12 .. +6.4 ps at the corners above (the straddle less its least
figures), and a loop whose detector rests beyond it does not lock (the mismatch bench's 54 to 67 ps of static error
under the specification's offsets lies far beyond it: such a loop ends in a failed calibration).

Made again by `make sampler-thresholds` on commit 667f2be (tests/cases/sampler_thresholds.json), with the loop
bench's ff 100 C preset moved to band 9 / code 7 (the model's search on t8): t8 at +7.12 ps and t4 at -13.16 ps
there (the loop resting at +2.57 ps), every other corner's figure as above.
