# Step bench: the loop-factor deck read K_PD < 0 at both ss corners with the servoed pump

Cause: the loop-factor deck (meas/step.py's factor_deck and loop_factors) forces vctl to the lock point -30 mV,
+30 mV and -30 mV and reads each plateau's error and the charge that the source delivers a cycle over 8 cycles that
start 4 cycles after the release and 3 cycles after each ramp. With the follower pump the pump's charge a cycle
follows the error at once. The servoed pump of cells/cp holds its balance through A1 (dum against vctl, its output
on Cc) and A3, so after the release and after each 60 mV ramp its net charge a cycle settles with a time constant
of about 7 cycles at the slow corners. In CI's run of 3f96126 (factors.txt at ss 0.665 V 0 C, the charge a cycle
integrated over each period), the charge moved from +1.56 to -2.89 fC a cycle over cycles 9 .. 20 on the first
plateau, and from -2.04 to +0.63 fC over the 11 cycles after the down ramp; the plateaus' mean charges then gave
K_PD = -9.89e-05 C/s at ss 0 C and -1.21e-04 at ss 100 C, and the step bench stopped there ('loop factors: K_PD =
... is not positive'), so model_agreement and model_agreement_decided had no value at those corners. At tt and the
fast corners it gave a value on plateaus that had not settled either (tt: -2.11 to -4.41 fC a cycle on the first).

Fix: each plateau starts FACTOR_SETTLE = 28 cycles (four time constants) after the release or its ramp; the deck is
120 cycles long (46 before), about 19 ns more of the macro, some 3.5 minutes of one core a corner.

The fixed 28 cycles read the pump in its ring at tt too (the first low plateau +0.90 fC a cycle against the second's
+0.38 fC). A measured wait for each plateau was built and withdrawn again, since at ss 0 C it outlasted its longest
wait (the note 'Model and step benches: the servoed pump read before its charge a cycle had settled', its last
section); the deck keeps FACTOR_SETTLE.
