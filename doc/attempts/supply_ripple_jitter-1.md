# supply_ripple_jitter, attempt 1: C1 = 120 fF and the pump's Cd = 100 fF x cscale

What was tried: the loop filter C1 lowered from 250 fF to 120 fF x cscale (cells/lf) and the pump's follower
capacitor Cd from 200 fF to 100 fF x cscale (cells/cp), so that no capacitor of the pump exceeds C1; with the
rate-aware trim (64 codes, {rate code, band}). A wider loop corrects more of the line's supply sensitivity at the
ripple's 5 MHz; the buffers' part is not corrected at any bandwidth.

Figure (model on the corner's block measurements, `signoff sim signoff/patap.toml model --corner
ss_0p665v_0c`, schematic blocks, with the trim table generated from the parameter sets of that moment): 2.30 ps
at ss_0p665v_0c (bandwidth 19.4 .. 38.1 MHz there).

Why it was not kept: at ff_0p735v_0c the pump's detector gain fell to 0.60 x I_CP with Cd = 100 fF, asymmetric in
the error's sign (doc/failures/cp-follower-cd-100.md): the follower that holds dum needs its 200 fF, and C1 may not
be smaller than that.
