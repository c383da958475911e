# pfd: misfires at the slow corners once every device has its junction areas

Seen (meas/pump.py's detector deck: pfd + cp, ref and fb from kit buffers through 100 ohm, 4 GHz, vctl held):
at ss_0p665v_100c the up/dn pulses came at 273/477 ps intervals, not one per 250 ps period; at ss_0p665v_0c
the charge did not rise steadily with the phase error and the deck's up/dn overlap came out negative; at tt the
overlap was 64.5 ps and the clock-to-up delay (buffered ref to up at vdd/2) 76 ps. A waveform dump of the
same deck at ss 100 C (zero phase error) gave a clock-to-up delay of about 110 ps and an up pulse of 92 ps.

Cause: the cell was too slow for its reset to finish within the clock's high phase, and its reset was only
complete if it did.
- q = NOR(s, r3) rose through two series nfin 2 PMOS into q's load (output inverter, keeper, complement pass
  gate, reset NAND and the junctions of the per-fin rule): 37 ps at tt, about 70 ps at ss 100 C. The slow ramp
  of q also delayed the reset NAND. Then four inverters (r1..r4) followed before q was cleared.
- The slave was set back (s = 1) only through the master (ab forced high, passed to s while the clock is high)
  or through the weak slave keeper (while the clock is low). At ss the reset arrived around the clock's falling
  edge: s was left between the rails, and after r3 fell q came back up (a slow, metastable recovery of the
  latch s, q, sf). The master keeper (nfin 1) then had not restored af when the next edge came, fought the
  master node a, and the next set was late: the 273/477 ps pattern.
- At ss 0 C the cell worked but clock-to-up plus pulse width (about 190 ps) passed the deck's overlap window
  (a quarter period before the measured edge), so the overlap was taken between two different pulses.
Sizing alone (NOR PMOS nfin 4 to 6, the chain cut to two inverters, stronger keepers, rvt) made the pulses
regular at 4 GHz but left clock-to-up plus pulse width near 150 ps at ss 100 C, too long for 4.8 GHz.

Fix: the slave node s gets a set PMOS driven by the reset r0 (active low), so that s is set whatever the
clock's phase; q = NOT s is one inverter (no series PMOS); r0 = NAND(q_up, q_dn) drives the set PMOS and the
master NANDs directly: a self-timed three-gate reset loop (NAND, set PMOS, inverter) whose delay is the overlap
and tracks the corner. The critical devices are upsized (see the cell's comment) and the cell is lvt. The cell's
comment has the detector figures at every corner.
