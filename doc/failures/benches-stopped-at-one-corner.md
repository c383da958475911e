# Three benches stopped at one corner each in the whole run, and the band search fails at the fast corner's 3.2 GHz

Seen (CI's whole signoff run of commit d89bc40, schematic):
- bench model at ss_0p665v_0c, and bench step there in the same block measurement: the deck pump_currents_mid
  (meas/pump.py, the pump's 16 codes at the middle of the compliance, 0.29 V) stopped with 'Transient op failed,
  timestep too small'; the compliance decks before it, at the same corner, ran.
- bench step at ss_0p665v_100c: its transistor run was refused by its own measurement, 'a ref spacing of 234.33 ps
  away from the step: a missing or extra ref edge'.
- bench mismatch at tt_0p70v_25c: at its third seed, 'ph0: no rising edge between 0.925 and 1.425 ns': that
  seed's run, started from the previous seed's state, gave no edge on the buffered input tap in its window.
- bench model at ff_0p735v_0c, 3.2 GHz (and the logic bench's cold start on the fast parameter set): the band search
  reads band 15 short at vmid and reports the rate too low, though band 15's fine tune below vmid reaches 312 ps.

Cause: not found yet for the first three (no run after the whole run looked into them). The fourth is the search's
rule: it takes the largest code whose delay at vmid is under one period, and gives up when code 15 is still short.

Fix: none yet; the rows that these leave unmeasured or missed stand in signoff/pending with these reasons.
