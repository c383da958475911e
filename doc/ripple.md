# The supply ripple on transistors against the model

The row supply_ripple_jitter is judged on the model (the specification: "model, using the simulated supply
sensitivity"): the model bench measures the line's and the reference path's supply sensitivity with vctl held by a
source and the supply stepped at DC (meas/supply.py), and model.loop.ripple_jitter_pp turns them into the jitter at
the last tap, 2A |S_line E + S_out|, E = 1 - H at 5 MHz. This note holds that model against the closed loop on
transistors with the specification's ripple on the macro's supply.

## What was run

- `make ripple RIPPLE_CORNERS="tt_0p70v_25c ss_0p665v_0c ss_0p665v_100c ff_0p735v_0c ff_0p735v_100c"` on the working
  tree of commit 4dd3f09 with this change's tools (tools/ripple_deck.py, benches/ripple_post.py, meas/ripple.py;
  cells/ as on commit 5aeb164, which the deck and the model's parameter sets were made on): benches/loop.sp, every
  line unchanged but a 20 mVpp 5 MHz sine on vdd from the run's start (the clock drivers and iref on their own
  clean supply), run to 260 ns at a 3 ps step, the lock point of the loop bench's presets (4 GHz, the band and pump
  code of each corner's cold start in the model). Five runs at once, one thread each, about 75 minutes of one core
  each on a machine with eight runs at once. Schematic.
- `make ripple-point CORNER=tt_0p70v_25c RIPPLE_POINT=3.2,9,9,0.492` and `make ripple-point
  CORNER=ss_0p665v_100c RIPPLE_POINT=4.4,2,9,0.468`: the same deck at the two cold-start lock points that the model
  bench puts nearest an end of the pump's compliance (its new figures vctl_room_mv, vctl_room_after_ripple_mv: tt
  at 3.2 GHz 18 mV under code 9's top with a ripple amplitude of 27 mV on vctl; ss 100 C at 4.4 GHz 2 mV under
  code 9's top), started at the model's lock vctl.
- benches/ripple_post.py reads each run over its last whole ripple period (60 to 260 ns) and the model at the same
  band and code on the corner's parameter set (tests/cases/params_CORNER.json, the model bench's runs on commit
  28468b0, the same cells).

## The loop bench's lock points (4 GHz)

Transistors: the fitted pk-pk of the last tap (fbb) against the clock input over one ripple period (the fit's
residual rms beside it), the supply's ripple read from the waveform (20.00 mVpp at every corner), vctl over the
period, the detector's mean error, and whether the samplers held the one-period pattern at every cycle. Model: the
row's formula at the model's lock vctl of that band and code.

| corner | band / code | transistors (ps) | residual rms (ps) | model (ps) | model - transistors | vctl mean, pk-pk (V, mV) | model's vctl (V), pk-pk (mV) | static error (ps) | lock held |
|---|---|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 6 / 8 | 1.278 | 0.079 | 1.160 | -9.2 % | 0.367, 31.9 | 0.380, 30.1 | -0.06 | yes |
| ss 0.665 V 100 C | 2 / 10 | 1.083 | 0.017 | 1.454 | +34.2 % | 0.339, 29.1 | 0.318, 29.1 | -2.93 | yes |
| ss 0.665 V 0 C | 4 / 8 | 1.926 | 0.089 | 2.014 | +4.6 % | 0.355, 45.1 | 0.386, 41.1 | -2.14 | yes |
| ff 0.735 V 0 C | 11 / 8 | 1.464 | 0.117 | 0.736 | -49.8 % | 0.396, 30.2 | 0.429, 26.0 | +2.00 | yes |
| ff 0.735 V 100 C | 10 / 8 | **4.386** | 0.325 | 0.794 | -81.9 % | 0.460, 52.3 | 0.495, 28.6 | +0.75 | yes |

(benches/ripple_post.py prints diff_pct as (transistors - model) / model: +10.2, -25.5, -4.4, +99.1, +452.6 %.)
At tt and at the row's worst corner (ss 0 C, where the model gives the row's 2.579 ps at 3.7 GHz) the model lies
within 10 % of the transistors. At ss 100 C it reads 34 % high; at the fast corners it reads half and a fifth of
the transistors, and at ff 100 C the transistors' 4.39 ps is over the specification's 3 ps.

## What the model leaves out

