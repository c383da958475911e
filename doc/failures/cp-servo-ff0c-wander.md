# Pump: the servoed pump's loop did not lock at ff 0 C (A3 oscillated), nor at the slow corners (A1's slow start)

The cell: the servoed pump of 'static_phase_error_mismatch, attempt 4: an unchopped servo on the pumping legs'
parked charge' (tools/pump_variants.py --attempt 24, cells/cp.sch of commit 4b26954, in cells/cp on commit a28dc83):
no follower, dum a capacitor, A1 servoing the source legs on dum against vctl, A3 servoing the sink legs on its
replica leg's drain nd against vctl.

## What wandered at ff 0 C
`signoff sim signoff/patap.toml loop --corner ff_0p735v_0c -j 1` on a28dc83: lock 0 (error_pp 1.135 ps against the
lock test's 1 ps; vctl_drift 1.97 mV, within its 7 mV), lock_start 51.02 ps, static_phase_error 0.697 ps. The fitted
drift is small: what moves is a fast oscillation, not a drift. A copy of the run's deck that also writes the pump's
inner nets (dum, dz, oa, ob, nd, vbp, vbn; schematic, the same circuit, ff_0p735v_0c):
- From about 14 ns, once vctl passes about 0.36 V (the lock point is 0.40 V), A3's loop oscillates at about
  1.36 GHz (period 737 ps, about three reference cycles), its amplitude doubling about every nanosecond up to a limit
  from about 21 ns: nd 470 mV peak to peak, A3's output ob 207 mV, the sink diode vbn 67 mV (0.365 .. 0.431 V).
- vbn's swing moves the sink legs' current by about a third (gm/Id about 10 /V), so the parked node dum swings too
  (113 mV peak to peak, 1.36 GHz) and each pumping edge takes a different charge: the error repeats about every
  three cycles, 1.14 ps peak to peak over the lock test's window (2.4 ps over the cycles after 20 ns), and vctl
  moves by about 8 mV.
- A1 is not the cause: its output oa moves by under 10 mV peak to peak (Cc filters the swing of dum), and A1's loop
  has its zero (dz behind the pass gate) and settles.
Cause: A3's loop, two integrating nodes (nd, a high-impedance drain, and ob on Cc3 = 100 fF x cscale) and the vbn
diode's pole, no zero; its pairs have no tail, so their transconductance rises with vctl (their gate voltage), and
at ff 0 C near the lock point its gain crosses into oscillation. The earlier note of this cell's servo
('Pump: the servo on the parked node rang (two integrators, no zero)') already saw ob swing in attempt 19.

## Fix 1: Cc3 100 -> 400 fF x cscale (commit ca060d7)
Copies of the deck with Cc3 at 400 fF and at 1 pF: no oscillation (ob under 0.3 mV peak to peak), error_pp 0.0046
and 0.0020 ps. Taken at 400 fF. `signoff sim ... loop --corner C -j 1` on ca060d7:

| corner | lock | lock_start ps | static_phase_error ps | error_pp ps | vctl_drift mV |
|---|---|---|---|---|---|
| ff_0p735v_0c | 1 | 51.02 | 0.361 | 0.005 | 0.03 |
| tt_0p70v_25c | 1 | 46.05 | 0.881 | 0.011 | 0.02 |
| ff_0p735v_100c | 1 | 48.78 | 1.015 | 0.118 | 0.58 |
| ss_0p665v_0c | 0 | 46.28 | 3.294 | 5.557 | 34.06 |
| ss_0p665v_100c | 0 | 44.69 | 3.119 | 5.123 | 30.82 |

## The slow corners: A1's slow start (not the oscillation)
The slow corners did not lock without fix 1 either: copies of the run's deck on a28dc83's cell (Cc3 100 fF) gave at
ss 0 C error_pp 4.54 ps, drift 28.5 mV, and at ss 100 C 3.67 ps, 22.5 mV. The bench starts from uic with A1's output
oa at 0 V; with Cc = 500 fF x cscale (600 fF at the slow corners) oa slews from 0.06 V at 1 ns to 0.39 V at 19 ns at ss
0 C, and meanwhile dum sits 40 to 86 mV below vctl and the source current is off its match: vctl first falls from its
0.10 V preset to 0.045 V (6 ns), the loop starts late, overshoots to -7.7 ps (30 ns) and is still creeping back at
44 ns, A1 and the main loop moving together (dum - vctl from +32 to -7 mV over about 20 ns).

## Fix 2: Cc 500 -> 200 fF x cscale (commit 542d101)
A copy of the deck at ss 0 C with Cc 200 fF (and Cc3 400 fF): oa reaches 0.36 V by 5 ns, dum - vctl within 0.3 mV
from 33 ns, lock (error_pp 0.159 ps). `signoff sim ... loop --corner C -j 1` on 542d101:

| corner | lock | lock_start ps | static_phase_error ps | error_pp ps | vctl_drift mV |
|---|---|---|---|---|---|
| ff_0p735v_0c | 1 | 51.02 | 0.343 | 0.004 | 0.03 |
| tt_0p70v_25c | 1 | 46.05 | 0.897 | 0.003 | 0.04 |
| ff_0p735v_100c | 1 | 48.78 | 1.000 | 0.087 | 0.43 |
| ss_0p665v_0c | 1 | 46.28 | 1.774 | 0.159 | 0.66 |
| ss_0p665v_100c | 1 | 44.69 | 1.827 | 0.068 | 0.36 |

The loop locks at every corner (power 3.010 mW at ff 0 C, 2.320 mW at tt). A change of Cc raises the question of
A1's stability that 50 fF without a zero answered badly ('Pump: the servo on the parked node rang (two integrators,
no zero)'): at 200 fF with the zero, oa moves by 0.8 mV peak to peak over the last 14 ns at ff 0 C and 1.1 mV at
ss 0 C (deck copies above).

## The mismatch bench on fix 2
`signoff sim signoff/patap.toml mismatch --corner C -j 1 --out build/signoff/...` on 542d101 (on a28dc83 and ca060d7
where named):

| corner | static_phase_error_mismatch ps (seed) | decided | nominal ps | tap_spacing ps |
|---|---|---|---|---|
| tt_0p70v_25c | 52.83 (199, balance at 0.198 V) | 20 of 20 | 0.76 | 11.24 |
| ss_0p665v_100c | 25.70 (127, 0.223 V) | 20 of 20 | 1.62 | 13.69 |
| ss_0p665v_0c | 37.98 (199, 0.213 V) | 20 of 20 | 1.58 | 13.88 |
| ff_0p735v_0c | 26.67 at least (67, 0.642 V): 14 seeds undecided | 6 of 20 | 1.08 | 11.98 |
| ff_0p735v_100c | none: the nominal undecided, so every seed | 0 of 20 | | 9.87 |

ss 100 C on a28dc83: 24.34 ps (seed 101), 19 of 20 (seed 127 found no balance within 12 points); on ca060d7 24.42 ps,
the same seed undecided. ff 100 C on a28dc83 and ca060d7: no figure either, every seed undecided.

Found, not fixed: at ff 0 C (13 seeds) and ff 100 C (the nominal) the bench's detector-and-pump points do not
settle ('the charge per cycle moves by 0.83 to 15.14 ps of phase error after running on'; seed 199 besides: 'curve
point: no fb edge after phb0's first'). Those points start from an operating point at the held vctl (guessed from
the saved state, which at ff 100 C for the nominal has dum 72 mV above vctl and oa at 0.66 V) and run 4, then 8,
periods (1 to 2 ns), while A1 settles over some tens of ns in the loop runs above. The bench was made for the
follower pump, whose dum a follower holds at vctl; this pump's servos need longer points or a settled state at
each held vctl. Not looked into further.

## Not done
No model, tuning or step bench on either fix; the mismatch row stays far from its 5 ps (26 to 53 ps where decided).
