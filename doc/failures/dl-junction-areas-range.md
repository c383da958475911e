# dl: with junction areas the line could not reach 4.8 GHz at the slow corner

Seen (bench tuning's line sweep, meas/linesweep.py, schematic with the per-fin junction areas of sym/nfet.sym and
sym/pfet.sym): the first-cut stage (input devices nfin=3, band switches nmos_rvt nfin=1,2,4,8, varactor 24 fins)
gave a line delay of 281 ps for band 0 at vctl 0.515 V at ss_0p665v_100c (4.8 GHz needs at most 208 ps; the
same stage without junction areas had measured 162 ps), and 362 to 288 ps for band 4 at tt (vctl 0.15 to 0.55 V),
about 1.28x the figures of the first cut.

Cause: a switched-off band branch leaves its capacitor in series with its lower node, which now carries the
switch's drain junction (about 0.12 fF a fin) besides {cwire}: with switches of 1 + 2 + 4 + 8 fins the four
off branches still loaded each output with about 2 fF, some 100 ps of the 281 (the same line with the band
branches removed: 177 ps). The drains of the input and cross-coupled devices added their junctions to every output,
and the light starving (header/footer nfin=24) cost a further 15 ps at ss.

Fix: band switches nmos_slvt with few fins (lower on-resistance a fin, so less junction for the same R_on x C;
1, 2, 2, 4 fins in the chosen stage), input devices nfin=6, header/footer nfin=64 (lighter starving; 96 fins made
the biases settle slowly, doc/failures/dl-bias-settling.md), cross-coupled pair nfin=3 (its drains and gates
load both outputs), and larger band capacitors (1.4, 2.8, 5.6, 11.3 fF) so that the span of the sixteen bands
still reaches 3.2 GHz at the fast corner with the stronger stage. With the doubled wire load (cwire 0.3 fF) a
stage with a nfin=4 pair and nfin=48 starving devices still gave 202 ps for band 0 at 0.515 V at ss_0p665v_100c
(4.8 GHz with 3 % to spare); with nfin=3 and 64, 181 ps (line sweeps of that band alone). The chosen stage
(with the linearised fine tune, doc/failures/dl-fine-tune-nonlinear.md) gives 169.4 ps there, 188.0 ps with the
doubled wire load (bench tuning); its other figures are in its comment.
