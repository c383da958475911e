# Pump: the servo on the parked node rang (two integrators, no zero)

Cause: in the servoed pump of doc/attempts/static_phase_error_mismatch-4.md (tools/pump_variants.py --attempt 18,
in cells/cp on commit 0f14506) the parked node dum integrates the legs' imbalance on Cd (200 fF x cscale) and A1's
output oa integrates A1's current on Cc (50 fF x cscale): two integrating nodes in one loop with no zero. The legs'
transconductance at code 8 (about 0.5 mS on the source side) against the dum node's own resistance (the legs' output
conductance, some tens of kohm) gives the loop a gain of some hundreds, so it crosses far above the dum node's pole:
in a block transient at tt (tools/pump_mc.py's deck, seed 5, code 8, vctl 0.37 V) oa swung between 0.30 and 0.68 V and
dum between 0.29 and 0.41 V with a period of a few ns, from 1 to 9 ns. With Cd 50 fF and Cc 10 fF (attempt 19) it
swung harder, and A3's output ob too. The mismatch bench saw it as charge that did not settle: seed 79 undecided at
tt, and at ss 0.665 V 0 C the whole run stopped ('tap_spacing: a spacing moves by 0.58 ps over the periods measured:
the run had not settled').

Fix: a zero in the loop, Cd behind an always-on slvt pass gate of 2 fins (about the resistance that puts the zero
below the loop's crossing), and Cc at 500 fF (attempt 24, cells/cp on cc6e100): the block transient of seed 5 settles
without ringing, every seed of the mismatch bench at tt is decided and the loop at tt locks; at ff 0 C the loop still
did not lock (error 1.135 ps peak to peak, vctl wandering by about 8 mV), so the fix is partial and the former cell
is in cells/cp. Cc at 2 pF alone
(attempt 20) slewed oa at about 25 mV a ns from a start at 0 V, too slow for the loop bench's start.
Runs: `signoff sim signoff/patap.toml mismatch --corner ss_0p665v_0c -j 1` and `... --corner tt_0p70v_25c` on
0f14506; the block transients by a deck of tools/pump_mc.py's kind with node prints, on the tree of commit 4a26e87.