The fit's phasors per millivolt of the supply (real: in phase with the supply's rise; ps/mV), read on the same runs
(ref: phb0 against the clock input, the input stage and one buffer; loop: fb against phb0, what the loop leaves of
the line's ripple; tap = ref + loop):

| corner | tap, transistors | tap, model | ref, transistors | ref in the model (S_out) | loop, transistors | loop in the model (S_line E) |
|---|---|---|---|---|---|---|
| tt | -0.005 - 0.064j | -0.038 - 0.044j | +0.023 - 0.007j | -0.030 | -0.028 - 0.056j | -0.008 - 0.044j |
| ss 100 C | -0.018 - 0.051j | -0.058 - 0.044j | +0.008 - 0.005j | -0.051 | -0.026 - 0.045j | -0.007 - 0.044j |
| ss 0 C | -0.031 - 0.091j | -0.070 - 0.072j | +0.015 - 0.010j | -0.055 | -0.045 - 0.082j | -0.016 - 0.072j |
| ff 0 C | +0.052 - 0.052j | -0.018 - 0.032j | +0.031 - 0.006j | -0.013 | +0.020 - 0.046j | -0.005 - 0.032j |
| ff 100 C | +0.161 - 0.149j | -0.020 - 0.034j | +0.042 - 0.016j | -0.013 | +0.119 - 0.132j | -0.007 - 0.034j |

Two terms are missing from the row's formula:

1. The reference path is on vctl. The input stage (patap_top's xin) is a line stage on the same vctl and band, so
   when the loop moves vctl to cancel the line's ripple it moves the input stage too, by about an eighth of the
   line's correction: the reference path's ripple in the loop is small and of the other sign (+0.008 to +0.042
   ps/mV) where the model, which measures it with vctl held, takes the whole of it, -0.013 to -0.055 ps/mV.
2. The detector's offset moves with vctl. The loop holds D - T = offset(vctl), and vctl follows the ripple by 30
   to 52 mV pk-pk, so the equilibrium moves by sigma x delta-vctl (sigma = d offset / d vctl; the pump's dum
   follower, doc/failures/cp-follower-offset-against-vctl.md). The model bench measures the offset at one vctl.
   At ff 100 C the loop leaves +0.119 ps/mV in phase with the supply where the model's E leaves -0.007: the
   equilibrium moves about 4 ps over the ripple, and vctl moves nearly twice the model's excursion (52 against 29
   mV), as a slope sigma of the same order as K_DL and of the other sign does (G = K_DL + sigma small). The
   response is not linear there: over the high half of the ripple the tap stays within 0.3 ps, over the low half it
   falls by 4.4 ps as vctl climbs to 0.49 V (the run's 10 ns means).

model.loop.ripple_tap_per_volt is the formula with both terms (tap/v = S_out + S_line [E + H (sigma - kdl_in)/G],
G = K_DL + sigma; the row's formula at sigma = kdl_in = 0), and benches/ripple_post.py --blocks evaluates it from
block measurements of sigma and of the reference path's vctl gain (benches/ripple_blocks.py); the figures are in
the next section. The model bench does not measure either yet, so the row still stands on the formula above.

## The corrected formula on block measurements

`make ripple-blocks CORNER=C RB_ARGS="--band B --code C --vctl V"` (benches/ripple_blocks.py through signoff,
schematic, the same tree): on the open-loop macro of meas/supply.py with vctl held at V and V +- 10 mV, the line's
(ph0 to fbb) and the reference path's (ck_p to ph0) slopes against vctl, rho their ratio; and the detector (pfd +
cp, meas.pump.detector_offset) at five vctl 20 mV apart centred on V at the run's pump code, sigma the slope through
the middle three. V is the transistors' mean vctl of the ripple run. Then `benches/ripple_post.py --blocks`:

| corner | rho | detector offset at V - 40 .. V + 40 mV (ps) | sigma (ps/V) | transistors (ps) | row's formula (ps) | corrected (ps) | transistors against corrected |
|---|---|---|---|---|---|---|---|
| tt (V 0.367) | 0.109 | -1.52, -0.82, -0.12, +0.05, -0.23 | +21.8 | 1.278 | 1.160 | 1.124 | +13.7 % |
| ss 100 C (V 0.339) | 0.107 | -0.91, -0.75, -0.58, -0.40, -0.27 | +8.8 | 1.083 | 1.454 | 1.230 | -11.9 % |
| ss 0 C (V 0.355) | 0.102 | -0.15, +0.28, +0.48, +0.10, -0.22 | -4.4 | 1.926 | 2.014 | 1.767 | +9.0 % |
| ff 0 C (V 0.396) | 0.112 | -0.04, +0.04, +0.23, +0.48, +0.54 | +10.9 | 1.464 | 0.736 | 0.655 | +123.5 % |
| ff 100 C (V 0.460) | 0.111 | +1.11, +0.97, +0.44, -0.44, -1.77 | -35.4 | 4.386 | 0.794 | 1.988 | +120.7 % |

The ss 100 C and ff 0 C rows ran beside CI's run of the commit that added these tools (two cores of eight). The
reference path's vctl gain is a tenth of the line's (0.102 to 0.112: one stage's of nine, less the buffer's share).
With both terms the model lies within 14 % of the transistors at tt, ss 100 C and ss 0 C. At ff 0 C the two terms
do not explain the gap: the transistors' reference path and loop both carry about +0.02 to +0.03 ps/mV in phase
with the supply that neither term gives (sigma is small and positive there); the detector's offset against the
supply itself, with vctl held, is a candidate that no bench here measures. At ff 100 C the corrected model moves
from a fifth of the transistors to under half: the offset there is not linear over the ripple's excursion (-35 ps/V
over 0.44 .. 0.48 V, -66 ps/V over 0.48 .. 0.50 V), and the loop's vctl climbs to 0.49 V over the ripple's low
half, where the slope nears the line's K_DL (133 ps/V there) and G = K_DL + sigma falls toward zero, which a slope
taken at the lock point does not see.

## Lock points near the compliance's top

| run | start (model's lock vctl) | transistors: vctl over the period | static error | tap pk-pk | what happened |
|---|---|---|---|---|---|
| tt 3.2 GHz, band 9, code 9 (compliance 0.09 .. 0.51 V) | 0.492 V | 0.416 .. 0.609 V | -8.05 ps (window mean) | 21.5 ps | held at 0.42 to 0.43 V for 90 ns, then, as the supply fell, vctl rose past 0.5 V and ran to 0.607 V, where it stayed with the error at -18.6 ps after the supply came back |
| ss 100 C 4.4 GHz, band 2, code 9 (compliance 0.09 .. 0.47 V) | 0.468 V | 0.563 .. 0.571 V | -9.58 ps | 7.3 ps | vctl left the compliance within 40 ns and sat at 0.565 to 0.570 V, the loop no longer holding its lock point (the error follows the open line's ripple) |

Both are cold-start lock points of the model bench (tt at 3.2 GHz: the row's worst point at tt, model 2.00 ps).
The transistors' lock vctl differs from the model's (at 4 GHz it lies 13 to 35 mV below it at four corners and
21 mV above it at ss 100 C; at tt 3.2 GHz the loop first held at 0.42 V against the model's 0.49 V, at ss 100 C
4.4 GHz it left upward at once), and above about 0.5 V the detector's offset falls faster than the line's gain
(doc/failures/cp-follower-offset-against-vctl.md: at tt -2.00 ps at 0.46 V, -3.95 ps at 0.50 V, no zero within
+-5 ps at 0.54 V), so a loop taken past the compliance's top runs away to the rail instead of coming back
(doc/failures/ripple-lock-point-runaway.md). The band search ends on the largest band whose delay at vmid is under
the period, with the samplers' aperture on either side, so a lock point may lie up to about 70 mV above vmid; with
vmid at 3/5 vdd that reaches the compliance's top at tt and ss 100 C. Not repaired here (signoff/pending:
lock_point_room).

## On the servoed pump, at ff 100 C

`make ripple RIPPLE_CORNERS="ff_0p735v_100c ss_0p665v_0c tt_0p70v_25c"` on the tree of commit 2e6b0cf (its cells, decks
and design inputs those of 3dc75ed; cells/cp the servoed pump
of doc/attempts/static_phase_error_mismatch-6.md, no follower; the deck's preset the loop bench's, band 9 / code 7;
34.6 minutes of wall beside the step bench's runs and CI's run of 3dc75ed); the tt and ss 0 C runs were stopped at their start to keep
cores for CI and were not made. `python3 benches/ripple_post.py --dir
build/signoff/ripple-ff_0p735v_100c/spec/ripple/ff_0p735v_100c --params tests/cases/params_ff_0p735v_100c.json`
(the parameter sets of make design-inputs on 50994ff): at the last tap 1.373 ps fitted (the fundamental) and
1.700 ps raw pk-pk for the 20 mVpp, against 4.386 ps with the follower pump at the same corner and the
specification's 3 ps; the loop stayed locked (taps in order every cycle, vctl 0.339 to 0.370 V inside code 7's
compliance 0.13 .. 0.53 V, static error 1.303 ps). The model's formula gives 0.643 ps there, so the transistors lie
at 2.1 times the model (diff_pct 113.5): the model still leaves out part of the response at this corner, though the
follower's offset against vctl, which gave most of the 4.39 ps, is gone.
