# The pair test drops a lock that holds a reference phase offset

Seen: the logic bench's phase_step case (tt, 4.0 GHz, band 6) steps the reference 10 ps against the line's input
and holds it; the loop settles again within 1 ps, but about N_BAL + 2 clk after the step the lock detection reports
a loss of lock and searches again. The model's sequence on the same plant does the same: after the step t4 reads 0
on every read while t8 reads either way.

Cause: the samplers are clocked by the reference, so a held offset phi between the reference and the line's input
moves each tap's decision: tap k decides where k D / 8 - phi crosses its edge, t8 at D = T + phi and t4 at
D = T + 2 phi (the ideal plant). The loop settles at D = T + phi + offset, on t8's threshold, and t4's lies phi
further: beyond the sampler's aperture (5 ps in the model) t4 reads short for good and the pair test's n_short
reaches N_BAL. In the macro as the lanes use it (ref tied to ck) the reference is the line's input, phi is zero in
the steady state and a step of the input clock moves both edges together (one cycle of error at the detector).

Fix: none in the logic; the pair test needs the samplers' clock to be the line's input within the pair's margin
(t8's threshold about 6.9 ps long of the detector's zero on transistors at tt, t4's short of it). The case holds an
offset that a lane does not have; it stays in the logic bench and fails until its stimulus is the input clock's
step (both edges) or a held offset within that margin.
