# cp: the dum follower's offset against vctl sets the detector's charge at zero phase error

Seen: the detector (pfd + cp, code 9, vctl held by a source) delivers a net charge per cycle at zero phase shift
that changes sign twice over 0.30 .. 0.50 V and then turns strongly positive, so its offset falls steeply above
about 0.47 V (doc/failures/wire2x-ff0c-band11-pump-offset.md: -3.79 ps at 0.52 V, -8.75 ps at 0.55 V at ff 0 C
with doubled wire loads), and the closed loop at ff 0.735 V 0 C with doubled loads does not lock on band 11.

## Runs (schematic: the cells' xschem netlists, {cwire} on every net)

- Detector, split: a study script (build/study/study.py, not committed) that writes meas/pump.py's decks as the
  model bench builds them (pump_currents_mid's operating point at code 9 as the start, then detector_offset with
  shifts -5 / 0 / +5 ps, 8 cycles settled, 8 measured, 2 ps step), on the corner's models with the corner's vdd,
  temperature and cscale, and one more run at 0 ps on a copy of cp with a 0 V source in series with each
  steering switch's vctl or dum terminal: the charge through each switch per cycle and in three windows of the last
  measured cycle (turn-on: from 25 ps before up rises to the middle of the up pulse; turn-off: from there to 60
  ps after up falls; the rest), and dum - vctl averaged over the 8 measured cycles. Circuit of commit 8f6bb50.
- Follower alone: a dc sweep of vctl (0.10 .. 0.62 V, 20 mV) at the operating point with up and dn off (both
  currents into dum), build/study/grid.py, every corner.

At ff 0.735 V 0 C, cwire 0.3 fF (before: commit 8f6bb50's cp):

| vctl (V) | offset (ps) | charge at 0 ps (1e-16 C) | gain (uA) | dum - vctl, transient (mV) | dum - vctl, dc (mV) | up switch charge / cycle (fC) | dn switches (fC) |
|---|---|---|---|---|---|---|---|
| 0.30 | -1.11 | +1.16 | 97.7 | +1.78 | +1.9 | 1.880 | -1.763 |
| 0.34 | -0.83 | +0.84 | 96.4 | +0.36 | +0.5 | 1.880 | -1.796 |
| 0.38 | +0.53 | -0.53 | 89.8 | -1.22 | -1.1 | 1.837 | -1.890 |
| 0.42 | +1.37 | -1.40 | 81.0 | -1.96 | -1.9 | 1.798 | -1.938 |
| 0.46 | +0.83 | -0.81 | 76.7 | -1.29 | -1.2 | 1.818 | -1.899 |
| 0.50 | -1.53 | +0.99 | 79.8 | +1.65 | +1.8 | 1.898 | -1.799 |
| 0.54 | beyond -5 (no zero within the shifts) | | | | +9.3 | | |
| 0.58 | beyond -5 | | | | +24.8 | | |

At tt 0.70 V 25 C, cwire 0.15 fF: offset -1.74 / -0.81 / +0.11 / -0.70 / -2.00 / -3.95 ps at 0.30 / 0.34 / 0.38 /
0.42 / 0.46 / 0.50 V (0.54 V: no zero within the shifts), charge at 0 ps +1.59 / +0.67 / -0.10 / +0.53 / +1.65 /
+3.32 e-16 C, dum - vctl +1.89 / +0.31 / -1.36 / -1.66 / -0.17 / +4.01 mV (dc sweep +1.6 / -0.1 / -1.5 / -1.9 /
-0.4 / +4.1, and +14.9 mV at 0.54 V, +28.5 at 0.58 V); gain 85.0 / 84.8 / 84.7 / 85.2 / 84.7 / 79.3 uA.

## Cause

px and ny sit at dum while their currents are steered away and at vctl while they are steered to it; at zero
phase error both are steered to vctl once a cycle, so each turn-on moves (C_px + C_ny) (dum - vctl) into vctl.
The charge at zero shift follows dum - vctl at about 0.6e-16 C a mV (ff 0 C: +1.16 at +1.78 mV, -1.40 at -1.96 mV,
+0.99 at +1.65 mV), about 60 fF, the legs' and switches' junctions on px and ny by the per-fin rule. The switches'
own charge moves little against this: the up switch's charge per cycle stays within 1.80 .. 1.90 fC and the dn
switches' within -1.76 .. -1.94 fC over 0.30 .. 0.50 V at ff 0 C, and each follows the same sign as dum - vctl.

dum - vctl is the follower's systematic offset: its first stage is two pseudo-differential pairs with mirror
loads, and a mirror's output device (at o1, which the inverter second stage holds near 0.33 V) and its diode sit at
different drain voltages. The nmos pair's pmos mirror diode fa falls with vctl (0.54 V at vctl 0.30 V, 0.27 V at
0.54 V at ff 0 C, dc sweep) as the nmos pair's current grows, while the pmos pair (rvt, Vsg = vdd - vctl) fades at
the top: above about 0.46 V the nmos pair alone sets the balance, with fa below o1, so N113 sources less than its
diode and dum rises above vctl, by +9.3 mV at 0.54 V and +24.8 mV at 0.58 V (ff 0 C). That is the offset's fall
above 0.47 V. The steering switches (the suspect named before) are not its cause at ff 0 C; at tt the up switch's
charge grows by 0.08 fC from 0.38 to 0.50 V with static currents matched, a smaller second part.

## Fix (tried, not kept)

The pmos mirror loads of the follower's nmos pair (N112, N113) from 4 to 7 fins (commit c00c4f5, set back
afterwards): the diode's Vsg falls at the same
current, fa stays above o1 over more of the range, and dum - vctl stays within -3.6 .. -0.7 mV from 0.46 to 0.58 V
at ff 0 C (dc sweep). The record of this and of the other sizes is doc/attempts/lock_corners_wire2x-1.md. The
follower's offset had also held the source legs' current up at the top of the range (the replica sits at dum), so
flattening it narrows the compliance's top at ff 0 C by 0.02 V, widens it at tt by 0.02 V, which brings a lock
point of low line gain into the model's bandwidth set (bandwidth_low 12.964 MHz at tt), and moves the tt static
error by +0.69 ps: the change was not kept (doc/attempts/lock_corners_wire2x-4.md). The cell is unchanged.
