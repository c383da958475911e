# cp: the loop's gain is not I_CP x K_DL / C1

Seen (bench loop at tt in a copy with band 5, code 15, start 0.6 V, 60 ns; the blocks from meas/pump.py at the lock
point, vctl 0.25 V): I_CP x K_DL / C1 = 73.5 uA x 163.0 ps/V / 250 fF = 0.048 per cycle, while the fits of the
locking transient gave 0.0376 (three parameters) and 0.0392 (gain_fit of benches/loop_post.py).

Cause: two factors differ from their names. The load on vctl is 359 fF, not C1 = 250 fF (line_gain_and_load: the
stages' fine-tune capacitors and the other loads on vctl add 44 %), and the detector's charge per second of phase
error is 82.4 uA at code 15, 12 % above the pump's current (dum's follower is still settling from the last pulse
at the next turn-on). With both, 82.4 uA x 163.0 ps/V / 359 fF = 0.0374 per cycle.

Fix: the model takes the detector gain (detector_offset's charge_per_s) and the load on vctl
(line_gain_and_load's c_vctl_f), not I_CP and C1.
