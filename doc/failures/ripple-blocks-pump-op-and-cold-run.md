# Ripple blocks: the pump's operating point failed at one vctl, and the cold run's timing read as a figure

Seen (`make ripple-blocks`, schematic, the cells of commit 5aeb164):
- At ss 0.665 V 0 C, code 8, the operating point of rbias + cp (meas.pump.pump_currents at a single vctl, the start
  state of the detector's runs) gave NaN at 0.335 V ("timestep too small") while 0.315 V solved.
- The first run of the open-loop macro at V0, from every net at 0 V over 9 periods (as in meas/supply.py), only
  gives the later runs their start; its timings were far off (tt: line 337 ps against 250 ps at V0 +- 10 mV), and
  the bench printed them as figures (line_ps_at_367 at tt, line_ps_at_460 at ff 100 C). The slopes were not
  affected: with three equally spaced points the middle one has no weight in the least-squares line.

Cause: a single-point operating point from a cold guess near the pump's switching states, and a settling run read
as a measurement.

Fix: benches/ripple_blocks.py retries a point whose operating point fails in one deck that first solves the last
point that solved, and says so in a comment line (the ss 0 C run used it at 0.335 V); the cold run's timings go on a
comment line, not a figure. The tt and ff 100 C runs recorded in doc/ripple.md were made before the second change;
their two cold-run lines are not used anywhere.
