* dl: the patap delay line, eight dl_stage cells in a row (hand-written level above the leaf cells).
* Taps: t0 = the line input (inp/inn), tk = output of stage k (k = 1..8). Each stage inverts per side and swaps
* sides, so tkp is in phase with inp, delayed by k stage delays; the line delay t0 -> t8 is one input period
* at lock.
* All stages share vctl (fine tune, up = less delay), the band code b[3:0] (0 = fastest) and the starving
* biases vbn/vbp from rbias.
* Loads, outside this level (spice/patap_top.spice): the input stage xin (a dl_stage) drives inp/inn, so that t0
* has a stage's own edges (doc/failures/dl-first-stage-slew.md); every tap side drives the next stage and one
* phase_buf; t8 drives a dummy ninth dl_stage so that every tap sees the same load. The PFD compares the buffered
* input tap phb0 = phase_buf(t0p), which patap ties to the PFD's reference, with the buffered last tap
* fb = phase_buf(t8p): the loop holds this line's delay t0 -> t8 at one period.
* Figures: bench tuning (benches/tuning.py; meas/linesweep.py runs this line as patap_top holds it, every band,
* vctl over the pump's range) gives the line delay phb0 -> fb and the eight buffered stage delays; they are in the
* comment of dl_stage.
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
