# bench_cost and ci_time, attempt 2: coarser grids and steps where the figures allow it

Tried (commits 25c3749 .. e3b88b3; runs and figures in doc/costs/loop.md, model.md, step.md, mismatch.md):
- model and logic: the pump's compliance found by a search for each code's edges on the 20 mV grid (148 to 176
  pump runs a corner against 320), every printed figure and parameter file the same at tt and ss 0.665 V 0 C
  (user time 1045 -> 854 s and 1100 -> 930 s); kept;
- model: the delay table read at the input period (one run a band less); it moved the slow bands' delays, so it
  was reverted (doc/failures/dl-table-slow-band-at-input-period.md);
- loop: a 4 ps step (0.77 of the points; the drift at ss 0 C rose by 0.72 mV and ff 0.735 V 0 C did not lock by
  45 ns) and clock sources without breakpoints (0.87 of the points, error_pp +0.14 ps at ss 0 C): neither kept;
- step: a 4 ps step moved agree_pct at tt from 64.7 to 50.0 % and a 5 ps step took 15 % off the detector's gain:
  kept at 3 ps.

At the same time the step bench's runs were lengthened to decide model_agreement at every corner (each sign's
model 90 % crossing plus 1.25 x its 90-10 time plus 6 cycles) and the mismatch bench took in the static error (5 to
9 minutes a corner), both parts of the specification that the cost has to carry.

Result: CI's run of e3b88b3 took 48.1 minutes, its `signoff run` 47.4 minutes and 336.1 core-minutes (README of
a409510); per corner, wall minutes with every core busy: loop 10.7 to 11.3, tuning 5.6 to 6.6, model 12.3 to 13.5,
step 19.1 to 30.8, mismatch 10.0 to 15.3, logic 9.5 once. Unmet.
