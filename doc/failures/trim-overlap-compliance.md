# The trim generator judged a band's locks within the overlap of the pump's compliance

Seen: with the pump's 12-fin units, the trim generated over the five parameter sets of that design (model bench,
`signoff sim signoff/patap.toml model --corner C`, schematic) gave bandwidth_low 15.03 MHz and supply_ripple_jitter
2.94 ps at ss_0p665v_0c (`python3 benches/model.py --params tests/cases/params_ss_0p665v_0c.json`, model), both at
band 5 and 3.6 GHz with pump code 9, where the same sets with every current scaled by 1.5 from the 8-fin design had
predicted 19.7 MHz and 2.35 ps.

Cause: the model's figures (model.figures.lock_points) take a (rate, band) as locked where the band reaches T
within the pump's compliance at that point's own code (compliance_v), while the generator asked whether it locks
within the overlap of the compliance over every code in use (code=None). At ss 0 C band 5 locks 3.6 GHz at
0.488 V, inside codes 9 .. 15's own range (up to 0.49 V) but outside the overlap, so the generator did not see that
point: line 1 (3.6 .. 4.0 GHz) of band 5 was chosen for the typical corner's band 5 alone (code 9), and the slow
corner's point there, with K_DL 106 ps/V at the top of its fine tune, came out at 15.0 MHz.

Fix (model/trim.py): the generator takes every rate that a band locks at some code's own compliance
(any_code_periods), and judges each code at each such period at the lock vctl within that code's own range
(best_code), as the figures do. Regenerated: bandwidth_low 19.6 MHz and supply_ripple_jitter 2.43 ps at ss 0 C on the
same sets (model). Test: tests/test_model.py, test_trim_judges_each_code_within_its_own_compliance (a slow corner
that locks some rates only within its wider range at half the fast corner's gain; the former generator left band 4
0.37 (in ln) over the best single code, the fix within 0.05).
