# model_agreement, attempt 1: the bench of CI's run on the cells with C1 = 180 fF x cscale

What was tried: bench step as it stood in CI's run of commit d89bc40 (the model's K = I_CP K_DL / C1, the vctl
preset at the model's lock vctl, the pump released at 1.5 ns, every block measurement of the model bench before the
transistor decks), rerun on the cells with C1 = 180 fF x cscale and the pump's Cd = 150 fF x cscale, the decks one
at a time. Runs: `signoff sim signoff/patap.toml step --corner ff_0p735v_100c` (and tt_0p70v_25c), from a copy of
the working tree, schematic and model.

Figure: agree_pct 42.5 % at ff_0p735v_100c (+10 ps: transistors 5.05 ns against the cycle plant's 7.20 ns; -10 ps:
the transistors not at 10 % within the run, at least 14.0 ns, against 8.51 ns). The tt run was stopped after its
+10 ps deck (transistors 7.73 ns against the plant's 12.55 ns). Bench time 37.7 minutes at ff 100 C (block
measurements 19 minutes, transistor decks 18 minutes).

Why it missed, term by term at ff 100 C (band 9, pump code 15, lock vctl 0.424 V):
- the loop gain: the pair's fitted K (fit_gain) 0.0388 against the model's 0.0687 (0.56 times). The detector
  bench's charge per second of error is 1.35 x I_CP (kpd at code 15); the capacitance on vctl of the whole macro
  at that band and vctl (meas.pump.line_gain_and_load, pump disabled, vctl forced 10 mV either side) is 264.9 fF
  against C1 = 144 fF (0.54 times); the macro's K_DL there is 161 ps/V against the delay table's 141 ps/V (1.14
  times). Together 0.84 times the model's K: the capacitance is the largest term, and about 0.67 times is left
  that these three do not give.
- the baseline: both runs settled 2.7 ps above their own baseline (doc/failures/step-baseline-not-at-lock.md):
  the loop was still settling at its step, which made the +10 ps run look fast and the -10 ps run slow. The
  offset's slope with vctl that this looked like is not there: the -10 ps run moved vctl up by 54 mV and the
  +10 ps run down by 91 mV, and both ended 2.7 ps up.
- the PFD's reset (30 ps) only limits the detector's range (T less the reset), far beyond a 10 ps step; the 90-10
  reading itself (linear between cycles, the same function on model and transistors) was checked on synthesised
  runs (tests/test_step.py).
