# Pump compliance: a coarser first pass moved the edges at ss 0 C

Seen (bench model at ss_0p665v_0c, schematic, the trim table's codes 6..15; compliance in two passes, a first grid
then the 20 mV points next to each edge): with a 60 mV first pass, codes 6 and 7 came out 0.11 .. 0.41 V; with 60 mV
steps near the edges and 120 mV in between, 0.11 .. 0.47 V; the 20 mV grid over 0.05 .. 0.65 V (meas/pump.py's
pump_currents alone at that corner, codes 6..8) gives 0.13 .. 0.49 V (code 8: 0.11 .. 0.49 V on the 20 mV grid,
0.09 .. 0.49 V with the uneven first pass).

Cause: the definition (compliance_range) takes its reference current at the grid point nearest the middle of a
candidate range, and at these codes the source current falls by about 7 % over the range (30.8 uA at 0.11 V,
28.8 uA at 0.49 V, code 6), so the edges are where it leaves 5 % of that reference: a first pass without the
middle point of the 20 mV grid's range took its reference 60 mV off the middle and accepted a range that the
20 mV grid refuses.

Fix: a 40 mV first pass (points of the 20 mV grid), then the 20 mV points next to each edge, with the reference
current interpolated linearly at the exact middle (compliance_range's ref="interp"). With the nearest-point
reference the 40 mV passes still moved code 9 at ss 0 C (0.09 .. 0.45 V against 0.11 .. 0.49 V). With the
interpolated reference the two passes give the 20 mV grid's edges on all the 20 mV-grid currents at hand (tt codes
12..15, ss 0 C codes 6..9, tests/cases/pump_currents_20mv.json), and on the whole 20 mV grid the interpolated
reference gives the same ranges as the nearest-point one. The definition stays marginal where the current moves
by nearly the tolerance over the range: a 20 mV grid is itself a sampling of it.
