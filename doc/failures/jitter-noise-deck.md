# Jitter's .noise deck: a vector element prints empty, and one copy per point costs the square

Seen (meas/jitter.py in development, ngspice-45, tt_0p70v_25c):
- `echo "name = $&inoise_spectrum[3]"` printed `name = ` (nothing) after a noise analysis, and a later line
  reported "no such variable"; the deck's figures were then missing.
- one frozen copy of a cell for each of 24 bias points in one deck, with a noise analysis on each copy, took 20 s of
  one core: every analysis solves the operating point and the noise of all the copies.

Fix: `let jv = inoise_spectrum[3]` then `echo "name = $&jv"` prints the value. One copy per kind of cell (a
dl_stage, and the phase buffer once for each of its three kicked nodes), whose DC sources `alter` sets to each
point's voltages before its noise analysis: the 24 points of the model bench at tt in 1.4 s.
