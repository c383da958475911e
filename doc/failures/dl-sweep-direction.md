# Line sweep: the delay at a vctl value depends on the side that the sweep comes from

Seen (meas/linesweep.py's deck, band 5, tt_0p70v_25c, period 222.7 ps, one measured wavefront a value, schematic;
two runs of the same deck body: one from uic with vctl rising 0.11 -> 0.55 V, one started from the first run's
final state with vctl falling 0.55 -> 0.11 V):

| vctl (V) | 0.11 | 0.22 | 0.33 | 0.44 | 0.55 |
|---|---|---|---|---|---|
| rising (ps) | 269.17 | 250.64 | 234.25 | 219.52 | 207.54 |
| falling (ps) | 264.00 | 248.91 | 233.33 | 218.55 | 208.77 |

The same deck with two wavefronts a value (the former setting) gave 268.15 / 250.25 / 233.95 / 219.25 / 207.29 ps
rising. At every value the delay still leans toward the value before it, by 0.9 to 1.7 ps after a step of 0.11 V
(0.4 to 0.7 %); the first value, reached from the start-up, by up to 5 ps (2 %).

Cause: one period of settling after each 20 ps ramp (SETTLE = 1) is less than the line's settling after a step of
vctl; the slow part was not traced (the fine-tune follower's node vs, held by its capacitor, is a suspect). The
start-up from uic settles over more than the 6 periods that SETTLE_FIRST gives (the wavefronts' delay still moved
by 2 ps a period at the 7th), and starting from a settled state of the same line did not shorten it (the pulses
in flight do not match the new run's clock phase and collapse for 3 periods).

Fix: none yet. The table's slope (K_DL) moves less than its level, since the lag is nearly the same at every step;
a longer settle costs a period a value per band (the delay table is the largest block measurement of the model
bench).
