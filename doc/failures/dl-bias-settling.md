# dl: with large starving devices the biases settled for nanoseconds

Seen (bench tuning's line sweep, schematic, ff_0p735v_0c band 15, header/footer nfin=96): the first vctl value's
two measured periods differed by 1.1 ps, and the line delay period by period was 410, 369, 356, 347 ps from the
line's start to 3 ns; rbias's vbp rose to 0.95 V (above vdd) in the first 0.2 ns and was still falling at
3.5 ns (0.28 V against 0.22 V).

Cause: the start kicks the gates of the twenty 96-fin headers through their gate-source capacitance, and
rbias's replicas (2 fins at 10 and 20 uA) recharge that gate capacitance (some 100 fF) only slowly.

Fix: rbias's replica currents doubled (Nm1 and Nm2 nfin=8), so that the biases are twice as stiff and the
starving lighter, and header/footer nfin=64 instead of 96 (two thirds of the gate load); with nfin=48 and the
doubled replicas the first value's two periods agreed within 0.2 ps. The chosen stage's figures (bench tuning)
are in the comments of dl_stage and rbias.
