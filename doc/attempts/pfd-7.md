# pfd, attempt 7 (kept): an equaliser on the outputs too, a 20-fin stack

Not in cells/: the cell of this attempt (commit 8485b0e; `git show 8485b0e:cells/pfd.sch`) was taken out of the
cells again when its branch was merged, because the pump it is meant for is not built yet (its share is about 1 ps
against the present pump's 30 ps and more: doc/static-error-budget.md) and the mismatch bench's detector-and-pump
deck decides no seed with it at ss 0.665 V 0 C (doc/failures/pfd-mismatch-ss0-start-mid-edge.md); the loop, model
and step benches were not run with it.

Tried (aim: pfd-1.md): attempt 6's cell with a second equaliser, a transmission gate that joins up and dn during the
reset (nmos 2 gate rst_eq, pmos 2 gate rstb), so that the output inverters' nmos of either side do not set their
pulse's end alone, and the set stack at 20 + 20 fins. 44 transistors. Drawn with wires (cells/pfd.sch), netlisted by
`make netlists`; the circuit of commits 8485b0e onwards (later commits change its comment only). The cell's
comment has every figure below with its run.

Development runs before the drawing (the development deck of pfd-1.md, the up side's transistors, tt): with the
output equaliser the up side's root-sum-square fell from 0.82 ps to 0.75 ps (the output inverter's nmos 0.27 to
0.15 ps, the reset pmos 0.20 to 0.15 ps, at the same overlap); the stack at 16, 20 and 24 fins gave 0.75, 0.71 and
0.69 ps with overlaps of 28.9, 30.9 and 33.0 ps; kept 20. The same circuit with the generator's device order (not the
drawing's) in the mismatch bench at tt (`signoff sim build/mismatch-cal.toml mismatch --corner tt_0p70v_25c -D
"mmargs=--only pfd" --out build/signoff/cal-e7`, on commit 25f6267 with that uncommitted netlist): sigma 1.02 ps,
worst 1.90 ps (seed 67), nominal +0.61 ps. The drawn cell gives the same transistors other draws of the bench's 20
seeds (the draw follows the netlist's order), so the two runs differ by the draw alone. With a kit buffer's edge on
ref and fb instead of the phase buffer's (development deck), the input nmos's shift was 0.31 ps instead of 0.62 ps.
Two inverters in front of the stack (the first 1 + 3, 2 + 4 or 2 + 6 fins n + p, the second 3 + 3 to 8 + 8), to read ref
at mid-rail where its edge is steepest: the first inverter's nmos shifted the offset by 0.50 to 0.56 ps, the second's
pmos by 0.28 to 0.36 ps and the stack's input nmos by 0.30 to 0.36 ps, 0.70 to 0.80 ps for these and the stack and
reset devices of the up side, against 0.71 ps for the whole up side without them; not kept.

Figures of the kept cell (schematic):

| corner | share sigma / worst / median / nominal, ps (mismatch-diag, --only pfd) | linear sigma, ps (pfd-sensitivity) | overlap, ps (4 GHz detector) | zero crossing 3.2 / 4 / 4.8 GHz, ps | gain through zero / at +-3..10 ps, uA (ratio), 4 GHz |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.90 / 2.49 / 0.69 / +0.61 | 1.00 | 30.9 | +0.20 / -0.16 / +1.00 | 69.2 / 65.4 (1.06) |
| ss_0p665v_100c | 1.59 / 4.54 / 1.43 / +1.55 | 1.65 | 40.9 | -0.34 / +0.16 / +2.04 | 65.6 / 62.0 (1.06) |
| ss_0p665v_0c | no seed decided (doc/failures/pfd-mismatch-ss0-start-mid-edge.md) | not run | 36.4 | -0.59 / +0.67 / +3.17 | 70.6 / 65.1 (1.08) |
| ff_0p735v_0c | 0.76 / 1.68 / 0.48 / +0.32 | not run | 25.4 | +0.48 / +0.34 / -0.15 | 78.6 / 66.4 (1.18) |
| ff_0p735v_100c | 0.76 / 1.64 / 0.65 / +0.09 | not run | 28.1 | +0.74 / +0.76 / +0.56 | 72.0 / 66.7 (1.08) |

The cell before, in the same benches: share 1.53 / 2.88 ps at tt (doc/static-error-budget.md), 2.36 / 4.27 / 1.53 /
+0.82 ps at ss 100 C, 2.44 / 4.96 / 2.16 / +1.62 ps at ss 0 C (every seed decided); overlap 34.6 ps at tt,
47.1 ps at ss 100 C; in the detector deck at ss 100 C -0.44 ps at 4 GHz and +1.41 ps at 4.8 GHz. The charge rose at every step of every detector run (every corner, every period, shifts
-10 .. +10 ps; and -50 .. +50 ps at 4.8 GHz at ss 100 C), and the gain through zero was 106 to 118 % of the outer
gain (116 % over -50 .. +50 ps): no dead zone. Each output drives the pump's input inverter of 12 + 12 fins of lvt
gate in the sensitivity bench; the detector and mismatch benches run the pump cell of this tree (8 + 8 rvt inputs).

Against the aims: the share fell by 41 % at tt (1.53 to 0.90 ps sigma) and by 33 % at ss 100 C (2.36 to 1.59 ps), but
misses about 0.8 ps sigma at tt and 2 ps worst (2.49 ps, of which the macro's nominal +0.61 ps); at ss 100 C the worst
is no better (4.54 against 4.27 ps) as the nominal moved from +0.82 to +1.55 ps. The first-order budget says why: at
tt the two input nmos give 0.88 of the 1.00 ps (0.62 ps each, their threshold read against the slope of ref's and
fb's edges behind the phase buffers with their 20 fF loads), 1.48 of 1.65 ps at ss 100 C; every other transistor
together 0.49 ps at tt. Reaching 0.8 ps needs a steeper edge at the PFD's input or an input stage whose switching
reads a smaller offset than one transistor's (the input inverters of attempts 2 and 4 did not: their nmos read 0.46
to 0.59 ps and the stage after them added as much). The overlap (30.9 ps at tt) misses 10 to 15 ps: the faster resets
of attempt 6 raised the share. Where from (development deck, tt, the up side's input nmos at +15 mV, each pulse's
start and end): in the kept cell up starts 0.56 ps earlier and the two pulses end 0.16 (up) and 0.22 ps (dn) earlier,
0.06 ps apart; with a reset 6 ps shorter (C-element pmos 12, rstb inverter 12 / 10, reset pmos 20, output equaliser 6,
overlap 24.6 ps) the ends fall 0.12 ps apart, and a larger set-node equaliser (12 fins) left 0.11 ps: the shorter the
reset, the less the equalisers make the two ends one.

At ss 0 C the bench decides no seed with this cell (its detector-and-pump deck starts while this cell's up and dn
are mid-edge there), a regression against the cell before; the same deck (nominal_bal_p1_on.sp of that run, run
again outside the bench with ngspice; the record gives no command line) from the PFD's state before the edge settled
from its second cycle (doc/failures/pfd-mismatch-ss0-start-mid-edge.md), so a start of that deck
where no detector output switches would likely remove it (one point checked); the bench is not this cell's and was not changed.

Not run: the sensitivity bench's full run at ff 0 C, ss 0 C and ff 100 C, any run with the doubled wire load, the
whole loop (loop, step, model benches) with this cell, and the pump's next version (every pump figure here is the
pump cell of this tree).
