# wire2x: no lock on band 11 at ff 0 C with doubled wire loads: the pump's offset falls faster than the line's gain above 0.47 V

Seen: in the doubled run (every wire load 0.3 fF; `signoff sim signoff/patap.toml loop --at cwire=0.3e-15`, loop
on commit 803c4cc, schematic; doc/wire2x.md) the loop bench did not lock at ff 0.735 V 0 C: vctl still drifting
23.6 mV over the 40-cycle window, error_pp 2.44 ps; row lock_corners fails there with doubled loads. The same
corner locks at 0.15 fF (band 11 too, drift 4.57 mV).

## Runs

All at ff 0.735 V 0 C with 0.3 fF, schematic, on the circuit of commit b5ae60c. Loop runs: ngspice -b on signoff's
composed deck of bench loop (44 ns, 3 ps, KLU) with only the band and pump code changed where said, build/diag,
figures of benches/loop_post.py. Pump and detector: meas/pump.py's pump_currents and detector_offset decks (the
model bench's) on the same cells, build/diag/pump_f0w.

| band / pump code | start_error_ps | static_error_ps | error_pp_ps | vctl_drift_mv | locked | gain_fit | settle_ns | vctl at 43 to 44 ns |
|---|---|---|---|---|---|---|---|---|
| 11 / 9 (the bench's preset) | 50.96 | 3.5545 | 2.4399 | 23.5875 | 0 | 0.0294 | none | 0.5326 V, still rising |
| 10 / 8 | 39.87 | 1.0008 | 0.0460 | 0.3010 | 1 | 0.0383 | 24.71 | 0.3868 V |

On band 11 the error (reference to last tap) falls through zero at about 30 ns and goes on falling (-1.55 ps at
35 ns, -2.82 at 40, -3.68 at 43.5 ns) while vctl keeps rising (0.5009 V at 30 ns, 0.5106 at 34, 0.5326 at 44):
the pump still pushes vctl up with the last tap early. On band 10 the error settles at +2.00 ps from 35 ns on.

The pump's static currents (code 9, up or dn held on, vctl held) match where the loop sits: 0.50 V up 65.59 /
dn 65.62 uA, 0.52 V 65.40 / 65.10, 0.54 V 64.99 / 64.31, 0.56 V 64.19 / 63.07, 0.60 V 60.09 / 59.87 uA; the model
bench's compliance of code 9 (5 % rule, 10 mV grid) is 0.15 to 0.55 V. The detector (pfd + pump at code 9, vctl
held, net charge per cycle against the phase shift of -10, -3, 0, +3, +10 ps) moves instead:

| vctl | offset (zero of the charge) | charge at 0 ps | gain |
|---|---|---|---|
| 0.39 V | +0.94 ps | -0.88e-16 C | 85.5 uA (C/s) |
| 0.47 V | -0.65 ps | +0.52e-16 C | 77.7 uA |
| 0.52 V | -3.79 ps | +2.97e-16 C | 77.0 uA |
| 0.55 V | -8.75 ps | +6.13e-16 C | 73.6 uA |

## Cause

The loop rests where D(vctl) - T equals the detector's offset, and it is stable only while D - T - offset falls
with vctl, that is while the offset's slope stays under the line's gain K_DL. The offset falls by 20 ps/V from
0.39 to 0.47 V, 63 ps/V from 0.47 to 0.52 V and 165 ps/V from 0.52 to 0.55 V, against band 11's K_DL of 108 ps/V
at its lock point in the model (0.520 V): above about 0.52 V the loop has no restoring force left, and below it
band 11 never reaches its offset (in the model with this offset table, D - T - offset is +6.1 ps at 0.47 V, +3.6 ps at
0.52 V and +5.4 ps at 0.55 V: always up). The model, which takes one offset measured at 0.36 V, puts band 11's
lock at 0.520 V with K = 0.042 (bandwidth 27.3 MHz); with the four offsets above (the same block measurements
otherwise, tests/cases/wire2x/params_ff_0p735v_0c.json) it finds no lock point for band 11 within the compliance,
and band 10's K at 0.407 V becomes 0.0383, the transistor run's gain_fit to the fourth digit. The static currents
stay within 1.1 % of each other up to 0.54 V, so the 5 % compliance does not see this: the pump's charge at zero
error turns positive with vctl (the same kind as doc/failures/cp-second-balance-near-supply.md at tt, whose source,
the dum follower's offset against vctl or the switches' charge at high vctl, is not established).

