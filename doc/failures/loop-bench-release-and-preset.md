# loop bench: the release came before the reference's stage was running, and the vctl preset fell short

Seen (bench loop, schematic): with the reference through its own dl_stage (xrin) the post script refused the run:
'ref edges at 1.0251 ns and 1.2436 ns are 218.46 ps apart' (tt), and at ss_0p665v_0c '1.3176 ns and 1.4863 ns are
168.69 ps apart': from the uic start (every node at 0 V) a stage takes over a nanosecond to give regular edges,
longer than the kit buffers that drove the first cut's reference. With the presets of the first cut (band 3 at tt)
the line, slower with junction areas, never reached one period. And with the vctl preset at 0.45 V the run at tt
started with 13.5 ps of error, under the 25 ps that the row lock_start asks: vctl read 0.35 V at the first time
point, not 0.45 V.

Cause: the release at 1.5 ns fell inside the start-up of the reference's stage. The initial condition on vctl is
shared at the first time point with the capacitance that couples vctl to nodes that start at 0 V (about 20 % of
it). A .param can't see the temperature, so one preset served both slow corners, whose lock points differ
(0.34 V at 100 C, 0.20 V at 0 C).

Fix: the pump is released at 2.3 ns (edges regular from about 1.75 ns at ss_0p665v_0c, the slowest); the band and
pump-code presets follow the tuning bench's lock bands and the trim table; vctl starts from vdd at tt, from 0.5 V
at ss 0 C (from vdd its 42 ps of start error, at a loop gain of 0.030 a cycle, left 1.9 ps of variation in the
40-cycle window) and from 0.1 V at ff and at 100 C (the control section reads the temperature and sets the flags
hot and cold by alterparam, then resets). Figures of the runs: README's table.
