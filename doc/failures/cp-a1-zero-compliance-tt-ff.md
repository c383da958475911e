# Pump: A1's zero broke the pump's measured compliance at tt and at both fast corners; A1 went back to its integrator

Seen: `make design-inputs` on commit 47c0a37 (cells/cp with each servo's capacitor behind a pass gate, A1's Cc
200 fF x cscale behind a 1-fin slvt pass gate, node za): the model bench failed at tt_0p70v_25c, ff_0p735v_0c and
ff_0p735v_100c, at both wire loads, with `compliance: no two neighbouring points meet the tolerance`. Its first
compliance deck at tt (code 9, the 40 mV grid) read the up current 6.9 to 7.1 % above the down current over
0.13 .. 0.49 V (70.4 against 63.6 uA at 0.21 V), against the 5 % that both currents must meet.
tools/pump_mc.py --compliance 5,...,12 (the same pump-currents decks, nominal, schematic) on copies of that tree with
Cdm on dum raised from 100 fF: with 300 fF at tt codes 5 .. 11 had their ranges back (0.13 .. 0.53 V) and code 12
0.19 .. 0.39 V, with 500 fF every code 0.13 .. 0.51 V at tt; but at ff_0p735v_0c the up current stood 5 to 7 % over
the down one at every code with 300 fF (the ranges 0.04 V wide at 0.53 .. 0.59 V) and at codes 6 .. 12 with 500 fF.

Cause: the pump-currents deck holds one half on alone for about 110 ps. The other half then parks into dum alone,
and dum slews (0.6 mV a ps at tt on Cdm). Behind a pass gate A1's output follows that step at once (the pairs'
transconductance into the pass gate's resistance, the loop's gain above its zero), so the source current read in
the window rises with it; the faster the corner, the more. In lock a half pumps alone for a few ps only, but the
deck's reading is the currents that the model and the compliance are made from, and a larger Cdm slows A1's loop
without holding the fast corners.

Fix: A1 is back to Cc = 200 fF x cscale on oa itself (its integrator, as before), and A3 keeps its zero (Cc3
500 fF x cscale behind a 4-fin pass gate), which alone left the compliance as it was (0.15 .. 0.45 V and band_overlap
28.02 % at ss 100 C, the note 'Pump: A1's zero narrowed the pump's measured compliance at ss 100 C (band_overlap
28.02 -> 22.79 %) and moved the loop's static error'). A1's phase margin is back under 45 deg (the servo bench's
figures in cells/cp's comment); what would hold both: a parking node that does not slew while a half pumps alone
(a lower-resistance tie of dum to vctl, or a replica half that sinks the parked half's current), not tried.
