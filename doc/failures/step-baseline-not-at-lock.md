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

## Found: the model's lock vctl is not the transistors' lock, and the static error moves with vctl

Seen (CI's run of 78f52fa, bench step at the five corners): between the release and the step (14 cycles) vctl still
moved by -5.9 mV at tt, -2.6 mV at ss 100 C, -1.9 mV at ss 0 C, -10.2 mV at ff 0 C and -6.1 mV at ff 100 C, the
loop still converging on its own lock, which lay 10 to 20 mV from the model's lock vctl where the preset put it;
the baseline's 8 cycles stayed within the 1 ps check all the same. What the loop had left to travel then showed in
both runs alike.

Fix 1 (benches/step.py's calibrate_preset, meas.step's drift_after_release and lock_level): the two calibration
decks run on for 16 cycles after the release with the loop closed, and vctl's drift over cycles 4 .. 16 of each
gives the level at which it stops drifting (a straight line through the two decks' level and drift); the .ic is
set for that level. At ff 100 C (`signoff sim signoff/patap.toml step --corner ff_0p735v_100c`, schematic, the
pump's 12-fin units): the transistors' lock 0.3959 V against the model's 0.4114 V, restoring gain 0.042 a cycle
(the model's K 0.045); vctl 0.3959 V at the release and 0.3965 V at the step (flat). agree_pct 19.65 % (+10 ps
16.1 %, -10 ps 19.7 %), against 46.9 % in CI's run of 78f52fa. In CI's run of 1335711 (all five corners) vctl still
moved between the release and the step by -3.3 mV at tt, -3.1 at ss 100 C, -2.4 at ss 0 C, -8.8 at ff 0 C and +1.2
at ff 100 C: the drift read over cycles 4 .. 16 after the release holds some of the circuit's coming up as well,
common to both calibration decks, so the level found is off by that much; still open.

Left after fix 1: each run still ends off its baseline, both the same way (+10 ps run -0.76 ps after vctl moved
-63 mV, -10 ps run -0.59 ps after +78 mV), so the +10 ps run's fall to 10 % comes late and the -10 ps run's early.
The detector's offset is not flat in vctl (with the 8-fin pump at tt: +1.15 / -1.31 / -0.18 ps at 0.15 / 0.3 /
0.45 V), while the model took one offset, measured at the middle of the compliance.

Tried and dropped: the detector's offset as a table over vctl. The step bench measured the offset again at the
plant's vctl after each sign of the step (meas.pump.detector_offset at the code, from the pump's operating point
there) and gave the model the table (the offset and its slope at each vctl). At ff 100 C, the final trim's code 7
(the same command): +0.14 / +0.76 / -0.43 ps at 0.342 / 0.370 / 0.483 V, and the transistors' static error 1.26 /
2.19 / 1.44 ps at 0.332 / 0.394 / 0.473 V (each run's end, and the baseline). The -10 ps run then agreed within
2.2 % (plant 11.89 ns, transistors 11.63 ns) but the +10 ps run by 29.0 % (12.08 against 17.01 ns), against
24.3 % and 23.0 % with one offset on the same two transistor runs (the plant 12.87 and 14.30 ns); the table's
slope (-10.4 ps/V) also took 7.5 % off K, which moved H(z)'s 90-10 time from 13.37 to 14.50 ns against the pair's
12.94 ns. Three points of a detector bench whose figure is good to some 0.3 ps do not give the shape of the loop's
static error, which moves by about 0.9 ps over a step's excursion, 9 % of the step: the row's 10 % crossing lies
within it. The bench keeps one offset.
