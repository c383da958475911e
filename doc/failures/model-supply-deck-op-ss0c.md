# Model bench: a supply deck's operating point from the nominal's state failed at ss 0 C

Seen: `make design-inputs` on commit 1e6e71e: the model bench at ss_0p665v_0c (cwire 0.15 fF) stopped at its supply
decks: `deck supply_dn failed: Error: Transient op failed, timestep too small` (gmin and source stepping failed,
then ngspice's transient operating point, 'trouble with node ckp_r'), at the lock point that the bench's own
cold start gave there (band 3, vctl 0.1998 V). The deck at the corner's vdd (supply_nom, from every net at 0 V)
had run; the same corner at 0.3 fF, and every other corner at both loads, ran through.

Cause: the stepped decks (vdd - 10 mV and vdd + 10 mV) start from the nominal run's state, every net of the macro
held by .ic and the bias nets guessed by .nodeset, while the clock sources' resistor nodes and the kit buffers'
internal nodes are left to the operating point; at this point with vdd 10 mV low that solve did not converge.

Fix (meas/supply.py): a stepped deck whose operating point fails runs once more from every net at 0 V (uic, no
operating point), as long as the nominal run and a stepped run together (COLD_PERIODS + RUN_PERIODS, deck
NAME_cold), and its failure fails the bench with both messages; a failure of the first run is not retried. Tests
of the retry on faked decks (tests/test_supply.py).
