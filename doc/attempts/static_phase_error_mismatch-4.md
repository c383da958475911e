# static_phase_error_mismatch, attempt 4: an unchopped servo on the pumping legs' parked charge, in cells/cp

Row: the largest static phase error over the mismatch bench's 20 seeds (15 mV sigma on every transistor's
threshold), at most 5 ps, at every corner. Before this attempt the cells gave 56.85 ps at tt, 53.79 ps at ss 100 C,
66.80 ps at ss 0 C, 63.83 ps at ff 0 C and 62.53 ps at ff 100 C (CI's run of b0fe98a, every seed decided), set by
cells/cp's dum follower, whose offset against vctl each switch node (about 48 fF) shared with vctl at every turn-on.

Taken into cells/cp twice and measured there by signoff's benches (schematic, the cells' xschem netlists with {cwire}
on every net): first as attempt 18 (commit 0f14506), whose servo rang (the former cell was restored on f92068f), then
as attempt 24, the same with a zero in the servo loop (commit cc6e100; `python3 tools/pump_variants.py --attempt 24`
writes its netlist, and cells/cp.sch of 4b26954 is its drawing). Attempt 24 did not lock at ff 0 C either, so cells/cp
is the former cell again. ("Attempt N" below names tools/pump_variants.py's variant --attempt N; the row's attempt is
this file as a whole.)

Measured at every corner: no. The mismatch bench, the row's bench, ran on the cell at tt (both variants) and, for
variant 18, at ss 0 C (where it stopped after four seeds: a spacing had not settled; at ss 100 C it was started and
stopped to free the core); the loop bench at tt, ss 100 C,
ss 0 C and ff 0 C. The cell broke lock_corners at ff 0 C, a row that the former cell meets, so the other corners'
mismatch runs were not made.

