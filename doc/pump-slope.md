# The loop's restoring slope over the pump's compliance, and the pump's device split

Two measurements of the detector (pfd + cp) on the cells of the tree, schematic (the cells' xschem netlists,
{cwire} on every net, junction areas by the per-fin rule; no layout): the loop's restoring slope against vctl at
each corner (`make pump-slope`, benches/pump_slope.py, meas/slope.py) and each pump transistor's first-order share
of the detector's offset at tt (`make pump-sensitivity`, benches/pfd_sensitivity.py --pump). No row of the
specification reads either.

## The restoring slope: what is measured

The phase error is e = t_fb - t_ref (fb late positive: the line too slow, up wins, vctl rises), as meas/pump.py's
detector decks and model/loop.py take it. D(vctl) is the line's delay phb0 -> fb at the loop bench's lock band,
K_DL = -dD/dvctl (positive), off(vctl) the detector's offset (the phase error at which pfd + cp deliver no net
charge a cycle with vctl held by a source), and S(vctl) = K_DL + d off / d vctl. The detector pushes about
K_PD (e - off(vctl)) into vctl a cycle with e = D(vctl) - T, so about a lock point (D - T = off) a change dv of
vctl changes the next cycle's charge by -K_PD S dv: the loop pulls vctl back only where S > 0. model/loop.py's
loop constant has the same factor (loop_k: K = K_PD (K_DL + d offset/d vctl) / C_vctl, and lock_point solves
D - T = offset(vctl)).

