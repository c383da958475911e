# bench_cost and ci_time, attempt 1: each bench cut to what its rows need

The aims: the whole `signoff run` within about 200 core-minutes (the user and system time of signoff and every
process that it waits for) and .ci/run within 30 minutes on 8 cores.

Before: CI's run of 1335711 (`bash .ci/run` on a clean clone, 8 cores): 72.6 minutes, about 437 core-minutes.

Tried (commits 1335711 .. 25c3749, each cut compared with the bench before it at one corner or more, figures side
by side in doc/costs/loop.md, tuning.md, model.md and step.md):
- loop: KLU (0.78 of Sparse's run time, figures the same to four digits), a 3 ps step (against 2 ps at ss 0.665 V
  0 C: static error 0.08 ps apart, settle_ns one cycle), 44 ns from the slowest corner's measured lock, the saved
  vectors cut to what the post script reads;
- tuning: every band at the two ends of the pump's compliance instead of four points a band, a clamped start and a
  drift check on each reading;
- model: K_DL only where the bandwidth, the trim and the search use it; the pump's up and dn in one transient a
  point; the supply sensitivity from one short stepped deck; the compliance's runs at a 4 ps step;
- step: the twin measurement without the calibration decks or the second preset deck, one simulation at a time;
- logic: its typical set from the model bench's cut measurement, less the supply decks;
- the tests: no test runs more than one short deck (8.3 -> 2.5 minutes).

Result: CI's run of 25c3749 took 54.5 minutes and its `signoff run` 318 core-minutes (README of 6e69208). Unmet:
the loop (44 ns at 3 ps, 9 to 11 minutes of one core), the step bench's transistor decks (three of about 105
cycles a corner: 80 % of its 26 to 28 minutes) and the model bench's delay table and supply decks stay over the
per-corner guide.
