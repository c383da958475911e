# The step bench's vctl preset did not hold: charge sharing at the start of the run

Seen (bench step's transistor deck at tt_0p70v_25c, band 1, pump code 7, schematic): with `.ic v(xdut.vctl) = 0.30`
and `tran ... uic`, vctl read 0.219 V at the first time point, rose to 0.249 V by 0.5 ns while the circuit came
up, and stood at 0.238 V when the pump was released at 1.5 ns; with `.ic = 0.45` it read 0.326 V at the first
point and 0.331 V at the release. The loop so started 60 mV away from the intended preset.

Cause: with uic every node but vctl starts at 0 V, so the filter's 250 fF shares its charge with the line's
fine-tune MOS capacitors (their other nodes at 0 V) at the first time point (about 0.73 of the .ic remains),
and the biases and the line coming up move it further before the release. The level at the release is close to
linear in the .ic (0.58 to 0.61 V per V at tt).

Fix: benches/step.py calibrates the preset at each corner before the step runs: two short decks (the step deck up
to two cycles after the release, at .ic = the model's lock vctl and 50 mV below it) give the line from .ic to
the level at the release, and the step runs use the .ic that puts vctl at the lock vctl at the release. The bench
prints the .ic and the level reached (vctl_ic_v, vctl_release_v).
