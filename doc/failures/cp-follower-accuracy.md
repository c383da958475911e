# cp: the dum follower's error becomes the detector's offset

Seen (pfd + cp, code 7, vctl held by a source): with dum held by a one-stage complementary pseudo-differential
follower (mirror loads, output tied to its inverting input), dum sat 36..56 mV above vctl at 0.15 V and 20..40 mV
below it at 0.5 V (tt, ss 100 C, ff 0 C), and the charge per cycle at +10 ps of phase error was +1.53 fC at
ff 0 C, 0.15 V (0.4 fC expected) and -0.28 fC at 0.5 V: offsets of tens of ps.

Cause: at each turn-on px and ny (about 21 fF together: the legs' and switches' junctions) move from dum's
voltage to vctl's, so each mV of (dum - vctl) is about 0.021 fC per cycle, 0.6 ps of offset at code 7. The
one-stage follower's mirrors see drain voltages far apart (their diode level against dum = vctl) at the ends
of the range, where one half is off and the other in strong inversion. A two-stage version with a Miller
capacitor (100 fF) was too slow (dum overshot to 0.4 V and was still moving at 6 ns).

Fix: two stages without a Miller capacitor: the pseudo-differential first stage with slvt mirror loads (their
diode levels stay near the first stage's output) and an inverter second stage onto dum, whose 200 fF is the
dominant pole. In an operating-point sweep with up and dn both on (code 7) dum - vctl stayed within
-3.4 .. +4.0 mV at tt, -1.2 .. +7.8 mV at ss 100 C and -6.1 .. +1.9 mV at ff 0 C over 0.15 .. 0.5 V. The
remaining error is one part of the detector's offset (the cell's comment has the offsets that detector_offset
measures).
