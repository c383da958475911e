# Model and step benches: the servoed pump read before its charge a cycle had settled

Cause: the benches read the pump's net charge a cycle a fixed number of cycles after a disturbance: the model
bench's detector runs 8 cycles after their start from the pump's operating point (8 cycles measured), the step
bench's loop-factor deck 28 cycles after the release and after each ramp of vctl, and its step decks stepped 4
cycles after the release. The servoed pump of cells/cp holds its balance through two integrating servos (A1 on dum,
A3 on nd), and after each disturbance its charge a cycle rings: a ring of about 7 cycles and a slower one of about
20 cycles, which 8-cycle means keep, decaying with a time constant of some 12 cycles at tt. The fixed counts read it
in the middle of the ring:

- detector (tt_0p70v_25c, code 7, 0.32 V, runs of 96 cycles from the operating point, schematic): the three runs'
  8-cycle means settle to 0.2 ps of phase error at cycles 21, 24 and 25 (to 0.1 ps at 25, 35 and 46); read at cycles
  8..15 the runs gave K_PD 81.30 uC/s and an offset of -0.07 ps, read from cycle 25 on 75.4 uC/s and within 0.1 ps
  of zero, the same as their last blocks at cycle 96. In the model bench's own runs at code 8, 0.33 V: 91.19 uC/s
  and -0.090 ps at cycles 8..15, 84.98 uC/s and -0.192 ps from the settle figure, cycle 27 (7 % less gain: the
  bandwidth, the ripple and the loop presets follow it).
- loop-factor deck (tt, band 6, code 7, `signoff sim signoff/patap.toml step --corner tt_0p70v_25c` on 82223e7,
  factors.txt, the pump's charge of each comparison's cycle): 28 cycles after the release the 8-cycle means still
  swung between +1.07 and +0.90 fC a cycle (after +3.9 fC and -1.3 fC), so the first low plateau read +0.90 fC
  against the second's +0.38 fC; 28 cycles after the ramps they still moved by 1.0 to 1.9 ps of phase error over
  the last 16 cycles. The two low plateaus' mean then put K_PD at 94.3 uC/s; the high plateau against the first low
  one alone gives 118.6 uC/s, against the second 70.1 uC/s.
- the step decks' step came 4 cycles after the release, in the first swing of the same ring.

Fix: one settle rule, measured by each bench on its own runs and printed (meas.pump.settle_cycle): a sequence of
charges a cycle has settled at the first cycle from which its 8-cycle means lie within a tolerance of each other to
the end, with 16 cycles at least after it; the tolerance is 0.2 ps of phase error times the detector's charge per
second of error. A sequence that has not settled by its last cycle is undecided: the bench fails, it never reads
it. A check of the means' trend as well (their slope, carried on for as long as the run) was tried and left out: at
ss_0p665v_0c it read the local slope of a slow ring (about 40 cycles there) that had settled within 0.1 ps as a
drift, and left the detector undecided at 72 cycles.

- Model bench: every detector run lasts 72 cycles and is read from the largest settle figure of the three runs on
  (det_settle_cycles, 27 at tt); a run that has not settled fails the bench.
- Step bench: each plateau of the loop-factor deck waits as long as its own charge a cycle says (factor_settling):
  the first deck's waits are the detector's settle figure plus 7 (the rule's 16 cycles less the 9 of the measured
  comparisons), and where a plateau has not settled before its measured comparisons the deck runs again with a
  longer wait (up to 128 cycles, 3 decks); beyond, the factors are undecided and the bench fails. The step decks
  step the settle figure of the deck's first plateau (after the release) plus one cycle after the release
  (step_settle_cycles). The alignment deck now floats vctl up to the release as the step decks do, and the
  loop-factor deck's .ic is set from where it stands there, so that the release plateau sees the step decks' release
  and not also a jump of vctl (90 mV at tt before).

What the fix gave at tt_0p70v_25c (`signoff sim signoff/patap.toml model|step --corner tt_0p70v_25c` on 3c4b545,
schematic): det_settle_cycles 27 in the model bench (21, 18 and 27 over the shifts), K_PD 84.98 against 91.19 uC/s,
bw_min_mhz 18.743 and bw_max_mhz 32.155 against 20.198 and 34.522, dj_ripple_ps 1.9258 against 1.8110; in the step
bench the loop-factor deck's plateaus settled 73 cycles after the release and 47 and 49 after the ramps (in its
second deck, waits 94 and 66 cycles; the first, with waits of 32, settled none), K_PD 70.99 uC/s in the macro
against 94.30, the step 74 cycles after the release, and agree_pct 64.925 % against 18.757 %, decided: the model's
loop constant read where the pump has settled is 23 % lower than before, and its 90-10 times 1.65 and 1.48 times
the transistors' (+10 / -10 ps). The costs: the model bench about 1 core-minute more a corner, the step bench 26.7
minutes at tt against 10.9 (the two benches' costs notes).

Not fixed here, and shown by the rule at the other corners (the same commit; the costs notes): at ss_0p665v_0c the
model bench's detector settles at cycle 52 (K_PD 83.59 uC/s and -0.067 ps, against 73.64 uC/s and -1.090 ps at
cycles 8..15), and the step bench's release plateau has not settled at its longest wait of 128 cycles (the ramps'
settle at 85 and 99 cycles), so the step bench stops there, undecided. At ff_0p735v_0c and ff_0p735v_100c the
model bench's detector is undecided: the pump's charge a cycle keeps an oscillation of 1.4 to 1.6 fC peak to peak
with a period of about 4.2 cycles that does not decay over 200 cycles (ff 0 C), whose beat with the clock moves
the 8-cycle means by about 0.45 ps of error. These are the pump's (cells/cp), which the benches now report instead
of reading through them.


The step bench's part withdrawn (commit after 46f8263): on the cell of 1e6e71e, whose A3 has its zero and whose A1
keeps its integrator (19 to 31 deg of phase margin), the loop-factor deck at ss_0p665v_0c (`signoff sim
signoff/patap.toml step --corner ss_0p665v_0c -j 1` on 1e6e71e, the design inputs of 50994ff) settled none of its
plateaus in its first deck of 213 cycles (waits of 59 cycles; the release plateau's last spread 5.6 ps): the pump's
charge a cycle at a held vctl rings with a period of about 56 cycles (some 70 MHz), +3.7 fC at cycle 27 after the
release, -0.5 fC at cycle 50, +1.0 fC at cycle 74, decaying by some 2.5 times a half period, so 0.2 ps of error
(0.015 fC at its 73.5 uC/s) comes after about 130 cycles, past the rule's longest wait of 128. The step bench went
back to its fixed waits (FACTOR_SETTLE 28 cycles, the step 4 cycles after the release; benches/step.py and
meas/step.py of 64689c0) so that it decides at every corner; the model bench keeps the rule. What the step bench
lacks is on signoff/pending (step_settle_figure); the ring is A1's (servo_phase_margin there).
