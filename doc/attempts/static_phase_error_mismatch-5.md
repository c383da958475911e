# static_phase_error_mismatch, attempt 5: the servoed pump with trims of twice the diodes' current, in cells/cp and out again

Row: the largest static phase error over the mismatch bench's 20 seeds (15 mV sigma on every transistor's
threshold), at most 5 ps, at every corner. Before this attempt the cells (the follower pump) gave 56.85 ps at tt,
53.79 ps at ss 100 C, 65.47 ps at ss 0 C, 63.83 ps at ff 0 C and 62.53 ps at ff 100 C, every seed decided.

The cell: tools/pump_variants.py --attempt 57, drawn as cells/cp.sch (the drawing of attempt 4's variant 24 with
its sizes and capacitors changed and one capacitor added on dum), in cells/cp from commit 1930e09 (variant 56) and
0aa26ae (57) to b83b8be, with the design inputs made again from it by make design-inputs (commit 823bc1f). It left
cells/ again: with it the tuning bench's least band overlap at ss 0.665 V 100 C fell to 3.56 %, under the
specification's 10 %, and the mismatch bench left one seed undecided at ss 100 C and ff 100 C (below); cells/cp is
the follower pump again, and the design inputs those of commit f71fb7b. No follower and no replica: the pumping legs park on
dum, a capacitor, and A1 trims the source legs until dum sits at vctl, so the parked source and sink currents of
the very legs that pump are equal; A3 holds the sink legs' current flat over vctl. Against attempt 4's cell:
- A1's and A3's trim sources at about twice the diodes' 10 uA (pmos_rvt 16 fins on vbpf, nmos_rvt 6 fins on vbn;
  were 8 and 3), so that the servos stay inside their range under mismatch;
- steering switches of 16 fins with 8-fin helpers (were 24 and 12): the switch nodes about a third smaller;
- A3's Cc3 400 fF (was 100 fF: A3's loop oscillated at about 1.36 GHz at ff 0 C and the loop did not lock there)
  and A1's Cc 200 fF (was 500 fF: oa's start from 0 V kept the loop off lock at the slow corners;
  doc/failures/cp-servo-ff0c-wander.md);
- Cdm, 100 fF on dum itself beside Cd behind the zero's pass gate (variant 57): without it dum stepped by some
  tenths of a volt while one half pumped and the compliance at ff 0 C shrank to 0.25 .. 0.37 V at code 13
  (doc/failures/cp-dum-step-compliance-ff0c.md).

The mismatch bench itself changed with it: every operating point is solved with the pump's inputs parked
(doc/failures/mm-servo-op-overlap.md); before that the bench decided 1 seed of 20 at ff 100 C on this cell.

## What was tried on the way (block runs, tools/pump_mc.py; no bench of signoff)
`python3 tools/pump_mc.py --pump build/pump_mc/cp_attemptN.spice --kit-cells KIT --corner tt_0p70v_25c --vctl 0.38
--code 8 --jobs 2 [--start-cycles 200]` (20 seeds, every transistor of pfd, cp and rbias with its own offset, vctl
held), and `... --corner C --compliance CODES` (the nominal pump's currents on a 20 mV grid, meas/pump.py's
compliance_range), on the tree of commit f71fb7b with the variants added; KIT the cells.spice of a model bench run.

