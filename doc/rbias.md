# The bias rbias: operating point, bandwidth and what it does to the line's supply sensitivity

rbias is a fixed-current mirror: 10 uA into the diode Nd0, Nm1 (8 fins) sinking from the diode-connected header
replica Nrp (vbp), Nm2 (8 fins, gate vbp) sourcing into the diode-connected footer replica Nrn (vbn), and vmid from
a stack of five diodes (the comment of cells/rbias.sch has the topology and sizes). This note gives what the bias's
own bench measured, and what a replica loop in its place could buy.

Every figure here: `make rbias CORNER=C` (`signoff sim build/rbias-benches.toml rbias --corner C`; benches/rbias.py,
its module text has the method), on commit 4dd3f09 with the bench's files (benches/rbias.py, the Makefile's rbias
rule) not yet committed; schematic (the cells' xschem netlists, {cwire} 0.15 fF, junction areas by the per-fin
rule). The lock points are the corner's at 4 GHz (band and vctl as benches/loop.sp gives them). A corner's run takes
about 11 minutes of one core (one ngspice run at a time).

## Operating point

rbias with the twelve dl_stages of patap_top on vbp and vbn (their gates: 24 headers, 24 footers and 12 follower
sinks), DC sweep of the supply over vdd +-5 %; currents and regions at the corner's vdd, Vds/Vdsat against BSIM-CMG's
vdssat.

| corner | I(Nd0) uA | I(Nm1) uA | I(Nm2) uA | I(vmid stack) uA | Nm1 Vds / Vdsat | Nm2 Vds / Vdsat | Nm1, Nm2 gds/gm |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 10.00 | 21.06 | 38.49 | 1.83 | 0.058 / 0.157 V (0.37) | 0.089 / 0.288 V (0.31) | 1.46, 2.09 |
| ss_0p665v_100c | 10.00 | 14.17 | 23.86 | 2.89 | 0.043 / 0.193 V (0.22) | 0.085 / 0.334 V (0.26) | 3.26, 2.51 |
| ss_0p665v_0c | 10.00 | 15.33 | 26.50 | 0.50 | 0.041 / 0.166 V (0.25) | 0.077 / 0.271 V (0.28) | 2.86, 2.32 |
| ff_0p735v_0c | 10.00 | 28.95 | 58.33 | 2.29 | 0.085 / 0.135 V (0.63) | 0.098 / 0.266 V (0.37) | 0.47, 1.66 |
| ff_0p735v_100c | 10.00 | 26.77 | 51.58 | 9.21 | 0.085 / 0.160 V (0.53) | 0.105 / 0.323 V (0.33) | 0.70, 1.87 |

Nm1 and Nm2 run in triode at every corner and at both ends of the sweep (Vds/Vdsat at most 0.77 for Nm1, at ff 0 C
and vdd +5 %, and 0.39 for Nm2); the enable switch Nse1 too (0.25 to 0.27). Nd0, Nrp, Nrn and the vmid stack are
diode-connected, in saturation. So the replica currents are not the 40 and 160 uA of the fin ratios
(doc/failures/rbias-mirror-triode.md).

| corner | vbp V (-5 %, vdd, +5 %) | vbn V | vmid V | dvbp/dvdd | dvbn/dvdd | dvmid/dvdd | d ln I / d vdd, header / footer replica |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.115, 0.131, 0.148 | 0.583, 0.611, 0.640 | 0.399, 0.420, 0.441 | 0.459 | 0.803 | 0.600 | 3.54 / 3.99 /V |
| ss_0p665v_100c | 0.101, 0.112, 0.124 | 0.553, 0.580, 0.606 | 0.379, 0.399, 0.419 | 0.351 | 0.794 | 0.600 | 3.82 / 4.42 /V |
| ss_0p665v_0c | 0.093, 0.106, 0.119 | 0.562, 0.589, 0.616 | 0.379, 0.399, 0.419 | 0.392 | 0.807 | 0.600 | 4.30 / 4.73 /V |
| ff_0p735v_0c | 0.142, 0.164, 0.188 | 0.608, 0.637, 0.665 | 0.419, 0.441, 0.463 | 0.622 | 0.773 | 0.600 | 2.64 / 3.38 /V |
| ff_0p735v_100c | 0.150, 0.169, 0.190 | 0.601, 0.630, 0.658 | 0.419, 0.441, 0.463 | 0.548 | 0.777 | 0.600 | 2.66 / 3.34 /V |

