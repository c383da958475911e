# Loop bench: the preset vctl shared with the line's varactors at the first time point

Seen: after C1 went from 250 fF to 120 fF x cscale, the loop bench at tt_0p70v_25c (`signoff sim signoff/patap.toml
loop --corner tt_0p70v_25c`, schematic, vctl preset by `.ic` at vdd) started with 23.65 ps of error, under the
row lock_start's 25 ps (35.9 ps with 250 fF in CI's run of d89bc40); it locked (static error 0.21 ps, settle
18.0 ns).

Cause: the run skips the operating point (uic), so every node but vctl starts at 0 V. At the first time point the
charge of C1 is shared with what couples vctl to those nodes: the pump's px and ny (the legs' and switches'
junctions, steered onto vctl) and its dummy node dum. With the smaller C1 vctl fell from 0.70 V to about 0.35 V,
near the lock point (about 0.25 V), before the first cycle. Starting from 0 V instead gave 25.8 ps at tt (the line's
outputs, rising from 0 V, lift vctl through the varactors to about 0.1 V) and 19.7 ps at ss_0p665v_0c, whose lock
point is the lowest.

Fix: px, ny and dum start at the preset vctl too (`.ic`), as the follower and the steering hold them in the macro,
and the preset is vdd at every corner. With C1 = 120 fF x cscale: 32.1 ps at tt and 38.6 ps at ss_0p665v_0c, both
locked (`signoff sim` of the loop deck with that initial condition, schematic). C1 went back to 200 fF afterwards
(doc/failures/cp-follower-cd-100.md); the initial condition stays.
