# Supply sensitivity: one deck with the supply stepped in the run read 2 % low; the stepped runs still settle

Measured on the run folder of `signoff sim signoff/patap.toml model --corner tt_0p70v_25c` (working tree of commit
1f4e4ee, schematic), band 8 at vctl 0.3366 V, 3.2 GHz, the open-loop macro of meas/supply.py:

- The former three decks (14 periods from 0 V, then 7 at vdd - 10 mV and 7 at vdd + 10 mV, each from the first
  run's state with the biases solved at their own supply): line -313.41 ps/V, one buffer -55.67 ps/V, tap
  -343.98 ps/V.
- One deck, the supply a PWL source (13 periods at vdd, then 7 each at -10, +10 and -10 mV, the two low segments
  averaged against the high one to take out the drift): line -307.55, buffer -55.60, tap -337.58 ps/V (1.9 %
  lower), and no cheaper (34 periods against 28). Period by period the line's delay still moved by about 0.1 ps a
  period at the end of each segment, after a step of 6 ps: within a run the biases settle for nanoseconds after
  a supply step (the stepped decks solve them at their new supply at once). A 5 MHz ripple is slow against both,
  so the in-run step understates the sensitivity: rejected.
- The first run's length: 9 periods against 14 gave -313.417 against -313.414 ps/V (buffer -55.677 / -55.674,
  tap -343.986 / -343.983): it only starts the stepped runs, whose difference gives the slope. Taken: 9 periods.
- The stepped runs' length (the first run 9 periods; the window 3 periods long, ending 1.3 periods before the
  end, as timing() takes it): 5, 6, 7, 10 and 14 periods gave a line slope of -302.3, -309.5, -313.4, -318.3 and
  -319.6 ps/V (tap -332.1, -339.8, -344.0, -349.3, -350.7; buffer -55.37, -55.59, -55.67, -55.78, -55.81). At the
  bench's 7 periods the slope reads 2.0 % (tap 1.9 %) below the one at 14, where it has nearly settled. Scaling
  the tt and ss_0p665v_0c parameter files of the model bench's runs on commit 9d14634 by the tt ratios, the
  model's supply-ripple jitter becomes 1.748 against 1.715 ps at tt and 2.433 against 2.387 ps at ss 0 C (an
  estimate: the ratio was measured at tt only). 7 periods kept here (the bench's figures unchanged); 14 periods
  would cost about 14 more periods of the open-loop macro (some 45 s of one core).
- Since taken: 14 periods for each stepped run (meas/supply.py, RUN_PERIODS). The model bench's runs on commit
  bc4d266 (`signoff sim signoff/patap.toml model --corner C`, schematic): at ss_0p665v_0c, the same lock point as
  before (band 5, 3.2 GHz, vctl 0.238 -> 0.236 V), line -419.5 -> -426.3 ps/V (+1.6 %), buffer -80.7 -> -81.1,
  tap -475.3 -> -482.5 (+1.5 %), dj_ripple_ps 2.3874 -> 2.4455 (estimated above: 2.433); at tt the point moved
  (band 7 at 0.191 V, doc/failures/supply-point-tie-by-float-noise.md), line -318.4 ps/V, dj_ripple_ps
  1.7147 -> 1.7529 (estimated above: 1.748). From 10 to 14 periods the slope moved by 0.4 %, so the 14-period
  slope lies within about 0.2 % of the settled one (the step from 7 to 10 periods was 1.6 %, from 10 to 14 0.4 %:
  a settling that falls by about 2.5 times over 3 to 4 periods leaves about 0.15 % after 14).

