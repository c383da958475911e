# Pump trim: a table indexed by the band alone, and a loop filter too large for the top code

Seen: in CI's run of d89bc40 the least bandwidth was under 15 MHz at tt and ss 100 C (14.8 and 13.1 MHz, 3.2
GHz, pump code 15) and the greatest over 45 MHz at both fast corners (50.0 and 59.9 MHz), with a 16-code table
generated over tt, ss 100 C and ff 0 C (model).

Cause: two. (1) At the same band and rate the fast corner's bandwidth is up to twice the typical one (the
varactors' C-V and the capacitors' cscale move with the corner, and the same band locks the same rate at another
vctl), and a band locks different rates at different corners, so one code per band can't suit every corner. (2)
At 3.2 GHz the slow corners needed more than the pump's top code with C1 = 250 fF.

Fix: the trim reads the input-rate code (CTRL [13:12], four classes of 0.4 GHz) with the band: 64 codes, generated
over the block measurements of all five corners; and C1 = 200 fF x cscale. The model on those measurements gives
16.0 to 40.0 MHz over every corner, band and rate (`python3 benches/model.py --params tests/cases/params_CORNER.json`,
model). C1 = 120 fF was tried first and dropped (doc/failures/cp-follower-cd-100.md).
