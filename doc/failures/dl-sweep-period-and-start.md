# dl bench: line delays that depended on the input period and on the start of the run

Seen (meas/linesweep.py while it was written, schematic): (1) slow bands lost pulses along the line at a 250 ps
or 208 ps input period (a rising edge of one tap with no edge of the next within half a period, from tap 1 on at
ss_0p665v_100c band 15), and where no pulse was lost the delay still depended on the period: ss_0p665v_100c
band 1 at vctl 0.15 V gave 376 ps at a 208 ps period and 397 ps at 312.5 ps (6 ps apart at its fast end).
(2) The first vctl value of a run read 5 ps long (360 against 355 ps, ss_0p665v_100c band 0 at 0.15 V) when it
was measured four periods after the start: the line, started from uic, settles with a time constant of about
one period (649, 398, 367, 360, 357.5, 356.4 ... 355.4 ps period by period).

Cause: (1) where the line is longer than a period, each edge comes before the previous one's tail has settled,
and a stage much slower than half a period swallows the pulse; at lock a band runs at a period equal to its own
delay. (2) The start from uic (the kit buffers' operating point does not solve) with the switched-off band nodes
and the biases at 0 V.

Fix (bench): each band runs at the period of the input rate it serves (period_s = "auto": the middle of its delay
range within 1/4.8 GHz .. 2/3.2 GHz, so that a band slower than every rate runs at its own delay), a band whose
pulses still collapse is run again at a 1.5x longer period, the starving biases start near their operating point
(.ic), and the first vctl value is held longer (eight periods for the first cut; six for the chosen stage, whose
stiffer biases settle faster: its two measured periods at the first value agree within 0.65 ps at
ff_0p735v_0c, the worst corner, in bench tuning).
