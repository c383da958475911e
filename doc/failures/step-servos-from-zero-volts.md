# Step bench: the loop factors and the step read the servos coming up from 0 V

Seen (`signoff sim signoff/patap.toml step --corner ss_0p665v_100c -j 1`, cells/cp with the bootstrap follower,
before this fix; schematic): the loop-factor deck gave K_PD 126.2 uC/s in the macro against the detector bench's
88.4, and the step decks' responses, each sign less its twin, stayed flat or rose to 1.02 of the step for some
2 ns before they fell, at a 90-10 time of 5.30 ns (+10 ps) against the block measurements' 9.69 ns. In the twin
vctl fell from 0.314 V at the release to 0.139 V some 12 cycles later and came back over 30 more, and the step (4
cycles after the release) fell in that fall.

Cause: the decks start from 0 V (uic; the kit buffers solve no operating point), vctl and the pump's parking nets
from their .ic. A1's output oa started at 0 V, and with the legs off until the release its loop is open: at the
release oa stood at 0.05 V (0.35 V when settled), vbp at 0.58 V (0.21 V), the source legs nearly off, and the sink
current's parked share, more than the follower can carry, pulled dum to 0.04 V and vb to 0.16 V. The pump's
charge a cycle in the factor deck's first low plateau (9 to 11 ns) was still its start's, 1.75 fC, where the second
low plateau (27 to 29 ns) read 0.80 fC at the same error; the two are averaged against a linear drift, which this
is not, and that made the K_PD. The same start sat under the step of the step decks. With the plates on vss the
start was the same, and smaller (vctl fell 28 mV).

Fix: every deck of the bench (alignment, loop factors, twin, both steps) starts the pump's own nets (xdut.xcp.*) at
the pump's parked operating point at the model's lock vctl and pump code, solved on the pump and the bias alone
(meas.pump.parked_levels, the servo bench's start, now shared), where the servos stand once the pump has run
parked. The same runs then gave the macro's factors within 0.5 to 15 % of the block measurements' (K 0.04414 /
0.04886 / 0.04356 / 0.05375 / 0.04595 at tt, ss 100 C, ss 0 C, ff 0 C, ff 100 C against the block measurements'
0.0516 / 0.0547 / 0.0478 / 0.0540 / 0.0512 for the decks' nine stages), the twin's error at the step -0.26 to
2.24 ps, and agree_pct against the block measurements 6.30 / 28.36 / 12.45 / 18.35 / 21.57 %. A run that held 60
cycles between the release and the step instead (from 0 V) gave 27.5 % at ss 100 C. The loop bench still starts
oa from 0 V (it starts from a phase error of some 45 ps and is judged on its lock); the real sequence holds the
pump off through the band search with A1's loop open (the cell's known weaknesses).
