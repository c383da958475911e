# cp (chopped servo, block attempts): a DC operating point holds one chop state and its offset

Seen, on the block attempts of tools/pump_variants.py's kind "chop" (doc/explorations/pump-chopped-servo-4.md
.. -6.md; schematic, pfd + pump + rbias, vctl held at 0.38 V, code 8, tt_0p70v_25c):
- the servo's integrator reaches its chopped average slowly: from 0 V the nominal's charge per cycle settled in
  about 120 cycles (attempt 4) and 100 cycles (attempt 5), its last part with a time constant of about 8 cycles
  (2 ns) in both; seed 17 of attempt 4 was still moving after 60 cycles (dum 50 mV above vctl);
- meas/pump.py's pump_currents (the model and tuning benches' currents and compliance) did not solve attempt 5's
  operating point at tt, code 5, 0.11 V (dynamic gmin, true gmin and source stepping failed: "Transient op failed,
  timestep too small"); at ss_0p665v_100c and ss_0p665v_0c every code and point solved.

Cause: at DC the toggle is a latch in one of its two states, so an operating point puts the integrator where that
state's offset (the pairs' and mirrors' own, not averaged) balances: dum = vctl + that offset. Chopping moves it to
the average only at the servo's own pace. Every pump state of the sign-off benches starts from an operating point:
meas/pump.py's detector_offset runs SETTLE_CYCLES = 16 cycles from pump_currents' operating point (the model bench's
detector figures); benches/mismatch.py's detector-and-pump deck solves each point's pump as an operating point and
runs PUMP_PERIODS = 4 cycles (the mean of cycles 2 and 3 is one chop period; the settling check compares it with
cycles 1 and 2), then once more for PUMP_ON_PERIODS = 8 cycles judged on the last three (an odd count: not whole
chop periods). With a time constant of 8 cycles these benches would read such a pump nearly unchopped and, on the
drift, leave seeds undecided.

Fix: not made. The pump would need a servo that settles within a cycle or two from any operating point (whose chop
then leaves a larger two-cycle ripple), or the benches a pump window of whole chop periods long enough for the
servo (tens of cycles) in meas/pump.py (SETTLE_CYCLES) and benches/mismatch.py (PUMP_PERIODS, PUMP_ON_PERIODS and
the three-cycle judgement); neither file belongs to the pump.
