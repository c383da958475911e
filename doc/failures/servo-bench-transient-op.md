# Servo bench: the transient's own operating point failed at ff 0 C

Seen: the servo bench's first parked transient (pfd + cp + rbias behind kit buffers, ref and fb from PWL sources at
0 V at t = 0, vctl held) stopped at ff 0.735 V 0 C with 'Transient op failed, timestep too small ... initial
timepoint: trouble with node "iref"' with ngspice's default operating-point sequence, and at tt with the pump decks'
options (noopiter, straight to gmin stepping: every node went to nan). The same circuit without the pfd and the
buffers (the AC decks, up and dn held parked by sources) solved at every corner with the pump decks' options;
`.nodeset` of those levels did not help the transient's own point.

Fix: a parked operating-point deck (the AC decks' circuit, unbroken) writes its node levels (wrnodev), and the
transient starts from them as `.ic` with uic; the pfd's and the buffers' nets start at 0 V and are settled long
before the 32 cycles read before the first step (120 cycles run). A seed's operating point that does not solve with
the pump decks' options is tried once more with ngspice's own sequence (a candidate cell's seed 11 at tt), and the
bench says so in a comment line.
