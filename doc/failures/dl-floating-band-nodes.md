# dl: single-edge benches gave wrong line delays (switched-off band nodes)

Seen: a bench that sent one rising and one falling edge through the line (after the operating point) gave
line delays that differed by up to 60 ps between the two edges, and 35 ps more than the same line in a
periodic run at 4 GHz (ss_0p665v_100c, band 3, schematic).

Cause: a switched-off band capacitor's lower node floats. At the operating point it sits at 0 V while the
output is high; on the first falling edge the capacitor pushes it below vss, the off nmos switch conducts
(its source is then below its gate) and the band capacitor loads the output almost fully. After a few
cycles the node settles to a periodic swing around about vdd/2 and the off branch adds little. The first
edges after start-up are therefore slower than the locked line.

Fix (bench): measure the delay in a periodic run, after at least six input periods, from per-stage delays of
the differential taps. Design note: the loop sees the same start-up transient for a few cycles; it is
part of the known weaknesses of the first cut.
