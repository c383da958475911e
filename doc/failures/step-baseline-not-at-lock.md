# The step bench's loop was still settling at its step: a residual common to both signs

Seen (bench step, schematic, C1 = 180 fF x cscale, pump Cd = 150 fF x cscale; runs of `signoff sim
signoff/patap.toml step` at ff_0p735v_100c and tt_0p70v_25c on the cells of that moment): at ff 100 C both runs
settled 2.7 ps above their own pre-step baseline (+10 ps run: +2.78 ps, -10 ps run: +2.73 ps), whatever the sign
of the step and of vctl's move (-91 mV and +54 mV), so the +10 ps run's 90-10 time came out short (5.05 ns) and
the -10 ps run's long (not at 10 % within the run, at least 14.0 ns) against the cycle plant's 7.20 and 8.51 ns;
agree_pct 42.5 %. At tt the +10 ps run's error before the step stood at -3.2 ps and crept by 0.1 ps a cycle
(vctl falling 0.7 mV a cycle) while the loop's lock lies near -0.5 ps; that run settled 2.8 ps above its baseline.
The baseline check (the error within 1 ps over the 8 cycles before the step) let both through.

Cause: the preset put vctl at the model's lock vctl, which the model takes from the delay table of a line of its
own (meas.linesweep), not from patap_top: at tt the transistors' lock lay some 12 mV (1.4 ps of delay) below it.
And the pump was released at 1.5 ns, while the reference's matched stage was still coming up (the first
comparisons after the release read +472, +259 and +12.6 ps at tt), which kicked vctl up by a further 12 mV. With
a loop gain of 0.03 to 0.04 a cycle, the 14 cycles before the step removed only part of that. A residual shared by
both runs moves their 90 % and 10 % crossings in opposite directions.

Fix (benches/step.py): the pump is released at 9 cycles (2.25 ns, as the loop bench's 2.3 ns), once the
reference's stage gives regular edges, and the preset stays calibrated on the level at the release (the model's
lock vctl). Calibrating instead on the error with the pump still off before the release was tried and is wrong:
that error still falls by 1.5 to 3 ps a cycle at 2.25 ns as the circuit comes up (tt: +28.1, +12.5, +9.5, +8.1 ps
at 1.72 .. 2.47 ns with vctl held; ss 100 C: +62.8, +25.5, +18.7, +16.8 ps), so it put the .ic 157 mV (tt) and
380 mV (ss 100 C, above vdd) away. With the later release the typical run's error before the step stood at
+0.17 ps, and each run ended within 0.4 ps of it (the same bench at tt_0p70v_25c, C1 = 120 fF x cscale).

Open: at ff_0p735v_100c (band 9, pump code 8, decks of 127 cycles) the later release left the baseline flat within
0.15 ps and at the detector's offset (-1.32 against -1.29 ps), yet both runs ended about 1.4 ps above it (+1.39 and
+1.46 ps), which keeps the -10 ps run above 10 % of its step; cause not found (a drift shared by both runs over
their 32 ns).
