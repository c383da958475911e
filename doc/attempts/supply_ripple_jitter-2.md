# supply_ripple_jitter, attempt 2: C1 = 200 fF x cscale with the rate-aware trim

What was tried: C1 = 200 fF x cscale (from 250 fF), Cd back at 200 fF x cscale, and the trim table generated over
the block measurements of all five corners (tests/cases/params_*.json; `python3 -m model.trim --params ... --write
rtl/icp_trim.memh`), 64 codes indexed by the input-rate code and the band.

Figures (model, `python3 benches/model.py --params tests/cases/params_CORNER.json` on the parameter sets measured
by the model bench on the final cells): 1.98 ps at tt, 2.43 ps at ss 100 C, 3.07 ps at ss 0 C, 1.20 ps at ff 0 C,
0.97 ps at ff 100 C. The row is missed at ss 0 C.

Why: the worst point is band 5 at 3.2 GHz at ss 0 C, where the trim already gives the pump's top code 15 and the
loop's bandwidth is 16.0 MHz; the line's supply sensitivity there is -421 ps/V and the buffers' -56 ps/V, and at
5 MHz a 16 MHz loop leaves about a third of the line's part. What would help: more pump current at the top code (a
larger unit, with the compliance that costs at code 15 measured), or a smaller C1 with a follower compensated for
less than 200 fF on dum (attempt 1 showed that 100 fF alone does not hold), or a line less sensitive to its supply.
