# buf: the rvt phase buffer set the tap spacing under mismatch

Seen: with the first phase buffer (three rvt inverters, 1/1 -> 4/5 -> 16/20 fins, about 48 ps from tap to
output at tt), bench mismatch (tt_0p70v_25c, band 2, the first 10 of its seeds, 15 mV on every transistor)
gave a worst spacing error of 7.06 ps and a median of 6.23 ps against the specification's 6 ps, with 1.20 ps
without mismatch (schematic). A single-buffer sensitivity run (one device at a time moved by 15 mV, outside the
project's benches) put about 1.7 ps of delay spread on each buffer edge, against about 1 ps for the whole
buffer with slvt devices.

Cause: with the same 15 mV on every device, a buffer's delay spread grows with its delay and falls with its
overdrive; rvt at 0.7 V leaves about 0.45 V of overdrive and a long chain. Of what is left with slvt, most is
the first inverter's switching threshold read against the tap's 25-30 ps edge (its offset over the edge's
slope), which no size of the buffer removes.

The same buffer set most of the supply sensitivity that the loop does not correct: meas/supply.py at tt (band 2,
vctl 0.457 V, the line of that time) gave -0.127 ps/mV for a buffer's own delay, against -0.047 ps/mV with the
slvt buffer below on the same line.

Fix: every device slvt, sizes 1/1 -> 5/6 -> 20/24 (cells/phase_buf.sch). The first stage stays at one fin
each (see buf-tap-load.md). On the same line and seeds bench mismatch then gave 6.53 ps worst and 5.00 ps median
over 20 seeds at tt (band 2), still over 6 ps (see buf-spacing-floor.md).
