v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 0 -300 0 0 {name=notes only_toplevel=false value="* pfd: static-CMOS phase-frequency detector with a lengthened reset (patap).
* Topology: two resettable D = 1 master-slave flip-flops, one clocked by ref (gives up), one by fb (gives dn);
*   both flip-flops and both output stages are the same circuit, so the up and dn paths are symmetric.
*   Flip-flop: master node a is precharged to 1 by a PMOS while the clock is low (D = 1); ab = NAND(a, rstb);
*   a keeper (inverter + pass gate closed while the clock is high) holds the master; the slave pass gate (open while
*   the clock is high) passes ab to s; q = NOR(s, rst); a keeper closed while the clock is low holds the slave.
*   A rising clock edge sets q; r3 clears q and ab; after reset the flip-flop waits for the next rising edge.
*   The slave keeper inverter has a weak long NMOS (nfin=1 l=42n) and a nfin=2 PMOS: its high switching threshold
*   gives the cell a digital DC operating point (q = 0) instead of an analog midpoint of the reset loop.
*   Reset: r0 = NAND(q_up, q_dn), then a chain of four inverters r1..r4; r3 = r3 (active high, to the NORs),
*   r4 = r4 (to the master NANDs). The chain lengthens the reset so that up and dn are both fully high
*   (overlap) for a time at zero phase error: no dead zone.
*   Outputs: true output = two inverters (q -> i1 -> up, nfin 2 then 4); complement = an always-on pass gate
*   (nfin 1 / 1) and one inverter (nfin 4), so that up/upb (and dn/dnb) switch at nearly the same time.
* Sizes: logic at l=21n rvt for speed, nfin 2 (keepers nfin 1, weak); outputs nfin 4 to drive the pump's input
*   inverters; the rvt devices keep the leakage low.
* Reset pulse (schematic, deck pfd_CORNER: kit BUFx4 drivers on ref and fb, 1.5 fF loads, zero phase error):
*   up/dn overlap width (both high, at vdd/2) = 40 ps tt, 55 ps ss 100 C, 51 ps ss 0 C, 31 ps ff 0 C, 34 ps ff 100 C;
*   internal r3 pulse 30 / 40 / 38 / 23 / 25 ps. Why this length: the pump's steering switches need about 10 ps
*   (their gate edges) to change state, and the pump's output current needs a further ~10 ps to settle, so the
*   overlap must be at least ~20 ps at the fastest corner; 31 ps at ff 0 C leaves margin. It is not longer because
*   the overlap multiplies any up/down current mismatch into static offset (offset = mismatch x overlap) and
*   because at 4.8 GHz (208 ps) the PFD must be free again before the next edge (ref -> up is 69 ps at ss 100 C,
*   plus 55 ps overlap = 124 ps < 208 ps).
*   ref -> up delay: 50 ps tt, 69 ps ss 100 C, 38 ps ff 0 C.
* The model cards set no junction parameters (BSIM-CMG defaults, no junction areas given): drain/source junction
*   capacitance is absent; the \{cwire\} load on every net stands in for it and for wiring.
* Known weaknesses: the up/upb and dn/dnb complements are matched by a pass gate against an inverter, which
*   tracks only roughly over corners (skew of the complement 2..6 ps at the rising edge); the pump therefore
*   re-buffers all four signals with its own balanced drivers, and the detector's offset is measured together
*   with the pump."}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 30 0 0 {name=p2 lab=fb}
C {opin.sym} -400 60 0 0 {name=p3 lab=up}
C {opin.sym} -400 90 0 0 {name=p4 lab=upb}
C {opin.sym} -400 120 0 0 {name=p5 lab=dn}
C {opin.sym} -400 150 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=u_ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {pfet.sym} 200 0 0 0 {name=N2 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=u_ckb}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {pfet.sym} 400 0 0 0 {name=N3 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=u_a}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N4 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=u_ab}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=u_a}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=u_ab_x}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {nfet.sym} 800 0 0 0 {name=N5 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=u_ab_x}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=r4}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 0 0 0 {name=N6 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=u_ab}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=u_a}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {pfet.sym} 1200 0 0 0 {name=N7 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=u_ab}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {nfet.sym} 1400 0 0 0 {name=N8 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=u_af}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=u_ab}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {pfet.sym} 0 160 0 0 {name=N9 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=u_af}
C {lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=u_ab}
C {lab_pin.sym} 20 190 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 160 0 0 {name=N10 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 220 130 0 0 {name=l37 sig_type=std_logic lab=u_a}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 190 0 0 {name=l39 sig_type=std_logic lab=u_af}
C {lab_pin.sym} 220 160 0 0 {name=l40 sig_type=std_logic lab=vss}
C {pfet.sym} 400 160 0 0 {name=N11 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 420 130 0 0 {name=l41 sig_type=std_logic lab=u_a}
C {lab_pin.sym} 380 160 0 0 {name=l42 sig_type=std_logic lab=u_ckb}
C {lab_pin.sym} 420 190 0 0 {name=l43 sig_type=std_logic lab=u_af}
C {lab_pin.sym} 420 160 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 160 0 0 {name=N12 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 130 0 0 {name=l45 sig_type=std_logic lab=u_ab}
C {lab_pin.sym} 580 160 0 0 {name=l46 sig_type=std_logic lab=ref}
C {lab_pin.sym} 620 190 0 0 {name=l47 sig_type=std_logic lab=u_s}
C {lab_pin.sym} 620 160 0 0 {name=l48 sig_type=std_logic lab=vss}
C {pfet.sym} 800 160 0 0 {name=N13 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 130 0 0 {name=l49 sig_type=std_logic lab=u_ab}
C {lab_pin.sym} 780 160 0 0 {name=l50 sig_type=std_logic lab=u_ckb}
C {lab_pin.sym} 820 190 0 0 {name=l51 sig_type=std_logic lab=u_s}
C {lab_pin.sym} 820 160 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 160 0 0 {name=N14 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1020 130 0 0 {name=l53 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 980 160 0 0 {name=l54 sig_type=std_logic lab=u_s}
C {lab_pin.sym} 1020 190 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l56 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 160 0 0 {name=N15 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 130 0 0 {name=l57 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 1180 160 0 0 {name=l58 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1220 190 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 160 0 0 {name=l60 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 160 0 0 {name=N16 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1420 130 0 0 {name=l61 sig_type=std_logic lab=u_q_x}
C {lab_pin.sym} 1380 160 0 0 {name=l62 sig_type=std_logic lab=u_s}
C {lab_pin.sym} 1420 190 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 160 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 320 0 0 {name=N17 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 290 0 0 {name=l65 sig_type=std_logic lab=u_q}
C {lab_pin.sym} -20 320 0 0 {name=l66 sig_type=std_logic lab=r3}
C {lab_pin.sym} 20 350 0 0 {name=l67 sig_type=std_logic lab=u_q_x}
C {lab_pin.sym} 20 320 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 320 0 0 {name=N18 model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 220 290 0 0 {name=l69 sig_type=std_logic lab=u_sf}
C {lab_pin.sym} 180 320 0 0 {name=l70 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 220 350 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l72 sig_type=std_logic lab=vss}
C {pfet.sym} 400 320 0 0 {name=N19 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 290 0 0 {name=l73 sig_type=std_logic lab=u_sf}
C {lab_pin.sym} 380 320 0 0 {name=l74 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 420 350 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 320 0 0 {name=N20 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 290 0 0 {name=l77 sig_type=std_logic lab=u_s}
C {lab_pin.sym} 580 320 0 0 {name=l78 sig_type=std_logic lab=u_ckb}
C {lab_pin.sym} 620 350 0 0 {name=l79 sig_type=std_logic lab=u_sf}
C {lab_pin.sym} 620 320 0 0 {name=l80 sig_type=std_logic lab=vss}
C {pfet.sym} 800 320 0 0 {name=N21 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 290 0 0 {name=l81 sig_type=std_logic lab=u_s}
C {lab_pin.sym} 780 320 0 0 {name=l82 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 350 0 0 {name=l83 sig_type=std_logic lab=u_sf}
C {lab_pin.sym} 820 320 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 320 0 0 {name=N22 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1020 290 0 0 {name=l85 sig_type=std_logic lab=d_ckb}
C {lab_pin.sym} 980 320 0 0 {name=l86 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1020 350 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l88 sig_type=std_logic lab=vss}
C {pfet.sym} 1200 320 0 0 {name=N23 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 290 0 0 {name=l89 sig_type=std_logic lab=d_ckb}
C {lab_pin.sym} 1180 320 0 0 {name=l90 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 350 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 320 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {pfet.sym} 1400 320 0 0 {name=N24 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1420 290 0 0 {name=l93 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 1380 320 0 0 {name=l94 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1420 350 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 320 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 480 0 0 {name=N25 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 450 0 0 {name=l97 sig_type=std_logic lab=d_ab}
C {lab_pin.sym} -20 480 0 0 {name=l98 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 20 510 0 0 {name=l99 sig_type=std_logic lab=d_ab_x}
C {lab_pin.sym} 20 480 0 0 {name=l100 sig_type=std_logic lab=vss}
C {nfet.sym} 200 480 0 0 {name=N26 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 450 0 0 {name=l101 sig_type=std_logic lab=d_ab_x}
C {lab_pin.sym} 180 480 0 0 {name=l102 sig_type=std_logic lab=r4}
C {lab_pin.sym} 220 510 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l104 sig_type=std_logic lab=vss}
C {pfet.sym} 400 480 0 0 {name=N27 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 450 0 0 {name=l105 sig_type=std_logic lab=d_ab}
C {lab_pin.sym} 380 480 0 0 {name=l106 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 420 510 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {pfet.sym} 600 480 0 0 {name=N28 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 450 0 0 {name=l109 sig_type=std_logic lab=d_ab}
C {lab_pin.sym} 580 480 0 0 {name=l110 sig_type=std_logic lab=r4}
C {lab_pin.sym} 620 510 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 480 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {nfet.sym} 800 480 0 0 {name=N29 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 450 0 0 {name=l113 sig_type=std_logic lab=d_af}
C {lab_pin.sym} 780 480 0 0 {name=l114 sig_type=std_logic lab=d_ab}
C {lab_pin.sym} 820 510 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l116 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 480 0 0 {name=N30 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1020 450 0 0 {name=l117 sig_type=std_logic lab=d_af}
C {lab_pin.sym} 980 480 0 0 {name=l118 sig_type=std_logic lab=d_ab}
C {lab_pin.sym} 1020 510 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 480 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 480 0 0 {name=N31 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 450 0 0 {name=l121 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 1180 480 0 0 {name=l122 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 510 0 0 {name=l123 sig_type=std_logic lab=d_af}
C {lab_pin.sym} 1220 480 0 0 {name=l124 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 480 0 0 {name=N32 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 450 0 0 {name=l125 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 1380 480 0 0 {name=l126 sig_type=std_logic lab=d_ckb}
C {lab_pin.sym} 1420 510 0 0 {name=l127 sig_type=std_logic lab=d_af}
C {lab_pin.sym} 1420 480 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 640 0 0 {name=N33 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 610 0 0 {name=l129 sig_type=std_logic lab=d_ab}
C {lab_pin.sym} -20 640 0 0 {name=l130 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 670 0 0 {name=l131 sig_type=std_logic lab=d_s}
C {lab_pin.sym} 20 640 0 0 {name=l132 sig_type=std_logic lab=vss}
C {pfet.sym} 200 640 0 0 {name=N34 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 610 0 0 {name=l133 sig_type=std_logic lab=d_ab}
C {lab_pin.sym} 180 640 0 0 {name=l134 sig_type=std_logic lab=d_ckb}
C {lab_pin.sym} 220 670 0 0 {name=l135 sig_type=std_logic lab=d_s}
C {lab_pin.sym} 220 640 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 640 0 0 {name=N35 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 610 0 0 {name=l137 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 380 640 0 0 {name=l138 sig_type=std_logic lab=d_s}
C {lab_pin.sym} 420 670 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 640 0 0 {name=l140 sig_type=std_logic lab=vss}
C {nfet.sym} 600 640 0 0 {name=N36 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 610 0 0 {name=l141 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 580 640 0 0 {name=l142 sig_type=std_logic lab=r3}
C {lab_pin.sym} 620 670 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 640 0 0 {name=l144 sig_type=std_logic lab=vss}
C {pfet.sym} 800 640 0 0 {name=N37 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 610 0 0 {name=l145 sig_type=std_logic lab=d_q_x}
C {lab_pin.sym} 780 640 0 0 {name=l146 sig_type=std_logic lab=d_s}
C {lab_pin.sym} 820 670 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 640 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {pfet.sym} 1000 640 0 0 {name=N38 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1020 610 0 0 {name=l149 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 980 640 0 0 {name=l150 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1020 670 0 0 {name=l151 sig_type=std_logic lab=d_q_x}
C {lab_pin.sym} 1020 640 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 640 0 0 {name=N39 model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1220 610 0 0 {name=l153 sig_type=std_logic lab=d_sf}
C {lab_pin.sym} 1180 640 0 0 {name=l154 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 1220 670 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l156 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 640 0 0 {name=N40 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1420 610 0 0 {name=l157 sig_type=std_logic lab=d_sf}
C {lab_pin.sym} 1380 640 0 0 {name=l158 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 1420 670 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 640 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 800 0 0 {name=N41 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 770 0 0 {name=l161 sig_type=std_logic lab=d_s}
C {lab_pin.sym} -20 800 0 0 {name=l162 sig_type=std_logic lab=d_ckb}
C {lab_pin.sym} 20 830 0 0 {name=l163 sig_type=std_logic lab=d_sf}
C {lab_pin.sym} 20 800 0 0 {name=l164 sig_type=std_logic lab=vss}
C {pfet.sym} 200 800 0 0 {name=N42 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 220 770 0 0 {name=l165 sig_type=std_logic lab=d_s}
C {lab_pin.sym} 180 800 0 0 {name=l166 sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 830 0 0 {name=l167 sig_type=std_logic lab=d_sf}
C {lab_pin.sym} 220 800 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 800 0 0 {name=N43 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 770 0 0 {name=l169 sig_type=std_logic lab=u_i1}
C {lab_pin.sym} 380 800 0 0 {name=l170 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 420 830 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l172 sig_type=std_logic lab=vss}
C {pfet.sym} 600 800 0 0 {name=N44 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 770 0 0 {name=l173 sig_type=std_logic lab=u_i1}
C {lab_pin.sym} 580 800 0 0 {name=l174 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 620 830 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {nfet.sym} 800 800 0 0 {name=N45 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 820 770 0 0 {name=l177 sig_type=std_logic lab=up}
C {lab_pin.sym} 780 800 0 0 {name=l178 sig_type=std_logic lab=u_i1}
C {lab_pin.sym} 820 830 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l180 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 800 0 0 {name=N46 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1020 770 0 0 {name=l181 sig_type=std_logic lab=up}
C {lab_pin.sym} 980 800 0 0 {name=l182 sig_type=std_logic lab=u_i1}
C {lab_pin.sym} 1020 830 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 800 0 0 {name=N47 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 770 0 0 {name=l185 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 1180 800 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l187 sig_type=std_logic lab=u_t1}
C {lab_pin.sym} 1220 800 0 0 {name=l188 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 800 0 0 {name=N48 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 770 0 0 {name=l189 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 1380 800 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 830 0 0 {name=l191 sig_type=std_logic lab=u_t1}
C {lab_pin.sym} 1420 800 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 960 0 0 {name=N49 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 930 0 0 {name=l193 sig_type=std_logic lab=upb}
C {lab_pin.sym} -20 960 0 0 {name=l194 sig_type=std_logic lab=u_t1}
C {lab_pin.sym} 20 990 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l196 sig_type=std_logic lab=vss}
C {pfet.sym} 200 960 0 0 {name=N50 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 220 930 0 0 {name=l197 sig_type=std_logic lab=upb}
C {lab_pin.sym} 180 960 0 0 {name=l198 sig_type=std_logic lab=u_t1}
C {lab_pin.sym} 220 990 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 960 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 960 0 0 {name=N51 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 930 0 0 {name=l201 sig_type=std_logic lab=d_i1}
C {lab_pin.sym} 380 960 0 0 {name=l202 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 420 990 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 960 0 0 {name=l204 sig_type=std_logic lab=vss}
C {pfet.sym} 600 960 0 0 {name=N52 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 930 0 0 {name=l205 sig_type=std_logic lab=d_i1}
C {lab_pin.sym} 580 960 0 0 {name=l206 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 620 990 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 960 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {nfet.sym} 800 960 0 0 {name=N53 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 820 930 0 0 {name=l209 sig_type=std_logic lab=dn}
C {lab_pin.sym} 780 960 0 0 {name=l210 sig_type=std_logic lab=d_i1}
C {lab_pin.sym} 820 990 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 960 0 0 {name=l212 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 960 0 0 {name=N54 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1020 930 0 0 {name=l213 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 960 0 0 {name=l214 sig_type=std_logic lab=d_i1}
C {lab_pin.sym} 1020 990 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 960 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 960 0 0 {name=N55 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 930 0 0 {name=l217 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 1180 960 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 990 0 0 {name=l219 sig_type=std_logic lab=d_t1}
C {lab_pin.sym} 1220 960 0 0 {name=l220 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 960 0 0 {name=N56 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 930 0 0 {name=l221 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 1380 960 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 990 0 0 {name=l223 sig_type=std_logic lab=d_t1}
C {lab_pin.sym} 1420 960 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 1120 0 0 {name=N57 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 1090 0 0 {name=l225 sig_type=std_logic lab=dnb}
C {lab_pin.sym} -20 1120 0 0 {name=l226 sig_type=std_logic lab=d_t1}
C {lab_pin.sym} 20 1150 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l228 sig_type=std_logic lab=vss}
C {pfet.sym} 200 1120 0 0 {name=N58 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 220 1090 0 0 {name=l229 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 180 1120 0 0 {name=l230 sig_type=std_logic lab=d_t1}
C {lab_pin.sym} 220 1150 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1120 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 1120 0 0 {name=N59 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 1090 0 0 {name=l233 sig_type=std_logic lab=r0}
C {lab_pin.sym} 380 1120 0 0 {name=l234 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 420 1150 0 0 {name=l235 sig_type=std_logic lab=r0_x}
C {lab_pin.sym} 420 1120 0 0 {name=l236 sig_type=std_logic lab=vss}
C {nfet.sym} 600 1120 0 0 {name=N60 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 1090 0 0 {name=l237 sig_type=std_logic lab=r0_x}
C {lab_pin.sym} 580 1120 0 0 {name=l238 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 620 1150 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1120 0 0 {name=l240 sig_type=std_logic lab=vss}
C {pfet.sym} 800 1120 0 0 {name=N61 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 1090 0 0 {name=l241 sig_type=std_logic lab=r0}
C {lab_pin.sym} 780 1120 0 0 {name=l242 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 820 1150 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1120 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {pfet.sym} 1000 1120 0 0 {name=N62 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1020 1090 0 0 {name=l245 sig_type=std_logic lab=r0}
C {lab_pin.sym} 980 1120 0 0 {name=l246 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 1020 1150 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1120 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 1120 0 0 {name=N63 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 1090 0 0 {name=l249 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1180 1120 0 0 {name=l250 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1220 1150 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1120 0 0 {name=l252 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 1120 0 0 {name=N64 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1420 1090 0 0 {name=l253 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1380 1120 0 0 {name=l254 sig_type=std_logic lab=r0}
C {lab_pin.sym} 1420 1150 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1120 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 1280 0 0 {name=N65 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 1250 0 0 {name=l257 sig_type=std_logic lab=r2}
C {lab_pin.sym} -20 1280 0 0 {name=l258 sig_type=std_logic lab=r1}
C {lab_pin.sym} 20 1310 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l260 sig_type=std_logic lab=vss}
C {pfet.sym} 200 1280 0 0 {name=N66 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 1250 0 0 {name=l261 sig_type=std_logic lab=r2}
C {lab_pin.sym} 180 1280 0 0 {name=l262 sig_type=std_logic lab=r1}
C {lab_pin.sym} 220 1310 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1280 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 1280 0 0 {name=N67 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 1250 0 0 {name=l265 sig_type=std_logic lab=r3}
C {lab_pin.sym} 380 1280 0 0 {name=l266 sig_type=std_logic lab=r2}
C {lab_pin.sym} 420 1310 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1280 0 0 {name=l268 sig_type=std_logic lab=vss}
C {pfet.sym} 600 1280 0 0 {name=N68 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 1250 0 0 {name=l269 sig_type=std_logic lab=r3}
C {lab_pin.sym} 580 1280 0 0 {name=l270 sig_type=std_logic lab=r2}
C {lab_pin.sym} 620 1310 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1280 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {nfet.sym} 800 1280 0 0 {name=N69 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 1250 0 0 {name=l273 sig_type=std_logic lab=r4}
C {lab_pin.sym} 780 1280 0 0 {name=l274 sig_type=std_logic lab=r3}
C {lab_pin.sym} 820 1310 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1280 0 0 {name=l276 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 1280 0 0 {name=N70 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1020 1250 0 0 {name=l277 sig_type=std_logic lab=r4}
C {lab_pin.sym} 980 1280 0 0 {name=l278 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1020 1310 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1280 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {capa.sym} 1200 1280 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 1250 0 0 {name=l281 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 1200 1310 0 0 {name=l282 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1280 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 1250 0 0 {name=l283 sig_type=std_logic lab=d_ab}
C {lab_pin.sym} 1400 1310 0 0 {name=l284 sig_type=std_logic lab=vss}
C {capa.sym} 0 1440 0 0 {name=Cw3 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l285 sig_type=std_logic lab=d_ab_x}
C {lab_pin.sym} 0 1470 0 0 {name=l286 sig_type=std_logic lab=vss}
C {capa.sym} 200 1440 0 0 {name=Cw4 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 1410 0 0 {name=l287 sig_type=std_logic lab=d_af}
C {lab_pin.sym} 200 1470 0 0 {name=l288 sig_type=std_logic lab=vss}
C {capa.sym} 400 1440 0 0 {name=Cw5 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 1410 0 0 {name=l289 sig_type=std_logic lab=d_ckb}
C {lab_pin.sym} 400 1470 0 0 {name=l290 sig_type=std_logic lab=vss}
C {capa.sym} 600 1440 0 0 {name=Cw6 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 1410 0 0 {name=l291 sig_type=std_logic lab=d_i1}
C {lab_pin.sym} 600 1470 0 0 {name=l292 sig_type=std_logic lab=vss}
C {capa.sym} 800 1440 0 0 {name=Cw7 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 1410 0 0 {name=l293 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 800 1470 0 0 {name=l294 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1440 0 0 {name=Cw8 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 1410 0 0 {name=l295 sig_type=std_logic lab=d_q_x}
C {lab_pin.sym} 1000 1470 0 0 {name=l296 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1440 0 0 {name=Cw9 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 1410 0 0 {name=l297 sig_type=std_logic lab=d_s}
C {lab_pin.sym} 1200 1470 0 0 {name=l298 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1440 0 0 {name=Cw10 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 1410 0 0 {name=l299 sig_type=std_logic lab=d_sf}
C {lab_pin.sym} 1400 1470 0 0 {name=l300 sig_type=std_logic lab=vss}
C {capa.sym} 0 1600 0 0 {name=Cw11 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l301 sig_type=std_logic lab=d_t1}
C {lab_pin.sym} 0 1630 0 0 {name=l302 sig_type=std_logic lab=vss}
C {capa.sym} 200 1600 0 0 {name=Cw12 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 1570 0 0 {name=l303 sig_type=std_logic lab=dn}
C {lab_pin.sym} 200 1630 0 0 {name=l304 sig_type=std_logic lab=vss}
C {capa.sym} 400 1600 0 0 {name=Cw13 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l305 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 400 1630 0 0 {name=l306 sig_type=std_logic lab=vss}
C {capa.sym} 600 1600 0 0 {name=Cw14 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l307 sig_type=std_logic lab=r0}
C {lab_pin.sym} 600 1630 0 0 {name=l308 sig_type=std_logic lab=vss}
C {capa.sym} 800 1600 0 0 {name=Cw15 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 1570 0 0 {name=l309 sig_type=std_logic lab=r0_x}
C {lab_pin.sym} 800 1630 0 0 {name=l310 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1600 0 0 {name=Cw16 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l311 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1000 1630 0 0 {name=l312 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1600 0 0 {name=Cw17 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l313 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1200 1630 0 0 {name=l314 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1600 0 0 {name=Cw18 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 1570 0 0 {name=l315 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1400 1630 0 0 {name=l316 sig_type=std_logic lab=vss}
C {capa.sym} 0 1760 0 0 {name=Cw19 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 1730 0 0 {name=l317 sig_type=std_logic lab=r4}
C {lab_pin.sym} 0 1790 0 0 {name=l318 sig_type=std_logic lab=vss}
C {capa.sym} 200 1760 0 0 {name=Cw20 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 1730 0 0 {name=l319 sig_type=std_logic lab=u_a}
C {lab_pin.sym} 200 1790 0 0 {name=l320 sig_type=std_logic lab=vss}
C {capa.sym} 400 1760 0 0 {name=Cw21 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 1730 0 0 {name=l321 sig_type=std_logic lab=u_ab}
C {lab_pin.sym} 400 1790 0 0 {name=l322 sig_type=std_logic lab=vss}
C {capa.sym} 600 1760 0 0 {name=Cw22 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 1730 0 0 {name=l323 sig_type=std_logic lab=u_ab_x}
C {lab_pin.sym} 600 1790 0 0 {name=l324 sig_type=std_logic lab=vss}
C {capa.sym} 800 1760 0 0 {name=Cw23 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 1730 0 0 {name=l325 sig_type=std_logic lab=u_af}
C {lab_pin.sym} 800 1790 0 0 {name=l326 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1760 0 0 {name=Cw24 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 1730 0 0 {name=l327 sig_type=std_logic lab=u_ckb}
C {lab_pin.sym} 1000 1790 0 0 {name=l328 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1760 0 0 {name=Cw25 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 1730 0 0 {name=l329 sig_type=std_logic lab=u_i1}
C {lab_pin.sym} 1200 1790 0 0 {name=l330 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1760 0 0 {name=Cw26 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 1730 0 0 {name=l331 sig_type=std_logic lab=u_q}
C {lab_pin.sym} 1400 1790 0 0 {name=l332 sig_type=std_logic lab=vss}
C {capa.sym} 0 1920 0 0 {name=Cw27 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l333 sig_type=std_logic lab=u_q_x}
C {lab_pin.sym} 0 1950 0 0 {name=l334 sig_type=std_logic lab=vss}
C {capa.sym} 200 1920 0 0 {name=Cw28 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 1890 0 0 {name=l335 sig_type=std_logic lab=u_s}
C {lab_pin.sym} 200 1950 0 0 {name=l336 sig_type=std_logic lab=vss}
C {capa.sym} 400 1920 0 0 {name=Cw29 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 1890 0 0 {name=l337 sig_type=std_logic lab=u_sf}
C {lab_pin.sym} 400 1950 0 0 {name=l338 sig_type=std_logic lab=vss}
C {capa.sym} 600 1920 0 0 {name=Cw30 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 1890 0 0 {name=l339 sig_type=std_logic lab=u_t1}
C {lab_pin.sym} 600 1950 0 0 {name=l340 sig_type=std_logic lab=vss}
C {capa.sym} 800 1920 0 0 {name=Cw31 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 1890 0 0 {name=l341 sig_type=std_logic lab=up}
C {lab_pin.sym} 800 1950 0 0 {name=l342 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1920 0 0 {name=Cw32 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 1890 0 0 {name=l343 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1000 1950 0 0 {name=l344 sig_type=std_logic lab=vss}