A current replica would give dvbp/dvdd = 1 (the headers' Vsg held) and dvbn/dvdd = 0 (the footers' Vgs held); the
mirror gives the headers 0.38 to 0.65 V of Vsg and the footers 0.77 to 0.81 V of Vgs a volt of supply, and the
replica currents rise by 2.6 to 4.7 % a 10 mV. In the line's own runs (the stepped transients below, vbp and vbn
averaged over the measured window with the line switching) dvbp/dvdd was 0.466, 0.362, 0.397, 0.632, 0.563 and
dvbn/dvdd 0.799, 0.789, 0.804, 0.767, 0.768 (corners in the tables' order): within 0.011 of the DC figures. vmid is
3/5 vdd exactly (a ratio); vbcp is Nd0's gate, 0.408 to 0.470 V, and does not move with the supply (iref comes
from its own supply in the bench).

## Bandwidth

The same deck, .ac with the supply at 1 V ac: g_p = (vbp - vdd) / vdd and g_n = vbn / vdd; the frequency at which
each departs from its DC value by 1/sqrt(2) of it (a single pole's -3 dB frequency). At tt the response is a single
pole to within the sweep's points (|g_p| 0.541 at DC, 0.502 at 100 MHz, 0.333 at 316 MHz, 0.126 at 1 GHz).

| corner | g_p DC | f_vbp | g_n DC | f_vbn |
|---|---|---|---|---|
| tt_0p70v_25c | -0.541 | 256 MHz | 0.803 | 412 MHz |
| ss_0p665v_100c | -0.649 | 230 MHz | 0.794 | 361 MHz |
| ss_0p665v_0c | -0.608 | 272 MHz | 0.807 | 412 MHz |
| ff_0p735v_0c | -0.379 | 233 MHz | 0.774 | 419 MHz |
| ff_0p735v_100c | -0.453 | 205 MHz | 0.777 | 377 MHz |

The bias follows the supply to 205 MHz or more: at the specification's 5 MHz ripple it acts as at DC (a single
pole at 256 MHz lags 1.1 degrees there, at tt). From the poles and the nodes' conductance (at tt gm of Nrp 131 uS
and the Nse1 - Nm1 branch about 160 uS at vbp; gm of Nrn 184 uS and gds of Nm2 336 uS at vbn) each line carries
about 0.2 pF of gate. A large step recovers far more slowly than the pole says: after a start from every net at
0 V (the bench's first run), over 1.2 to 1.9 ns, vbn averaged 0.38 to 0.46 V against its 0.58 to 0.64 V and vbp
0.16 to 0.26 V against 0.11 to 0.17 V. A kick that lifts vbp turns the diode Nrp off, so only Nm1's 14 to 29 uA
pull vbp back, 0.2 pF at about 0.1 V a ns, and while vbp is high Nm2 drives vbn weakly
(doc/failures/dl-bias-settling.md saw the same at the line's start). A 20 mVpp ripple is far from that.

## The line's supply sensitivity

The open-loop macro at the lock point, the line's delay ph0 -> fbb (meas/supply.py's timing), the supply stepped by
-10 and +10 mV from a common state; rbias live, vbp and vbn held fixed at their nominal values, held as a perfect
current replica would hold them (vbp a fixed Vsg below vdd, vbn a fixed Vgs above vss), only vbn so held, and rbias
live with iref at 5 uA. Slopes in ps/V; the delay is the mean of the two stepped runs.

| corner | band, vctl | delay | live | fixed | replica | footer only | iref 5 uA (delay) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 6, 0.38 V | 246.42 ps | -220.23 | -242.30 | -170.15 | -208.62 | -202.48 (249.77 ps) |
| ss_0p665v_100c | 2, 0.32 V | 247.55 ps | -227.18 | -235.60 | -165.23 | -210.25 | -221.10 (249.27 ps) |
| ss_0p665v_0c | 4, 0.39 V | 240.19 ps | -301.02 | -318.41 | -234.56 | -285.40 | -292.91 (242.11 ps) |
| ff_0p735v_0c | 11, 0.43 V | 246.12 ps | -176.92 | -215.92 | -144.63 | -170.90 | -152.01 (252.40 ps) |
| ff_0p735v_100c | 10, 0.50 V | 244.60 ps | -168.82 | -204.24 | -132.07 | -163.27 | -145.31 (250.20 ps) |

| corner | a perfect replica removes | of it the header's / the footer's | the mirror adds to the replica's slope | fixed levels add | iref 5 uA removes |
|---|---|---|---|---|---|
| tt_0p70v_25c | 22.74 % | 17.47 / 5.27 points | 29.43 % | 10.02 % | 8.06 % |
| ss_0p665v_100c | 27.27 % | 19.81 / 7.45 | 37.49 % | 3.70 % | 2.68 % |
| ss_0p665v_0c | 22.08 % | 16.89 / 5.19 | 28.33 % | 5.78 % | 2.70 % |
| ff_0p735v_0c | 18.25 % | 14.85 / 3.40 | 22.33 % | 22.04 % | 14.08 % |
| ff_0p735v_100c | 21.77 % | 18.48 / 3.29 | 27.83 % | 20.98 % | 13.93 % |

The held variants' delays equal the live one within 0.02 ps, so the holding changes the operating point of the
line by nothing that the slope could carry. The mirror's partial tracking is worth 4 to 22 % against fixed levels;
a perfect current replica would take a further 18 to 27 % of the line's slope away, three quarters of it or more by
the header's Vsg. At 5 uA Nm1 comes nearer saturation (vbp follows the supply by 0.93 to 0.96 V/V at ff, 0.51 to
0.78 at tt and ss), which buys 3 to 14 % and slows the line by 1.7 to 6.3 ps.