At one corner the bench takes the loop bench's lock band and pump code at the run's corner and wire load from
spice/loop_presets.inc (the presets' one source, which benches/loop.sp includes; the runs on 9227327 below evaluated
loop.sp's own preset lines by ngspice, which gave the same band and code) and the period from benches/loop.sp, the pump's compliance at every code of
the trim table rtl/icp_trim.memh (the model bench's search, benches/model.py's compliance(): both currents within
5 % of their middle and of each other, edges on the 20 mV grid), and over the lock code's whole compliance, both
ends included, in equal steps of at most 30 mV:

- the offset: at each point the pump's operating point at the lock code (meas.pump.pump_currents, once a point),
  then detector runs from it (meas.pump.detector_body: the model bench's 8 cycles settled, 8 measured, 2 ps step)
  at three shifts 4 ps apart about the offset predicted from the points before, one more beyond the outer shift
  while the charge does not cross zero; the zero crossing by meas.pump.detector_fit;
- the line's delay at the lock band (meas.linesweep.line_delay_table at the loop's period, the model bench's
  start: rbias clamped for 2 periods, the first value read 1 ns in, each later one 2 periods after its 20 ps
  ramp), once rising and once falling through the grid, and the mean of the two (a reading leans toward the value
  before it, doc/failures/dl-sweep-direction.md; the two passes lie at most 0.02 to 0.34 ps apart here);
- d off / d vctl and K_DL by central differences inside the grid and one-sided at its ends, S, and its least
  value with the vctl where it lies (`slope_min_ps_per_v`, `slope_min_vctl_v`);
- the lock points on the grid (D - T = off by linear interpolation; stable where D - T - off falls through zero),
  and at the first stable one the pump cell's supply power in a detector run with the phase error at the offset
  there and the pump's supply pin on a source of its own.

The bench names no internal net of cp, so it runs on any pump cell with cp's ports.

## Runs on the servoed pump

`make pump-slope CORNER=C` for each corner C on commit 867f982 (cells/cp the servoed pump of
doc/attempts/static_phase_error_mismatch-6.md, no follower, with the design inputs made again from it by make
design-inputs on 50994ff), five runs beside the mismatch, tuning and loop benches' runs, one core each; 8.3 to 9.2
wall minutes a run (tools/run_costs.py). S stays above zero over the lock code's whole compliance at every corner,
least 133.5 ps/V (ff 0 C), and each corner has one lock point, stable: the follower's offset, which turned S
negative at the top of the compliance (below), is gone. (Attempt 5's cell, the same pump with a 1-fin switch copy,
gave least S 147.0 to 167.2 ps/V in the same runs on commit 8c7d3b0.)

| corner | band / code | compliance of the code (V) | grid | least S (ps/V) | at vctl (V) | S at the top end (ps/V) | lock vctl (V) | stable / unstable lock points | pump power at lock (uW) | line passes apart (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 6 / 7 | 0.13 .. 0.51 | 14 | 144.8 | 0.452 | 157.3 | 0.368 | 1 / 0 | 110.2 | 0.04 |
| ss_0p665v_100c | 2 / 9 | 0.15 .. 0.45 | 11 | 167.6 | 0.390 | 169.2 | 0.319 | 1 / 0 | 101.9 | 0.28 |
| ss_0p665v_0c | 3 / 9 | 0.13 .. 0.47 | 13 | 140.6 | 0.130 | 145.7 | 0.381 | 1 / 0 | 95.6 | 0.22 |
| ff_0p735v_0c | 11 / 9 | 0.13 .. 0.55 | 15 | 133.5 | 0.460 | 184.2 | 0.419 | 1 / 0 | 173.4 | 0.02 |
| ff_0p735v_100c | 9 / 7 | 0.13 .. 0.53 | 15 | 159.6 | 0.444 | 191.0 | 0.369 | 1 / 0 | 164.9 | 0.06 |

The pump's compliance at each code of the trim table (V):

| corner | code 5 | code 6 | code 7 | code 8 | code 9 | code 10 | code 11 | code 12 |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.11 .. 0.51 | 0.13 .. 0.51 | 0.13 .. 0.51 | 0.13 .. 0.51 | 0.13 .. 0.51 | 0.13 .. 0.51 | 0.15 .. 0.51 | 0.15 .. 0.51 |
| ss_0p665v_100c | 0.13 .. 0.45 | 0.13 .. 0.45 | 0.13 .. 0.45 | 0.13 .. 0.45 | 0.15 .. 0.45 | 0.15 .. 0.45 | 0.15 .. 0.45 | 0.15 .. 0.45 |
| ss_0p665v_0c | 0.11 .. 0.49 | 0.11 .. 0.49 | 0.13 .. 0.49 | 0.13 .. 0.47 | 0.13 .. 0.47 | 0.13 .. 0.47 | 0.15 .. 0.47 | 0.15 .. 0.47 |
| ff_0p735v_0c | 0.13 .. 0.55 | 0.13 .. 0.55 | 0.13 .. 0.55 | 0.13 .. 0.55 | 0.13 .. 0.55 | 0.15 .. 0.55 | 0.15 .. 0.55 | 0.15 .. 0.55 |
| ff_0p735v_100c | 0.13 .. 0.53 | 0.13 .. 0.53 | 0.13 .. 0.53 | 0.13 .. 0.53 | 0.13 .. 0.53 | 0.15 .. 0.53 | 0.15 .. 0.53 | 0.15 .. 0.53 |

## Runs on the follower pump (the cell before)

`make pump-slope CORNER=C` for each corner C, on commit 9227327, two runs at a time (one core each, on a machine
shared with other runs), each into build/signoff/pump-slope-C. Wall minutes a run (tools/run_costs.py on its folder): tt 7.5,
ss 100 C 6.6, ss 0 C 7.8, ff 0 C 7.9, ff 100 C 7.4. A run at tt on the tree just before that commit (the same
circuits and decks) gave every figure that both print the same to its last digit, and so did one at tt on commit
81943e6 (the bench reads the model bench's settings; 8.7 minutes beside another run), and so did one at tt on
commit 2c6c7af, which reads the presets from spice/loop_presets.inc (`make pump-slope CORNER=tt_0p70v_25c
SLOPE_TAG=-check`: least S 1.22 ps/V at 0.510 V, pump power 149.603 uW).

| corner | band / code | compliance of the code (V) | grid | least S (ps/V) | at vctl (V) | S at the top end (ps/V) | lock vctl (V) | stable / unstable lock points | pump power at lock (uW) | line passes apart (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 6 / 8 | 0.09 .. 0.51 | 15 | 1.2 | 0.510 | 1.2 | 0.369 | 1 / 0 | 149.6 | 0.06 |
| ss_0p665v_100c | 2 / 10 | 0.09 .. 0.47 | 14 | 16.4 | 0.470 | 16.4 | 0.316 | 1 / 0 | 132.4 | 0.34 |
| ss_0p665v_0c | 4 / 8 | 0.07 .. 0.47 | 15 | 71.0 | 0.470 | 71.0 | 0.331 | 1 / 0 | 108.5 | 0.23 |
| ff_0p735v_0c | 11 / 8 | 0.15 .. 0.55 | 15 | -82.9 | 0.550 | -82.9 | 0.415 | 1 / 0 | 218.1 | 0.02 |
| ff_0p735v_100c | 9 / 7 | 0.17 .. 0.57 | 15 | -250.2 | 0.570 | -250.2 | 0.365 | 1 / 0 | 223.2 | 0.05 |

The pump's compliance at each code of the trim table (V):

| corner | code 5 | code 6 | code 7 | code 8 | code 9 | code 10 | code 11 | code 13 |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.09 .. 0.53 | 0.09 .. 0.53 | 0.09 .. 0.53 | 0.09 .. 0.51 | 0.09 .. 0.51 | 0.09 .. 0.53 | 0.09 .. 0.53 | 0.09 .. 0.53 |
| ss_0p665v_100c | 0.09 .. 0.45 | 0.09 .. 0.47 | 0.09 .. 0.47 | 0.09 .. 0.45 | 0.09 .. 0.47 | 0.09 .. 0.47 | 0.09 .. 0.47 | 0.11 .. 0.47 |
| ss_0p665v_0c | 0.07 .. 0.49 | 0.07 .. 0.49 | 0.07 .. 0.49 | 0.07 .. 0.47 | 0.07 .. 0.49 | 0.07 .. 0.49 | 0.09 .. 0.49 | 0.09 .. 0.49 |
| ff_0p735v_0c | 0.17 .. 0.55 | 0.15 .. 0.55 | 0.15 .. 0.55 | 0.15 .. 0.55 | 0.15 .. 0.55 | 0.15 .. 0.55 | 0.15 .. 0.55 | 0.15 .. 0.55 |
| ff_0p735v_100c | 0.17 .. 0.57 | 0.17 .. 0.57 | 0.17 .. 0.57 | 0.15 .. 0.57 | 0.15 .. 0.57 | 0.15 .. 0.57 | 0.15 .. 0.57 | 0.15 .. 0.57 |

## The offset curves

Each corner's grid (the figures pK_... of its run):

tt 0.70 V 25 C (band 6, code 8):

| vctl (V) | offset (ps) | d off / d vctl (ps/V) | K_DL (ps/V) | S (ps/V) | D (ps) | detector gain (uA) | I_CP (uA) |
|---|---|---|---|---|---|---|---|
| 0.0900 | +5.041 | -19.6 | 130.3 | 110.7 | 294.91 | 66.1 | 59.4 |
| 0.1200 | +4.452 | -35.6 | 137.6 | 102.0 | 291.00 | 69.0 | 59.5 |
| 0.1500 | +2.907 | -49.3 | 149.2 | 99.9 | 286.65 | 70.3 | 59.0 |
| 0.1800 | +1.492 | -47.1 | 158.6 | 111.5 | 282.05 | 71.8 | 58.5 |
| 0.2100 | +0.082 | -46.4 | 167.1 | 120.7 | 277.14 | 71.7 | 58.2 |
| 0.2400 | -1.290 | -31.8 | 171.3 | 139.6 | 272.02 | 72.2 | 58.1 |
| 0.2700 | -1.825 | -12.1 | 174.3 | 162.2 | 266.86 | 75.5 | 58.0 |
| 0.3000 | -2.014 | +6.1 | 177.5 | 183.6 | 261.56 | 74.8 | 57.9 |
| 0.3300 | -1.456 | +27.4 | 174.0 | 201.4 | 256.21 | 76.0 | 57.9 |
| 0.3600 | -0.370 | +21.1 | 164.4 | 185.5 | 251.12 | 79.5 | 57.9 |
| 0.3900 | -0.193 | -2.6 | 154.4 | 151.8 | 246.34 | 79.4 | 57.9 |
| 0.4200 | -0.529 | -20.8 | 143.0 | 122.2 | 241.86 | 81.1 | 57.9 |
| 0.4500 | -1.442 | -34.3 | 127.6 | 93.3 | 237.76 | 77.5 | 57.7 |
| 0.4800 | -2.588 | -69.3 | 110.1 | 40.8 | 234.20 | 72.9 | 57.5 |
| 0.5100 | -5.601 | -100.4 | 101.7 | 1.2 | 231.15 | 67.4 | 57.0 |

ss 0.665 V 100 C (band 2, code 10):

| vctl (V) | offset (ps) | d off / d vctl (ps/V) | K_DL (ps/V) | S (ps/V) | D (ps) | detector gain (uA) | I_CP (uA) |
|---|---|---|---|---|---|---|---|
| 0.0900 | +2.022 | +17.0 | 145.9 | 162.9 | 288.82 | 70.4 | 67.2 |
| 0.1192 | +2.519 | -7.7 | 156.2 | 148.4 | 284.56 | 75.6 | 69.0 |
| 0.1485 | +1.565 | -33.0 | 170.3 | 137.3 | 279.68 | 78.7 | 69.0 |
| 0.1777 | +0.587 | -31.3 | 176.8 | 145.5 | 274.59 | 81.0 | 68.8 |
| 0.2069 | -0.262 | -23.9 | 183.0 | 159.0 | 269.36 | 82.7 | 68.5 |
| 0.2362 | -0.811 | -13.1 | 186.4 | 173.3 | 263.89 | 83.9 | 68.3 |
| 0.2654 | -1.032 | -2.5 | 185.8 | 183.3 | 258.45 | 85.2 | 68.2 |
| 0.2946 | -0.957 | +5.2 | 183.3 | 188.6 | 253.04 | 86.1 | 68.1 |
| 0.3238 | -0.727 | +8.5 | 177.3 | 185.8 | 247.74 | 86.3 | 68.1 |
| 0.3531 | -0.460 | +7.9 | 168.0 | 175.8 | 242.66 | 85.8 | 68.0 |
| 0.3823 | -0.267 | -0.4 | 157.9 | 157.5 | 237.91 | 84.7 | 68.0 |
| 0.4115 | -0.483 | -23.2 | 146.2 | 123.0 | 233.44 | 83.4 | 67.9 |
| 0.4408 | -1.625 | -73.1 | 131.3 | 58.2 | 229.37 | 81.4 | 67.9 |
| 0.4700 | -4.754 | -107.2 | 123.5 | 16.4 | 225.76 | 77.3 | 68.1 |

ss 0.665 V 0 C (band 4, code 8):

| vctl (V) | offset (ps) | d off / d vctl (ps/V) | K_DL (ps/V) | S (ps/V) | D (ps) | detector gain (uA) | I_CP (uA) |
|---|---|---|---|---|---|---|---|
| 0.0700 | +4.908 | +5.8 | 124.5 | 130.3 | 292.89 | 60.2 | 55.2 |
| 0.0986 | +5.074 | -20.8 | 131.5 | 110.7 | 289.33 | 64.1 | 57.1 |
| 0.1271 | +3.727 | -44.6 | 145.0 | 100.3 | 285.39 | 66.2 | 57.0 |
| 0.1557 | +2.526 | -37.8 | 154.3 | 116.5 | 281.05 | 67.8 | 56.7 |
| 0.1843 | +1.564 | -30.2 | 163.5 | 133.3 | 276.56 | 68.6 | 56.5 |
| 0.2129 | +0.797 | -23.7 | 176.0 | 152.3 | 271.70 | 69.3 | 56.4 |
| 0.2414 | +0.209 | -19.2 | 182.6 | 163.4 | 266.51 | 69.8 | 56.4 |
| 0.2700 | -0.301 | -10.3 | 183.4 | 173.2 | 261.27 | 70.4 | 56.3 |
| 0.2986 | -0.379 | +7.3 | 182.9 | 190.2 | 256.02 | 71.9 | 56.3 |
| 0.3271 | +0.116 | +15.8 | 176.7 | 192.4 | 250.83 | 72.9 | 56.3 |
| 0.3557 | +0.520 | -3.5 | 167.2 | 163.7 | 245.93 | 74.1 | 56.3 |
| 0.3843 | -0.087 | -18.5 | 155.1 | 136.6 | 241.26 | 74.2 | 56.3 |
| 0.4129 | -0.537 | -17.7 | 140.5 | 122.8 | 237.06 | 72.5 | 56.2 |
| 0.4414 | -1.098 | -33.8 | 126.5 | 92.7 | 233.24 | 70.1 | 56.1 |
| 0.4700 | -2.472 | -48.0 | 119.1 | 71.0 | 229.84 | 65.7 | 55.8 |

ff 0.735 V 0 C (band 11, code 8):

| vctl (V) | offset (ps) | d off / d vctl (ps/V) | K_DL (ps/V) | S (ps/V) | D (ps) | detector gain (uA) | I_CP (uA) |
|---|---|---|---|---|---|---|---|
| 0.1500 | +3.789 | -45.4 | 142.9 | 97.5 | 293.69 | 73.8 | 61.2 |
| 0.1786 | +2.491 | -42.8 | 149.3 | 106.5 | 289.61 | 73.6 | 60.4 |
| 0.2071 | +1.343 | -37.4 | 162.2 | 124.8 | 285.17 | 77.2 | 59.9 |
| 0.2357 | +0.358 | -30.7 | 171.0 | 140.3 | 280.35 | 78.5 | 59.6 |
| 0.2643 | -0.415 | -19.1 | 173.0 | 153.9 | 275.39 | 81.5 | 59.5 |
| 0.2929 | -0.736 | -4.4 | 173.4 | 169.0 | 270.45 | 80.7 | 59.5 |
| 0.3214 | -0.669 | +7.6 | 172.0 | 179.6 | 265.49 | 80.4 | 59.5 |
| 0.3500 | -0.302 | +12.7 | 166.7 | 179.4 | 260.63 | 81.3 | 59.5 |
| 0.3786 | +0.055 | +11.8 | 159.3 | 171.0 | 255.95 | 79.6 | 59.5 |
| 0.4071 | +0.369 | +4.6 | 150.1 | 154.7 | 251.54 | 75.8 | 59.5 |
| 0.4357 | +0.316 | -1.7 | 139.1 | 137.4 | 247.38 | 67.8 | 59.4 |
| 0.4643 | +0.273 | -20.9 | 125.4 | 104.4 | 243.58 | 68.3 | 59.3 |
| 0.4929 | -0.882 | -80.9 | 111.6 | 30.7 | 240.21 | 67.5 | 59.2 |
| 0.5214 | -4.339 | -151.4 | 102.0 | -49.4 | 237.21 | 65.0 | 58.7 |
| 0.5500 | -9.535 | -181.7 | 98.8 | -82.9 | 234.38 | 63.4 | 57.8 |

ff 0.735 V 100 C (band 9, code 7):

| vctl (V) | offset (ps) | d off / d vctl (ps/V) | K_DL (ps/V) | S (ps/V) | D (ps) | detector gain (uA) | I_CP (uA) |
|---|---|---|---|---|---|---|---|
| 0.1700 | +2.644 | -57.2 | 177.3 | 120.2 | 286.09 | 69.7 | 54.5 |
| 0.1986 | +1.009 | -48.6 | 181.5 | 132.9 | 281.02 | 68.9 | 53.9 |
| 0.2271 | -0.134 | -30.0 | 184.9 | 154.9 | 275.73 | 71.1 | 53.4 |
| 0.2557 | -0.704 | -11.9 | 184.3 | 172.4 | 270.46 | 73.2 | 53.1 |
| 0.2843 | -0.816 | +2.2 | 184.2 | 186.4 | 265.19 | 73.9 | 52.9 |
| 0.3129 | -0.577 | +16.6 | 182.2 | 198.8 | 259.93 | 73.2 | 52.8 |
| 0.3414 | +0.134 | +23.8 | 177.1 | 200.8 | 254.78 | 73.0 | 52.8 |
| 0.3700 | +0.779 | +18.0 | 169.7 | 187.7 | 249.82 | 73.8 | 52.8 |
| 0.3986 | +1.163 | +13.8 | 161.5 | 175.3 | 245.08 | 72.0 | 52.7 |
| 0.4271 | +1.570 | -1.7 | 151.9 | 150.3 | 240.59 | 66.8 | 52.7 |
| 0.4557 | +1.065 | -36.0 | 139.7 | 103.8 | 236.40 | 66.1 | 52.7 |
| 0.4843 | -0.488 | -72.6 | 125.8 | 53.2 | 232.60 | 67.4 | 52.6 |
| 0.5129 | -3.085 | -144.3 | 112.7 | -31.6 | 229.21 | 65.9 | 52.4 |
| 0.5414 | -8.717 | -268.7 | 98.3 | -170.4 | 226.17 | 53.7 | 51.9 |
| 0.5700 | -18.442 | -340.0 | 89.8 | -250.2 | 223.60 | 44.0 | 50.9 |

## What the figures say

- Within each lock code's compliance the slope stays positive at tt and at both slow corners, and turns negative
  at the top of the compliance at both fast corners: at ff 0 C S falls from +30.7 ps/V at 0.493 V to -49.4 ps/V
  at 0.521 V and -82.9 ps/V at 0.550 V, at ff 100 C from +53.2 ps/V at 0.484 V to -31.6 ps/V at 0.513 V and
  -250.2 ps/V at 0.570 V (the offset there -18.4 ps). At tt it comes to +1.2 ps/V at the compliance's top
  (0.51 V, the slope over the last step; -70.4 ps/V there by central differences, the next section) and at
  ss 100 C to +16.4 ps/V (0.47 V, over the last step). No lock point holds where S < 0 (at the fast corners above
  about 0.50 V), and a loop that the ripple, drift or a start takes past the next place where D - T = off again
  (at tt at 0.566 V, the next section) runs on to the rail, as the ripple runs did to 0.607 V
  (doc/failures/ripple-lock-point-runaway.md).
- The cause is the offset's fall, not the line: K_DL falls smoothly toward the top (from about 175 ps/V in the
  middle to 90 .. 124 ps/V at the top), while d off / d vctl goes from +8 .. +27 ps/V in the middle to -48 ps/V
  (ss 0 C), -100 .. -107 ps/V (tt, ss 100 C) and -182 .. -340 ps/V (ff) at the top: the dum follower's offset
  against vctl (doc/failures/cp-follower-offset-against-vctl.md).
- Near the bottom of the compliance the offset falls with vctl too (down to -33 .. -57 ps/V within its lowest
  0.1 V at every corner), a second, milder dip of S (to about 100 ps/V at tt, ss 0 C and ff 0 C).
- Every corner's lock point lies in the middle (0.32 .. 0.42 V), where S is about 150 .. 200 ps/V, 2 to 11 % above
  K_DL alone: the offset rises with vctl there at every corner.
- The pump cell's supply power at the lock point is 108 to 223 uW (tt 149.6 uW; the loop bench's power by block
  gives the pump 146.3 uW at tt, doc/power_blocks.md).

## Beyond the compliance's top at tt

The bench's ends take one-sided differences, so the figure at the top end is the slope over the last step: at tt
+1.2 ps/V at 0.51 V. `make pump-slope CORNER=tt_0p70v_25c SLOPE_TAG=-above6 SLOPE_ARGS="--above 0.06"` (commit
b75d320, the same decks; 9.7 minutes) runs the grid on by two steps, to 0.57 V. Up to 0.48 V it gives the same offsets
to the last digit and delays within 0.03 ps (the line's decks run over another grid: K_DL and S within 1.1 ps/V, a
measure of the line's repeatability), and

| vctl (V) | offset (ps) | d off / d vctl (ps/V) | K_DL (ps/V) | S (ps/V) | D (ps) | detector gain (uA) | I_CP (uA) |
|---|---|---|---|---|---|---|---|
| 0.4800 | -2.588 | -69.3 | 110.1 | +40.8 | 234.21 | 72.9 | 57.5 |
| 0.5100 | -5.601 | -168.0 | 97.6 | -70.4 | 231.16 | 67.4 | 57.0 |
| 0.5400 | -12.666 | -329.0 | 83.5 | -245.5 | 228.35 | 50.5 | 56.0 |
| 0.5700 | -25.341 | -422.5 | 73.3 | -349.2 | 226.15 | 41.4 | 54.1 |

So at tt, too, S is negative at the compliance's top (-70.4 ps/V at 0.51 V by central differences), and D - T = off
holds a second time, at 0.566 V, an unstable lock point: above it the loop drives vctl on to the rail. At 0.60 V
(`SLOPE_ARGS="--above 0.09"`, SLOPE_TAG=-above, the same commit) the charge did not cross zero within -40 ps and the
run stopped there. Every corner's end values in the tables above are one-sided in the same way: the slope over
the grid's last step.

## The pump's device split at tt, on the servoed pump

`make pump-sensitivity CORNER=tt_0p70v_25c PUMP_GROUPS= PFD_TAG=-v60` (benches/pfd_sensitivity.py --pump, no
groups: benches/pump_groups_cp.json names the follower pump's devices) on commit 867f982 (cells/cp the servoed pump
of doc/attempts/static_phase_error_mismatch-6.md), one core, 20.0 minutes (tools/run_costs.py), beside other runs.
The same method as below: pump code 8, vctl held at 0.35 V, 4 GHz; nominal offset -0.176 ps, detector gain
93.56 uA; each of the 118 transistors of cp with delvtrand = +15 mV alone. The root-sum-square, the first-order
sigma of the pump's offset, is 4.70 ps (24.86 ps on the follower pump, below); A1's eight transistors give 4.63 ps
of it, every other transistor together 0.78 ps.

The 15 largest:

| rank | transistor | nets (d g s) | device | shift (ps) |
|---|---|---|---|---|
| 1 | N104 | oa b1 vss | nmos_slvt nfin=4 l=42n | +2.0175 |
| 2 | N96 | a1 vctl vss | nmos_rvt nfin=4 l=42n | -2.0057 |
| 3 | N97 | oa dum vss | nmos_rvt nfin=4 l=42n | +1.8186 |
| 4 | N99 | oa a1 vdd | pmos_slvt nfin=4 l=42n | -1.6030 |
| 5 | N101 | b1 vctl vdd | pmos_rvt nfin=4 l=42n | +1.4736 |
| 6 | N103 | b1 b1 vss | nmos_slvt nfin=4 l=42n | -1.4450 |
| 7 | N98 | a1 a1 vdd | pmos_slvt nfin=4 l=42n | +1.3473 |
| 8 | N102 | oa dum vdd | pmos_rvt nfin=4 l=42n | -1.1978 |
| 9 | N84 | px gs1 vctl | pmos_slvt nfin=16 l=21n | -0.3421 |
| 10 | N85 | px gs2 dum | pmos_slvt nfin=16 l=21n | +0.3101 |
| 11 | N86 | ny gs3 vctl | nmos_slvt nfin=16 l=21n | +0.2552 |
| 12 | N77 | gs1 up vdd | pmos_rvt nfin=8 l=21n | +0.2128 |
| 13 | N80 | gs3 dnb vss | nmos_rvt nfin=8 l=21n | -0.2124 |
| 14 | N79 | gs2 upb vdd | pmos_rvt nfin=8 l=21n | -0.1831 |
| 15 | N81 | gs3 dnb vdd | pmos_rvt nfin=8 l=21n | +0.1667 |

What it says: A1's offset alone is left. A1 holds dum at vctl plus its input offset, and at every turn-on both
switch nodes px and ny (about 6 and 7 fF) move from dum to vctl, so each cycle they put about (C_px + C_ny) x Vos
into vctl, both of one sign: 13 fF x 15 mV is about 0.2 fC, 2.1 ps at this gain, the size of each A1 transistor's
shift. A1's loads (slvt mirrors) weigh as much as its inputs. The mismatch bench's own split at tt on the same commit
(`make mismatch-diag CORNER=tt_0p70v_25c MM_TAG=only-B MM_ARGS="--only B"`, each seed's offsets on block B alone)
gives the largest |e*| of 20 seeds: cp 21.33 ps (median 7.98 ps), pfd 6.16 ps (median 1.13 ps), rbias 0.88 ps and
the line, its buffers, samplers, divider and filter together 0.89 ps: the seeds' spread is about twice the first
order's 4.70 ps sigma, so the shift grows faster than the offsets where a seed balances far along vctl.

## The pump's device split at tt, on the follower pump (the cell before)

`make pump-sensitivity CORNER=tt_0p70v_25c` (benches/pfd_sensitivity.py --pump --groups benches/pump_groups_cp.json)
on commit 9227327, the cells/cp of d403699, one core, 18.5 minutes (tools/run_costs.py). The detector of
meas/pump.py at pump code 8 (tt's lock code) with vctl held at 0.35 V, 4 GHz: the nominal offset -0.620 ps and the
detector's gain 79.56 uA (charge a cycle per second of phase error) from shifts -4 / 0 / +4 ps; then for each of
the 131 transistors of cp a netlist with that transistor's delvtrand = +15 mV alone, the pump's operating point
from it and one detector run at the nominal offset's phase error; the shift is -(its charge - the nominal charge)
/ the gain. The root-sum-square over every transistor, the first-order sigma of the offset with an independent
15 mV sigma on each, is 24.86 ps (the mismatch bench's pump share at tt, its seeds' linear shifts at their own lock
points: 28.59 ps, doc/static-error-budget.md).

The 15 largest:

| rank | transistor | group | nets (d g s) | device | shift (ps) |
|---|---|---|---|---|---|
| 1 | N74 | sink_legs | ny gn3 vss | nmos_rvt nfin=96 l=42n | +12.177 |
| 2 | N94 | replica | rny gnb vss | nmos_rvt nfin=12 l=42n | -9.780 |
| 3 | N75 | source_legs | px gp3 vdd | pmos_rvt nfin=96 l=42n | -9.295 |
| 4 | N90 | replica | rpx gpb vdd | pmos_rvt nfin=12 l=42n | +9.181 |
| 5 | N110 | follower_a2 | o1 vctl vss | nmos_rvt nfin=4 l=42n | -5.858 |
| 6 | N111 | follower_a2 | fa dum vss | nmos_rvt nfin=4 l=42n | +5.697 |
| 7 | N118 | follower_a2 | o1 fb vss | nmos_slvt nfin=4 l=42n | -5.173 |
| 8 | N117 | follower_a2 | fb fb vss | nmos_slvt nfin=4 l=42n | +5.026 |
| 9 | N113 | follower_a2 | o1 fa vdd | pmos_slvt nfin=4 l=42n | +4.635 |
| 10 | N112 | follower_a2 | fa fa vdd | pmos_slvt nfin=4 l=42n | -4.443 |
| 11 | N115 | follower_a2 | o1 vctl vdd | pmos_rvt nfin=4 l=42n | +4.226 |
| 12 | N116 | follower_a2 | fb dum vdd | pmos_rvt nfin=4 l=42n | -3.884 |
| 13 | N31 | reference | vbpf vbpf vdd | pmos_rvt nfin=8 l=42n | +1.756 |
| 14 | N42 | sink_legs | ny gnb vss | nmos_rvt nfin=12 l=42n | +1.525 |
| 15 | N43 | source_legs | px gpb vdd | pmos_rvt nfin=12 l=42n | -1.171 |

The root-sum-square by group (the groups of benches/pump_groups_cp.json, by role in cells/cp's opening comment):

| group | transistors | rss (ps) |
|---|---|---|
| follower_a2 (the dum follower) | 10 | 13.893 |
| replica (the unit leg pair and its pass gate) | 7 | 13.414 |
| sink_legs | 5 | 12.272 |
| source_legs | 5 | 9.368 |
| reference (the vbpf, vbn and vbp diodes and mirrors) | 6 | 2.080 |
| match_amp_a1 | 12 | 1.306 |
| switches (steering) | 6 | 0.816 |
| switch_drivers | 8 | 0.384 |
| servo_a3 | 16 | 0.150 |
| leg_gates (the legs' pass gates) | 30 | 0.117 |
| code_logic | 26 | 0.000 |
| all | 131 | 24.863 |

What it says:

- Three parts set the pump's offset, about equally: the dum follower (each of its ten transistors 3.9 to 5.9 ps),
  the replica pair (N90, N94: 9.2 and 9.8 ps) and the legs that carry code 8's current (the 8-unit pair N74, N75:
  12.2 and 9.3 ps; the base unit pair N42, N43: 1.5 and 1.2 ps). The legs of the code's other bits carry no current
  and give nothing.
- The match loop A1 makes the replica's source and sink equal, so a replica transistor's error is copied into every
  leg (the replica shifts nearly equal and opposite to the legs'), and nothing corrects a leg against the replica.
  The servo A3 sets the sink current's level, which A1 then follows on the source side, so its own offsets cancel
  (0.15 ps).
- The follower's offset, dum - vctl, is shared into vctl at each switch turn-on by the legs' and switches'
  junctions on px and ny, about 60 fF (doc/failures/cp-follower-offset-against-vctl.md): one transistor's 15 mV
  moves dum - vctl by some millivolts and the offset by about 5 ps.
- The legs and the replica run near weak inversion: +15 mV of delvtrand on N74 raises the sink current of code 8
  from 57.8 to 83.4 uA (+44 %; on N75 the source current from 58.0 to 77.6 uA), so the legs' shifts are first
  order only in name. In this kit's models a positive delvtrand raises the current of both nmos and pmos devices
  (an nmos_rvt and a pmos_rvt of one fin, l = 42 nm, at |Vgs| = 0.3 V and |Vds| = 0.35 V: 0.245 -> 0.391 uA and
  0.272 -> 0.399 uA with +15 mV); the signs in the table follow it, the rss does not depend on it.