## What was tried
cells/cp's bias chain, code logic, switch drivers and sink-current servo A3 kept; its replica, the replica input of
its match amplifier A1 and its dum follower A2 removed. dum is a capacitor (200 fF x cscale) and gates, so the legs'
parked imbalance integrates on it; A1 compares dum with vctl and steers a bidirectional trim into the source legs'
diode vbp: the servo sees dum and vctl only, never the phase error. The variants, written by
`python3 tools/pump_variants.py --attempt N` (kind "robust"; the tool's text gives the topology):

| attempt | legs (unit, length) | switches / helpers | trims on the diodes | other | outcome |
|---|---|---|---|---|---|
| 10 | 6 fins, 21 nm | 16 / 8 | cells/cp's (about +5 / -2.5 uA) | | tt seed 1: A1 at its rail, +155 ps (doc/failures/cp-servo-trim-range.md) |
| 11, 12 | 3 and 2 fins, 21 nm | 8 / 4, 6 / 3 | cells/cp's | | not run (13 first) |
| 13 | 3 fins, 21 nm | 8 / 4 | about +-10 uA | | ss 100 C code 14 compliance 0.21 .. 0.41 V (doc/failures/cp-switch-size-compliance.md) |
| 14 | 3 fins, 21 nm | 24 / 12 | about +-10 uA | | tt block: sigma 12.55 ps, worst 39.38 ps |
| 15 | 4 fins, 21 nm | 32 / 16 | about +-10 uA | | not run |
| 16 | 2 fins, 42 nm | 24 / 12 | about +-10 uA | vbpf diode 4 fins | ss 100 C compliance top 0.37 .. 0.41 V (doc/failures/cp-share-mirror-spread.md) |
| 17 | 2 fins, 42 nm | 24 / 12 | about +-10 uA | | tt block: sigma 9.97 ps, worst 27.01 ps; ss 0 C operating point failed (doc/failures/cp-parked-node-operating-point.md) |
| 18 | as 17 | 24 / 12 | about +-10 uA | tie dum - vctl (1 fin, l = 336 nm) | the cell: its servo rings (doc/failures/cp-parked-servo-rings.md) |
| 19 | as 18 | 24 / 12 | about +-10 uA | Cd 50 fF, Cc 10 fF, Cc3 20 fF | rings harder (block transient, seed 5) |
| 20, 21 | as 18 | 24 / 12 | about +-10 uA | Cc 2 pF (21: trim gates 2 fins) | oa slews about 25 mV a ns from 0 V; stability not judged |
| 22 | as 18 | 24 / 12 | about +-10 uA | a zero: Cd behind a 1-fin slvt pass gate; Cc 500 fF | block transient at tt, seed 5: oa rises to 0.43 V by 6 ns and eases to 0.41 V, dum reaches 0.373 V (vctl 0.37 V) by 9 ns, no ringing; compliance at ss 100 C 0.13 .. 0.45 V (code 5), 0.17 .. 0.45 V (code 14), ss 0 C 0.13 .. 0.49 V (code 5); ss 0 C code 14: the operating point failed at 0.05 V |
| 23 | as 22 | 24 / 12 | about +-10 uA | Cd 400 fF, Cc 1 pF | slower start (dum 0.23 V at 9 ns); not judged |
| 24 | as 22 | 24 / 12 | about +-10 uA | the zero's pass gate 2 fins | ss 0 C compliance 0.13 .. 0.45 V (code 14), 0.13 .. 0.49 V (code 5), every point solved; block transient at tt, seed 5, no ringing: the cell |

The 2-fin units at 42 nm run at about 3.3 uA a fin at tt, code 8 (gm/Id about 10.6 /V sink, 8.5 /V source, against
about 21 /V for the 3-fin units at 21 nm and the former 12-fin units in weak inversion). Switch nodes about 8.4 fF
(px) and 10.6 fF (ny) at about 0.088 fF a fin (an ac run of one fin at 1 GHz, tt, junction by the per-fin rule and
overlap), against about 48 fF together in the former cell.

## Figures
Block runs (tools/pump_mc.py, pfd + cp + rbias with offsets, vctl held at 0.37 V, code 8, tt_0p70v_25c, 20 seeds;
`python3 tools/pump_mc.py --pump build/pump_mc/cp_attemptN.spice --kit-cells KIT --corner tt_0p70v_25c --vctl 0.37
--code 8 --jobs 2` on the tree of commit 56bda47 with the variants added):

| attempt | nominal ps | sigma ps | worst ps (seed) | gain fC/ps nominal (seeds) |
|---|---|---|---|---|
| 14 | +2.772 | 12.549 | 39.384 (3) | 0.0883 (0.0096 .. 0.1672) |
| 17 | -3.662 | 9.972 | 27.007 (3) | 0.1044 (0.0272 .. 0.1620) |

Compliance (meas/pump.py's pump_currents and compliance_range on a 40 mV grid, decks of the variants built outside
signoff): attempt 17 at ss 100 C 0.13 .. 0.45 V (code 5), 0.17 .. 0.45 V (code 14); attempt 18 at ss 0 C 0.13 .. 0.49 V
(code 5), 0.13 .. 0.45 V (code 14).

Attempt 24, the cell, by signoff's benches (`signoff sim signoff/patap.toml BENCH --corner C -j 1 --out
build/signoff/...` on commit cc6e100):

| corner | static_phase_error_mismatch ps (seed) | decided | sigma ps | nominal ps | lock, lock_start ps, static_phase_error ps | power mW | compliance (model bench) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 52.87 (199) | 20 of 20 | 19.8 | -0.55 | 1, 46.05, 0.881 | 2.320 | 0.13 .. 0.51 V at every code in use |
| ff_0p735v_0c | not run | | | | 0 (error 1.135 ps peak to peak against 1 ps; vctl wandering by about 8 mV), 51.02, 0.697 | 3.021 | not run |

Model bench at tt besides: I_CP 6.3 uA x (1 + code), detector offset -0.46 ps at 0.32 V and code 9, 89.4 uA a second
of phase error, overlap 34.6 ps; bandwidth_low 19.41 MHz, bandwidth_high 33.87 MHz, supply_ripple_jitter 1.87 ps,
random_jitter 0.300 ps.

Attempt 18 by the same benches on commit 0f14506:

| corner | static_phase_error_mismatch ps (seed) | decided | sigma of decided seeds ps | nominal ps | lock, lock_start ps, static_phase_error ps | power mW | compliance (model bench) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 47.13 (199) | 19 of 20 (79) | 15.6 | -0.40 | 1, 44.26, 0.565 | 2.320 | 0.11 .. 0.51 V (codes 5 .. 8), 0.13 .. 0.51 V (9 .. 13) |
| ss_0p665v_100c | not run (stopped to free the core) | | | | 1, 43.63, 1.645 | 1.816 | not run |
| ss_0p665v_0c | no figure: the run stopped after 4 seeds (tap_spacing not settled) | | | -1.34 | 1, 45.22, 1.747 | 1.859 | not run |

At ss 0 C the four seeds before the stop gave -2.30, -7.71, -11.35 and -6.36 ps (seeds 11, 23, 37, 41) and the
nominal -1.34 ps. At ff 0 C attempt 18's loop did not lock (lock_typical 0: error 1.465 ps peak to peak against the
lock test's 1 ps, vctl wandering by some mV: the ringing servo), lock_start 48.79 ps, static_phase_error 1.308 ps.

Attempt 18's model bench at tt besides: I_CP 6.4 uA x (1 + code), detector offset +0.34 ps at 0.32 V and code 9,
90.6 uA a second of phase error, overlap 34.6 ps; bandwidth_low 20.28 MHz, bandwidth_high 33.50 MHz,
supply_ripple_jitter 1.81 ps, random_jitter 0.302 ps.

## What the figures say
- Better than the follower's cell at tt (47.13 against 56.85 ps) but far from 5 ps; seed 79 undecided, so the
  project's row static_phase_error_mismatch_decided, met before, misses at tt.
- What sets it: the servos' range and the spread of I_CP. The share of the reference that A3 sets the sink legs to is
  a weak-inversion pmos pair (1.25 uA a fin); under mismatch it drives A3 and then A1 to their rails (block seed 3),
  and the detector gain spreads about 6:1 over the seeds, so the charge each switch node shares with vctl,
  C_x x (dum - vctl) / I_CP, grows where I_CP is small. A denser share pair lowers the compliance's top through the
  share cascode's headroom (attempt 16); a separate cascode bias is the next step, not made.
- The bench's windows: seed 79's charge per cycle still moved by 0.76 ps of phase error when the bench ran on, and at
  ss 0 C a tap spacing moved by 0.58 ps over the periods measured: the servo loop rings (two integrators, dum and
  A1's output, and no zero; doc/failures/cp-parked-servo-rings.md). The bench is right to refuse it.
- Attempt 22 (a zero in the servo loop behind a 1-fin pass gate) removed the ringing in its block transient but its
  operating point failed at ss 0 C, code 14, 0.05 V; with a 2-fin pass gate (attempt 24) every point solved.
- Attempt 18 missed the project's row static_phase_error_mismatch_decided at tt (met before), gave no mismatch figure
  at ss 0 C and did not lock at ff 0 C; attempt 24 (the zero) decides every seed at tt and locks there; its tt row
  figure, 52.87 ps, is a little under the former cell's 56.85 ps, its sigma (19.8 ps) no better; at ff 0 C it still
  does not lock (the lock test's peak-to-peak error 1.135 ps, vctl wandering by about 8 mV over the run; its cause
  not looked into). Not taken: lock_corners is met at every corner by the former cell.
- The compliance's low end at tt rose from 0.09 to 0.13 V (the dense legs); the tuning bench's band_overlap at the
  slow corners, computed at that end, is not run for this cell.
- The next step for this structure: a denser share of the reference under its own cascode bias (the spread of I_CP
  and the servos' range), and smaller switch nodes for the C_x x (dum - vctl) / I_CP term.
