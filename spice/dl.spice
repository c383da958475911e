* dl: the patap delay line, eight dl_stage cells in a row (hand-written level above the leaf cells).
* Taps: t0 = the line input (inp/inn), tk = output of stage k (k = 1..8). Each stage inverts per side and swaps
* sides, so tkp is in phase with inp, delayed by k stage delays; the line delay t0 -> t8 is one input period
* at lock.
* All stages share vctl (fine tune, up = less delay), the band code b[3:0] (0 = fastest) and the starving
* biases vbn/vbp from rbias.
* Loads, outside this level: every tap side drives the next stage and one phase_buf; t8 drives a dummy ninth
* dl_stage (in the level above) so that every tap sees the same load.
* Known weaknesses (first cut, schematic): the first stage's delay depends on the edges that drive inp/inn.
* With BUFx4_ASAP7_75t_R driving inp/inn directly (tt, band 4, vctl 0.30 V, 4 GHz), the t0 -> t1 stage delay
* is 22.8 ps against 31.3 ps and the buffered spacing phb0 -> phb1 is 3.9 ps short of the mean; with a dummy
* dl_stage (same band, vctl and biases) between the buffers and inp/inn, the largest buffered spacing error
* is 1.2 ps (tt) and 2.1 ps (ss_0p665v_100c, 4.8 GHz). The level above should hold that dummy stage.
* Figures: the leaf cells' comments (dl_stage, phase_buf, rbias); decks fin_* and sw_* of the line bench.
.subckt dl inp inn t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vctl b0 b1 b2 b3 vbn vbp vdd vss
Xs1 inp inn t1p t1n vctl b0 b1 b2 b3 vbn vbp vdd vss dl_stage
Xs2 t1p t1n t2p t2n vctl b0 b1 b2 b3 vbn vbp vdd vss dl_stage
Xs3 t2p t2n t3p t3n vctl b0 b1 b2 b3 vbn vbp vdd vss dl_stage
Xs4 t3p t3n t4p t4n vctl b0 b1 b2 b3 vbn vbp vdd vss dl_stage
Xs5 t4p t4n t5p t5n vctl b0 b1 b2 b3 vbn vbp vdd vss dl_stage
Xs6 t5p t5n t6p t6n vctl b0 b1 b2 b3 vbn vbp vdd vss dl_stage
Xs7 t6p t6n t7p t7n vctl b0 b1 b2 b3 vbn vbp vdd vss dl_stage
Xs8 t7p t7n t8p t8n vctl b0 b1 b2 b3 vbn vbp vdd vss dl_stage
.ends dl
