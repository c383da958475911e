# Static phase error under mismatch: each block's share at tt

The row static_phase_error_mismatch (the largest |e*| over the mismatch bench's 20 seeds, 15 mV sigma on the
threshold of every transistor) is 58.04 ps at tt_0p70v_25c in CI's run of 83c9a6e. The runs below give each
block's share of it at that corner. Each run keeps the full run's draw (every transistor drawn, in the same
order, from the same seed) and sets the offsets of every transistor outside the selection to zero
(benches/mismatch.py `--only CELLS` or `--only-inst PATHS`, meas/mismatch.offset_mask), so seed S has the same
offsets in every run on the transistors that it selects. Schematic (the cells' xschem netlists, {cwire} on every
net, junction areas; no layout).

## What was run

The cells of commit 4e7f98b (32e2d12 changes no circuit). One run a selection, one thread each, at most four of
them at once, each in its own folder:

- the full run, on 4e7f98b: `signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c -j 1 --out
  build/signoff/budget-full`;
- cp, pfd, lf and rbias, on 4e7f98b: `signoff sim build/budget-diag.toml mismatch --corner tt_0p70v_25c -j 1 -D
  "mmargs=--only cp" --out build/signoff/budget-cp` (and `--only pfd`, `--only lf,rbias`), build/budget-diag.toml
  being the file that `make mismatch-diag` writes (signoff/patap.toml with `$mmargs` on the mismatch command);
