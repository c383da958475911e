# The pair test dropped a lock that holds a reference phase offset (a plant fault)

Seen: the logic bench's phase step (tt, 4.0 GHz, band 6) held the PFD's reference 10 ps later than the line's
input; the loop settled again within 1 ps, but about N_BAL + 2 clk after the step the lock detection reported a
loss of lock and searched again. The model's sequence on the same plant did the same: after the step t4 read 0 on
every read.

Cause: the cycle plant's samplers read the pref offset. Its rule was x = (k D / 8 - phase + tau_k) / T, as if the
samplers were clocked by the PFD's reference. In the macro they are not: they are clocked by refs, which comes from
ref_p / ref_n through the matched input stage; patap ties ref_p / ref_n to the input clock and the PFD's
reference pref to phb0, and the step bench drives pref alone from its own source with ref_p / ref_n on the clock.
The plant's phase is exactly that pref offset, so the samplers must read the line's delay against the period only.
With the offset in their rule the plant moved each tap's decision by it (t4 to D = T + 2 phi on the ideal plant),
and the line, settled at D = T + phi + offset, read short at t4 for good. And on the ideal plant (t4 and t8 both
deciding at D = T) the pair has no room beyond the samplers' aperture either way: any held offset larger than
that reads one side for sure.

Fix: the plant's sampler rule is x = (k D / 8 + tau_k) / T (the pref offset moves the PFD's error D - n T - phase
only), and the phase step runs on the straddle plant of its corner, the samplers' thresholds measured on closed
transistor loops (at tt t8 decides 6.9 ps long of the PFD's zero, t4 19.1 ps short). The loop settles at
D - T = phase + offset, so a later pref moves the lock point long toward t8's threshold and an earlier one short
toward t4's; the case takes the sign with the larger of the band's fine-tune room and the pair's room (each
threshold less the offset and the sampler's aperture, twice it at tap 4), half of it at most, and holds LOCKED
(at tt: -7.7 ps of the 10 ps asked, the earlier pref's 15.3 ps room against the later one's 7.7 ps).

A held pref offset beyond the straddle is a loss of lock by design: the pair test calls a line held beyond either
threshold unlocked within N_BAL + 2 clk, and a pref offset moves the lock point by its own size. The bench's
held-offset case (+10 ps at tt, past t8's 6.9 ps) sees the loss of lock within that time and the status path;
with the offset still held every acquisition after it times out (no_lock) and the logic ends in FAIL with
fail_retry after K_RETRY tries. A stimulus of the input clock itself (both edges) moves the samplers and the
detector together and needs no room.
