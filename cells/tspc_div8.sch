v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -200 -1500 0 0 {name=notes only_toplevel=false value="* tspc_div8: divide-by-8 of the input clock for patap's control logic (ASAP7, BSIM-CMG through OSDI).
* Ports: clk rstb q vdd vss. rstb = 0 holds q low and every stage's state defined; q is clk / 8, rail to rail.
* Topology: a clock gate ck1 = clk and rstb (nand2 ckn + inverter), then three ripple TSPC divide-by-2 stages
* (nine-transistor positive-edge TSPC flip-flop with d = its own qb); stage k is clocked by ck_k and gives
* qi_k = not qb_k, which clocks stage k+1 (s1qi, s2qi); q = qi_3 through two inverters.
* Reset: with rstb = 0 the gate holds ck1 low, so no stage is clocked; in each stage a pmos (Ns*pr, gate rstb)
* sets qb = 1, so qi = 0 holds the next stage's clock low, y is precharged, x = not qb = 0 and q = 0. Every node
* is driven and no device fights another. After release the first rising edge of clk toggles all three stages
* (q rises), then q toggles every 4 input cycles.
* Sizes and reasons (all l=21n unless said):
*   Ngp1/Ngp2 nfin=2 (parallel pmos), Ngn1 (clk, at the output)/Ngn2 (rstb) nfin=2 in series: clk sees 4 fins;
*     inverter Nbp/Nbn nfin=3/3 drives stage 1's four clocked devices (8 fins).
*   Each stage (the same three times): Ns*p1 (qb) and Ns*p2 (clock) nfin=2 in series, Ns*n1 (qb) nfin=1: the
*     input latch x = not qb while the clock is low. Ns*p3 (clock) nfin=2 precharges y; Ns*n2 (x) and Ns*n3
*     (clock) nfin=2 evaluate it. Ns*p4 (y) nfin=2, Ns*n4 (y)/Ns*n5 (clock) nfin=2: the n-latch, qb = not y
*     while the clock is high. Ns*p6/Ns*n6 nfin=2/2: qi, the next stage's clock (eight clocked fins).
*     Ns*pr nfin=1: the reset pmos (it only acts while the clock is held low, against nothing).
*     qb keeper Ns*p7+Ns*p8 (in series) nfin=1 l=42n and Ns*n7 nfin=1 l=42n: makes qb static; without it a
*     stage's qb drifts from its rail by leakage over a held half period, worst in the slow last stage at the
*     fast hot corner. Weak, so the stage overrides it in every evaluation.
*     y keeper Ns*p9 nfin=1 l=42n, gate qb: when y stays high and qb falls, the gate-drain coupling of Ns*p4 and
*     Ns*n4 pulls y down for the whole high half of the stage's clock, leaving Ns*p4 slightly on; the keeper
*     restores y to vdd.
*   Output inverters Nop1/Non1 nfin=2/2 and Nop2/Non2 nfin=4/4: q drives a small clock tree.
* The release is not synchronised: a release while clk is high opens the gate at once and counts as the first
*   edge, so the first q period after a release can be shorter than 8 input periods.
* Figures: the loop bench (benches/loop.sp) simulates this cell in the closed loop (schematic, rstb held high);
* no bench of the project measures its division, reset or power alone yet.
* Every local net carries \{cwire\} to vss. Junction areas come from the symbols' per-fin rule (sym/nfet.sym, sym/pfet.sym); the kit's model cards
* set zero fringe capacitance."}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 60 0 0 {name=p2 lab=rstb}
C {opin.sym} 2560 1220 0 0 {name=p5 lab=q}
C {iopin.sym} -200 -240 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 1 {name=p4 lab=vss}
C {pfet.sym} 0 -180 2 1 {name=Ngp1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 -180 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {pfet.sym} 160 -180 2 1 {name=Ngp2 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 180 -180 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 -60 0 0 {name=Ngn1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {nfet.sym} 0 60 0 0 {name=Ngn2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {capa.sym} 240 -90 0 0 {name=Cckn value="\{cwire\}" m=1}
C {lab_pin.sym} 240 -60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {capa.sym} 90 30 0 0 {name=Cgm value="\{cwire\}" m=1}
C {lab_pin.sym} 90 60 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -180 0 0 {name=l7 sig_type=std_logic lab=rstb}
C {pfet.sym} 340 -180 2 1 {name=Nbp model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 360 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {nfet.sym} 340 60 0 0 {name=Nbn model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 360 60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {capa.sym} 430 -30 0 0 {name=Cck1 value="\{cwire\}" m=1}
C {lab_pin.sym} 430 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 490 -60 0 1 {name=l11 sig_type=std_logic lab=ck1}
C {pfet.sym} 640 -180 2 1 {name=Ns1p1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 660 -180 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {pfet.sym} 640 -60 2 1 {name=Ns1p2 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 660 -60 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {nfet.sym} 640 60 0 0 {name=Ns1n1 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 660 60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -60 0 0 {name=l15 sig_type=std_logic lab=ck1}
C {capa.sym} 730 -90 0 0 {name=Cs1a value="\{cwire\}" m=1}
C {lab_pin.sym} 730 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {capa.sym} 730 30 0 0 {name=Cs1x value="\{cwire\}" m=1}
C {lab_pin.sym} 730 60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {pfet.sym} 900 -180 2 1 {name=Ns1p3 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 920 -180 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {nfet.sym} 900 -60 0 0 {name=Ns1n2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 920 -60 0 1 {name=l19 sig_type=std_logic lab=vss}
C {nfet.sym} 900 60 0 0 {name=Ns1n3 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 920 60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -180 0 0 {name=l21 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 880 60 0 0 {name=l22 sig_type=std_logic lab=ck1}
C {capa.sym} 990 30 0 0 {name=Cs1b value="\{cwire\}" m=1}
C {lab_pin.sym} 990 60 0 1 {name=l23 sig_type=std_logic lab=vss}
C {pfet.sym} 1100 -180 2 1 {name=Ns1p9 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1120 -180 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {capa.sym} 990 -90 0 0 {name=Cs1y value="\{cwire\}" m=1}
C {lab_pin.sym} 990 -60 0 1 {name=l25 sig_type=std_logic lab=vss}
C {pfet.sym} 1260 -180 2 1 {name=Ns1p4 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 -180 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {nfet.sym} 1260 -60 0 0 {name=Ns1n4 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 -60 0 1 {name=l27 sig_type=std_logic lab=vss}
C {nfet.sym} 1260 60 0 0 {name=Ns1n5 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 60 0 0 {name=l29 sig_type=std_logic lab=ck1}
C {capa.sym} 1350 30 0 0 {name=Cs1c value="\{cwire\}" m=1}
C {lab_pin.sym} 1350 60 0 1 {name=l30 sig_type=std_logic lab=vss}
C {pfet.sym} 1420 -180 2 1 {name=Ns1pr model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1440 -180 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -180 0 0 {name=l32 sig_type=std_logic lab=rstb}
C {capa.sym} 1510 -90 0 0 {name=Cs1qb value="\{cwire\}" m=1}
C {lab_pin.sym} 1510 -60 0 1 {name=l33 sig_type=std_logic lab=vss}
C {pfet.sym} 1620 -180 2 1 {name=Ns1p6 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1640 -180 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {nfet.sym} 1620 60 0 0 {name=Ns1n6 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1640 60 0 1 {name=l35 sig_type=std_logic lab=vss}
C {capa.sym} 1710 -30 0 0 {name=Cs1qi value="\{cwire\}" m=1}
C {lab_pin.sym} 1710 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {pfet.sym} 1860 -180 2 1 {name=Ns1p7 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1880 -180 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {pfet.sym} 1860 -60 2 1 {name=Ns1p8 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1880 -60 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {nfet.sym} 1860 60 0 0 {name=Ns1n7 model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1880 60 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1810 -270 0 1 {name=l40 sig_type=std_logic lab=s1qi}
C {capa.sym} 1950 -90 0 0 {name=Cs1k value="\{cwire\}" m=1}
C {lab_pin.sym} 1950 -60 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -240 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -240 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -240 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -240 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 120 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 -120 0 0 {name=w1 sig_type=std_logic lab=s1a}
C {lab_wire.sym} 790 0 0 0 {name=w2 sig_type=std_logic lab=s1x}
C {lab_wire.sym} 1170 -120 0 0 {name=w3 sig_type=std_logic lab=s1y}
C {lab_wire.sym} 960 0 0 0 {name=w4 sig_type=std_logic lab=s1b}
C {lab_wire.sym} 1530 -120 0 0 {name=w5 sig_type=std_logic lab=s1qb}
C {lab_wire.sym} 1320 0 0 0 {name=w6 sig_type=std_logic lab=s1c}
C {lab_wire.sym} 1920 -120 0 0 {name=w7 sig_type=std_logic lab=s1k}
C {lab_wire.sym} 700 -320 0 0 {name=w8 sig_type=std_logic lab=s1qb}
C {pfet.sym} 640 460 2 1 {name=Ns2p1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 660 460 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {pfet.sym} 640 580 2 1 {name=Ns2p2 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 660 580 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {nfet.sym} 640 700 0 0 {name=Ns2n1 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 660 700 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 580 0 0 {name=l50 sig_type=std_logic lab=s1qi}
C {capa.sym} 730 550 0 0 {name=Cs2a value="\{cwire\}" m=1}
C {lab_pin.sym} 730 580 0 1 {name=l51 sig_type=std_logic lab=vss}
C {capa.sym} 730 670 0 0 {name=Cs2x value="\{cwire\}" m=1}
C {lab_pin.sym} 730 700 0 1 {name=l52 sig_type=std_logic lab=vss}
C {pfet.sym} 900 460 2 1 {name=Ns2p3 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 920 460 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {nfet.sym} 900 580 0 0 {name=Ns2n2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 920 580 0 1 {name=l54 sig_type=std_logic lab=vss}
C {nfet.sym} 900 700 0 0 {name=Ns2n3 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 920 700 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 460 0 0 {name=l56 sig_type=std_logic lab=s1qi}
C {lab_pin.sym} 880 700 0 0 {name=l57 sig_type=std_logic lab=s1qi}
C {capa.sym} 990 670 0 0 {name=Cs2b value="\{cwire\}" m=1}
C {lab_pin.sym} 990 700 0 1 {name=l58 sig_type=std_logic lab=vss}
C {pfet.sym} 1100 460 2 1 {name=Ns2p9 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1120 460 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {capa.sym} 990 550 0 0 {name=Cs2y value="\{cwire\}" m=1}
C {lab_pin.sym} 990 580 0 1 {name=l60 sig_type=std_logic lab=vss}
C {pfet.sym} 1260 460 2 1 {name=Ns2p4 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 460 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {nfet.sym} 1260 580 0 0 {name=Ns2n4 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 580 0 1 {name=l62 sig_type=std_logic lab=vss}
C {nfet.sym} 1260 700 0 0 {name=Ns2n5 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 700 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 700 0 0 {name=l64 sig_type=std_logic lab=s1qi}
C {capa.sym} 1350 670 0 0 {name=Cs2c value="\{cwire\}" m=1}
C {lab_pin.sym} 1350 700 0 1 {name=l65 sig_type=std_logic lab=vss}
C {pfet.sym} 1420 460 2 1 {name=Ns2pr model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1440 460 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 460 0 0 {name=l67 sig_type=std_logic lab=rstb}
C {capa.sym} 1510 550 0 0 {name=Cs2qb value="\{cwire\}" m=1}
C {lab_pin.sym} 1510 580 0 1 {name=l68 sig_type=std_logic lab=vss}
C {pfet.sym} 1620 460 2 1 {name=Ns2p6 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1640 460 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {nfet.sym} 1620 700 0 0 {name=Ns2n6 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1640 700 0 1 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 1710 610 0 0 {name=Cs2qi value="\{cwire\}" m=1}
C {lab_pin.sym} 1710 640 0 1 {name=l71 sig_type=std_logic lab=vss}
C {pfet.sym} 1860 460 2 1 {name=Ns2p7 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1880 460 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {pfet.sym} 1860 580 2 1 {name=Ns2p8 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1880 580 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {nfet.sym} 1860 700 0 0 {name=Ns2n7 model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1880 700 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1810 370 0 1 {name=l75 sig_type=std_logic lab=s2qi}
C {capa.sym} 1950 550 0 0 {name=Cs2k value="\{cwire\}" m=1}
C {lab_pin.sym} 1950 580 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 400 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 400 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 400 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 760 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 520 0 0 {name=w9 sig_type=std_logic lab=s2a}
C {lab_wire.sym} 790 640 0 0 {name=w10 sig_type=std_logic lab=s2x}
C {lab_wire.sym} 1170 520 0 0 {name=w11 sig_type=std_logic lab=s2y}
C {lab_wire.sym} 960 640 0 0 {name=w12 sig_type=std_logic lab=s2b}
C {lab_wire.sym} 1530 520 0 0 {name=w13 sig_type=std_logic lab=s2qb}
C {lab_wire.sym} 1320 640 0 0 {name=w14 sig_type=std_logic lab=s2c}
C {lab_wire.sym} 1920 520 0 0 {name=w15 sig_type=std_logic lab=s2k}
C {lab_wire.sym} 700 320 0 0 {name=w16 sig_type=std_logic lab=s2qb}
C {pfet.sym} 640 1100 2 1 {name=Ns3p1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 660 1100 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {pfet.sym} 640 1220 2 1 {name=Ns3p2 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 660 1220 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {nfet.sym} 640 1340 0 0 {name=Ns3n1 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 660 1340 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1220 0 0 {name=l85 sig_type=std_logic lab=s2qi}
C {capa.sym} 730 1190 0 0 {name=Cs3a value="\{cwire\}" m=1}
C {lab_pin.sym} 730 1220 0 1 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 730 1310 0 0 {name=Cs3x value="\{cwire\}" m=1}
C {lab_pin.sym} 730 1340 0 1 {name=l87 sig_type=std_logic lab=vss}
C {pfet.sym} 900 1100 2 1 {name=Ns3p3 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 920 1100 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {nfet.sym} 900 1220 0 0 {name=Ns3n2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 920 1220 0 1 {name=l89 sig_type=std_logic lab=vss}
C {nfet.sym} 900 1340 0 0 {name=Ns3n3 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 920 1340 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1100 0 0 {name=l91 sig_type=std_logic lab=s2qi}
C {lab_pin.sym} 880 1340 0 0 {name=l92 sig_type=std_logic lab=s2qi}
C {capa.sym} 990 1310 0 0 {name=Cs3b value="\{cwire\}" m=1}
C {lab_pin.sym} 990 1340 0 1 {name=l93 sig_type=std_logic lab=vss}
C {pfet.sym} 1100 1100 2 1 {name=Ns3p9 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1120 1100 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {capa.sym} 990 1190 0 0 {name=Cs3y value="\{cwire\}" m=1}
C {lab_pin.sym} 990 1220 0 1 {name=l95 sig_type=std_logic lab=vss}
C {pfet.sym} 1260 1100 2 1 {name=Ns3p4 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 1100 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {nfet.sym} 1260 1220 0 0 {name=Ns3n4 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 1220 0 1 {name=l97 sig_type=std_logic lab=vss}
C {nfet.sym} 1260 1340 0 0 {name=Ns3n5 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1280 1340 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1340 0 0 {name=l99 sig_type=std_logic lab=s2qi}
C {capa.sym} 1350 1310 0 0 {name=Cs3c value="\{cwire\}" m=1}
C {lab_pin.sym} 1350 1340 0 1 {name=l100 sig_type=std_logic lab=vss}
C {pfet.sym} 1420 1100 2 1 {name=Ns3pr model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1440 1100 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1100 0 0 {name=l102 sig_type=std_logic lab=rstb}
C {capa.sym} 1510 1190 0 0 {name=Cs3qb value="\{cwire\}" m=1}
C {lab_pin.sym} 1510 1220 0 1 {name=l103 sig_type=std_logic lab=vss}
C {pfet.sym} 1620 1100 2 1 {name=Ns3p6 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1640 1100 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {nfet.sym} 1620 1340 0 0 {name=Ns3n6 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1640 1340 0 1 {name=l105 sig_type=std_logic lab=vss}
C {capa.sym} 1710 1250 0 0 {name=Cs3qi value="\{cwire\}" m=1}
C {lab_pin.sym} 1710 1280 0 1 {name=l106 sig_type=std_logic lab=vss}
C {pfet.sym} 1860 1100 2 1 {name=Ns3p7 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1880 1100 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {pfet.sym} 1860 1220 2 1 {name=Ns3p8 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1880 1220 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {nfet.sym} 1860 1340 0 0 {name=Ns3n7 model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1880 1340 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1810 1010 0 1 {name=l110 sig_type=std_logic lab=s3qi}
C {capa.sym} 1950 1190 0 0 {name=Cs3k value="\{cwire\}" m=1}
C {lab_pin.sym} 1950 1220 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1040 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1040 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 1040 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1040 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1400 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 1160 0 0 {name=w17 sig_type=std_logic lab=s3a}
C {lab_wire.sym} 790 1280 0 0 {name=w18 sig_type=std_logic lab=s3x}
C {lab_wire.sym} 1170 1160 0 0 {name=w19 sig_type=std_logic lab=s3y}
C {lab_wire.sym} 960 1280 0 0 {name=w20 sig_type=std_logic lab=s3b}
C {lab_wire.sym} 1530 1160 0 0 {name=w21 sig_type=std_logic lab=s3qb}
C {lab_wire.sym} 1320 1280 0 0 {name=w22 sig_type=std_logic lab=s3c}
C {lab_wire.sym} 1920 1160 0 0 {name=w23 sig_type=std_logic lab=s3k}
C {lab_wire.sym} 700 960 0 0 {name=w24 sig_type=std_logic lab=s3qb}
C {pfet.sym} 2180 1100 2 1 {name=Nop1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2200 1100 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {nfet.sym} 2180 1340 0 0 {name=Non1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 2200 1340 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2090 1220 0 0 {name=l119 sig_type=std_logic lab=s3qi}
C {capa.sym} 2270 1250 0 0 {name=Cqo value="\{cwire\}" m=1}
C {lab_pin.sym} 2270 1280 0 1 {name=l120 sig_type=std_logic lab=vss}
C {pfet.sym} 2400 1100 2 1 {name=Nop2 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2420 1100 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {nfet.sym} 2400 1340 0 0 {name=Non2 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 2420 1340 0 1 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 2490 1250 0 0 {name=Cq value="\{cwire\}" m=1}
C {lab_pin.sym} 2490 1280 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 1040 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 1400 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 -120 0 0 {name=w25 sig_type=std_logic lab=ckn}
C {lab_wire.sym} 60 0 0 0 {name=w26 sig_type=std_logic lab=gm}
C {lab_wire.sym} 2330 1220 0 0 {name=w27 sig_type=std_logic lab=qo}
N 360 -150 360 -60 {lab=ck1}
N 360 -60 360 30 {lab=ck1}
N 360 -60 430 -60 {lab=ck1}
N 430 -60 490 -60 {lab=ck1}
N 20 -150 20 -120 {lab=ckn}
N 20 -120 20 -90 {lab=ckn}
N 20 -120 100 -120 {lab=ckn}
N 100 -120 180 -120 {lab=ckn}
N 180 -150 180 -120 {lab=ckn}
N 180 -120 240 -120 {lab=ckn}
N 240 -120 290 -120 {lab=ckn}
N 290 -180 290 -120 {lab=ckn}
N 290 -180 320 -180 {lab=ckn}
N 290 -120 290 60 {lab=ckn}
N 290 60 320 60 {lab=ckn}
N -200 -120 -50 -120 {lab=clk}
N -50 -180 -50 -120 {lab=clk}
N -50 -180 -20 -180 {lab=clk}
N -50 -120 -50 -60 {lab=clk}
N -50 -60 -20 -60 {lab=clk}
N 20 -30 20 0 {lab=gm}
N 20 0 20 30 {lab=gm}
N 20 0 60 0 {lab=gm}
N 60 0 90 0 {lab=gm}
N 2420 1130 2420 1220 {lab=q}
N 2420 1220 2420 1310 {lab=q}
N 2420 1220 2490 1220 {lab=q}
N 2490 1220 2560 1220 {lab=q}
N 2200 1130 2200 1220 {lab=qo}
N 2200 1220 2200 1310 {lab=qo}
N 2200 1220 2270 1220 {lab=qo}
N 2270 1220 2330 1220 {lab=qo}
N 2330 1220 2350 1220 {lab=qo}
N 2350 1100 2350 1220 {lab=qo}
N 2350 1100 2380 1100 {lab=qo}
N 2350 1220 2350 1340 {lab=qo}
N 2350 1340 2380 1340 {lab=qo}
N -200 60 -20 60 {lab=rstb}
N 660 -150 660 -120 {lab=s1a}
N 660 -120 660 -90 {lab=s1a}
N 660 -120 700 -120 {lab=s1a}
N 700 -120 730 -120 {lab=s1a}
N 920 -30 920 0 {lab=s1b}
N 920 0 920 30 {lab=s1b}
N 920 0 960 0 {lab=s1b}
N 960 0 990 0 {lab=s1b}
N 1280 -30 1280 0 {lab=s1c}
N 1280 0 1280 30 {lab=s1c}
N 1280 0 1320 0 {lab=s1c}
N 1320 0 1350 0 {lab=s1c}
N 1880 -150 1880 -120 {lab=s1k}
N 1880 -120 1880 -90 {lab=s1k}
N 1880 -120 1920 -120 {lab=s1k}
N 1920 -120 1950 -120 {lab=s1k}
N 560 -320 560 -180 {lab=s1qb}
N 560 -320 700 -320 {lab=s1qb}
N 560 -180 560 60 {lab=s1qb}
N 560 -180 620 -180 {lab=s1qb}
N 560 60 620 60 {lab=s1qb}
N 700 -320 1050 -320 {lab=s1qb}
N 1050 -320 1050 -180 {lab=s1qb}
N 1050 -320 1570 -320 {lab=s1qb}
N 1050 -180 1080 -180 {lab=s1qb}
N 1280 -150 1280 -120 {lab=s1qb}
N 1280 -120 1280 -90 {lab=s1qb}
N 1280 -120 1440 -120 {lab=s1qb}
N 1440 -150 1440 -120 {lab=s1qb}
N 1440 -120 1510 -120 {lab=s1qb}
N 1510 -120 1530 -120 {lab=s1qb}
N 1530 -120 1570 -120 {lab=s1qb}
N 1570 -320 1570 -180 {lab=s1qb}
N 1570 -320 2000 -320 {lab=s1qb}
N 1570 -180 1570 -120 {lab=s1qb}
N 1570 -180 1600 -180 {lab=s1qb}
N 1570 -120 1570 60 {lab=s1qb}
N 1570 60 1600 60 {lab=s1qb}
N 1880 -30 1880 0 {lab=s1qb}
N 1880 0 1880 30 {lab=s1qb}
N 1880 0 2000 0 {lab=s1qb}
N 2000 -320 2000 0 {lab=s1qb}
N 1640 -150 1640 -60 {lab=s1qi}
N 1640 -60 1640 30 {lab=s1qi}
N 1640 -60 1710 -60 {lab=s1qi}
N 1710 -60 1810 -60 {lab=s1qi}
N 1810 -270 1810 -180 {lab=s1qi}
N 1810 -180 1810 -60 {lab=s1qi}
N 1810 -180 1840 -180 {lab=s1qi}
N 1810 -60 1810 60 {lab=s1qi}
N 1810 -60 1840 -60 {lab=s1qi}
N 1810 60 1840 60 {lab=s1qi}
N 660 -30 660 0 {lab=s1x}
N 660 0 660 30 {lab=s1x}
N 660 0 730 0 {lab=s1x}
N 730 0 790 0 {lab=s1x}
N 790 0 840 0 {lab=s1x}
N 840 -60 840 0 {lab=s1x}
N 840 -60 880 -60 {lab=s1x}
N 920 -150 920 -120 {lab=s1y}
N 920 -120 920 -90 {lab=s1y}
N 920 -120 990 -120 {lab=s1y}
N 990 -120 1120 -120 {lab=s1y}
N 1120 -150 1120 -120 {lab=s1y}
N 1120 -120 1170 -120 {lab=s1y}
N 1170 -120 1210 -120 {lab=s1y}
N 1210 -180 1210 -120 {lab=s1y}
N 1210 -180 1240 -180 {lab=s1y}
N 1210 -120 1210 -60 {lab=s1y}
N 1210 -60 1240 -60 {lab=s1y}
N 660 490 660 520 {lab=s2a}
N 660 520 660 550 {lab=s2a}
N 660 520 700 520 {lab=s2a}
N 700 520 730 520 {lab=s2a}
N 920 610 920 640 {lab=s2b}
N 920 640 920 670 {lab=s2b}
N 920 640 960 640 {lab=s2b}
N 960 640 990 640 {lab=s2b}
N 1280 610 1280 640 {lab=s2c}
N 1280 640 1280 670 {lab=s2c}
N 1280 640 1320 640 {lab=s2c}
N 1320 640 1350 640 {lab=s2c}
N 1880 490 1880 520 {lab=s2k}
N 1880 520 1880 550 {lab=s2k}
N 1880 520 1920 520 {lab=s2k}
N 1920 520 1950 520 {lab=s2k}
N 560 320 560 460 {lab=s2qb}
N 560 320 700 320 {lab=s2qb}
N 560 460 560 700 {lab=s2qb}
N 560 460 620 460 {lab=s2qb}
N 560 700 620 700 {lab=s2qb}
N 700 320 1050 320 {lab=s2qb}
N 1050 320 1050 460 {lab=s2qb}
N 1050 320 1570 320 {lab=s2qb}
N 1050 460 1080 460 {lab=s2qb}
N 1280 490 1280 520 {lab=s2qb}
N 1280 520 1280 550 {lab=s2qb}
N 1280 520 1440 520 {lab=s2qb}
N 1440 490 1440 520 {lab=s2qb}
N 1440 520 1510 520 {lab=s2qb}
N 1510 520 1530 520 {lab=s2qb}
N 1530 520 1570 520 {lab=s2qb}
N 1570 320 1570 460 {lab=s2qb}
N 1570 320 2000 320 {lab=s2qb}
N 1570 460 1570 520 {lab=s2qb}
N 1570 460 1600 460 {lab=s2qb}
N 1570 520 1570 700 {lab=s2qb}
N 1570 700 1600 700 {lab=s2qb}
N 1880 610 1880 640 {lab=s2qb}
N 1880 640 1880 670 {lab=s2qb}
N 1880 640 2000 640 {lab=s2qb}
N 2000 320 2000 640 {lab=s2qb}
N 1640 490 1640 580 {lab=s2qi}
N 1640 580 1640 670 {lab=s2qi}
N 1640 580 1710 580 {lab=s2qi}
N 1710 580 1810 580 {lab=s2qi}
N 1810 370 1810 460 {lab=s2qi}
N 1810 460 1810 580 {lab=s2qi}
N 1810 460 1840 460 {lab=s2qi}
N 1810 580 1810 700 {lab=s2qi}
N 1810 580 1840 580 {lab=s2qi}
N 1810 700 1840 700 {lab=s2qi}
N 660 610 660 640 {lab=s2x}
N 660 640 660 670 {lab=s2x}
N 660 640 730 640 {lab=s2x}
N 730 640 790 640 {lab=s2x}
N 790 640 840 640 {lab=s2x}
N 840 580 840 640 {lab=s2x}
N 840 580 880 580 {lab=s2x}
N 920 490 920 520 {lab=s2y}
N 920 520 920 550 {lab=s2y}
N 920 520 990 520 {lab=s2y}
N 990 520 1120 520 {lab=s2y}
N 1120 490 1120 520 {lab=s2y}
N 1120 520 1170 520 {lab=s2y}
N 1170 520 1210 520 {lab=s2y}
N 1210 460 1210 520 {lab=s2y}
N 1210 460 1240 460 {lab=s2y}
N 1210 520 1210 580 {lab=s2y}
N 1210 580 1240 580 {lab=s2y}
N 660 1130 660 1160 {lab=s3a}
N 660 1160 660 1190 {lab=s3a}
N 660 1160 700 1160 {lab=s3a}
N 700 1160 730 1160 {lab=s3a}
N 920 1250 920 1280 {lab=s3b}
N 920 1280 920 1310 {lab=s3b}
N 920 1280 960 1280 {lab=s3b}
N 960 1280 990 1280 {lab=s3b}
N 1280 1250 1280 1280 {lab=s3c}
N 1280 1280 1280 1310 {lab=s3c}
N 1280 1280 1320 1280 {lab=s3c}
N 1320 1280 1350 1280 {lab=s3c}
N 1880 1130 1880 1160 {lab=s3k}
N 1880 1160 1880 1190 {lab=s3k}
N 1880 1160 1920 1160 {lab=s3k}
N 1920 1160 1950 1160 {lab=s3k}
N 560 960 560 1100 {lab=s3qb}
N 560 960 700 960 {lab=s3qb}
N 560 1100 560 1340 {lab=s3qb}
N 560 1100 620 1100 {lab=s3qb}
N 560 1340 620 1340 {lab=s3qb}
N 700 960 1050 960 {lab=s3qb}
N 1050 960 1050 1100 {lab=s3qb}
N 1050 960 1570 960 {lab=s3qb}
N 1050 1100 1080 1100 {lab=s3qb}
N 1280 1130 1280 1160 {lab=s3qb}
N 1280 1160 1280 1190 {lab=s3qb}
N 1280 1160 1440 1160 {lab=s3qb}
N 1440 1130 1440 1160 {lab=s3qb}
N 1440 1160 1510 1160 {lab=s3qb}
N 1510 1160 1530 1160 {lab=s3qb}
N 1530 1160 1570 1160 {lab=s3qb}
N 1570 960 1570 1100 {lab=s3qb}
N 1570 960 2000 960 {lab=s3qb}
N 1570 1100 1570 1160 {lab=s3qb}
N 1570 1100 1600 1100 {lab=s3qb}
N 1570 1160 1570 1340 {lab=s3qb}
N 1570 1340 1600 1340 {lab=s3qb}
N 1880 1250 1880 1280 {lab=s3qb}
N 1880 1280 1880 1310 {lab=s3qb}
N 1880 1280 2000 1280 {lab=s3qb}
N 2000 960 2000 1280 {lab=s3qb}
N 1640 1130 1640 1220 {lab=s3qi}
N 1640 1220 1640 1310 {lab=s3qi}
N 1640 1220 1710 1220 {lab=s3qi}
N 1710 1220 1810 1220 {lab=s3qi}
N 1810 1010 1810 1100 {lab=s3qi}
N 1810 1100 1810 1220 {lab=s3qi}
N 1810 1100 1840 1100 {lab=s3qi}
N 1810 1220 1810 1340 {lab=s3qi}
N 1810 1220 1840 1220 {lab=s3qi}
N 1810 1340 1840 1340 {lab=s3qi}
N 2090 1220 2130 1220 {lab=s3qi}
N 2130 1100 2130 1220 {lab=s3qi}
N 2130 1100 2160 1100 {lab=s3qi}
N 2130 1220 2130 1340 {lab=s3qi}
N 2130 1340 2160 1340 {lab=s3qi}
N 660 1250 660 1280 {lab=s3x}
N 660 1280 660 1310 {lab=s3x}
N 660 1280 730 1280 {lab=s3x}
N 730 1280 790 1280 {lab=s3x}
N 790 1280 840 1280 {lab=s3x}
N 840 1220 840 1280 {lab=s3x}
N 840 1220 880 1220 {lab=s3x}
N 920 1130 920 1160 {lab=s3y}
N 920 1160 920 1190 {lab=s3y}
N 920 1160 990 1160 {lab=s3y}
N 990 1160 1120 1160 {lab=s3y}
N 1120 1130 1120 1160 {lab=s3y}
N 1120 1160 1170 1160 {lab=s3y}
N 1170 1160 1210 1160 {lab=s3y}
N 1210 1100 1210 1160 {lab=s3y}
N 1210 1100 1240 1100 {lab=s3y}
N 1210 1160 1210 1220 {lab=s3y}
N 1210 1220 1240 1220 {lab=s3y}
N -200 -240 20 -240 {lab=vdd}
N 20 -240 20 -210 {lab=vdd}
N 20 -240 180 -240 {lab=vdd}
N 180 -240 180 -210 {lab=vdd}
N 180 -240 360 -240 {lab=vdd}
N 360 -240 360 -210 {lab=vdd}
N 660 -240 660 -210 {lab=vdd}
N 660 -240 920 -240 {lab=vdd}
N 660 400 660 430 {lab=vdd}
N 660 400 920 400 {lab=vdd}
N 660 1040 660 1070 {lab=vdd}
N 660 1040 920 1040 {lab=vdd}
N 920 -240 920 -210 {lab=vdd}
N 920 400 920 430 {lab=vdd}
N 920 1040 920 1070 {lab=vdd}
N 1120 -240 1120 -210 {lab=vdd}
N 1120 -240 1280 -240 {lab=vdd}
N 1120 400 1120 430 {lab=vdd}
N 1120 400 1280 400 {lab=vdd}
N 1120 1040 1120 1070 {lab=vdd}
N 1120 1040 1280 1040 {lab=vdd}
N 1280 -240 1280 -210 {lab=vdd}
N 1280 -240 1440 -240 {lab=vdd}
N 1280 400 1280 430 {lab=vdd}
N 1280 400 1440 400 {lab=vdd}
N 1280 1040 1280 1070 {lab=vdd}
N 1280 1040 1440 1040 {lab=vdd}
N 1440 -240 1440 -210 {lab=vdd}
N 1440 400 1440 430 {lab=vdd}
N 1440 1040 1440 1070 {lab=vdd}
N 1640 -240 1640 -210 {lab=vdd}
N 1640 400 1640 430 {lab=vdd}
N 1640 1040 1640 1070 {lab=vdd}
N 1880 -240 1880 -210 {lab=vdd}
N 1880 400 1880 430 {lab=vdd}
N 1880 1040 1880 1070 {lab=vdd}
N 2200 1040 2200 1070 {lab=vdd}
N 2200 1040 2420 1040 {lab=vdd}
N 2420 1040 2420 1070 {lab=vdd}
N -200 120 20 120 {lab=vss}
N 20 90 20 120 {lab=vss}
N 20 120 360 120 {lab=vss}
N 360 90 360 120 {lab=vss}
N 660 90 660 120 {lab=vss}
N 660 120 920 120 {lab=vss}
N 660 730 660 760 {lab=vss}
N 660 760 920 760 {lab=vss}
N 660 1370 660 1400 {lab=vss}
N 660 1400 920 1400 {lab=vss}
N 920 90 920 120 {lab=vss}
N 920 120 1280 120 {lab=vss}
N 920 730 920 760 {lab=vss}
N 920 760 1280 760 {lab=vss}
N 920 1370 920 1400 {lab=vss}
N 920 1400 1280 1400 {lab=vss}
N 1280 90 1280 120 {lab=vss}
N 1280 120 1640 120 {lab=vss}
N 1280 730 1280 760 {lab=vss}
N 1280 760 1640 760 {lab=vss}
N 1280 1370 1280 1400 {lab=vss}
N 1280 1400 1640 1400 {lab=vss}
N 1640 90 1640 120 {lab=vss}
N 1640 120 1880 120 {lab=vss}
N 1640 730 1640 760 {lab=vss}
N 1640 760 1880 760 {lab=vss}
N 1640 1370 1640 1400 {lab=vss}
N 1640 1400 1880 1400 {lab=vss}
N 1880 90 1880 120 {lab=vss}
N 1880 730 1880 760 {lab=vss}
N 1880 1370 1880 1400 {lab=vss}
N 2200 1370 2200 1400 {lab=vss}
N 2200 1400 2420 1400 {lab=vss}
N 2420 1370 2420 1400 {lab=vss}
