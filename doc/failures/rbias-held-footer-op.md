# rbias bench: a held-footer run's operating point failed at ss 0 C; noopiter stopped a live run at tt

Seen (benches/rbias.py, `make rbias CORNER=C`, schematic, commit 4dd3f09 with the bench uncommitted):

- at ss_0p665v_0c the run rbias_footer_dn (the open-loop macro at vdd - 10 mV, vbn held by an ideal source at
  its nominal value, vbp from rbias, every other net started from the first run's state) stopped with 'Transient
  op failed, timestep too small' ('trouble with node "ckp_r"', a clock buffer's input); the live, fixed and
  replica runs before it, at the same corner and from the same state, had solved. The same deck shortened to
  10 ps, in a folder of its own: failed again with no option (after 2 min 11 s), solved with `.options noopiter`
  and with `.options rshunt=1e12`;
- with `noopiter` on every run of the bench, the live run at tt_0p70v_25c and vdd + 10 mV (rbias_live_up) ran
  2.5 minutes instead of 1 and its phases stopped: 'ph0: no rising edge between 2.425e-09 and 3.175e-09 s'.

Cause: as in doc/failures/cp-currents-op-from-previous-state.md, ngspice's direct Newton attempt from the saved
state diverged at ss, and the stepping after it started from there. noopiter goes straight to gmin stepping, which
solves the nets that the state does not hold (the clock buffers' inner nodes, rbias's nets) from nothing and can
land them on a state from which the line does not run.

Fix: every transient of the bench takes `rshunt=1e12` (OP_OPTIONS; a 1 Tohm shunt on every node, 1 pA at 1 V),
which keeps the direct attempt. The two decks again with it: the tt run's line delay 244.221 ps (as with no option,
244.22 ps), the ss footer run's 243.034 ps (as with noopiter). All of the bench's figures were made with it.
