v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 1560 -420 0 0 {name=notes only_toplevel=false value="* dl_stage: one differential current-starved stage of the patap delay line (ASAP7, BSIM-CMG through OSDI).
* Topology: two starved inverters, side A inp -> outn and side B inn -> outp (each side inverts, so outp is
* in phase with inp): pmos header (gate vbp) - input pmos - output - input nmos - nmos footer (gate vbn).
* A weak cross-coupled inverter pair between outp and outn keeps the sides complementary.
* Delay = ln2 * R_eff * C_eff, tuned by the load capacitance on each output:
*   band: b[3:0] switch capacitors 1.4, 2.8, 5.6, 11.6 fF (x cscale), each an ideal capacitor in series with an
*     nmos_slvt switch to vss; code 0 = least capacitance = fastest. A switched-off branch keeps a residue (its
*     capacitor in series with its lower node: the switch's junction and \{cwire\}), and a branch's weight also
*     depends on its switch's on-resistance, so the values are binary in effect, not in value
*     (doc/failures/dl-band-step-nonuniform.md).
*   fine: two nmos_slvt MOS capacitors per output, gate on the output. NvP/NvN have source/drain on vctl: the
*     channel inverts while the output is above vctl + Vt, so vctl up = less capacitance = less delay; alone
*     they tune mostly at low vctl (doc/failures/dl-fine-tune-nonlinear.md). NwP/NwN have source/drain on vs, a
*     source follower of vctl (Nfo, gate vctl, drain vdd; sink Nsk, gate vbn; vs about 0.2 V below vctl
*     at the fast end, held by Cdv): the same curve moved up by the follower's Vgs, so they tune mostly at high
*     vctl. Together the delay falls with vctl over the whole compliance (bench tuning reads each band's two
*     ends; the shape within a band was not rerun with the 8-fin follower).
* Sizes and reasons:
*   input devices nmos/pmos_slvt nfin=6 l=21n: against the fixed load of every output (its own drain junctions,
*     the band branches' residue, the next stage, a phase_buf, \{cwire\}), so that band 0 at the fast end of the
*     fine tune stays well under 1/4.8 GHz at ss_0p665v_100c; slvt for speed at the slow corner.
*   header/footer rvt nfin=64 l=42n: light starving (the limit is well above the input devices' peak current);
*     l=42n against flicker noise; their gates are rbias's vbp/vbn. Fewer fins starve more and slow the fast
*     end at ss (doc/failures/dl-junction-areas-range.md).
*   cross-coupled pair rvt nfin=3 l=42n: keeps the single-ended taps even, weak against the input devices;
*     its drains and gates load both outputs, so no larger than the taps' evenness needs.
*   MOS capacitors nmos_slvt nfin=18 l=84n, two per output: a band's fine-tune range (52 to 69 ps over the
*     pump's compliance at every corner, table below) at least 1.5x the band step over the bands that 3.2 .. 4.8
*     GHz need at the slow corners (overlap 33 % or more there), where the ideal capacitors carry cscale 1.2 and the step is largest against
*     the range. Each fin more slows band 0 at the fast end (the shifted half still tunes there).
*   follower Nfo nmos_slvt nfin=8 l=21n, sink Nsk nmos_rvt nfin=1 l=42n at vbn, Cdv 20 fF x cscale: vs sits
*     the follower's Vgs below vctl and stays put while the outputs switch. The wide follower keeps that Vgs
*     small at the sink's current (an .op of the follower alone: vs 0.254 V at vctl 0.45 V and 0.013 V at 0.11 V,
*     ss_0p665v_100c; 0.177 and 0.004 V with 2 fins), so that at the fast end of the fine tune NwP/NwN invert
*     over less of the output's swing: the fast end widens and the slow end (vs near 0 V) stays. With 2 fins,
*     band 0 at ss_0p665v_100c with doubled wire loads ended at 193.8 ps (5.16 GHz, 7.5 % of margin; the failure
*     note 'dl: with doubled wire loads the line's fast end kept 7.5 % of margin at ss 100 C').
*   band switches nmos_slvt nfin=1,2,2,4 l=21n: the fewest fins (least junction on the floating lower nodes)
*     that still charge their capacitors within a stage delay (doc/failures/dl-band-step-nonuniform.md).
*   band capacitors: the span of the sixteen bands must reach 3.2 GHz at ff_0p735v_0c (band 15 at vctl 0.15 V)
*     while band 0 reaches 4.8 GHz at ss_0p665v_100c; bit 0 is trimmed down and bit 1 up against the
*     weights measured at tt and ss, then scaled 1.2x for the span at ff; bit 3 at 11.6 fF gives band 15 at
*     ff_0p735v_0c back the 1 to 2 ps of slow end that the 8-fin follower takes (range_low keeps 10 % of margin
*     there at both wire loads). Bit 2's two-fin switch leaves the 3 -> 4 step short at the top of vctl (2.2 ps
*     at tt, 2.1 ps at ss_0p665v_100c, -0.1 ps at ss_0p665v_0c, where bands 3 and 4 meet).
* Every local net carries \{cwire\} to vss. Junction areas by the devices' per-fin rule (sym/nfet.sym); the kit's
* model cards set zero fringe capacitance (cfs, cfd), so the schematic is optimistic: see the doubled-wire run.
* Measured (schematic; bench tuning, `signoff sim signoff/patap.toml tuning --corner C [--at cwire=0.3e-15]`,
* benches/tuning.py with meas/linesweep.py: the line as patap_top holds it, every band at the two ends of the
* pump's measured compliance, each band at the period of the rate it serves; this stage, Nfo 8 fins, bit 3 11.6 fF):
*   corner          cwire  vctl          band 0 fast band 15 slow f_high    f_low     fine range band step overlap K_DL
*   tt_0p70v_25c    0.15f  0.09..0.53 V  121.0 ps    533.7 ps    8.27 GHz  1.874 GHz 59.6-68.9  2.3-29.9  54.5 %  135-157
*   ss_0p665v_100c  0.15f  0.11..0.45    167.1       810.8       5.98      1.233     54.3-65.9  2.1-55.1  35.8    160-194
*   ss_0p665v_100c  0.3f   0.11..0.45    185.8       814.5       5.38      1.228     54.1-64.5  7.4-52.2  33.4    159-190
*   ss_0p665v_0c    0.15f  0.09..0.49    147.3       754.2       6.79      1.326     54.6-67.1  -0.1-51.0 43.4    136-168
*   ff_0p735v_0c    0.15f  0.17..0.55    98.3        351.8       10.17     2.843     52.8-59.5  4.1-16.8  71.9    139-157
*   ff_0p735v_0c    0.3f   0.17..0.55    107.6       354.3       9.29      2.822     52.5-58.8  5.9-17.5  69.2    138-155
*   ff_0p735v_100c  0.15f  0.17..0.57    106.4       386.0       9.40      2.591     58.0-64.2  4.7-18.2  71.5    145-161
*   (band 0 fast: at the compliance's top; band 15 slow: at its bottom; fine range and band step in ps, the step
*   over all sixteen bands at the top of vctl, the longest at ss between slow bands that no rate uses; overlap: the
*   least over the pairs that 3.2 .. 4.8 GHz need, as a share of the smaller fine range; K_DL in ps/V, each band's
*   chord slope over the compliance.) 4.8 GHz needs band 0 at 208.3 ps or less, 3.2 GHz band 15 at 312.5 ps or more.
*   Closed loop at tt_0p70v_25c (bench loop, `signoff sim signoff/patap.toml loop --corner tt_0p70v_25c`): locked,
*   static phase error 0.17 ps, lock_start 43.2 ps, settled in 25.5 ns, power 2.416 mW.
*   The larger fine range raises K_DL and the loop bandwidth (bench model with doubled wire loads, `signoff sim
*   signoff/patap.toml model --corner C --at cwire=0.3e-15`): 17.3 .. 37.6 MHz at tt_0p70v_25c, 19.0 .. 38.8 MHz at
*   ff_0p735v_100c. Tap spacing under mismatch at tt_0p70v_25c (bench mismatch): 11.11 ps, unmet against 6 ps.
* Known weaknesses: the fine tune acts on the falling edge only, so the single-ended taps rely on the
* cross-coupled pair for evenness; the switched-off band nodes float and take a few cycles to reach their
* periodic state after the line starts (doc/failures/dl-floating-band-nodes.md); the band step spreads about
* 3x over the corners while the fine-tune range stays near constant; a band far slower than the input loses
* pulses along the line (doc/failures/dl-sweep-period-and-start.md); the first tap spacing depends on what
* drives inp/inn (spice/patap_top.spice holds an input stage for it)."}
C {ipin.sym} -300 -90 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 610 0 0 {name=p2 lab=inn}
C {opin.sym} 1420 610 0 0 {name=p3 lab=outp}
C {opin.sym} 1420 -90 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 1240 0 0 {name=p5 lab=vctl}
C {ipin.sym} -300 1560 0 0 {name=p6 lab=b0}
C {ipin.sym} -300 1630 0 0 {name=p7 lab=b1}
C {ipin.sym} -300 1700 0 0 {name=p8 lab=b2}
C {ipin.sym} -300 1770 0 0 {name=p9 lab=b3}
C {ipin.sym} -300 120 0 0 {name=p10 lab=vbn}
C {ipin.sym} -300 -300 0 0 {name=p11 lab=vbp}
C {iopin.sym} -300 -380 0 1 {name=p12 lab=vdd}
C {iopin.sym} -300 220 0 1 {name=p13 lab=vss}
C {lab_pin.sym} -220 1560 0 1 {name=l1 sig_type=std_logic lab=b0}
C {lab_pin.sym} -220 1630 0 1 {name=l2 sig_type=std_logic lab=b1}
C {lab_pin.sym} -220 1700 0 1 {name=l3 sig_type=std_logic lab=b2}
C {lab_pin.sym} -220 1770 0 1 {name=l4 sig_type=std_logic lab=b3}
C {pfet.sym} 0 -300 2 1 {name=NhA model=pmos_rvt nfin=64 l=42n}
C {lab_pin.sym} 20 -300 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 -180 2 1 {name=NpA model=pmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 20 -180 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 0 0 0 {name=NnA model=nmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {nfet.sym} 0 120 0 0 {name=NfA model=nmos_rvt nfin=64 l=42n}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {capa.sym} 100 -210 0 0 {name=Cw3 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 -180 0 1 {name=l9 sig_type=std_logic lab=vss}
C {capa.sym} 100 90 0 0 {name=Cw4 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 120 0 1 {name=l10 sig_type=std_logic lab=vss}
C {capa.sym} 100 -60 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {nfet.sym} 230 30 0 0 {name=NvN model=nmos_slvt nfin=18 l=84n}
C {lab_pin.sym} 250 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 30 0 1 {name=l13 sig_type=std_logic lab=vctl}
C {nfet.sym} 450 30 0 0 {name=NwN model=nmos_slvt nfin=18 l=84n}
C {lab_pin.sym} 470 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 530 30 0 1 {name=l15 sig_type=std_logic lab=vs}
C {capa.sym} 620 -60 0 0 {name=Cb0N value="\{1.4e-15*cscale\}" m=1}
C {nfet.sym} 600 90 0 0 {name=Ns0N model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 620 90 0 1 {name=l16 sig_type=std_logic lab=vss}
C {capa.sym} 690 30 0 0 {name=Cw11 value="\{cwire\}" m=1}
C {lab_pin.sym} 690 60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 90 0 0 {name=l18 sig_type=std_logic lab=b0}
C {lab_wire.sym} 660 0 0 0 {name=w1 sig_type=std_logic lab=xn0}
C {capa.sym} 820 -60 0 0 {name=Cb1N value="\{2.8e-15*cscale\}" m=1}
C {nfet.sym} 800 90 0 0 {name=Ns1N model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 820 90 0 1 {name=l19 sig_type=std_logic lab=vss}
C {capa.sym} 890 30 0 0 {name=Cw12 value="\{cwire\}" m=1}
C {lab_pin.sym} 890 60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 90 0 0 {name=l21 sig_type=std_logic lab=b1}
C {lab_wire.sym} 860 0 0 0 {name=w2 sig_type=std_logic lab=xn1}
C {capa.sym} 1020 -60 0 0 {name=Cb2N value="\{5.6e-15*cscale\}" m=1}
C {nfet.sym} 1000 90 0 0 {name=Ns2N model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1020 90 0 1 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 1090 30 0 0 {name=Cw13 value="\{cwire\}" m=1}
C {lab_pin.sym} 1090 60 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 90 0 0 {name=l24 sig_type=std_logic lab=b2}
C {lab_wire.sym} 1060 0 0 0 {name=w3 sig_type=std_logic lab=xn2}
C {capa.sym} 1220 -60 0 0 {name=Cb3N value="\{11.6e-15*cscale\}" m=1}
C {nfet.sym} 1200 90 0 0 {name=Ns3N model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 1220 90 0 1 {name=l25 sig_type=std_logic lab=vss}
C {capa.sym} 1290 30 0 0 {name=Cw14 value="\{cwire\}" m=1}
C {lab_pin.sym} 1290 60 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 90 0 0 {name=l27 sig_type=std_logic lab=b3}
C {lab_wire.sym} 1260 0 0 0 {name=w4 sig_type=std_logic lab=xn3}
C {lab_wire.sym} 60 -240 0 0 {name=w5 sig_type=std_logic lab=spA}
C {lab_wire.sym} 60 60 0 0 {name=w6 sig_type=std_logic lab=snA}
C {pfet.sym} 0 400 2 1 {name=NhB model=pmos_rvt nfin=64 l=42n}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 520 2 1 {name=NpB model=pmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 20 520 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 700 0 0 {name=NnB model=nmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 20 700 0 1 {name=l30 sig_type=std_logic lab=vss}
C {nfet.sym} 0 820 0 0 {name=NfB model=nmos_rvt nfin=64 l=42n}
C {lab_pin.sym} 20 820 0 1 {name=l31 sig_type=std_logic lab=vss}
C {capa.sym} 100 490 0 0 {name=Cw5 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 520 0 1 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 100 790 0 0 {name=Cw6 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 820 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 820 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 320 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 920 0 0 {name=l37 sig_type=std_logic lab=vss}
C {capa.sym} 100 640 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 100 670 0 1 {name=l38 sig_type=std_logic lab=vss}
C {nfet.sym} 230 730 0 0 {name=NvP model=nmos_slvt nfin=18 l=84n}
C {lab_pin.sym} 250 730 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 730 0 1 {name=l40 sig_type=std_logic lab=vctl}
C {nfet.sym} 450 730 0 0 {name=NwP model=nmos_slvt nfin=18 l=84n}
C {lab_pin.sym} 470 730 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 530 730 0 1 {name=l42 sig_type=std_logic lab=vs}
C {capa.sym} 620 640 0 0 {name=Cb0P value="\{1.4e-15*cscale\}" m=1}
C {nfet.sym} 600 790 0 0 {name=Ns0P model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 620 790 0 1 {name=l43 sig_type=std_logic lab=vss}
C {capa.sym} 690 730 0 0 {name=Cw7 value="\{cwire\}" m=1}
C {lab_pin.sym} 690 760 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 790 0 0 {name=l45 sig_type=std_logic lab=b0}
C {lab_wire.sym} 660 700 0 0 {name=w7 sig_type=std_logic lab=xp0}
C {capa.sym} 820 640 0 0 {name=Cb1P value="\{2.8e-15*cscale\}" m=1}
C {nfet.sym} 800 790 0 0 {name=Ns1P model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 820 790 0 1 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 890 730 0 0 {name=Cw8 value="\{cwire\}" m=1}
C {lab_pin.sym} 890 760 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 790 0 0 {name=l48 sig_type=std_logic lab=b1}
C {lab_wire.sym} 860 700 0 0 {name=w8 sig_type=std_logic lab=xp1}
C {capa.sym} 1020 640 0 0 {name=Cb2P value="\{5.6e-15*cscale\}" m=1}
C {nfet.sym} 1000 790 0 0 {name=Ns2P model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1020 790 0 1 {name=l49 sig_type=std_logic lab=vss}
C {capa.sym} 1090 730 0 0 {name=Cw9 value="\{cwire\}" m=1}
C {lab_pin.sym} 1090 760 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 790 0 0 {name=l51 sig_type=std_logic lab=b2}
C {lab_wire.sym} 1060 700 0 0 {name=w9 sig_type=std_logic lab=xp2}
C {capa.sym} 1220 640 0 0 {name=Cb3P value="\{11.6e-15*cscale\}" m=1}
C {nfet.sym} 1200 790 0 0 {name=Ns3P model=nmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 1220 790 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 1290 730 0 0 {name=Cw10 value="\{cwire\}" m=1}
C {lab_pin.sym} 1290 760 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 790 0 0 {name=l54 sig_type=std_logic lab=b3}
C {lab_wire.sym} 1260 700 0 0 {name=w10 sig_type=std_logic lab=xp3}
C {lab_wire.sym} 60 460 0 0 {name=w11 sig_type=std_logic lab=spB}
C {lab_wire.sym} 60 760 0 0 {name=w12 sig_type=std_logic lab=snB}
C {nfet.sym} 0 1240 0 0 {name=Nfo model=nmos_slvt nfin=8 l=21n}
C {lab_pin.sym} 20 1240 0 1 {name=l55 sig_type=std_logic lab=vss}
C {nfet.sym} 0 1360 0 0 {name=Nsk model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 20 1360 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1360 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {capa.sym} 100 1330 0 0 {name=Cdv value="\{20e-15*cscale\}" m=1}
C {lab_pin.sym} 100 1360 0 1 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 280 1330 0 0 {name=Cw15 value="\{cwire\}" m=1}
C {lab_pin.sym} 280 1360 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1300 0 1 {name=l60 sig_type=std_logic lab=vs}
C {pfet.sym} 600 1240 2 1 {name=NlpP model=pmos_rvt nfin=3 l=42n}
C {lab_pin.sym} 620 1240 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 1360 0 0 {name=NlnP model=nmos_rvt nfin=3 l=42n}
C {lab_pin.sym} 620 1360 0 1 {name=l62 sig_type=std_logic lab=vss}
C {pfet.sym} 900 1240 2 1 {name=NlpN model=pmos_rvt nfin=3 l=42n}
C {lab_pin.sym} 920 1240 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {nfet.sym} 900 1360 0 0 {name=NlnN model=nmos_rvt nfin=3 l=42n}
C {lab_pin.sym} 920 1360 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1300 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 1300 0 1 {name=l66 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 1300 0 1 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} -100 1140 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1460 0 0 {name=l69 sig_type=std_logic lab=vss}
N -300 1560 -220 1560 {lab=b0}
N -300 1630 -220 1630 {lab=b1}
N -300 1700 -220 1700 {lab=b2}
N -300 1770 -220 1770 {lab=b3}
N -300 610 -50 610 {lab=inn}
N -50 520 -50 610 {lab=inn}
N -50 520 -20 520 {lab=inn}
N -50 610 -50 700 {lab=inn}
N -50 700 -20 700 {lab=inn}
N -300 -90 -50 -90 {lab=inp}
N -50 -180 -50 -90 {lab=inp}
N -50 -180 -20 -180 {lab=inp}
N -50 -90 -50 0 {lab=inp}
N -50 0 -20 0 {lab=inp}
N 20 -150 20 -90 {lab=outn}
N 20 -90 20 -30 {lab=outn}
N 20 -90 100 -90 {lab=outn}
N 100 -90 180 -90 {lab=outn}
N 180 -90 180 30 {lab=outn}
N 180 -90 400 -90 {lab=outn}
N 180 30 210 30 {lab=outn}
N 400 -90 400 30 {lab=outn}
N 400 -90 620 -90 {lab=outn}
N 400 30 430 30 {lab=outn}
N 480 1300 550 1300 {lab=outn}
N 550 1240 550 1300 {lab=outn}
N 550 1240 580 1240 {lab=outn}
N 550 1300 550 1360 {lab=outn}
N 550 1360 580 1360 {lab=outn}
N 620 -90 820 -90 {lab=outn}
N 820 -90 1020 -90 {lab=outn}
N 920 1270 920 1300 {lab=outn}
N 920 1300 920 1330 {lab=outn}
N 920 1300 1000 1300 {lab=outn}
N 1020 -90 1220 -90 {lab=outn}
N 1220 -90 1420 -90 {lab=outn}
N 20 550 20 610 {lab=outp}
N 20 610 20 670 {lab=outp}
N 20 610 100 610 {lab=outp}
N 100 610 180 610 {lab=outp}
N 180 610 180 730 {lab=outp}
N 180 610 400 610 {lab=outp}
N 180 730 210 730 {lab=outp}
N 400 610 400 730 {lab=outp}
N 400 610 620 610 {lab=outp}
N 400 730 430 730 {lab=outp}
N 620 610 820 610 {lab=outp}
N 620 1270 620 1300 {lab=outp}
N 620 1300 620 1330 {lab=outp}
N 620 1300 700 1300 {lab=outp}
N 700 1300 850 1300 {lab=outp}
N 820 610 1020 610 {lab=outp}
N 850 1240 850 1300 {lab=outp}
N 850 1240 880 1240 {lab=outp}
N 850 1300 850 1360 {lab=outp}
N 850 1360 880 1360 {lab=outp}
N 1020 610 1220 610 {lab=outp}
N 1220 610 1420 610 {lab=outp}
N 20 30 20 60 {lab=snA}
N 20 60 20 90 {lab=snA}
N 20 60 60 60 {lab=snA}
N 60 60 100 60 {lab=snA}
N 20 730 20 760 {lab=snB}
N 20 760 20 790 {lab=snB}
N 20 760 60 760 {lab=snB}
N 60 760 100 760 {lab=snB}
N 20 -270 20 -240 {lab=spA}
N 20 -240 20 -210 {lab=spA}
N 20 -240 60 -240 {lab=spA}
N 60 -240 100 -240 {lab=spA}
N 20 430 20 460 {lab=spB}
N 20 460 20 490 {lab=spB}
N 20 460 60 460 {lab=spB}
N 60 460 100 460 {lab=spB}
N -300 120 -20 120 {lab=vbn}
N -300 -300 -20 -300 {lab=vbp}
N -300 1240 -20 1240 {lab=vctl}
N 250 -20 250 0 {lab=vctl}
N 250 -20 310 -20 {lab=vctl}
N 250 60 250 80 {lab=vctl}
N 250 80 310 80 {lab=vctl}
N 250 680 250 700 {lab=vctl}
N 250 680 310 680 {lab=vctl}
N 250 760 250 780 {lab=vctl}
N 250 780 310 780 {lab=vctl}
N 310 -20 310 30 {lab=vctl}
N 310 30 310 80 {lab=vctl}
N 310 680 310 730 {lab=vctl}
N 310 730 310 780 {lab=vctl}
N -300 -380 20 -380 {lab=vdd}
N -100 320 20 320 {lab=vdd}
N -100 1140 20 1140 {lab=vdd}
N 20 -380 20 -330 {lab=vdd}
N 20 320 20 370 {lab=vdd}
N 20 1140 20 1210 {lab=vdd}
N 20 1140 620 1140 {lab=vdd}
N 620 1140 620 1210 {lab=vdd}
N 620 1140 920 1140 {lab=vdd}
N 920 1140 920 1210 {lab=vdd}
N 20 1270 20 1300 {lab=vs}
N 20 1300 20 1330 {lab=vs}
N 20 1300 100 1300 {lab=vs}
N 100 1300 280 1300 {lab=vs}
N 280 1300 360 1300 {lab=vs}
N 470 -20 470 0 {lab=vs}
N 470 -20 530 -20 {lab=vs}
N 470 60 470 80 {lab=vs}
N 470 80 530 80 {lab=vs}
N 470 680 470 700 {lab=vs}
N 470 680 530 680 {lab=vs}
N 470 760 470 780 {lab=vs}
N 470 780 530 780 {lab=vs}
N 530 -20 530 30 {lab=vs}
N 530 30 530 80 {lab=vs}
N 530 680 530 730 {lab=vs}
N 530 730 530 780 {lab=vs}
N -300 220 20 220 {lab=vss}
N -100 920 20 920 {lab=vss}
N -100 1460 20 1460 {lab=vss}
N 20 150 20 220 {lab=vss}
N 20 220 620 220 {lab=vss}
N 20 850 20 920 {lab=vss}
N 20 920 620 920 {lab=vss}
N 20 1390 20 1460 {lab=vss}
N 20 1460 620 1460 {lab=vss}
N 620 120 620 220 {lab=vss}
N 620 220 820 220 {lab=vss}
N 620 820 620 920 {lab=vss}
N 620 920 820 920 {lab=vss}
N 620 1390 620 1460 {lab=vss}
N 620 1460 920 1460 {lab=vss}
N 820 120 820 220 {lab=vss}
N 820 220 1020 220 {lab=vss}
N 820 820 820 920 {lab=vss}
N 820 920 1020 920 {lab=vss}
N 920 1390 920 1460 {lab=vss}
N 1020 120 1020 220 {lab=vss}
N 1020 220 1220 220 {lab=vss}
N 1020 820 1020 920 {lab=vss}
N 1020 920 1220 920 {lab=vss}
N 1220 120 1220 220 {lab=vss}
N 1220 820 1220 920 {lab=vss}
N 620 -30 620 0 {lab=xn0}
N 620 0 620 60 {lab=xn0}
N 620 0 660 0 {lab=xn0}
N 660 0 690 0 {lab=xn0}
N 820 -30 820 0 {lab=xn1}
N 820 0 820 60 {lab=xn1}
N 820 0 860 0 {lab=xn1}
N 860 0 890 0 {lab=xn1}
N 1020 -30 1020 0 {lab=xn2}
N 1020 0 1020 60 {lab=xn2}
N 1020 0 1060 0 {lab=xn2}
N 1060 0 1090 0 {lab=xn2}
N 1220 -30 1220 0 {lab=xn3}
N 1220 0 1220 60 {lab=xn3}
N 1220 0 1260 0 {lab=xn3}
N 1260 0 1290 0 {lab=xn3}
N 620 670 620 700 {lab=xp0}
N 620 700 620 760 {lab=xp0}
N 620 700 660 700 {lab=xp0}
N 660 700 690 700 {lab=xp0}
N 820 670 820 700 {lab=xp1}
N 820 700 820 760 {lab=xp1}
N 820 700 860 700 {lab=xp1}
N 860 700 890 700 {lab=xp1}
N 1020 670 1020 700 {lab=xp2}
N 1020 700 1020 760 {lab=xp2}
N 1020 700 1060 700 {lab=xp2}
N 1060 700 1090 700 {lab=xp2}
N 1220 670 1220 700 {lab=xp3}
N 1220 700 1220 760 {lab=xp3}
N 1220 700 1260 700 {lab=xp3}
N 1260 700 1290 700 {lab=xp3}
