# lock_corners with doubled wire loads, attempt 4: the follower's pmos mirror loads at 7 fins (not kept)

Row and cause: as in doc/attempts/lock_corners_wire2x-1.md.

Changed: the pmos mirror loads of the dum follower's nmos pair (cp's N112, the diode on fa, and N113, its output
at o1; pmos_slvt, l=42n) from 4 to 7 fins, nothing else (commit c00c4f5; its cell comment in commit 6cc53dd; the
cell was set back to commit 8f6bb50's after the model run below). The dc sweep of dum - vctl (the
operating point with up and dn off, build/study/grid.py, not committed) at ff 0 C: -3.6 .. -0.7 mV from 0.46 to
0.58 V against -1.2 .. +24.8 mV before; at tt -3.6 .. +0.4 mV from 0.44 to 0.58 V against -1.9 .. +28.5 mV. Below
0.30 V the sweep is the same as before within 0.2 mV (the nmos pair's mirror does not act there).

## Detector against a held vctl (schematic)

Run: the study script (build/study/study.py, not committed; meas/pump.py's pump_currents and detector_offset decks
as the model bench builds them: the operating point at code 9 as the start, shifts -5 / 0 / +5 ps, 8 cycles settled,
8 measured, 2 ps step; and a run at 0 ps with the switches' currents and dum - vctl), `study.py ff0 0.3e-15
cells/cp.spice OUT 0.30,...,0.58 split` and `study.py tt 0.15e-15 ...` on commit c00c4f5 (before: the same on
commit 8f6bb50). User time: 507 s (ff 0 C, 8 points) and 462 s (tt, 7 points); before 396 s and 397 s.

ff 0.735 V 0 C, cwire 0.3 fF:

| vctl (V) | offset before (ps) | offset after (ps) | gain before / after (uA) | dum - vctl before / after (mV) | i_up / i_dn after (uA) |
|---|---|---|---|---|---|
| 0.30 | -1.11 | -1.02 | 97.7 / 97.5 | +1.78 / +1.68 | 66.39 / 65.69 |
| 0.34 | -0.83 | -0.63 | 96.4 / 96.0 | +0.36 / +0.24 | 66.22 / 65.92 |
| 0.38 | +0.53 | +0.78 | 89.8 / 89.5 | -1.22 / -1.70 | 65.94 / 66.21 |
| 0.42 | +1.37 | +2.03 | 81.0 / 82.4 | -1.96 / -3.04 | 65.64 / 66.45 |
| 0.46 | +0.83 | +2.21 | 76.7 / 78.7 | -1.29 / -3.67 | 65.33 / 66.58 |
| 0.50 | -1.53 | +1.85 | 79.8 / 80.9 | +1.65 / -3.44 | 64.80 / 66.57 |
| 0.54 | no zero within -5 .. +5 ps | +1.28 | - / 83.3 | +9.3 (dc) / -2.28 | 63.55 / 66.38 |
| 0.58 | no zero within -5 .. +5 ps | +1.18 | - / 81.1 | +24.8 (dc) / -0.49 | 60.73 / 66.09 |

The offset's steepest fall after the change: 14 ps/V (0.50 to 0.54 V); before, 60 ps/V from 0.46 to 0.50 V and
more above (the earlier runs on commit b5ae60c: -3.79 ps at 0.52 V, -8.75 ps at 0.55 V). Its steepest rise, 35
ps/V from 0.34 to 0.38 V, is on the side that adds to the loop's restoring force.

tt 0.70 V 25 C, cwire 0.15 fF:

| vctl (V) | offset before (ps) | offset after (ps) | gain before / after (uA) | dum - vctl before / after (mV) |
|---|---|---|---|---|
| 0.30 | -1.74 | -1.60 | 85.0 / 85.0 | +1.89 / +1.74 |
| 0.34 | -0.81 | -0.57 | 84.8 / 84.6 | +0.31 / +0.23 |
| 0.38 | +0.11 | +0.36 | 84.7 / 84.6 | -1.36 / -1.82 |
| 0.42 | -0.70 | +0.20 | 85.2 / 85.6 | -1.66 / -3.04 |
| 0.46 | -2.00 | -0.07 | 84.7 / 85.9 | -0.17 / -3.24 |
| 0.50 | -3.95 | +0.00 | 79.3 / 82.0 | +4.01 / -2.53 |
| 0.54 | no zero within -5 .. +5 ps | +0.31 | - / 74.8 | +14.9 (dc) / -0.87 |

ff 0.735 V 0 C, cwire 0.15 fF (the same decks without the split run; before on 0.30 / 0.38 / 0.46 / 0.50 V,
at 0.54 V the charge did not cross zero within -5 .. +5 ps (offset beyond -5 ps), and the run stopped there;
user time before 279 s, after 387 s):

| vctl (V) | offset before (ps) | offset after (ps) | gain before / after (uA) | charge at 0 ps before / after (1e-16 C) |
|---|---|---|---|---|
| 0.30 | -0.34 | -0.24 | 91.2 / 91.2 | +0.27 / +0.19 |
| 0.34 | | -0.12 | - / 89.6 | - / +0.10 |
| 0.38 | -0.06 | +0.36 | 86.8 / 86.9 | +0.06 / -0.29 |
| 0.42 | | +1.30 | - / 81.8 | - / -0.90 |
| 0.46 | +0.18 | +2.01 | 74.4 / 76.5 | -0.13 / -1.49 |
| 0.50 | -1.45 | +2.15 | 74.0 / 74.8 | +0.93 / -1.80 |
| 0.54 | beyond -5 (no zero within the shifts) | +2.00 | - / 73.5 | - / -1.75 |
| 0.58 | not run | +2.06 | - / 71.6 | - / -1.70 |

After the change the offset's steepest fall with 0.15 fF is 4 ps/V (0.50 to 0.54 V); before, 41 ps/V from 0.46 to
0.50 V.

The switches' charge per cycle at ff 0 C after the change: up 1.75 .. 1.88 fC, dn -1.77 .. -1.98 fC over 0.30 ..
0.58 V (before 1.80 .. 1.90 and -1.76 .. -1.94 fC to 0.50 V): the switches move little; the change acts through
dum - vctl alone.

## Compliance (schematic)

build/study/comp.py (not committed): pump_currents at code 9 on meas/pump.py's COMPLIANCE_GRID (0.05 .. 0.65 V,
10 mV) and compliance_range (5 %), ff 0 C, 0.3 fF: 0.14 .. 0.54 V after, 0.14 .. 0.56 V before (user time 98 s /
124 s). At 0.54 V i_up / i_dn 63.6 / 66.4 uA after, 65.0 / 64.3 before: the source legs' current falls at the
top as before, and the follower's rise no longer lifts it.

## Model bench at tt (schematic block measurements)

Run: `PATH=build/venv/bin:$PATH signoff sim signoff/patap.toml model --corner tt_0p70v_25c --out
build/signoff/model_p7_tt` under /usr/bin/time -v, commit c00c4f5's circuit (cell comment of commit 6cc53dd).
Block figures: compliance 0.090 .. 0.530 V over codes 5 .. 14 (codes 5 .. 10: 0.09 .. 0.55 V, 11 .. 14: 0.09 ..
0.53 V), against 0.09 .. 0.51 V (0.53 V at codes 5 .. 7 and 10 .. 14) in the cell comment's 4-fin figures; pump
currents at 0.310 V, codes 0 .. 15: 6.5 12.9 19.4 25.8 32.3 38.7 45.1 51.5 57.9 64.3 70.8 77.1 83.6 89.9 96.3
102.7 uA (4-fin at 0.30 V, codes 0 / 7 / 10 / 15: 6.48 / 51.5 / 70.7 / 102.6 uA); detector offset -1.40 ps at
0.310 V, code 9, gain 84.96 uA, up/dn overlap 34.6 ps (4-fin: -1.74 ps at 0.30 V, 85.0 uA, 34.6 ps).
Model figures: bw_min_mhz 12.964 (row bandwidth_low, at least 15 MHz: missed; 18.18 MHz in the sign-off
record before), at 3.2 GHz on band 9, code 7, lock point 0.5328 V, K_DL 102.11 ps/V, I_CP 51.536 uA; bw_max_mhz
31.492 (bandwidth_high met; 31.41 before), band 4, code 9, 0.2506 V; lock_points 55; kpd_over_icp 1.320;
supply_ripple_jitter 2.5989 ps (met, at most 3; 1.742 ps before); cold_start 0.37 us (met). Per band: band 9
locks 3.2 GHz only, 13.0 MHz, at code 7. Band 9's lock at 3.2 GHz lies at 0.533 V, above the former compliance's
top over codes 5 .. 14 (0.51 V, the window that the model takes): the wider window at tt brings it into the set,
and there K_DL is low. User time 678.4 s (11:21 wall).

Not run: the model bench at the other four corners, the step, tuning and mismatch benches, and the doubled run of
any bench but the loop at ff 0 C.

## Closed loop (schematic, commit c00c4f5)

| run | locked | start_error_ps | static_error_ps | error_pp_ps | vctl_drift_mv | settle_ns | gain_fit | vctl at 43 .. 44 ns | user time |
|---|---|---|---|---|---|---|---|---|---|
| `signoff sim signoff/patap.toml loop --corner ff_0p735v_0c --at cwire=0.3e-15 --out build/signoff/loop_p7_ff0_w2` (band 11, code 9) | 1 | 50.966 | 0.0439 | 0.3789 | 3.1439 | 28.21 | 0.0384 | 0.4879 V | 520.4 s |
| `signoff sim signoff/patap.toml loop --corner ff_0p735v_0c --out build/signoff/loop_p7_ff0` | 1 | 47.195 | 0.573 | 0.2017 | 1.5638 | 26.708 | 0.0381 | 0.4472 V | 597.2 s |
| `signoff sim signoff/patap.toml loop --corner tt_0p70v_25c --out build/signoff/loop_p7_tt` | 1 | 44.069 | 1.2776 | 0.3924 | 2.9692 | 27.47 | 0.0362 | 0.4103 V | 548.8 s |

Before (doc/failures/wire2x-ff0c-band11-pump-offset.md): ff 0 C with 0.3 fF on band 11 did not lock (drift 23.6
mV, static 3.55 ps); ff 0 C with 0.15 fF locked with static 0.8743 ps, drift 6.58 mV; tt with 0.15 fF static
0.5856 ps (the sign-off record).

The static error at tt grows by 0.69 ps (0.5856 to 1.2776 ps, the limit 5 ps): the loop rests at 0.410 V, where
the detector's offset moved from about -0.5 ps (interpolated between +0.11 ps at 0.38 V and -0.70 ps at 0.42 V
before) to about +0.24 ps (+0.36 and +0.20 ps after), and the static error follows that change (+0.7 ps). The 4-fin follower's dip at 0.42 V had cancelled part of the rest of the static error at tt.

Result: not kept; the cell is back at commit 8f6bb50's. The miss's loop locks (ff 0 C, 0.3 fF, band 11, code
9), and the offset's fall against vctl stays under 15 ps/V at ff 0 C with 0.3 fF and under 4 ps/V with 0.15 fF up
to 0.58 V; the tt offset at the compliance's middle moves by +0.34 ps (-1.40 ps at 0.310 V against -1.74 ps at 0.30
V in the model bench), the detector's gain by under 3 % up to 0.50 V, the currents by under 0.1 uA. But three
things that the change had to keep were not kept:
- row bandwidth_low at tt, met before (18.18 MHz), misses with 12.964 MHz: the compliance's top at tt rose (0.53 V
  over codes 5 .. 14 against 0.51 V), which lets band 9 lock 3.2 GHz at 0.533 V, where the line's gain is low;
- the static error at tt is worse by 0.69 ps (1.2776 against 0.5856 ps; the aim was at most 0.5 ps);
- the compliance's top at code 9, ff 0 C with 0.3 fF, is 0.02 V lower (0.54 against 0.56 V):
  doc/failures/cp-follower-flat-compliance-top.md.
What a next attempt needs: the flat follower together with source legs that keep their headroom at the top
(so that the compliance's top does not depend on the follower's offset); with the compliance's top at tt where it was, or
bandwidth_low checked at the new top (the miss comes from the window's top rising at tt, not from a change of K_DL
or I_CP).

## After the attempt: the trim table, and the model bench at ff 0 C

Two further findings on this attempt's cell, after the trim table was generated over both wire loads (commit
50f6c26):
- the bandwidth_low miss at tt is the table's, not the pump's: with the table generated again over the ten sets
  of 50f6c26, the parameter set of the model bench run at tt above in place of tt's 0.15 fF set, the model gives 17.88 .. 31.91
  MHz at tt (`python3 benches/model.py --params SET --table TABLE`; with 50f6c26's table 14.60 .. 31.91 MHz),
  supply_ripple_jitter 1.99 ps (model);
- with the line of the next merge (dl_stage's follower Nfo 8 fins, bit 3 11.6 fF) the model bench at ff 0.735 V
  0 C stopped at both wire loads: its compliance deck found no operating point
  (doc/failures/cp-follower-7fin-compliance-op-nan.md).
So the attempt stays not kept: the corner's bench fails with it, and there was no time left in this step to find
the deck's start and to measure the other corners again.
