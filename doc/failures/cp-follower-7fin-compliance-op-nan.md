# cp: with the follower's 7-fin loads the model bench's compliance deck finds no operating point at ff 0 C

Seen: the 7-fin follower loads of doc/attempts/lock_corners_wire2x-4.md (commit c00c4f5's cp, with the line of
the merge after 50f6c26), in `signoff sim signoff/patap.toml model --corner ff_0p735v_0c [--at cwire=0.3e-15]`
(run folders kept as build/remeasure/p7/model-ff_0p735v_0c and -2x, schematic): the bench stopped with "deck
pump_compliance_5_14 failed: Transient op failed, timestep too small" at both wire loads, so the corner had no
bandwidth, ripple or cold-start figure. In that deck (pump_currents at codes 5 and 14, vctl held by a source at
0.11 V, the first point of the search) every node of the bias block and of the pump was nan after the first
Newton iterations, and dynamic gmin, true gmin and source stepping failed in turn; "trouble with node iref". The
same deck with the 4-fin loads (every run of CI's run of 7e23abb) finds its operating point.

Cause: not established (no time was given to it here). The nan from the first iterations says that the Newton
iteration left the devices' valid region rather than that no operating point exists; the 7-fin loads' lower
Vsg changes the first-stage node o1's start, and the deck's start (noopiter, rshunt 1e12) was sized on the
4-fin follower.

Fix: not made. The attempt was not kept (the cell stays at its 4-fin loads), so the bench needs no change; a
next attempt with the flat follower runs the model bench at every corner before anything else, and finds the
operating point from a nodeset of o1 and dum at vctl if the deck needs it (a start, not a change of what is
measured).
