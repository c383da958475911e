# cp: the detector bench gives no offset at the slow corners (the pfd misfires there)

Seen (detector_offset's deck: pfd + cp, ref and fb from kit buffers through 100 ohm, 4 GHz, vctl held by a
source): at ss_0p665v_100c the net charge per cycle was +2.2 to +2.6 fC at -10 ps of phase error (about -0.4 fC
expected) and the up/dn pulses repeated every three reference cycles, at 273 and 477 ps intervals, not at the
reference's edges. The same was seen with the first-cut pump and with the pfd alone (1.5 fF on each output, no
pump). At ss_0p665v_0c, 0.3 V, the charge fell from +0.14 fC at -10 ps to -0.06 fC at 0 ps and the deck's
up/dn overlap came out negative. At tt_0p70v_25c and ff_0p735v_0c the same deck is regular. The loop bench at
ss 100 C (band 2, code 15, start 0.1 V) held a +32 ps error while vctl fell, the wrong way.

Cause: in the pfd, not in the pump (a reset that outlasts the reference's high phase would re-fire its
flip-flops; that is a guess, not checked here).

Fix: none in cp. detector_offset refuses such a run (a charge that does not rise with the phase error, or an
overlap outside 0 .. T/2), so the model bench gets no offset rather than a wrong one at these corners.
