# logic: the pair test calls a lock after a 10 ps reference step unlocked

Seen (the logic bench's phase_step case at tt, 4.0 GHz, band 6, on the ideal plant): 34 clk after a +10 ps step of
the reference against the line's input (the step bench's stimulus, signed towards the band's larger fine-tune
room), STATUS dropped the lock and set loss_of_lock; the search ran again. The rule before (the lock window alone)
held the lock through the same step.

Cause: the plant's samplers are clocked by the reference, so a reference later by s moves the loop's balance to
D = T + s, while tap 4 (timed D / 2 - s at its sampler) then sits s / 2 on its short side: a 10 ps step leaves t4
at 5 ps, outside the plant's 5 ps aperture, reading 0 at every clk; n_short reaches N_BAL = 32 and the pair test
says unbal (N_BAL + 2 clk after the step, as the contract states for a line beyond the samplers' resolution).
On the straddle plant (t4 at T - 4 ps) a step over about 8 ps does the same. A step the other way moves t8 to the
balance point and keeps t4 long, and holds.

Fix: not made in the bench (the case stays in and fails). The choice belongs to the lock test: a step of the
reference by s shifts tap 4 by s / 2 against the balance, so the pair test tolerates a later reference only up to
twice t4's margin below T plus its resolution; either the samplers must take their clock where a reference step
moves the taps with it, the t4 side of the pair test must allow for the largest step the specification asks for,
or the step case's size must come from a specification of the largest step.
