# Pump currents: up and dn in one run, and a cheaper operating point, both rejected

Tried (meas/pump.py's pump_currents, tt_0p70v_25c, schematic, codes 5, 9 and 14 at 0.09, 0.33 and 0.53 V, on the
run folder of `signoff sim signoff/patap.toml model --corner tt_0p70v_25c` on the working tree of commit 1f4e4ee):
each run of the deck costs about 1.1 s of one core, about 0.6 s of it the operating point (dynamic gmin stepping,
about 465 Newton iterations an operating point) and 0.5 s the 140 ps transient. Two ways to run fewer of them:

1. Up and then dn in one transient from one operating point, dn's pulse 200 ps after up's start (up off and its
   current back in the dummy node for 70 ps before dn turns on). The up currents came out equal to the former
   ones; the dn currents 1.7 to 8.4 % higher (code 14 at 0.09 V: 102.27 against 94.36 uA). With dn 1 ns after up
   they were still -2.7 to +0.4 % off (code 9 at 0.33 V: -2.66 %). The pump's bias and replica loop ring for
   nanoseconds after a pulse, so the dn pulse of a shared run measures another state than a run from the
   operating point; a 5 % compliance tolerance cannot take that. The transient costs about 2 s of one core per ns,
   so waiting out the ringing costs more than the operating point that it saves.
2. The operating points from a nodeset (direct Newton iteration instead of gmin stepping). From one pump state
   (code 9, 0.33 V) ten operating points within 9 mV took 59 iterations against 4651; across the compliance grid
   (codes 5, 9, 14 at 0.05 .. 0.57 V) the direct attempt failed at 65 of 85 operating points and fell back to gmin
   stepping, slower than gmin stepping alone (12 operating points: 5838 iterations with the nodeset of every net,
   7315 and 8718 with the biases' nets alone, 5841 without). Fixed gmin ladders (gminsteps = 5, 10, 20) failed and
   fell back as well; source stepping failed.

Kept: one run a code, state and point, each from its own operating point by dynamic gmin stepping. The compliance
saves runs instead by stopping its first pass at 0.57 V (benches/model.py, COMPLIANCE_FIRST_TOP_V).

A longer time step for the compliance's runs, rejected: at 4 ps instead of 2 ps (meas/pump.py's CUR_STEP), codes 5, 9
and 14 at 0.07, 0.09, 0.33, 0.51 and 0.53 V on the run folder of `signoff sim signoff/patap.toml model --corner
tt_0p70v_25c` (commit bc4d266) gave every current within 0.21 % of the 2 ps run's (up; dn within 0.06 %) and cost
25.6 s of one core for the 30 runs against 34.3 s (0.85 against 1.14 s a run). In the model bench with the
compliance's three passes at 4 ps (commit a972168; the currents at the middle kept at 2 ps), code 10 at tt lost its
last point (0.09..0.51 V against 0.09..0.53) and code 9 at ss_0p665v_0c too (0.07..0.47 against 0.07..0.49): a code
whose current at an edge point lies within 0.2 % of the 5 % tolerance moves its edge by a 20 mV step. The edges are
what the trim judges each code by, so the step stays at 2 ps.
