v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 0 -300 0 0 {name=notes only_toplevel=false value="* dl_stage: one differential current-starved stage of the patap delay line (ASAP7, BSIM-CMG through OSDI).
* Topology: two starved inverters, side A inp -> outn and side B inn -> outp (each side inverts, so outp is
* in phase with inp): pmos header (gate vbp) - input pmos - output - input nmos - nmos footer (gate vbn).
* A weak cross-coupled inverter pair between outp and outn keeps the sides complementary.
* Delay = ln2 * R_eff * C_eff, tuned by the load capacitance on each output:
*   band: b[3:0] switch capacitors 0.7, 1.3, 2.4, 4.7 fF (x cscale), each an ideal capacitor in series with
*         an nmos switch to vss; code 0 = least capacitance = fastest. The weights are binary in effect, not in
*         value: a switched-off branch keeps a residual capacitance (its capacitor in series with the cwire and
*         switch capacitance of its lower node) that grows less than the branch, so with exact 1:2:4:8 values
*         the steps 3->4 and 7->8 came out 1.6x the others; the larger capacitors are trimmed to even them.
*   fine: an nmos_slvt MOS capacitor per output, gate = output, source/drain = vctl. The channel inverts only
*         while the output is above vctl + Vt, so vctl up = less capacitance = less delay (falling edges are
*         tuned; the cross-coupled pair drags the rising side along).
* Sizes and reasons:
*   input devices nmos/pmos_slvt nfin=3 l=21n: speed (the fixed part of the delay must stay under the slow
*     corner's 4.8 GHz need), and slvt compresses the delay spread over process and temperature.
*   header/footer rvt nfin=24 l=42n: starve lightly (the footer limit is well above the input devices' peak
*     current; about +8 % of delay against an unstarved stage at tt); l=42n against flicker noise; matched by rbias.
*   cross-coupled pair rvt nfin=3 l=42n: strong enough to keep the single-ended taps even (tap spacing
*     alternation under 1 ps past tap 2), weak against the input devices (about 1/4 of their drive).
*   fine-tune MOS capacitor nmos_slvt nfin=24 l=84n: about 0.2 fF/fin at l=84n; sized so that a band's
*     fine-tune range is at least 1/0.7 of the band step at the slow corners (cscale 1.2).
*   band unit 0.7 fF: the band step must stay under 0.7 x the fine-tune range at ss (largest step/range
*     ratio, since the ideal capacitors carry cscale 1.2 and the slow corner's R_eff); switches nmos_rvt
*     nfin=1,2,4,8 l=21n (R_on x C about 7 ps at tt, hand estimate).
* Every local net carries \{cwire\} to vss. The kit's model cards set no junction parameters (BSIM-CMG defaults,
* no junction areas given) and zero fringe capacitance (cfs, cfd), so the schematic is optimistic.
* Measured (schematic; eight stages in spice/dl.spice, every tap side loaded by the next stage and one phase_buf
* into 20 fF plus a sampler-input stand-in, a dummy ninth stage on t8, a dummy stage before t0 fed by
* BUFx4_ASAP7_75t_R, rbias from 10 uA; periodic input, delay from the last four periods; decks sw_*, fin_*):
*   line delay t0 -> t8, band 0 at vctl = vdd-0.15 (least) / band 15 at vctl = 0.15 (greatest):
*     tt_0p70v_25c 122.5 / (band 12) 489.9 ps; ss_0p665v_100c 162.4 (also at 4.8 GHz) / (band 6) 482.1;
*     ss_0p665v_0c 143.1 / (band 7) 470.6; ff_0p735v_0c 102.1 / 404.7 (407.5 at 3.2 GHz); ff_0p735v_100c
*     115.1 / 447.5 ps (higher bands not run at tt and ss: beyond 400 ps).
*   fine-tune range of a band (vctl 0.15..vdd-0.15): 74-80 ps tt, 76-82 ss_100c, 67-72 ss_0c, 83-88 ff_0c,
*     90-96 ff_100c; band step 22-26 ps tt, 36-45 ss, 13-18 ff; step / range at most 0.61 (ss_0c, 5->6),
*     so adjacent bands overlap by at least 38 % of a band's fine-tune range (43 % over the bands that
*     reach into 208-313 ps).
*   K_DL = |d(line delay)/d(vctl)| near vmid = 0.4 vdd: 264 ps/V tt (band 4), 289 ss_100c (band 1),
*     270 ss_0c (band 2), 269 ff_0c (band 7), 282 ff_100c (band 6); steeper below vmid, flat above 0.45 V.
*   tt, band 4, vctl 0.30 V (4 GHz locked, 250.7 ps): 31.3 ps a stage; duty of the buffered phases 50.4 %;
*     line delay against vdd -0.022 ps/mV (vctl held); line + rbias + 18 phase_buf 1.13 mW.
*   doubled wire load (cwire 0.3 fF): ss_0p665v_100c band 0 at vdd-0.15: 202.4 ps (4.8 GHz needs <= 208.3);
*     ff_0p735v_0c band 15 at 0.15 V: 412.5 ps.
* Known weaknesses (first cut): the fine tune acts on the falling edge only, so the single-ended taps rely on
* the cross-coupled pair for evenness; the delay against vctl is not linear (K_DL falls about 4x from vctl
* 0.15 V to 0.45 V and the top 0.1 V of the vctl range does little); the switched-off band nodes float
* (their capacitor couples them to the output, the off switch clamps them below vss) and take a few
* cycles to reach their periodic state after the line starts; the band step spreads about 3x over the
* corners (cscale and process) while the fine-tune range stays near constant, so the slow corners set Cu;
* the fast end at ss_0p665v_100c keeps only 3 % margin with the doubled wire load; at ss a band far slower
* than the input (over about 1.5 periods) narrows the pulses along the line; about 3 % of the trap runs
* stalled (see doc/failures); the first tap spacing depends on what drives inp/inn (see dl.spice)."}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {opin.sym} -400 60 0 0 {name=p3 lab=outp}
C {opin.sym} -400 90 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vctl}
C {ipin.sym} -400 150 0 0 {name=p6 lab=b0}
C {ipin.sym} -400 180 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 210 0 0 {name=p8 lab=b2}
C {ipin.sym} -400 240 0 0 {name=p9 lab=b3}
C {ipin.sym} -400 270 0 0 {name=p10 lab=vbn}
C {ipin.sym} -400 300 0 0 {name=p11 lab=vbp}
C {iopin.sym} -400 330 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p13 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NhA model=pmos_rvt nfin=24 l=42n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=spA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {pfet.sym} 200 0 0 0 {name=NpA model=pmos_slvt nfin=3 l=21n}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=spA}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 0 0 0 {name=NnA model=nmos_slvt nfin=3 l=21n}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=snA}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {nfet.sym} 600 0 0 0 {name=NfA model=nmos_rvt nfin=24 l=42n}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=snA}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {pfet.sym} 800 0 0 0 {name=NhB model=pmos_rvt nfin=24 l=42n}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=spB}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {pfet.sym} 1000 0 0 0 {name=NpB model=pmos_slvt nfin=3 l=21n}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=spB}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=NnB model=nmos_slvt nfin=3 l=21n}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=snB}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {nfet.sym} 1400 0 0 0 {name=NfB model=nmos_rvt nfin=24 l=42n}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=snB}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {pfet.sym} 0 160 0 0 {name=NlpP model=pmos_rvt nfin=3 l=42n}
C {lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 190 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 160 0 0 {name=NlnP model=nmos_rvt nfin=3 l=42n}
C {lab_pin.sym} 220 130 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 190 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l40 sig_type=std_logic lab=vss}
C {pfet.sym} 400 160 0 0 {name=NlpN model=pmos_rvt nfin=3 l=42n}
C {lab_pin.sym} 420 130 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 160 0 0 {name=l42 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 190 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 160 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 160 0 0 {name=NlnN model=nmos_rvt nfin=3 l=42n}
C {lab_pin.sym} 620 130 0 0 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 160 0 0 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 190 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l48 sig_type=std_logic lab=vss}
C {nfet.sym} 800 160 0 0 {name=NvP model=nmos_slvt nfin=24 l=84n}
C {lab_pin.sym} 820 130 0 0 {name=l49 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 780 160 0 0 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 190 0 0 {name=l51 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 820 160 0 0 {name=l52 sig_type=std_logic lab=vss}
C {nfet.sym} 1000 160 0 0 {name=NvN model=nmos_slvt nfin=24 l=84n}
C {lab_pin.sym} 1020 130 0 0 {name=l53 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 980 160 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 190 0 0 {name=l55 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1020 160 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 1200 160 0 0 {name=Cb0P value="\{0.7e-15*cscale\}" m=1}
C {lab_pin.sym} 1200 130 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 190 0 0 {name=l58 sig_type=std_logic lab=xp0}
C {capa.sym} 1400 160 0 0 {name=Cb1P value="\{1.3e-15*cscale\}" m=1}
C {lab_pin.sym} 1400 130 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1400 190 0 0 {name=l60 sig_type=std_logic lab=xp1}
C {capa.sym} 0 320 0 0 {name=Cb2P value="\{2.4e-15*cscale\}" m=1}
C {lab_pin.sym} 0 290 0 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 350 0 0 {name=l62 sig_type=std_logic lab=xp2}
C {capa.sym} 200 320 0 0 {name=Cb3P value="\{4.7e-15*cscale\}" m=1}
C {lab_pin.sym} 200 290 0 0 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 350 0 0 {name=l64 sig_type=std_logic lab=xp3}
C {nfet.sym} 400 320 0 0 {name=Ns0P model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 420 290 0 0 {name=l65 sig_type=std_logic lab=xp0}
C {lab_pin.sym} 380 320 0 0 {name=l66 sig_type=std_logic lab=b0}
C {lab_pin.sym} 420 350 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l68 sig_type=std_logic lab=vss}
C {nfet.sym} 600 320 0 0 {name=Ns1P model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 290 0 0 {name=l69 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 580 320 0 0 {name=l70 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 350 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=l72 sig_type=std_logic lab=vss}
C {nfet.sym} 800 320 0 0 {name=Ns2P model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 820 290 0 0 {name=l73 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 780 320 0 0 {name=l74 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 350 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l76 sig_type=std_logic lab=vss}
C {nfet.sym} 1000 320 0 0 {name=Ns3P model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 1020 290 0 0 {name=l77 sig_type=std_logic lab=xp3}
C {lab_pin.sym} 980 320 0 0 {name=l78 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1020 350 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 1200 320 0 0 {name=Cb0N value="\{0.7e-15*cscale\}" m=1}
C {lab_pin.sym} 1200 290 0 0 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 350 0 0 {name=l82 sig_type=std_logic lab=xn0}
C {capa.sym} 1400 320 0 0 {name=Cb1N value="\{1.3e-15*cscale\}" m=1}
C {lab_pin.sym} 1400 290 0 0 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 350 0 0 {name=l84 sig_type=std_logic lab=xn1}
C {capa.sym} 0 480 0 0 {name=Cb2N value="\{2.4e-15*cscale\}" m=1}
C {lab_pin.sym} 0 450 0 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 510 0 0 {name=l86 sig_type=std_logic lab=xn2}
C {capa.sym} 200 480 0 0 {name=Cb3N value="\{4.7e-15*cscale\}" m=1}
C {lab_pin.sym} 200 450 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 510 0 0 {name=l88 sig_type=std_logic lab=xn3}
C {nfet.sym} 400 480 0 0 {name=Ns0N model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 420 450 0 0 {name=l89 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 380 480 0 0 {name=l90 sig_type=std_logic lab=b0}
C {lab_pin.sym} 420 510 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l92 sig_type=std_logic lab=vss}
C {nfet.sym} 600 480 0 0 {name=Ns1N model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 450 0 0 {name=l93 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 580 480 0 0 {name=l94 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 510 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l96 sig_type=std_logic lab=vss}
C {nfet.sym} 800 480 0 0 {name=Ns2N model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 820 450 0 0 {name=l97 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 780 480 0 0 {name=l98 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 510 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l100 sig_type=std_logic lab=vss}
C {nfet.sym} 1000 480 0 0 {name=Ns3N model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 1020 450 0 0 {name=l101 sig_type=std_logic lab=xn3}
C {lab_pin.sym} 980 480 0 0 {name=l102 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1020 510 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 1200 480 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 450 0 0 {name=l105 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 510 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 1400 480 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 450 0 0 {name=l107 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 510 0 0 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 0 640 0 0 {name=Cw3 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 610 0 0 {name=l109 sig_type=std_logic lab=spA}
C {lab_pin.sym} 0 670 0 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 200 640 0 0 {name=Cw4 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 610 0 0 {name=l111 sig_type=std_logic lab=snA}
C {lab_pin.sym} 200 670 0 0 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 400 640 0 0 {name=Cw5 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 610 0 0 {name=l113 sig_type=std_logic lab=spB}
C {lab_pin.sym} 400 670 0 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 600 640 0 0 {name=Cw6 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 610 0 0 {name=l115 sig_type=std_logic lab=snB}
C {lab_pin.sym} 600 670 0 0 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 800 640 0 0 {name=Cw7 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 610 0 0 {name=l117 sig_type=std_logic lab=xp0}
C {lab_pin.sym} 800 670 0 0 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 1000 640 0 0 {name=Cw8 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 610 0 0 {name=l119 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 1000 670 0 0 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 1200 640 0 0 {name=Cw9 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 610 0 0 {name=l121 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 1200 670 0 0 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 1400 640 0 0 {name=Cw10 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 610 0 0 {name=l123 sig_type=std_logic lab=xp3}
C {lab_pin.sym} 1400 670 0 0 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 0 800 0 0 {name=Cw11 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 770 0 0 {name=l125 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 0 830 0 0 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 200 800 0 0 {name=Cw12 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 770 0 0 {name=l127 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 200 830 0 0 {name=l128 sig_type=std_logic lab=vss}
C {capa.sym} 400 800 0 0 {name=Cw13 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 770 0 0 {name=l129 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 400 830 0 0 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 600 800 0 0 {name=Cw14 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 770 0 0 {name=l131 sig_type=std_logic lab=xn3}
C {lab_pin.sym} 600 830 0 0 {name=l132 sig_type=std_logic lab=vss}
