# pfd benches: kit buffers in ngspice

Seen: (1) the kit netlist's M-named instances fail on the OSDI models ("incorrect model type"), also with the
OSDI library loaded at start-up; (2) a deck whose first line is an .include silently loses that include (the first
line is the title); (3) a bench ground named vss (a 0 V source) next to the kit cells gave NaN at the operating
point; (4) with kit buffers driving the pfd the operating point often failed (NaN); (5) tran with a 0.25 ps
maximum step aborted with "timestep too small" where 0.5 ps ran, with exit code 0.
Fixes in the benches: a converted copy of the kit netlist (M -> N instance names, W dropped, $ annotations
dropped); a title line first; node 0 as the benches' ground; tran ... uic with .ic on the slow nodes (vctl and the
pump's dummy and amplifier nodes) and a settling time before measuring; 0.5 ps steps; every deck measures a
last-edge time so that a run that did not reach its end is detected.
