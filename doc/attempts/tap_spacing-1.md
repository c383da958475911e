# tap_spacing, attempt 1: the first-cut phase buffers (rvt) on the first-cut line

Row: the largest error of the eight tap-to-tap spacings of the loaded phases, buffered input tap to buffered last
tap, against their mean, untrimmed, over every seed: at most 6 ps (the specification's tap-to-tap spacing row).

Tried: the first-cut design: phase buffers of three rvt inverters (1 -> 4/5 -> 16/20 fins), the line's input tap
t0 driven by the clock's kit buffers (no input stage), band 3 at tt, the loop held open with vctl near 0.15 V, every
transistor of the IP with delvtrand drawn at 15 mV sigma.

Figure (schematic): 9.4 ps worst, 6.7 ps median over 20 seeds at tt_0p70v_25c (a trial of the bench's kind with
seeds that are not the bench's, before the bench existed); 4.6 ps without mismatch (the first spacing short, the
second long: the input tap). With the project's bench mismatch on a later line (input stage added, before the
buffer change): 7.06 ps worst over 10 seeds at tt (band 2). Unmet.
