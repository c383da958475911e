# mm: the secant search for the lock point crawled on the flat top of the delay curve

Seen: the mismatch bench's first search for the vctl that gives a 250 ps line delay (tt, band 2) went
0.35 V (269.4 ps), 0.55 V (245.9), 0.515 V (246.8), 0.398 V (259.9), 0.487 V (248.5) and had not reached
1.5 ps after five nominal runs of 20 s each (schematic).

Cause: the line's delay against vctl is strongly convex (steep below 0.3 V, nearly flat above 0.45 V, see
the dl_stage comment); a secant through two points on the flat part extrapolates far past the root, and an
unguarded secant leaves the bracket.

Fix: meas/mismatch.find_lock: the middle of the range first, then the end on the target's side (which also
tells that the band cannot reach the target and the next band must be tried), then inverse quadratic
interpolation through the three nearest points, kept inside the bracket (bisection otherwise); tolerance
2.5 ps on the line delay, which moves the spacing errors by far less than their spread.