- the rest, on 32e2d12: `make mismatch-diag MM_TAG=budget-NAME MM_ARGS="..."` with
  - paths: `--only-inst xrin,xrdum,xbref,xbrefs,xin,xbn0,xbp0` (the reference's stage, its dummy and its two
    buffers; the input stage and tap 0's two buffers: 102 transistors);
  - line: `--only dl_stage,phase_buf` (every stage, the 20 buffers: 432 transistors);
  - loads: `--only tspc_sampler,sampler_load,tspc_div8,div_load` (181 transistors: the rest of the IP);
  - the pump in three parts, `--only-inst` with the pump's transistors by number: cp_follower, the dum follower's
    amplifier (xcp.n110 .. n122, 10 transistors); cp_servo, the replica and the two servo amplifiers (n90 .. n94,
    n96 .. n108, n119, n120, n130 .. n145, 35 transistors); cp_core, the other 86 (the code logic, the bias
    mirrors, the up and down sources, the steering switches and their drivers).

Each run took 7.3 to 10.8 minutes (the span of its folder's file times, tools/run_costs.py). The figures come from each run's log
(`python3 tools/static_shares.py full=build/signoff/budget-full cp=... --full full --sum cp,pfd,lf_rbias,line,loads`).
sigma is the sample standard deviation (n - 1) of the 20 seeds' signed e*; the linear sigma is that of each seed's
first-order shift with the loop taken as linear about the lock point (its own tap error there and its pump charge
there, over the nominal detector's gain: tools/static_shares.py). The full run gives 58.036 ps, as CI's run did.

## Figures

| run | transistors | sigma ps | worst \|e*\| ps (seed, balance vctl V) | median \|e*\| ps | undecided | balance vctl, all seeds (V) | linear sigma ps |
|---|---|---|---|---|---|---|---|
| full | 825 | 34.23 | 58.04 (41, 0.043) | 26.53 | 0 | 0.040 .. 0.684 | 33.39 |
| cp | 131 | 32.81 | 50.12 (41, 0.035) | 28.28 | 0 | 0.035 .. 0.687 | 28.59 |
| pfd | 60 | 1.53 | 2.88 (127, 0.387) | 0.97 | 0 | 0.351 .. 0.387 | 1.75 |
| lf, rbias | 21 | 0.19 | 0.87 (11, 0.374) | 0.34 | 0 | 0.357 .. 0.374 | 0.52 |
| paths | 102 | 2.37 | 5.29 (101, 0.405) | 2.06 | 0 | 0.349 .. 0.405 | 2.57 |
| line | 432 | 2.39 | 5.66 (101, 0.361) | 2.01 | 0 | 0.320 .. 0.425 | 2.53 |
| loads | 181 | 0.00 | 0.47 (11, 0.366) | 0.47 | 0 | 0.366 | 0.01 |
| cp_core | 86 | 28.56 | 49.52 (41, 0.040) | 27.95 | 0 | 0.040 .. 0.681 | 21.39 |
| cp_follower | 10 | 19.36 | 42.68 (97, 0.098) | 9.31 | 0 | 0.098 .. 0.608 | 11.26 |
| cp_servo | 35 | 16.97 | 46.72 (37, 0.065) | 5.86 | 0 | 0.065 .. 0.635 | 9.55 |

The balance vctl of the three worst seeds: full 0.043, 0.050, 0.047 V (seeds 41, 97, 37); cp 0.035, 0.038, 0.042 V
(41, 151, 37). Every seed was decided in every run. The nominal balances at +0.48 ps (0.366 V) in each.

The root-sum-square of the shares cp, pfd, lf and rbias, line and loads (line holds paths) is 32.94 ps against the
full run's 34.23 ps, but the shares do not add seed by seed: each seed's sum of shares lies within rms 5.5 ps of its
full e*, up to 14.4 ps away (seed 53: -3.5 ps at 0.391 V with the pump's offsets alone, -15.3 ps at 0.628 V with
every offset). The linear shifts add better (rss 28.76 ps against 33.39 ps; without seed 41, 25.45 against 27.27
ps, each seed within rms 2.8 ps). Seed 41's linear shift is 90.6 ps in the full run against 66.7 ps with the
pump's offsets alone; doc/mismatch-static-error.md found its pump charge at the lock point still settling by about
10 % a cycle (on commit 3ee41a3), which was not checked on these runs. Inside the pump the three parts' shares do not add at all (rss 38.45 ps
against the pump's 32.81 ps; seed by seed rms 20.9 ps).

## What the figures say

- The pump sets the figure. Its offsets alone give a sigma of 32.8 ps of the full 34.2 ps and 50.1 ps of the
  worst 58.0 ps, and they send as many seeds far from the lock point: 6 seeds to 0.035 .. 0.109 V and 9 to
  0.609 .. 0.687 V (full run: 6 at 0.040 .. 0.121 V, +42.8 to +58.0 ps; 10 at 0.609 .. 0.684 V, -15.3 to -33.9 ps;
  4 near the lock point, -3.1 to +13.7 ps).
- With the pump's offsets zero, every other block together leaves the seeds near the lock point: the sum of the
  shares of pfd, lf and rbias, line and loads is 6.47 ps at its worst seed, sigma 2.16 ps. Of the line's and
  buffers' share, the reference's and tap 0's paths (102 transistors) give all of it (2.37 against 2.39 ps,
  5.29 against 5.66 ps worst); the other stages and buffers move the line's delay, which the loop takes out. The
  samplers, their loads and the divider give nothing (0.00 ps).
- Each of the pump's three parts alone, even the follower's 10 transistors, sends seeds to the same far balances
  (worst 42.7 to 49.5 ps). The error is then set less by the size of any one offset than by the pump's charge per
  cycle along the line, which is small away from the lock point: nominally -4.2e-16 C at 0.40 V, -8.2e-16 C at
  0.45 .. 0.50 V and only -1.6e-16 C at 0.60 V (2 ps of the detector's 7.6e-17 C a ps), and +1.4e-15 .. +2.0e-15 C
  from 0.10 to 0.25 V (the bench's grid). The pump's offsets move the charge and its slope with vctl; in seed 79
  with the pump's offsets alone the charge rises from +5.5e-17 C at the lock point to +3.8e-16 C at 0.44 V and
  +2.3e-15 C at 0.62 V, so the loop has no balance until 0.667 V although its first-order shift is +2.3 ps. A seed
  that leaves the lock point stops where the pump runs out of compliance (below 0.12 V or above 0.6 V), and e* is
  then the line's curve there: about +50 ps near 0.04 V and -28 ps near 0.65 V on the nominal line.
- The first-order budget (linear sigma, ps at the lock point): pump 28.6 (inside it cp_core 21.4, the follower 11.3,
  the servo 9.6), the paths 2.6, pfd 1.8, lf and rbias 0.5, loads 0.0. For the row's 5 ps the pump's charge away
  from the lock point, and not only its offset, has to change; and the other blocks alone already reach 6.47 ps at
  their worst seed (the paths 5.29 ps), over the row's 5 ps too.
- Spacing, from the same runs (spacing_error_ps): line 11.25 ps against the full run's 11.11 ps, the paths alone
  5.40 ps, every other selection 2.37 to 2.49 ps (the nominal's 2.37 ps).

Not run: any corner but tt, more than 20 seeds, and the closed loop of any seed of these runs.

## After the PFD's reference moved to phb0 (commit b91061d)

The runs above found the reference's and tap 0's paths (the separate reference stage xrin and buffer xbref against
xin and xbn0) worth 2.37 ps of sigma and 5.29 ps at the worst seed, all outside the loop. Since b91061d the PFD's
reference is patap_top's port pref, which patap ties to phb0: the detector compares phb0 with fb, the nodes that the
row measures, and xbref with its loads (cl_ref, xsl_ref) is gone; xrin, xrdum and xbrefs stay for the samplers'
clock. The draw has 9 transistors fewer (xbref's 6, xsl_ref's 3), so every transistor after them in the draw's
order gets another offset than in the runs above for the same seed: the seeds are a new sample, comparable with
the old ones by their spread, not seed by seed. Runs at tt_0p70v_25c, schematic, one thread each, two at a time:

- the loop bench, `signoff sim signoff/patap.toml loop --corner tt_0p70v_25c --out build/signoff/refpath-loop`:
  locked = 1, static_error_ps 0.0067 (CI's run of 83c9a6e: 0.1667), final_error_ps 0.0075, error_pp_ps 0.263,
  start_error_ps 43.12, vctl_drift_mv 1.53, power_mw 2.352 (2.416: the reference buffer's 20 fF load is gone);
- the paths, `make mismatch-diag MM_TAG=refpath-paths MM_ARGS="--only-inst xin,xbn0,xbp0,xbfb,xrin,xrdum,xbrefs"`
  (the input stage and tap 0's two buffers, the feedback buffer, the samplers' reference stage, its dummy and its
  buffer: 102 transistors);
- the full run, `signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c --out build/signoff/refpath-mismatch`
  (one seed's start retried once with Sparse).

| run | transistors | sigma ps | worst \|e*\| ps (seed, balance vctl V) | median \|e*\| ps | undecided | nominal e* ps | linear sigma ps | spacing_error_ps |
|---|---|---|---|---|---|---|---|---|
| paths | 102 | 0.24 | 0.53 (199, 0.366) | 0.22 | 0 | +0.31 | 0.23 | 5.07 |
| full | 816 | 26.15 | 53.33 (163, 0.033) | 20.46 | 0 | +0.31 | 22.37 | 11.24 |

(`python3 tools/static_shares.py full=build/signoff/refpath-mismatch paths=build/signoff/mismatch-refpath-paths-tt_0p70v_25c`.)
The paths' share falls from 2.37 to 0.24 ps of sigma and from 5.29 to 0.53 ps at the worst seed: with the
compared nodes the row's own, the offsets of these paths move the line's delay (which the loop takes out) and the
detector's input edges alike. What is left, within 0.6 ps of the nominal's +0.31 ps at every seed, is of the size
of the split method's own check (split_check_ps 0.665 in the paths run). The full figure is still set by the pump:
53.33 ps at a seed whose loop falls to 0.033 V, sigma 26.15 ps (34.23 ps above, on the old draw). The nominal's
worst spacing error is 2.369 ps (2.37 ps above): phb0's added PFD input (16 fins of gate) does not change it at
the printed precision.

Not run: any corner but tt, the doubled wire load, the closed loop of any seed, and the other selections of the
table above on this circuit.

## A redrawn PFD (commit 8485b0e), recorded and not in the cells

The pfd row above is the cell in use. A redrawn cell, on the branch merged at this section's commit and taken out
of cells/ again after it (see below), the cell of commit 8485b0e (cells/pfd.spice's comment; doc/attempts/pfd-7.md),
by the same selection (`make mismatch-diag MM_ARGS="--only pfd" MM_TAG=pfd CORNER=C`, 44 transistors, 20 seeds,
schematic): sigma 0.90 ps, worst 2.49 ps (seed 127), median 0.69 ps, nominal +0.61 ps at tt (the cell before 1.53 /
2.88 / 0.97 / +0.48 ps); 1.59 / 4.54 / 1.43 / +1.55 ps at ss 0.665 V 100 C (the cell before, by the same command on
e31bd34 with its netlist: 2.36 / 4.27 / 1.53 / +0.82 ps); 0.76 / 1.68 / 0.48 / +0.32 ps at ff 0.735 V 0 C. The other
selections were not run again.
That cell is not in cells/: with the pump unchanged its gain is a PFD share of about 1 ps against the pump's 30 ps
or more, and with it the mismatch bench's detector-and-pump deck at ss 0.665 V 0 C starts with up and dn mid-edge
and decides no seed (doc/failures/pfd-mismatch-ss0-start-mid-edge.md); the loop, model and step benches were not
run with it. It waits for the pump that its share is meant for (doc/attempts/pfd-7.md; `git show
8485b0e:cells/pfd.sch`).

## A budget for the row, against the shares

For the worst of 20 seeds to stay within the row's 5 ps, the static error's sigma has to be at most about 2.3 ps
(the largest |x| of 20 normal draws has its median at about 2.1 sigma). Split by source, with the measured share at
tt of the cells in use beside each (sigma over the 20 seeds, ps; the runs above):

| source | budget sigma ps | measured share sigma ps (run) |
|---|---|---|
| the pump's legs and their copies (the up/down ratio times the overlap) | 1.2 | 28.56 with the switches and the code logic (cp_core) |
| the pump's charge sharing between the switch nodes and vctl (the follower's and the servos' offsets) | 1.2 | 19.36 (cp_follower), 16.97 (cp_servo: the replica and the servo amplifiers A1, A3) |
| the switches' injection and feedthrough | 0.6 | in cp_core, not split |
| the PFD's up and down paths | 1.0 | 1.53 (pfd) |
| the reference against tap 0 | 0.3 | 0.24 since the reference moved to phb0 (2.37 before) |
| filter and bias | 0.2 | 0.19 (lf, rbias) |
| root-sum-square | 2.1 | 32.81 for the pump alone (its parts do not add) |

The pump's three parts each exceed the whole budget by a factor of 7 or more. Three pump attempts at block level
(doc/attempts/static_phase_error_mismatch-1.md .. -3.md, tools/pump_mc.py: pfd, cp and rbias with offsets, vctl held,
tt) gave sigma 3.00, 3.38 and 4.61 ps and worst 6.49, 7.07 and 12.84 ps: the dense legs and the servo on the pumping
legs bring the pump within a few ps, and the charge shared at each switch turn-on (C_x x dV / I_CP, the switch pair's
offset on the switch node's capacitance) and the rails' offsets hold it over the budget; none went into the cells.
