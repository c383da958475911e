# Pump: A3's switch copy of one fin let the sink current fall with vctl, and band_overlap fell at ss 100 C

Cause: in attempt 5's cell (tools/pump_variants.py --attempt 57, in cells/cp on commit 0aa26ae) the steering
switches went from 24 to 16 fins and A3's servo leg kept a switch copy of round(16 / 16) = 1 fin (attempt 4's cell:
2 beside 24), so the copy drops more than the switch that the sink legs share, by an amount that changes with vctl
(the nmos switch weakens as vctl rises, and the copy has no pmos helper). A3 holds the servo leg at the reference's
share, not the sink legs: at ss 0.665 V 100 C, code 5, the parked currents fell from 39.46 to 36.47 uA between 0.15
and 0.41 V while the servo leg moved only from 6.115 to 5.957 uA (`python3 tools/pump_mc.py --op`; attempt 4's cell
fell from 37.10 to 36.06 uA). The tuning bench holds vctl to the compliance at the trim table's extreme codes, and at
code 5 the 5 % band then ended at 0.35 V: the least band overlap at ss 100 C was 3.56 % in CI's run of b83b8be
(band_overlap, at least 10 %; 35.84 % with the follower pump).

Fix tried: the copy at 2 fins (variant 60): the parked current at code 5 falls by 2.0 % over 0.15 .. 0.41 V, and the
compliance on tools/pump_mc.py's 20 mV grid is 0.13 .. 0.45 V at codes 5 and 9 and 0.15 .. 0.45 V at 12 at ss 100 C,
0.13 .. 0.55 V at ff 0 C (`python3 tools/pump_mc.py --pump ... --compliance 5,9,12` on the tree of b83b8be, whose
meas/pump.py shunted every node by 10 Gohm); but the grid's operating point at ss 0.665 V 0 C, code 5, 0.31 V failed every homotopy
('Transient op failed, timestep too small'), so it did not go into cells/ in this step. On the tree of 78a6cbb
(meas/pump.py's 1 Tohm shunt) the same grid failed at ss 0 C too, at code 9, 0.27 V, and with a 3-fin copy (variant
61; 0.13 .. 0.45 V at ss 100 C) at code 9, 0.23 V: the failing point moves with the shunt and the copy. The servoed pump's DC
solution (two integrating servos and a capacitor node behind a pass gate) is the next thing to make robust.
