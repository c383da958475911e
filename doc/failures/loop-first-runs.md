# The first closed-loop runs: a band that could not reach the period, and a start error lost in start-up

Seen (bench loop at tt_0p70v_25c, first runs): with band 6 preset, the error settled at +31 ps and vctl crept
up at the fast end of the fine tune without closing it (locked = 0, the samplers read (1,0,1,1)). With band 4,
the error measured at the first cycle was 6.8 ps, not the preset's: in the first nanosecond after the start
from preset levels (uic) the pump, whose bias and PFD state were still settling, had already moved vctl from
0.21 V to 0.38 V.

Cause: the preset band was chosen by estimate, and band 6 is slower than 250 ps even at the fast end of its fine
tune; and the pump acted while the circuit was still coming up from its start levels.

Fix: the bands are taken from the delay line's band sweep (tt 3, ss 100 C 1, ss 0 C 2, ff 5: 250 ps inside the
band's fine tune and vctl inside the pump's compliance), the vctl preset is the end of the fine tune away from
the band's lock point, and the pump is released at 1.5 ns (cp_en), once the circuit has settled; the
measurement reads its first cycle at that release (t_start in loop.params).