| variant | what | sigma ps | worst ps | compliance at ss 100 C (code: V) |
|---|---|---|---|---|
| 2 | attempt 2 (for reference) | 3.38 | 7.07 | not run |
| 40 | attempt 2's servo, dense bias, 1-fin units | 3.76 | 8.09 | 3: 0.27 .. 0.35, 8: 0.27 .. 0.31, 14: none |
| 41 | 40 with 2-fin units | 3.34 | 7.32 | not run |
| 42, 43, 44 | 40 with longer legs (84, 168 nm) or the pairs' dum branches on a replica diode | not run | | 0.25 .. 0.43 at best |
| 45, 46, 47 | servo "vbp2" (mirrors), 3- and 4-fin units, 42 and 84 nm | not run | | 0.39 .. 0.47 (45, code 8); 46's ss 100 C and 47's ss 0 C operating points failed |
| 50 | attempt 24 with attempt 2's pairs in place of A1 | 19.13 | 64.03 | 5: 0.21 .. 0.45, 14: 0.23 .. 0.33 |
| 52 | attempt 24, trims doubled | 5.83 | 15.89 | not run |
| 53 | attempt 24, 16-fin switches | not run | | 5: 0.11 .. 0.43, 14: 0.15 .. 0.43 (ss 0 C failed) |
| 54 | attempt 24, trims doubled and 16-fin switches | 4.48 | 12.60 | 5: 0.11 .. 0.41, 9: 0.13 .. 0.45, 14: 0.15 .. 0.43 |
| 56 | 54 with Cc3 400 fF, Cc 200 fF | not run | | ff 0 C (model bench): 5: 0.17 .. 0.45, 13: 0.25 .. 0.37 |
| 57 | 56 with Cdm 100 fF on dum: the cell | not run | | 5: 0.11 .. 0.37, 9: 0.11 .. 0.43, 13: 0.13 .. 0.43; ff 0 C 0.13 .. 0.55 at each |

Attempt 2's family (variants 40 to 47) is the best at block level but its legs, dense enough for gm/Id under 10 /V,
put the compliance's low end at 0.25 to 0.39 V at ss 100 C, where the line's bands need about 0.17 V
(doc/failures/cp-dense-legs-compliance.md); its tailed pairs beside A3 (variant 50) left dum off vctl at low common
mode (doc/failures/cp-pair-servo-low-cm.md). Variant 54 (attempt 24 with wider trims and smaller switches) keeps the
compliance and more than halves attempt 24's sigma at block level (10.6 ps in a run of the same settings); with
Cc3 400 fF, Cc 200 fF and Cdm it is variant 57, the cell.

## Figures of the cell (schematic, the cells' xschem netlists, {cwire} on every net)
Loop bench, `signoff sim signoff/patap.toml loop --corner C -j 1`, the cell (variant 57) with the trim table and
presets of commit f71fb7b (made for the cell before): locked at every corner.

| corner | static_phase_error ps | error peak to peak ps | power mW |
|---|---|---|---|
| tt_0p70v_25c | 0.484 | 0.001 | 2.319 |
| ss_0p665v_100c | 1.703 | 0.039 | 1.816 |
| ss_0p665v_0c | 1.796 | 0.137 | 1.858 |
| ff_0p735v_0c | 0.849 | 0.497 | 3.018 |
| ff_0p735v_100c | 1.436 | 0.071 | 2.998 |

Mismatch bench, `signoff sim signoff/patap.toml mismatch --corner C -j 1`, on variant 56 (before Cdm) with the same
trim table and presets (at tt and ss 0 C the bench before its parked operating points, which decided every seed
there; at the other corners the bench of this attempt):

| corner | static_phase_error_mismatch ps (worst seed) | decided | tap_spacing ps |
|---|---|---|---|
| tt_0p70v_25c | 23.97 | 20 of 20 | 11.24 |
| ss_0p665v_100c | 18.92 | 20 of 20 | 13.69 |
| ss_0p665v_0c | 22.88 | 20 of 20 | 13.88 |
| ff_0p735v_0c | 52.87 (199) | 20 of 20 | 11.98 |
| ff_0p735v_100c | 31.58 (127) | 20 of 20 | 9.87 |

CI's run of b83b8be (`bash .ci/run` on a clean clone with ../shared beside it and an empty HOME, 8 cores; the cell
and the design inputs made again from it), the rows that this cell moves; the run was stopped after its rows, at its
faults, once its result (SIGNOFF FAIL on band_overlap and static_phase_error_mismatch_decided, both met by the cells
before) was known:

