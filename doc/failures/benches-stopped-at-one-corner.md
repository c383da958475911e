# Three benches stopped at one corner each in the whole run, and the band search fails at the fast corner's 3.2 GHz

Seen (CI's whole signoff run of commit d89bc40, schematic):
- bench model at ss_0p665v_0c, and bench step there in the same block measurement: the deck pump_currents_mid
  (meas/pump.py, the pump's 16 codes at the middle of the compliance, 0.29 V) stopped with 'Transient op failed,
  timestep too small'; the compliance decks before it, at the same corner, ran.
- bench step at ss_0p665v_100c: its transistor run was refused by its own measurement, 'a ref spacing of 234.33 ps
  away from the step: a missing or extra ref edge'.
- bench mismatch at tt_0p70v_25c: at its third seed, 'ph0: no rising edge between 0.925 and 1.425 ns': that
  seed's run gave no edge on the buffered input tap in its window.
- bench model at ff_0p735v_0c, 3.2 GHz (and the logic bench's cold start on the fast parameter set): the band search
  reads band 15 short at vmid and reports the rate too low, though band 15's fine tune below vmid reaches 312 ps.

Causes (each found afterwards by running the stopped deck alone at its corner):
1. Pump-current deck at ss 0 C: every tran solves its own operating point, and ngspice's first, direct Newton
   attempt starts from the previous run's end state; from there code 8 at 0.29 V diverged to NaN and every
   fallback failed (doc/failures/cp-currents-op-from-previous-state.md).
2. Step bench at ss 100 C: the pump was released at 1.5 ns, where the reference stage was still coming up, and
   the spacing check (which starts at the release) judged a start-up spacing of 232.5 ps; the check was right
   (doc/failures/step-release-before-reference-edges.md).
3. Mismatch bench at tt: seed 37's start converged, with no ngspice error, to a state that is not the circuit's
   (iref at -4224 V, vbp above the supply): iref was listed among the held nets, but a current source feeds it,
   so Newton started it at 0 V (doc/failures/mm-seed-start-false-op.md).
4. Band search at ff 0 C, 3.2 GHz: the rule took the largest code whose delay at vmid is under one period, and
   gave up when code 15 was still short.

Fixes:
1. `.options noopiter` on the pump decks (the direct attempt skipped; no element changed; the same currents
   within 0.05 %).
2. The pump released at 2.25 ns (9 cycles), after the reference's edges are regular; the check unchanged.
3. iref gets a guess like the other bias nets; every seed starts from a saved state, is checked (bias nets within
   the supply and within 0.15 V of their saved values, supply current under 50 mA), and is run again at most a
   counted number of times, printed as the figure retries.
4. The search releases on an end code (15 still short, or 0 still long) and the lock detector decides: lock needs
   the line read across one period at least once after the release, within 96 clk_div cycles, else the
   calibration fails with the side flagged (RTL and model alike).
