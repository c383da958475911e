v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 0 -300 0 0 {name=notes only_toplevel=false value="* cp: matched current-steering charge pump with binary current trim (patap).
* Topology:
*   Bias: vbcp (gated by en through a pass gate, vbg; 0 when en = 0) drives nmos_rvt nfin=2 l=42n copies of the
*   10 uA reference: one into the PMOS diode vbpf (nfin 8), mirrored into the wide NMOS diode vbn (nfin 8, 10 uA,
*   low overdrive for headroom at low vctl); one into the PMOS diode vbp (nfin 8), the trimmed PMOS reference.
*   Legs: a base leg (1 unit) and binary legs icp0..icp3 (1, 2, 4, 8 units); a unit is nmos_rvt nfin=4 l=42n on vbn
*   (sink) and pmos_rvt nfin=4 l=42n on vbp (source), 5 uA each: I_CP = 5 uA x (1 + code). A leg is switched at its
*   gates (pass gate to the bias, or gate pulled off) by icp_k AND en, so no switch sits in series with the current;
*   en = 0 turns off every leg and the bias chain (both currents stop).
*   Steering: the summed source current (node px) and sink current (node ny) always flow; pmos_slvt nfin=6 switches
*   send px to vctl (up) or to the dummy node dum (not up); nmos_slvt nfin=6 switches send ny to vctl (dn) or to dum,
*   each NMOS switch with a pmos_slvt nfin=4 helper in parallel (conducts at high vctl, where the NMOS is weak).
*   The four switch gates are driven by local balanced inverters (nfin 8 / 8) from up/upb/dn/dnb, so that the
*   switch edges are fast (~5 ps) and the same for the up and dn pairs.
*   Matching amplifier: complementary pseudo-differential pairs (nmos_rvt and pmos_rvt nfin=2 l=42n, sources switched
*   by en, no tail current source, so the input range is the whole vctl range 0.15 .. vdd-0.15) with mirror loads;
*   inputs vctl and dum, output oa. oa drives a bidirectional trim of the vbp reference current (pmos_rvt from vdd
*   and nmos_rvt to vss, nfin 4, each limited to 5 uA by an l=42n current source). The loop
*   dum -> amplifier -> vbp -> source legs -> dum settles where the source current into dum equals the sink current
*   out of dum (KCL at dum, which has no other DC path) with dum held at vctl: I_up = I_dn at the output voltage, and
*   px / ny sit at the same voltage whichever way they are steered (no charge sharing when switching).
*   Cd = 30 pF x cscale on dum sets the matching loop well below the DLL loop (see weaknesses).
* Sizes: l=42n on every current source and on the amplifier (output resistance, matching); l=21n slvt switches
*   (speed, low on-resistance at 0.15 V overdrive); legs wide enough for ~0.1 V saturation headroom.
* Figures (schematic; decks cps_CORNER (DC, amplifier settled idle, then currents steered to vctl) and pc_CORNER
*   (kit BUFx4 drivers, this cell driven by pfd, vctl held by a source, charge per reference cycle); the pc figures
*   were taken with Cd = 1 pF so that the matching loop settles within the bench - same DC state):
*   I_CP per code at vctl = 0.35 V: tt 4.8 uA x (1 + code) (code 7: 38.1 uA, code 15: 75.2 uA); ss 100 C code 7
*   37.0 uA; ss 0 C 35.9 uA; ff 0 C 39.3 uA; ff 100 C 40.8 uA. Up/down mismatch |I_up - I_dn| / mean at code 7:
*   <= 1.6 % over vctl 0.2 .. 0.35 at every corner, 2..4.5 % at 0.15; at vctl = 0.5: 1.8 % tt, 9 % ss 100 C,
*   4 % ss 0 C; at vdd - 0.15: 8 % tt, 14 % ss 100 C (PMOS headroom).
*   Charge per ps of phase error (code 7, vctl 0.35): 0.052 fC/ps tt, 0.055 ss 100 C, 0.052 ss 0 C, 0.050 ff 0 C,
*   0.054 ff 100 C; monotonic through zero over -20 .. +20 ps (no dead zone) at every corner.
*   Static offset (error at which the net charge is zero, pfd + cp): vctl 0.35: -0.3 tt, +0.1 ss 100 C, +0.4 ss 0 C,
*   -0.5 ff 0 C, -0.1 ff 100 C ps; vctl 0.2: -0.5, -1.0, +0.1, -0.9, -1.4 ps; vctl 0.5: +0.7, +8.5, +2.8, -0.3,
*   +1.0 ps.
* The model cards set no junction parameters (BSIM-CMG defaults, no junction areas given): no junction capacitance
*   on px, ny or dum; \{cwire\} on every net stands in for it.
* Known weaknesses:
*   - The matching loop sees the phase error: while only up (or dn) is on, the other current flows into dum, so the
*     loop integrates the phase error and acts as a second, slow integrator in the DLL loop. With Cd = 1 pF (loop
*     about as fast as the DLL) the DLL oscillated; with 30 pF the DLL locks first-order and a slow tail of about
*     1 ps (5 % of the initial error) settles afterwards. A static replica branch (a leg pair never switched, its
*     node forced to vctl) removes this, but its node must follow vctl faster than the DLL moves it; the first
*     replica versions lagged (see doc/failures/cp-matching-loop-and-dll.md).
*   - 30 pF on dum is a large ideal capacitor (a MOS capacitor in a drawn design).
*   - At ss (vdd 0.665 V) the compliance is about vctl <= 0.45 V: at 0.5 V the source legs leave saturation and
*     the offset reaches +8.5 ps at ss 100 C; the delay line should keep vctl below ~0.45 V at the slow corners.
*   - The effective loop gain in a locking transient is larger than the static charge per ps (the dummy loop adds
*     charge while it lags): K = 0.056 measured at tt with C1 = 250 fF against 0.031 from the static figure."}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 30 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 60 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 90 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 120 0 0 {name=p5 lab=en}
C {ipin.sym} -400 150 0 0 {name=p6 lab=icp0}
C {ipin.sym} -400 180 0 0 {name=p7 lab=icp1}
C {ipin.sym} -400 210 0 0 {name=p8 lab=icp2}
C {ipin.sym} -400 240 0 0 {name=p9 lab=icp3}
C {ipin.sym} -400 270 0 0 {name=p10 lab=vbcp}
C {opin.sym} -400 300 0 0 {name=p11 lab=vctl}
C {iopin.sym} -400 330 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p13 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {pfet.sym} 200 0 0 0 {name=N2 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N3 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=eb0_x}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {nfet.sym} 600 0 0 0 {name=N4 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=eb0_x}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {pfet.sym} 800 0 0 0 {name=N5 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {pfet.sym} 1000 0 0 0 {name=N6 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N7 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 0 0 0 {name=N8 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 160 0 0 {name=N9 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=eb1}
C {lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 20 190 0 0 {name=l35 sig_type=std_logic lab=eb1_x}
C {lab_pin.sym} 20 160 0 0 {name=l36 sig_type=std_logic lab=vss}
C {nfet.sym} 200 160 0 0 {name=N10 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 220 130 0 0 {name=l37 sig_type=std_logic lab=eb1_x}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 190 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l40 sig_type=std_logic lab=vss}
C {pfet.sym} 400 160 0 0 {name=N11 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 420 130 0 0 {name=l41 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 380 160 0 0 {name=l42 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 420 190 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 160 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {pfet.sym} 600 160 0 0 {name=N12 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 130 0 0 {name=l45 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 580 160 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 190 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 160 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {nfet.sym} 800 160 0 0 {name=N13 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 130 0 0 {name=l49 sig_type=std_logic lab=e1}
C {lab_pin.sym} 780 160 0 0 {name=l50 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 820 190 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 160 0 0 {name=l52 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 160 0 0 {name=N14 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1020 130 0 0 {name=l53 sig_type=std_logic lab=e1}
C {lab_pin.sym} 980 160 0 0 {name=l54 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 1020 190 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 160 0 0 {name=N15 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 130 0 0 {name=l57 sig_type=std_logic lab=eb2}
C {lab_pin.sym} 1180 160 0 0 {name=l58 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 1220 190 0 0 {name=l59 sig_type=std_logic lab=eb2_x}
C {lab_pin.sym} 1220 160 0 0 {name=l60 sig_type=std_logic lab=vss}
C {nfet.sym} 1400 160 0 0 {name=N16 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 130 0 0 {name=l61 sig_type=std_logic lab=eb2_x}
C {lab_pin.sym} 1380 160 0 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 190 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 160 0 0 {name=l64 sig_type=std_logic lab=vss}
C {pfet.sym} 0 320 0 0 {name=N17 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 290 0 0 {name=l65 sig_type=std_logic lab=eb2}
C {lab_pin.sym} -20 320 0 0 {name=l66 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 20 350 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {pfet.sym} 200 320 0 0 {name=N18 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 220 290 0 0 {name=l69 sig_type=std_logic lab=eb2}
C {lab_pin.sym} 180 320 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 350 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 320 0 0 {name=N19 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 420 290 0 0 {name=l73 sig_type=std_logic lab=e2}
C {lab_pin.sym} 380 320 0 0 {name=l74 sig_type=std_logic lab=eb2}
C {lab_pin.sym} 420 350 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l76 sig_type=std_logic lab=vss}
C {pfet.sym} 600 320 0 0 {name=N20 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 290 0 0 {name=l77 sig_type=std_logic lab=e2}
C {lab_pin.sym} 580 320 0 0 {name=l78 sig_type=std_logic lab=eb2}
C {lab_pin.sym} 620 350 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 320 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {nfet.sym} 800 320 0 0 {name=N21 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 290 0 0 {name=l81 sig_type=std_logic lab=eb3}
C {lab_pin.sym} 780 320 0 0 {name=l82 sig_type=std_logic lab=icp3}
C {lab_pin.sym} 820 350 0 0 {name=l83 sig_type=std_logic lab=eb3_x}
C {lab_pin.sym} 820 320 0 0 {name=l84 sig_type=std_logic lab=vss}
C {nfet.sym} 1000 320 0 0 {name=N22 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1020 290 0 0 {name=l85 sig_type=std_logic lab=eb3_x}
C {lab_pin.sym} 980 320 0 0 {name=l86 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 350 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l88 sig_type=std_logic lab=vss}
C {pfet.sym} 1200 320 0 0 {name=N23 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 290 0 0 {name=l89 sig_type=std_logic lab=eb3}
C {lab_pin.sym} 1180 320 0 0 {name=l90 sig_type=std_logic lab=icp3}
C {lab_pin.sym} 1220 350 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 320 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {pfet.sym} 1400 320 0 0 {name=N24 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 290 0 0 {name=l93 sig_type=std_logic lab=eb3}
C {lab_pin.sym} 1380 320 0 0 {name=l94 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 350 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 320 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 480 0 0 {name=N25 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 450 0 0 {name=l97 sig_type=std_logic lab=e3}
C {lab_pin.sym} -20 480 0 0 {name=l98 sig_type=std_logic lab=eb3}
C {lab_pin.sym} 20 510 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l100 sig_type=std_logic lab=vss}
C {pfet.sym} 200 480 0 0 {name=N26 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 220 450 0 0 {name=l101 sig_type=std_logic lab=e3}
C {lab_pin.sym} 180 480 0 0 {name=l102 sig_type=std_logic lab=eb3}
C {lab_pin.sym} 220 510 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 480 0 0 {name=N27 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 420 450 0 0 {name=l105 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 380 480 0 0 {name=l106 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 510 0 0 {name=l107 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 420 480 0 0 {name=l108 sig_type=std_logic lab=vss}
C {pfet.sym} 600 480 0 0 {name=N28 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 450 0 0 {name=l109 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 580 480 0 0 {name=l110 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 510 0 0 {name=l111 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 620 480 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {nfet.sym} 800 480 0 0 {name=N29 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 450 0 0 {name=l113 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 780 480 0 0 {name=l114 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 510 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l116 sig_type=std_logic lab=vss}
C {nfet.sym} 1000 480 0 0 {name=N30 model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 1020 450 0 0 {name=l117 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 980 480 0 0 {name=l118 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1020 510 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 480 0 0 {name=l120 sig_type=std_logic lab=vss}
C {pfet.sym} 1200 480 0 0 {name=N31 model=pmos_rvt nfin=8 l=42n}
C {lab_pin.sym} 1220 450 0 0 {name=l121 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1180 480 0 0 {name=l122 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1220 510 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 480 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {pfet.sym} 1400 480 0 0 {name=N32 model=pmos_rvt nfin=8 l=42n}
C {lab_pin.sym} 1420 450 0 0 {name=l125 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 480 0 0 {name=l126 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1420 510 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 640 0 0 {name=N33 model=nmos_rvt nfin=8 l=42n}
C {lab_pin.sym} 20 610 0 0 {name=l129 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 640 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 670 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l132 sig_type=std_logic lab=vss}
C {nfet.sym} 200 640 0 0 {name=N34 model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 220 610 0 0 {name=l133 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 640 0 0 {name=l134 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 220 670 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 640 0 0 {name=l136 sig_type=std_logic lab=vss}
C {pfet.sym} 400 640 0 0 {name=N35 model=pmos_rvt nfin=8 l=42n}
C {lab_pin.sym} 420 610 0 0 {name=l137 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 640 0 0 {name=l138 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 670 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 640 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 640 0 0 {name=N36 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 610 0 0 {name=l141 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 640 0 0 {name=l142 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 670 0 0 {name=l143 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 620 640 0 0 {name=l144 sig_type=std_logic lab=vss}
C {pfet.sym} 800 640 0 0 {name=N37 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 610 0 0 {name=l145 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 640 0 0 {name=l146 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 670 0 0 {name=l147 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 820 640 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 640 0 0 {name=N38 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1020 610 0 0 {name=l149 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 980 640 0 0 {name=l150 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 670 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 640 0 0 {name=l152 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 640 0 0 {name=N39 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 610 0 0 {name=l153 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 640 0 0 {name=l154 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 670 0 0 {name=l155 sig_type=std_logic lab=gpb}
C {lab_pin.sym} 1220 640 0 0 {name=l156 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 640 0 0 {name=N40 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 610 0 0 {name=l157 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 640 0 0 {name=l158 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 670 0 0 {name=l159 sig_type=std_logic lab=gpb}
C {lab_pin.sym} 1420 640 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 800 0 0 {name=N41 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 770 0 0 {name=l161 sig_type=std_logic lab=gpb}
C {lab_pin.sym} -20 800 0 0 {name=l162 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 830 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 800 0 0 {name=N42 model=nmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 220 770 0 0 {name=l165 sig_type=std_logic lab=ny}
C {lab_pin.sym} 180 800 0 0 {name=l166 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 220 830 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l168 sig_type=std_logic lab=vss}
C {pfet.sym} 400 800 0 0 {name=N43 model=pmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 420 770 0 0 {name=l169 sig_type=std_logic lab=px}
C {lab_pin.sym} 380 800 0 0 {name=l170 sig_type=std_logic lab=gpb}
C {lab_pin.sym} 420 830 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 800 0 0 {name=N44 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 770 0 0 {name=l173 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 800 0 0 {name=l174 sig_type=std_logic lab=e0}
C {lab_pin.sym} 620 830 0 0 {name=l175 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 620 800 0 0 {name=l176 sig_type=std_logic lab=vss}
C {pfet.sym} 800 800 0 0 {name=N45 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 770 0 0 {name=l177 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 800 0 0 {name=l178 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 820 830 0 0 {name=l179 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 820 800 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 800 0 0 {name=N46 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1020 770 0 0 {name=l181 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 980 800 0 0 {name=l182 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 1020 830 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l184 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 800 0 0 {name=N47 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 770 0 0 {name=l185 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 800 0 0 {name=l186 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1220 830 0 0 {name=l187 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 1220 800 0 0 {name=l188 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 800 0 0 {name=N48 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 770 0 0 {name=l189 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 800 0 0 {name=l190 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 1420 830 0 0 {name=l191 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 1420 800 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 960 0 0 {name=N49 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 930 0 0 {name=l193 sig_type=std_logic lab=gp0}
C {lab_pin.sym} -20 960 0 0 {name=l194 sig_type=std_logic lab=e0}
C {lab_pin.sym} 20 990 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 960 0 0 {name=N50 model=nmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 220 930 0 0 {name=l197 sig_type=std_logic lab=ny}
C {lab_pin.sym} 180 960 0 0 {name=l198 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 220 990 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 960 0 0 {name=l200 sig_type=std_logic lab=vss}
C {pfet.sym} 400 960 0 0 {name=N51 model=pmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 420 930 0 0 {name=l201 sig_type=std_logic lab=px}
C {lab_pin.sym} 380 960 0 0 {name=l202 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 420 990 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 960 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 960 0 0 {name=N52 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 930 0 0 {name=l205 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 960 0 0 {name=l206 sig_type=std_logic lab=e1}
C {lab_pin.sym} 620 990 0 0 {name=l207 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 620 960 0 0 {name=l208 sig_type=std_logic lab=vss}
C {pfet.sym} 800 960 0 0 {name=N53 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 930 0 0 {name=l209 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 960 0 0 {name=l210 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 820 990 0 0 {name=l211 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 820 960 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 960 0 0 {name=N54 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1020 930 0 0 {name=l213 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 980 960 0 0 {name=l214 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 1020 990 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 960 0 0 {name=l216 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 960 0 0 {name=N55 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 930 0 0 {name=l217 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 960 0 0 {name=l218 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1220 990 0 0 {name=l219 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1220 960 0 0 {name=l220 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 960 0 0 {name=N56 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 930 0 0 {name=l221 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 960 0 0 {name=l222 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 1420 990 0 0 {name=l223 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1420 960 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 1120 0 0 {name=N57 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 1090 0 0 {name=l225 sig_type=std_logic lab=gp1}
C {lab_pin.sym} -20 1120 0 0 {name=l226 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 1150 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 1120 0 0 {name=N58 model=nmos_rvt nfin=8 l=42n}
C {lab_pin.sym} 220 1090 0 0 {name=l229 sig_type=std_logic lab=ny}
C {lab_pin.sym} 180 1120 0 0 {name=l230 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 220 1150 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1120 0 0 {name=l232 sig_type=std_logic lab=vss}
C {pfet.sym} 400 1120 0 0 {name=N59 model=pmos_rvt nfin=8 l=42n}
C {lab_pin.sym} 420 1090 0 0 {name=l233 sig_type=std_logic lab=px}
C {lab_pin.sym} 380 1120 0 0 {name=l234 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 420 1150 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1120 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 1120 0 0 {name=N60 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 1090 0 0 {name=l237 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 1120 0 0 {name=l238 sig_type=std_logic lab=e2}
C {lab_pin.sym} 620 1150 0 0 {name=l239 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 620 1120 0 0 {name=l240 sig_type=std_logic lab=vss}
C {pfet.sym} 800 1120 0 0 {name=N61 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 1090 0 0 {name=l241 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 1120 0 0 {name=l242 sig_type=std_logic lab=eb2}
C {lab_pin.sym} 820 1150 0 0 {name=l243 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 820 1120 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 1120 0 0 {name=N62 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1020 1090 0 0 {name=l245 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 980 1120 0 0 {name=l246 sig_type=std_logic lab=eb2}
C {lab_pin.sym} 1020 1150 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1120 0 0 {name=l248 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 1120 0 0 {name=N63 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 1090 0 0 {name=l249 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 1120 0 0 {name=l250 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1220 1150 0 0 {name=l251 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1220 1120 0 0 {name=l252 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 1120 0 0 {name=N64 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 1090 0 0 {name=l253 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 1120 0 0 {name=l254 sig_type=std_logic lab=eb2}
C {lab_pin.sym} 1420 1150 0 0 {name=l255 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1420 1120 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 1280 0 0 {name=N65 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 1250 0 0 {name=l257 sig_type=std_logic lab=gp2}
C {lab_pin.sym} -20 1280 0 0 {name=l258 sig_type=std_logic lab=e2}
C {lab_pin.sym} 20 1310 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 1280 0 0 {name=N66 model=nmos_rvt nfin=16 l=42n}
C {lab_pin.sym} 220 1250 0 0 {name=l261 sig_type=std_logic lab=ny}
C {lab_pin.sym} 180 1280 0 0 {name=l262 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 220 1310 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1280 0 0 {name=l264 sig_type=std_logic lab=vss}
C {pfet.sym} 400 1280 0 0 {name=N67 model=pmos_rvt nfin=16 l=42n}
C {lab_pin.sym} 420 1250 0 0 {name=l265 sig_type=std_logic lab=px}
C {lab_pin.sym} 380 1280 0 0 {name=l266 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 420 1310 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1280 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 1280 0 0 {name=N68 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 1250 0 0 {name=l269 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 1280 0 0 {name=l270 sig_type=std_logic lab=e3}
C {lab_pin.sym} 620 1310 0 0 {name=l271 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 620 1280 0 0 {name=l272 sig_type=std_logic lab=vss}
C {pfet.sym} 800 1280 0 0 {name=N69 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 1250 0 0 {name=l273 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 1280 0 0 {name=l274 sig_type=std_logic lab=eb3}
C {lab_pin.sym} 820 1310 0 0 {name=l275 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 820 1280 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 1280 0 0 {name=N70 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1020 1250 0 0 {name=l277 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 980 1280 0 0 {name=l278 sig_type=std_logic lab=eb3}
C {lab_pin.sym} 1020 1310 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1280 0 0 {name=l280 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 1280 0 0 {name=N71 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 1250 0 0 {name=l281 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 1280 0 0 {name=l282 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1220 1310 0 0 {name=l283 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 1220 1280 0 0 {name=l284 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 1280 0 0 {name=N72 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 1250 0 0 {name=l285 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 1280 0 0 {name=l286 sig_type=std_logic lab=eb3}
C {lab_pin.sym} 1420 1310 0 0 {name=l287 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 1420 1280 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 1440 0 0 {name=N73 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 1410 0 0 {name=l289 sig_type=std_logic lab=gp3}
C {lab_pin.sym} -20 1440 0 0 {name=l290 sig_type=std_logic lab=e3}
C {lab_pin.sym} 20 1470 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 1440 0 0 {name=N74 model=nmos_rvt nfin=32 l=42n}
C {lab_pin.sym} 220 1410 0 0 {name=l293 sig_type=std_logic lab=ny}
C {lab_pin.sym} 180 1440 0 0 {name=l294 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 220 1470 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1440 0 0 {name=l296 sig_type=std_logic lab=vss}
C {pfet.sym} 400 1440 0 0 {name=N75 model=pmos_rvt nfin=32 l=42n}
C {lab_pin.sym} 420 1410 0 0 {name=l297 sig_type=std_logic lab=px}
C {lab_pin.sym} 380 1440 0 0 {name=l298 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 420 1470 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1440 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 1440 0 0 {name=N76 model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 620 1410 0 0 {name=l301 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 580 1440 0 0 {name=l302 sig_type=std_logic lab=up}
C {lab_pin.sym} 620 1470 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1440 0 0 {name=l304 sig_type=std_logic lab=vss}
C {pfet.sym} 800 1440 0 0 {name=N77 model=pmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 820 1410 0 0 {name=l305 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 780 1440 0 0 {name=l306 sig_type=std_logic lab=up}
C {lab_pin.sym} 820 1470 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1440 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 1440 0 0 {name=N78 model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 1020 1410 0 0 {name=l309 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 980 1440 0 0 {name=l310 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1020 1470 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1440 0 0 {name=l312 sig_type=std_logic lab=vss}
C {pfet.sym} 1200 1440 0 0 {name=N79 model=pmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 1220 1410 0 0 {name=l313 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 1180 1440 0 0 {name=l314 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1220 1470 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1440 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {nfet.sym} 1400 1440 0 0 {name=N80 model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 1420 1410 0 0 {name=l317 sig_type=std_logic lab=gs3}
C {lab_pin.sym} 1380 1440 0 0 {name=l318 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1420 1470 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1440 0 0 {name=l320 sig_type=std_logic lab=vss}
C {pfet.sym} 0 1600 0 0 {name=N81 model=pmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 20 1570 0 0 {name=l321 sig_type=std_logic lab=gs3}
C {lab_pin.sym} -20 1600 0 0 {name=l322 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 1630 0 0 {name=l323 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 1600 0 0 {name=N82 model=nmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 220 1570 0 0 {name=l325 sig_type=std_logic lab=gs4}
C {lab_pin.sym} 180 1600 0 0 {name=l326 sig_type=std_logic lab=dn}
C {lab_pin.sym} 220 1630 0 0 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l328 sig_type=std_logic lab=vss}
C {pfet.sym} 400 1600 0 0 {name=N83 model=pmos_rvt nfin=8 l=21n}
C {lab_pin.sym} 420 1570 0 0 {name=l329 sig_type=std_logic lab=gs4}
C {lab_pin.sym} 380 1600 0 0 {name=l330 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 1630 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1600 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {pfet.sym} 600 1600 0 0 {name=N84 model=pmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 620 1570 0 0 {name=l333 sig_type=std_logic lab=px}
C {lab_pin.sym} 580 1600 0 0 {name=l334 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 620 1630 0 0 {name=l335 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 620 1600 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {pfet.sym} 800 1600 0 0 {name=N85 model=pmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 820 1570 0 0 {name=l337 sig_type=std_logic lab=px}
C {lab_pin.sym} 780 1600 0 0 {name=l338 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 820 1630 0 0 {name=l339 sig_type=std_logic lab=dum}
C {lab_pin.sym} 820 1600 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 1600 0 0 {name=N86 model=nmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 1020 1570 0 0 {name=l341 sig_type=std_logic lab=ny}
C {lab_pin.sym} 980 1600 0 0 {name=l342 sig_type=std_logic lab=gs3}
C {lab_pin.sym} 1020 1630 0 0 {name=l343 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1020 1600 0 0 {name=l344 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 1600 0 0 {name=N87 model=nmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 1220 1570 0 0 {name=l345 sig_type=std_logic lab=ny}
C {lab_pin.sym} 1180 1600 0 0 {name=l346 sig_type=std_logic lab=gs4}
C {lab_pin.sym} 1220 1630 0 0 {name=l347 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1220 1600 0 0 {name=l348 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 1600 0 0 {name=N88 model=pmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 1420 1570 0 0 {name=l349 sig_type=std_logic lab=ny}
C {lab_pin.sym} 1380 1600 0 0 {name=l350 sig_type=std_logic lab=gs4}
C {lab_pin.sym} 1420 1630 0 0 {name=l351 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1420 1600 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 1760 0 0 {name=N89 model=pmos_slvt nfin=4 l=21n}
C {lab_pin.sym} 20 1730 0 0 {name=l353 sig_type=std_logic lab=ny}
C {lab_pin.sym} -20 1760 0 0 {name=l354 sig_type=std_logic lab=gs3}
C {lab_pin.sym} 20 1790 0 0 {name=l355 sig_type=std_logic lab=dum}
C {lab_pin.sym} 20 1760 0 0 {name=l356 sig_type=std_logic lab=vdd}
C {capa.sym} 200 1760 0 0 {name=Cd value="\{30e-12*cscale\}" m=1}
C {lab_pin.sym} 200 1730 0 0 {name=l357 sig_type=std_logic lab=dum}
C {lab_pin.sym} 200 1790 0 0 {name=l358 sig_type=std_logic lab=vss}
C {nfet.sym} 400 1760 0 0 {name=N90 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 420 1730 0 0 {name=l359 sig_type=std_logic lab=sn}
C {lab_pin.sym} 380 1760 0 0 {name=l360 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 1790 0 0 {name=l361 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1760 0 0 {name=l362 sig_type=std_logic lab=vss}
C {nfet.sym} 600 1760 0 0 {name=N91 model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 620 1730 0 0 {name=l363 sig_type=std_logic lab=a1}
C {lab_pin.sym} 580 1760 0 0 {name=l364 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 620 1790 0 0 {name=l365 sig_type=std_logic lab=sn}
C {lab_pin.sym} 620 1760 0 0 {name=l366 sig_type=std_logic lab=vss}
C {nfet.sym} 800 1760 0 0 {name=N92 model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 820 1730 0 0 {name=l367 sig_type=std_logic lab=oa}
C {lab_pin.sym} 780 1760 0 0 {name=l368 sig_type=std_logic lab=dum}
C {lab_pin.sym} 820 1790 0 0 {name=l369 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 1760 0 0 {name=l370 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 1760 0 0 {name=N93 model=pmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 1020 1730 0 0 {name=l371 sig_type=std_logic lab=a1}
C {lab_pin.sym} 980 1760 0 0 {name=l372 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1020 1790 0 0 {name=l373 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1760 0 0 {name=l374 sig_type=std_logic lab=vdd}
C {pfet.sym} 1200 1760 0 0 {name=N94 model=pmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 1220 1730 0 0 {name=l375 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1180 1760 0 0 {name=l376 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1220 1790 0 0 {name=l377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1760 0 0 {name=l378 sig_type=std_logic lab=vdd}
C {pfet.sym} 1400 1760 0 0 {name=N95 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1420 1730 0 0 {name=l379 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1380 1760 0 0 {name=l380 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 1790 0 0 {name=l381 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1760 0 0 {name=l382 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 1920 0 0 {name=N96 model=pmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 20 1890 0 0 {name=l383 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 1920 0 0 {name=l384 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 20 1950 0 0 {name=l385 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 1920 0 0 {name=l386 sig_type=std_logic lab=vdd}
C {pfet.sym} 200 1920 0 0 {name=N97 model=pmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 220 1890 0 0 {name=l387 sig_type=std_logic lab=oa}
C {lab_pin.sym} 180 1920 0 0 {name=l388 sig_type=std_logic lab=dum}
C {lab_pin.sym} 220 1950 0 0 {name=l389 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 1920 0 0 {name=l390 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 1920 0 0 {name=N98 model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 420 1890 0 0 {name=l391 sig_type=std_logic lab=b1}
C {lab_pin.sym} 380 1920 0 0 {name=l392 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 1950 0 0 {name=l393 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1920 0 0 {name=l394 sig_type=std_logic lab=vss}
C {nfet.sym} 600 1920 0 0 {name=N99 model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 620 1890 0 0 {name=l395 sig_type=std_logic lab=oa}
C {lab_pin.sym} 580 1920 0 0 {name=l396 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 1950 0 0 {name=l397 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1920 0 0 {name=l398 sig_type=std_logic lab=vss}
C {pfet.sym} 800 1920 0 0 {name=N100 model=pmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 820 1890 0 0 {name=l399 sig_type=std_logic lab=ptx}
C {lab_pin.sym} 780 1920 0 0 {name=l400 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 820 1950 0 0 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1920 0 0 {name=l402 sig_type=std_logic lab=vdd}
C {pfet.sym} 1000 1920 0 0 {name=N101 model=pmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 1020 1890 0 0 {name=l403 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 1920 0 0 {name=l404 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1020 1950 0 0 {name=l405 sig_type=std_logic lab=ptx}
C {lab_pin.sym} 1020 1920 0 0 {name=l406 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 1920 0 0 {name=N102 model=nmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 1220 1890 0 0 {name=l407 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 1180 1920 0 0 {name=l408 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1950 0 0 {name=l409 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1920 0 0 {name=l410 sig_type=std_logic lab=vss}
C {nfet.sym} 1400 1920 0 0 {name=N103 model=nmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 1420 1890 0 0 {name=l411 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 1920 0 0 {name=l412 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1420 1950 0 0 {name=l413 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 1420 1920 0 0 {name=l414 sig_type=std_logic lab=vss}
C {capa.sym} 0 2080 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l415 sig_type=std_logic lab=a1}
C {lab_pin.sym} 0 2110 0 0 {name=l416 sig_type=std_logic lab=vss}
C {capa.sym} 200 2080 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 2050 0 0 {name=l417 sig_type=std_logic lab=b1}
C {lab_pin.sym} 200 2110 0 0 {name=l418 sig_type=std_logic lab=vss}
C {capa.sym} 400 2080 0 0 {name=Cw3 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 2050 0 0 {name=l419 sig_type=std_logic lab=dum}
C {lab_pin.sym} 400 2110 0 0 {name=l420 sig_type=std_logic lab=vss}
C {capa.sym} 600 2080 0 0 {name=Cw4 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 2050 0 0 {name=l421 sig_type=std_logic lab=e0}
C {lab_pin.sym} 600 2110 0 0 {name=l422 sig_type=std_logic lab=vss}
C {capa.sym} 800 2080 0 0 {name=Cw5 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 2050 0 0 {name=l423 sig_type=std_logic lab=e1}
C {lab_pin.sym} 800 2110 0 0 {name=l424 sig_type=std_logic lab=vss}
C {capa.sym} 1000 2080 0 0 {name=Cw6 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 2050 0 0 {name=l425 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1000 2110 0 0 {name=l426 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2080 0 0 {name=Cw7 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 2050 0 0 {name=l427 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1200 2110 0 0 {name=l428 sig_type=std_logic lab=vss}
C {capa.sym} 1400 2080 0 0 {name=Cw8 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 2050 0 0 {name=l429 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 1400 2110 0 0 {name=l430 sig_type=std_logic lab=vss}
C {capa.sym} 0 2240 0 0 {name=Cw9 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 2210 0 0 {name=l431 sig_type=std_logic lab=eb0_x}
C {lab_pin.sym} 0 2270 0 0 {name=l432 sig_type=std_logic lab=vss}
C {capa.sym} 200 2240 0 0 {name=Cw10 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 2210 0 0 {name=l433 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 200 2270 0 0 {name=l434 sig_type=std_logic lab=vss}
C {capa.sym} 400 2240 0 0 {name=Cw11 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 2210 0 0 {name=l435 sig_type=std_logic lab=eb1_x}
C {lab_pin.sym} 400 2270 0 0 {name=l436 sig_type=std_logic lab=vss}
C {capa.sym} 600 2240 0 0 {name=Cw12 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 2210 0 0 {name=l437 sig_type=std_logic lab=eb2}
C {lab_pin.sym} 600 2270 0 0 {name=l438 sig_type=std_logic lab=vss}
C {capa.sym} 800 2240 0 0 {name=Cw13 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 2210 0 0 {name=l439 sig_type=std_logic lab=eb2_x}
C {lab_pin.sym} 800 2270 0 0 {name=l440 sig_type=std_logic lab=vss}
C {capa.sym} 1000 2240 0 0 {name=Cw14 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 2210 0 0 {name=l441 sig_type=std_logic lab=eb3}
C {lab_pin.sym} 1000 2270 0 0 {name=l442 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2240 0 0 {name=Cw15 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 2210 0 0 {name=l443 sig_type=std_logic lab=eb3_x}
C {lab_pin.sym} 1200 2270 0 0 {name=l444 sig_type=std_logic lab=vss}
C {capa.sym} 1400 2240 0 0 {name=Cw16 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 2210 0 0 {name=l445 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1400 2270 0 0 {name=l446 sig_type=std_logic lab=vss}
C {capa.sym} 0 2400 0 0 {name=Cw17 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l447 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 0 2430 0 0 {name=l448 sig_type=std_logic lab=vss}
C {capa.sym} 200 2400 0 0 {name=Cw18 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 2370 0 0 {name=l449 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 200 2430 0 0 {name=l450 sig_type=std_logic lab=vss}
C {capa.sym} 400 2400 0 0 {name=Cw19 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 2370 0 0 {name=l451 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 400 2430 0 0 {name=l452 sig_type=std_logic lab=vss}
C {capa.sym} 600 2400 0 0 {name=Cw20 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 2370 0 0 {name=l453 sig_type=std_logic lab=gn3}
C {lab_pin.sym} 600 2430 0 0 {name=l454 sig_type=std_logic lab=vss}
C {capa.sym} 800 2400 0 0 {name=Cw21 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l455 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 800 2430 0 0 {name=l456 sig_type=std_logic lab=vss}
C {capa.sym} 1000 2400 0 0 {name=Cw22 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 2370 0 0 {name=l457 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 1000 2430 0 0 {name=l458 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2400 0 0 {name=Cw23 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l459 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1200 2430 0 0 {name=l460 sig_type=std_logic lab=vss}
C {capa.sym} 1400 2400 0 0 {name=Cw24 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 2370 0 0 {name=l461 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1400 2430 0 0 {name=l462 sig_type=std_logic lab=vss}
C {capa.sym} 0 2560 0 0 {name=Cw25 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 2530 0 0 {name=l463 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 0 2590 0 0 {name=l464 sig_type=std_logic lab=vss}
C {capa.sym} 200 2560 0 0 {name=Cw26 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 2530 0 0 {name=l465 sig_type=std_logic lab=gpb}
C {lab_pin.sym} 200 2590 0 0 {name=l466 sig_type=std_logic lab=vss}
C {capa.sym} 400 2560 0 0 {name=Cw27 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 2530 0 0 {name=l467 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 400 2590 0 0 {name=l468 sig_type=std_logic lab=vss}
C {capa.sym} 600 2560 0 0 {name=Cw28 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 2530 0 0 {name=l469 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 600 2590 0 0 {name=l470 sig_type=std_logic lab=vss}
C {capa.sym} 800 2560 0 0 {name=Cw29 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 2530 0 0 {name=l471 sig_type=std_logic lab=gs3}
C {lab_pin.sym} 800 2590 0 0 {name=l472 sig_type=std_logic lab=vss}
C {capa.sym} 1000 2560 0 0 {name=Cw30 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 2530 0 0 {name=l473 sig_type=std_logic lab=gs4}
C {lab_pin.sym} 1000 2590 0 0 {name=l474 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2560 0 0 {name=Cw31 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 2530 0 0 {name=l475 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 1200 2590 0 0 {name=l476 sig_type=std_logic lab=vss}
C {capa.sym} 1400 2560 0 0 {name=Cw32 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 2530 0 0 {name=l477 sig_type=std_logic lab=ny}
C {lab_pin.sym} 1400 2590 0 0 {name=l478 sig_type=std_logic lab=vss}
C {capa.sym} 0 2720 0 0 {name=Cw33 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 2690 0 0 {name=l479 sig_type=std_logic lab=oa}
C {lab_pin.sym} 0 2750 0 0 {name=l480 sig_type=std_logic lab=vss}
C {capa.sym} 200 2720 0 0 {name=Cw34 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 2690 0 0 {name=l481 sig_type=std_logic lab=ptx}
C {lab_pin.sym} 200 2750 0 0 {name=l482 sig_type=std_logic lab=vss}
C {capa.sym} 400 2720 0 0 {name=Cw35 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 2690 0 0 {name=l483 sig_type=std_logic lab=px}
C {lab_pin.sym} 400 2750 0 0 {name=l484 sig_type=std_logic lab=vss}
C {capa.sym} 600 2720 0 0 {name=Cw36 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 2690 0 0 {name=l485 sig_type=std_logic lab=sn}
C {lab_pin.sym} 600 2750 0 0 {name=l486 sig_type=std_logic lab=vss}
C {capa.sym} 800 2720 0 0 {name=Cw37 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 2690 0 0 {name=l487 sig_type=std_logic lab=sp}
C {lab_pin.sym} 800 2750 0 0 {name=l488 sig_type=std_logic lab=vss}
C {capa.sym} 1000 2720 0 0 {name=Cw38 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 2690 0 0 {name=l489 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1000 2750 0 0 {name=l490 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2720 0 0 {name=Cw39 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 2690 0 0 {name=l491 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1200 2750 0 0 {name=l492 sig_type=std_logic lab=vss}
C {capa.sym} 1400 2720 0 0 {name=Cw40 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 2690 0 0 {name=l493 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 2750 0 0 {name=l494 sig_type=std_logic lab=vss}
C {capa.sym} 0 2880 0 0 {name=Cw41 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 2850 0 0 {name=l495 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 0 2910 0 0 {name=l496 sig_type=std_logic lab=vss}
C {capa.sym} 200 2880 0 0 {name=Cw42 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 2850 0 0 {name=l497 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 200 2910 0 0 {name=l498 sig_type=std_logic lab=vss}