What that is worth to the specification: the row supply_ripple_jitter (the model, with the line's and buffers'
slopes at the longest lock delay) is met at every corner with 14 % of margin at its worst, ss 0.665 V 0 C (2.579 ps
against 3 ps, doc/wire2x.md, 15.9 % with doubled wire loads). If the line's part of that corner's slope (-426.5 of
-481.0 ps/V at the last tap, band 5 at 3.2 GHz, tests/cases/params_ss_0p665v_0c.json from the model bench on commit
28468b0) fell by this note's 22 % at 4 GHz, the tap's slope would fall by about 19 % and dj_ripple_ps to about
2.1 ps: an estimate, scaled by the tap's slope, with the share measured at another lock point than the model's.

## A replica loop

Not built; the case for it is the 18 to 27 % above. The mirror cannot hold the replicas' currents because its
current sources have no headroom: for light starving the header replica's Vsg is most of the supply, so Nm1 sinks
from 0.11 to 0.17 V, and the footer replica's Vgs leaves Nm2 0.08 to 0.11 V. For the same reason a plain amplifier
cannot drive vbp or vbn itself (its output would have to swing to within 0.1 V of a rail). A loop can sense on the
side of the replicas where there is room, and drive the lines through one device each:

- header: a second header replica Nrp' (pmos_rvt nfin=2 l=42n, gate vbp, source vdd), not diode-connected; its
  drain h is sunk by an nmos mirror of iref (l=42n), whose drain sits some 0.5 V above vss, in saturation at every
  corner. An error amplifier (an nmos input pair, pmos mirror load, tail from iref) compares h with the vmid stack's
  top tap k3 (4/5 vdd, so that Nrp' works at vdd/5, 0.13 to 0.15 V, about a conducting stage header's drop) and
  drives the gate of an nmos No_p that pulls vbp down against the diode Nrp (in place of Nm1). The loop settles
  where Nrp' passes the sink's current: the headers' gate drive is held against supply and process. A Miller
  capacitor from vbp to No_p's gate splits the poles of the amplifier's output and of vbp (about 0.2 pF of gate);
- footer: the same turned over: Nrn' (gate vbn, source vss) with its drain fed by a saturated pmos mirror of iref
  and compared with the stack's bottom tap k1 (vdd/5) by a pmos-input amplifier that drives a pmos Po_n pulling
  vbn up against the diode Nrn (in place of Nm2);
- the enable keeps its pull-up of vbp and pull-down of vbn and gates the amplifiers' tails.

Expected figures (estimates, not simulated): the line's supply slope near the replica column above (-170 ps/V at
tt, -235 ps/V at ss 0 C against -220 and -301), less what the loop's finite gain leaves (with 30 dB about 3 % of
the supply reaches the gate drive); the replicas' currents set by iref at every corner instead of the mirror's 14
to 29 uA and 24 to 58 uA; some 20 to 40 uA more from the supply; a loop unity-gain frequency of some tens of MHz
(an amplifier gm of 50 uS on a 0.2 pF Miller capacitor gives about 40 MHz) instead of the mirror's 205 to 272 MHz,
still well above the 5 MHz ripple, and a settling after the enable or a start kick set by the loop's slew rather
than by Nm1's current alone. It moves vbp and vbn at every corner but the one that it is set at, and with them the
line's delay table, the trim table, the presets and the model's parameter sets: every design input would be
regenerated. A smaller step in the same direction, without a loop: a lower iref (at 5 uA Nm1 comes nearer
saturation and the slope falls by 3 to 14 %, most at ff), which also moves every design input.

## Method notes

- The DC and AC deck is rbias with the twelve stages, not the whole macro, whose operating point does not solve from
  a cold start (doc/failures/rbias-macro-op.md); at DC the gates draw no current.
- The line's runs take `rshunt=1e12` (doc/failures/rbias-held-footer-op.md).
- The held levels are the DC sweep's values at the corner's vdd; the live runs' window means agree with them to
  within the dvbp and dvbn figures above, and the held variants' delays with the live one.
