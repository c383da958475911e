# model_agreement, attempt 3: the transistor runs started at their own lock

What was tried (benches/step.py, meas/step.py; doc/failures/step-baseline-not-at-lock.md):
- the preset's calibration finds the transistors' lock level instead of the model's lock vctl: its two decks run on
  for 16 cycles after the release with the loop closed, and the level at which vctl stops drifting (a straight line
  through the two decks' level and drift over cycles 4 .. 16, meas.step.lock_level) sets the .ic. CI's run of
  78f52fa showed vctl still moving by 2 to 10 mV between the release and the step at every corner, the loop still
  converging on a lock 10 to 20 mV from the model's, a residual that both runs shared;
- then, on top of it, the detector's offset as a table over vctl (measured again at the plant's vctl after each sign
  of the step); tried and dropped (below);
- the pump's 12-fin units and the regenerated trim (doc/attempts/supply_ripple_jitter-3.md) came with it: at 4 GHz
  the step bench's band now takes pump codes 7 .. 11 where it took 10 .. 15.

Runs (`signoff sim signoff/patap.toml step --corner ff_0p735v_100c`, schematic and model, on the working tree
before its commit):
- with the first of the two regenerated tables (pump code 8 at band 9), the calibration alone: the transistors'
  lock 0.3959 V against the model's 0.4114 V; vctl 0.3959 V at the release and 0.3965 V at the step; agree_pct
  19.65 % (+10 ps: 13.62 ns against the plant's 11.43 ns, 16.1 %; -10 ps: 10.73 against 12.84 ns, 19.7 %); the
  pair's antisymmetric part 11.54 ns against H(z)'s 12.00 ns;
- with the final table (code 7) and the offset table: 29.0 % (+10 ps 17.01 against 12.08 ns; -10 ps 11.63 against
  11.89 ns, 2.2 %); on the same transistor runs the model with one offset gives 24.3 % (+10 ps, plant 12.87 ns) and
  23.0 % (-10 ps, 14.30 ns). The offset table was dropped (its three points, good to some 0.3 ps, do not give the
  shape of the loop's static error, and its slope took 7.5 % off K).

Why the row is still missed there: the transistors' static error moves with vctl by about 0.9 ps over a step's
excursion of 60 to 80 mV (2.19 ps at the lock, 1.26 ps 62 mV below it, 1.44 ps 79 mV above it, at ff 100 C), 9 %
of the step, both ways down. A 90 % -> 10 % time reads that as a late or an early last crossing: the +10 ps run
ends 0.09 of its step above its baseline and falls to 10 % late. The model's one offset has no such shape, and the
detector bench does not measure it finely enough to give it one. The pair's antisymmetric part, in which that
shared part cancels, agrees with H(z) within 4 to 12 % in each of these runs. What would help: a static error flatter
in vctl (the detector's offset against vctl: the pump's up/down match and the px / ny charge at each edge), or a
detector bench that measures the offset to 0.1 ps at five points.

Figures of this design at every corner (CI's run of commit 1335711, `bash .ci/run` on a clean clone; bench step,
model and schematic): agree_pct 20.5 % at tt (+10 ps 9.1 %, -10 ps 20.5 %), 25.1 % at ss 100 C (25.1 / 21.8 %),
27.0 % at ss 0 C (27.0 / 15.4 %), 19.0 % at ff 0 C (19.0 / 12.9 %), 23.7 % at ff 100 C (23.7 / 22.7 %): met at ff 0 C
only. The pair's antisymmetric part against H(z): 15.56 / 17.47 ns at tt, 13.49 / 13.04 at ss 100 C, 16.34 / 15.25
at ss 0 C, 11.83 / 12.08 at ff 0 C, 12.93 / 13.37 at ff 100 C (2 to 12 %). The calibration did not hold vctl
everywhere: between the release and the step vctl still moved by -3.3 mV at tt, -3.1 mV at ss 100 C, -2.4 mV at
ss 0 C, -8.8 mV at ff 0 C and +1.2 mV at ff 100 C (CI's run of 78f52fa: -5.9, -2.6, -1.9, -10.2, -6.1 mV): the
drift over cycles 4 .. 16 after the release still holds some of the circuit's coming up, common to both decks, which
moves the level that the straight line finds. At tt the figure went from 18.9 % (78f52fa, the 8-fin pump at code 10)
to 20.5 % (the 12-fin pump at code 6); there the transistors fall faster than the model at both signs (the pair
15.56 ns against H(z)'s 17.47 ns: the model's K, 0.031, is some 11 % low at that code), a separate error of the
loop constant.