| corner | static_phase_error_mismatch ps (seed) | undecided | tap_spacing ps | static_phase_error ps | band_overlap % | bandwidth_low / high MHz | supply_ripple_jitter ps | random_jitter ps | model_agreement % |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 25.54 (101) | 0 | 11.24 | 0.405 | 48.66 | 20.43 / 34.14 | 1.794 | 0.303 | 40.04 (a lower bound) |
| ss_0p665v_100c | 18.32 (97), a lower bound | 1 (127) | 13.69 | 1.715 | 3.56 | 22.41 / 32.70 | 1.832 | 0.372 | not run: the run was stopped first |
| ss_0p665v_0c | 18.85 (101) | 0 | 12.98 | 1.672 | 35.48 | 19.67 / 31.67 | 2.382 | 0.292 | not run: the run was stopped first |
| ff_0p735v_0c | 51.03 (199) | 0 | 11.98 | 0.849 | 74.91 | 19.90 / 29.87 | 1.301 | 0.215 | 19.85 |
| ff_0p735v_100c | 26.15 (101), a lower bound | 1 (127) | 9.87 | 1.757 | 73.09 | 20.46 / 34.93 | 1.083 | 0.299 | 55.59 |

Every loop locked (lock_corners) and power at tt was 2.314 mW (2.352 mW with the follower pump). Seed 127's balance
search ended without a balance within its twelve points at both corners: its charge per cycle moves little with
vctl (+8.9e-17 to +3.7e-17 C from 0.305 to 0.334 V at ss 100 C), so the search's steps stay short.

Why band_overlap fell at ss 100 C: the tuning bench holds vctl to the compliance at the trim table's two extreme
codes (5 and 12); at code 5 this cell's currents fall by about 7 % from 0.15 to 0.41 V at ss 100 C (parked currents
39.46 to 36.47 uA, `python3 tools/pump_mc.py --op` on variant 57), so the compliance's top came out at 0.35 V
(0.43 V in the model bench's search of the same corner; 0.45 to 0.47 V with the follower pump), and the bands' fine
ranges over 0.13 .. 0.35 V no longer overlap by 10 %. The cause is A3's switch copy: one fin beside 16-fin switches
(attempt 4's cell had 2 beside 24), so the servo leg's drain sits lower than the sink legs' by a drop that changes
with vctl; with 2 fins (variant 60) the parked current at code 5 falls by 2.0 % over the same range and the
compliance at ss 100 C is 0.13 .. 0.45 V at code 5 (tools/pump_mc.py --compliance 5,9,12), but the same grid's
operating point failed at ss 0 C, code 5, 0.31 V (every homotopy, 'timestep too small'), so it was not taken into
cells/ in this step (doc/failures/cp-servo-copy-switch-compliance.md).

## What the figures say
- Better than the follower pump at every corner, far from 5 ps: in CI's run 25.54 against 56.85 ps at tt, 18.32
  against 53.79 at ss 100 C, 18.85 against 65.47 at ss 0 C and 26.15 against 62.53 at ff 100 C (the last two of
  the fast corners' and ss 100 C's figures lower bounds, one seed undecided). At ff 0 C seed 199 sets the figure
  (+52.87 ps on variant 56, +51.03 ps on 57 in CI's run, +63.83 ps with the follower pump): its bias block starts off the
  nominal's state there (xdut.xbias.x1 0.267 V against 0.086 V, the seed's line 306.5 ps long at the lock point),
  and the next seed lies at 23.2 ps.
- Not taken: band_overlap at ss 100 C (3.56 %) and static_phase_error_mismatch_decided at ss 100 C and ff 100 C,
  both met with the follower pump, miss with it. The restoring slope is above zero over the whole compliance at
  every corner with it (doc/pump-slope.md), and the loop locks at every corner with doubled wire loads
  (`signoff sim signoff/patap.toml loop --corner C --at cwire=0.3e-15 -j 1` on 8c7d3b0: static error 0.23 to 1.05
  ps, error peak to peak 0.04 to 0.55 ps, vctl drift under 0.5 mV), where the follower pump does not settle at
  ss 100 C.
- The seeds still balance far along vctl (0.21 to 0.57 V where the lock point is 0.35 to 0.41 V): the pump's charge
  per cycle moves little with vctl, so a small charge offset moves the balance far. What sets the offsets is what
  attempt 4 found: the charge each switch node shares with vctl at turn-on, C_x (dum - vctl) / I_CP, with A1's offset
  in dum - vctl, and I_CP's spread from the weak-inversion share of the reference (block gain 0.043 .. 0.161 fC/ps).
- The next steps: a chopped A1 (its offset out of dum - vctl), a denser share of the reference, and the PFD's
  overlap; the legs' density is held by the compliance that the bands need.