Band 11 is a band that the search ends on, not a fault of the bench's preset: its delay at vmid (0.441 V) is
259.0 ps, 9 ps over the period, so tap 4 lies 4.5 ps from the sampling edge, inside the sampler's window; the
model's search (5 ps aperture) ends on band 9, 10 or 11 at this corner by seed (15, 8 and 17 of seeds 1 to 40),
and the bench takes seed 1's band, as it does at every corner. At 0.15 fF band 11's lock point (0.477 V in the
model) lies below the steep part and the loop locks, though with the least margin of the five corners: `signoff sim
signoff/patap.toml loop --corner ff_0p735v_0c` on commit fb3d33e (the 0.15 fF deck of b5ae60c; schematic) locked
with vctl drift 6.5781 mV against 7 mV at 44 ns (vctl 0.462 V and still rising; error_pp 0.8134 ps, static
0.8743 ps, gain_fit 0.0349), failed the drift test cut at 43 ns (7.1192 mV), and with a 4 ps step did not lock
by 45 ns (doc/costs/loop.md). So the design leaves no lock on one of the bands that its
search may choose at ff 0 C with doubled loads: the failure is the pump's (its offset's fall above 0.47 V), with
the search's window, which lets the lock point land up to about 10 ps / K_DL (0.08 V) above vmid.

## Proposed change (not made)

1. Pump (cells/cp): find what makes the charge at zero error rise with vctl above about 0.45 V (measure the
   follower's dum against vctl and the up and dn switches' charge at each turn-on, at ff 0 C and tt, 0.35 to
   0.60 V) and remove it, so that the offset's slope stays well under K_DL (about 100 ps/V) up to the compliance's
   top. Expected effect: lock_corners at ff 0 C met with doubled loads on band 11 (lock near 0.52 V); at 0.15 fF the
   lock points and static errors at or above 0.45 V (tt 0.45 V, ss 0 C 0.44 V, ff 0 C 0.48 V) move by the offset's
   change there (under 1 ps at 0.47 V by the table above); bandwidth_low and _high by the detector's gain at the
   lock point (unchanged where the offset was flat); range_low, range_high and band_overlap unchanged (the line's);
   power, supply_ripple_jitter, cold_start unchanged to first order; tap_spacing unchanged (the line and buffers').
   This is not a small change to one leaf cell until its cause is known, and it was not attempted here.
2. Model bench (benches/model.py): measure the detector's offset at several vctl points (the parameter file
   already takes offset_vctl_v and offset_s_table), so that the model's lock points, loop constants and
   bandwidths see this; with the table above the model already agrees with the transistors at this corner.
   Expected effect: bandwidth_low and _high move where lock points lie above 0.45 V; a band whose lock the offset
   removes drops out of the model's bandwidth set.
3. A lower vmid (rbias) was evaluated in the model and is not proposed: 40 mV lower removes band 11 from the
   search's ends at ff 0 C with doubled loads (seeds: band 9 15, band 10 25), but at ss 0 C with doubled loads it
   lets the search end on band 1 (9 of 40 seeds), which has no lock point at 4 GHz within the compliance
   (model on tests/cases/wire2x, build/diag/vmid_study.py).

The bench keeps band 11 at ff 0 C (the model's search at seed 1, as at every corner), so the miss stays listed.
