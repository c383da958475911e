v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 0 -300 0 0 {name=notes only_toplevel=false value="* tspc_div8: divide-by-8 of the input clock for patap's control logic (ASAP7, BSIM-CMG through OSDI).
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
*     qb keeper Ns*p7+Ns*p8 (in series) nfin=1 l=42n and Ns*n7 nfin=1 l=42n: makes qb static; without it
*     stage 3's qb ended its held half period 145 mV off its rail at ff_0p735v_100c, 3.2 GHz in (deck droop_d,
*     schematic); with it, 5 mV. Weak, so the stage overrides it in every evaluation.
*     y keeper Ns*p9 nfin=1 l=42n, gate qb: when y stays high and qb falls, the gate-drain coupling of Ns*p4 and
*     Ns*n4 pulled y down to 0.55 V for the whole high half of stage 3's clock (625 ps at 3.2 GHz in), leaving
*     Ns*p4 slightly on; the keeper restores y to vdd (0.735 V at ff_0p735v_100c).
*   Output inverters Nop1/Non1 nfin=2/2 and Nop2/Non2 nfin=4/4: q drives a small clock tree (5 fF).
* Measured (schematic simulations, benches named by deck; clk from a kit BUFx4, rstb from a kit BUFx2, q into
* 5 fF, cwire 0.15 fF):
*   division after reset release, released at four phases of the clock, reset again and released again
*     (decks divide_<corner>_3.2g and _4.8g): every q period after the first is 8.000 input periods at 3.2 and
*     4.8 GHz at all five corners; q below 0.1 mV in reset; duty 50.4 to 50.9 %; q 20-80 % rise / fall
*     24 / 19 ps at tt_0p70v_25c, 37 / 28 ps at ss_0p665v_100c. It still divides at 7 GHz at ss_0p665v_100c.
*   The release is not synchronised: a release while clk is high opens the gate at once and counts as the
*     first edge, so the first q period is 7.57 to 8.0 input periods (release sweep, tt and ff_0p735v_0c).
*   power at 4 GHz, tt_0p70v_25c, with the 5 fF load (deck divpower): 10.3 uW.
* Every local net carries \{cwire\} to vss. The kit's model cards set no junction parameters (BSIM-CMG defaults,
* no junction areas given) and zero fringe capacitance."}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 30 0 0 {name=p2 lab=rstb}
C {opin.sym} -400 60 0 0 {name=p3 lab=q}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Ngp1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {pfet.sym} 200 0 0 0 {name=Ngp2 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 0 0 0 {name=Ngn1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=gm}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {nfet.sym} 600 0 0 0 {name=Ngn2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=gm}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {pfet.sym} 800 0 0 0 {name=Nbp model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=Nbn model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {pfet.sym} 1200 0 0 0 {name=Ns1p1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=s1qb}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {pfet.sym} 1400 0 0 0 {name=Ns1p2 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=s1x}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 160 0 0 {name=Ns1n1 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=s1x}
C {lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=s1qb}
C {lab_pin.sym} 20 190 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l36 sig_type=std_logic lab=vss}
C {pfet.sym} 200 160 0 0 {name=Ns1p3 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 130 0 0 {name=l37 sig_type=std_logic lab=s1y}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 220 190 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 160 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 160 0 0 {name=Ns1n2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 130 0 0 {name=l41 sig_type=std_logic lab=s1y}
C {lab_pin.sym} 380 160 0 0 {name=l42 sig_type=std_logic lab=s1x}
C {lab_pin.sym} 420 190 0 0 {name=l43 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 420 160 0 0 {name=l44 sig_type=std_logic lab=vss}
C {nfet.sym} 600 160 0 0 {name=Ns1n3 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 130 0 0 {name=l45 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 580 160 0 0 {name=l46 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 620 190 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l48 sig_type=std_logic lab=vss}
C {pfet.sym} 800 160 0 0 {name=Ns1p4 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 130 0 0 {name=l49 sig_type=std_logic lab=s1qb}
C {lab_pin.sym} 780 160 0 0 {name=l50 sig_type=std_logic lab=s1y}
C {lab_pin.sym} 820 190 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 160 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 160 0 0 {name=Ns1n4 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1020 130 0 0 {name=l53 sig_type=std_logic lab=s1qb}
C {lab_pin.sym} 980 160 0 0 {name=l54 sig_type=std_logic lab=s1y}
C {lab_pin.sym} 1020 190 0 0 {name=l55 sig_type=std_logic lab=s1c}
C {lab_pin.sym} 1020 160 0 0 {name=l56 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 160 0 0 {name=Ns1n5 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 130 0 0 {name=l57 sig_type=std_logic lab=s1c}
C {lab_pin.sym} 1180 160 0 0 {name=l58 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 1220 190 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 160 0 0 {name=l60 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 160 0 0 {name=Ns1pr model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 130 0 0 {name=l61 sig_type=std_logic lab=s1qb}
C {lab_pin.sym} 1380 160 0 0 {name=l62 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1420 190 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 160 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 320 0 0 {name=Ns1p6 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 290 0 0 {name=l65 sig_type=std_logic lab=s1qi}
C {lab_pin.sym} -20 320 0 0 {name=l66 sig_type=std_logic lab=s1qb}
C {lab_pin.sym} 20 350 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 320 0 0 {name=Ns1n6 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 290 0 0 {name=l69 sig_type=std_logic lab=s1qi}
C {lab_pin.sym} 180 320 0 0 {name=l70 sig_type=std_logic lab=s1qb}
C {lab_pin.sym} 220 350 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l72 sig_type=std_logic lab=vss}
C {pfet.sym} 400 320 0 0 {name=Ns1p7 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 420 290 0 0 {name=l73 sig_type=std_logic lab=s1k}
C {lab_pin.sym} 380 320 0 0 {name=l74 sig_type=std_logic lab=s1qi}
C {lab_pin.sym} 420 350 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {pfet.sym} 600 320 0 0 {name=Ns1p8 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 620 290 0 0 {name=l77 sig_type=std_logic lab=s1qb}
C {lab_pin.sym} 580 320 0 0 {name=l78 sig_type=std_logic lab=s1qi}
C {lab_pin.sym} 620 350 0 0 {name=l79 sig_type=std_logic lab=s1k}
C {lab_pin.sym} 620 320 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {nfet.sym} 800 320 0 0 {name=Ns1n7 model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 820 290 0 0 {name=l81 sig_type=std_logic lab=s1qb}
C {lab_pin.sym} 780 320 0 0 {name=l82 sig_type=std_logic lab=s1qi}
C {lab_pin.sym} 820 350 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l84 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 320 0 0 {name=Ns1p9 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1020 290 0 0 {name=l85 sig_type=std_logic lab=s1y}
C {lab_pin.sym} 980 320 0 0 {name=l86 sig_type=std_logic lab=s1qb}
C {lab_pin.sym} 1020 350 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {pfet.sym} 1200 320 0 0 {name=Ns2p1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 290 0 0 {name=l89 sig_type=std_logic lab=s2a}
C {lab_pin.sym} 1180 320 0 0 {name=l90 sig_type=std_logic lab=s2qb}
C {lab_pin.sym} 1220 350 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 320 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {pfet.sym} 1400 320 0 0 {name=Ns2p2 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1420 290 0 0 {name=l93 sig_type=std_logic lab=s2x}
C {lab_pin.sym} 1380 320 0 0 {name=l94 sig_type=std_logic lab=s1qi}
C {lab_pin.sym} 1420 350 0 0 {name=l95 sig_type=std_logic lab=s2a}
C {lab_pin.sym} 1420 320 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 480 0 0 {name=Ns2n1 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 450 0 0 {name=l97 sig_type=std_logic lab=s2x}
C {lab_pin.sym} -20 480 0 0 {name=l98 sig_type=std_logic lab=s2qb}
C {lab_pin.sym} 20 510 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l100 sig_type=std_logic lab=vss}
C {pfet.sym} 200 480 0 0 {name=Ns2p3 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 450 0 0 {name=l101 sig_type=std_logic lab=s2y}
C {lab_pin.sym} 180 480 0 0 {name=l102 sig_type=std_logic lab=s1qi}
C {lab_pin.sym} 220 510 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 480 0 0 {name=Ns2n2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 450 0 0 {name=l105 sig_type=std_logic lab=s2y}
C {lab_pin.sym} 380 480 0 0 {name=l106 sig_type=std_logic lab=s2x}
C {lab_pin.sym} 420 510 0 0 {name=l107 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 420 480 0 0 {name=l108 sig_type=std_logic lab=vss}
C {nfet.sym} 600 480 0 0 {name=Ns2n3 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 450 0 0 {name=l109 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 580 480 0 0 {name=l110 sig_type=std_logic lab=s1qi}
C {lab_pin.sym} 620 510 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l112 sig_type=std_logic lab=vss}
C {pfet.sym} 800 480 0 0 {name=Ns2p4 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 450 0 0 {name=l113 sig_type=std_logic lab=s2qb}
C {lab_pin.sym} 780 480 0 0 {name=l114 sig_type=std_logic lab=s2y}
C {lab_pin.sym} 820 510 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 480 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 480 0 0 {name=Ns2n4 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1020 450 0 0 {name=l117 sig_type=std_logic lab=s2qb}
C {lab_pin.sym} 980 480 0 0 {name=l118 sig_type=std_logic lab=s2y}
C {lab_pin.sym} 1020 510 0 0 {name=l119 sig_type=std_logic lab=s2c}
C {lab_pin.sym} 1020 480 0 0 {name=l120 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 480 0 0 {name=Ns2n5 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 450 0 0 {name=l121 sig_type=std_logic lab=s2c}
C {lab_pin.sym} 1180 480 0 0 {name=l122 sig_type=std_logic lab=s1qi}
C {lab_pin.sym} 1220 510 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l124 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 480 0 0 {name=Ns2pr model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 450 0 0 {name=l125 sig_type=std_logic lab=s2qb}
C {lab_pin.sym} 1380 480 0 0 {name=l126 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1420 510 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 640 0 0 {name=Ns2p6 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 610 0 0 {name=l129 sig_type=std_logic lab=s2qi}
C {lab_pin.sym} -20 640 0 0 {name=l130 sig_type=std_logic lab=s2qb}
C {lab_pin.sym} 20 670 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 640 0 0 {name=Ns2n6 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 610 0 0 {name=l133 sig_type=std_logic lab=s2qi}
C {lab_pin.sym} 180 640 0 0 {name=l134 sig_type=std_logic lab=s2qb}
C {lab_pin.sym} 220 670 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 640 0 0 {name=l136 sig_type=std_logic lab=vss}
C {pfet.sym} 400 640 0 0 {name=Ns2p7 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 420 610 0 0 {name=l137 sig_type=std_logic lab=s2k}
C {lab_pin.sym} 380 640 0 0 {name=l138 sig_type=std_logic lab=s2qi}
C {lab_pin.sym} 420 670 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 640 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {pfet.sym} 600 640 0 0 {name=Ns2p8 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 620 610 0 0 {name=l141 sig_type=std_logic lab=s2qb}
C {lab_pin.sym} 580 640 0 0 {name=l142 sig_type=std_logic lab=s2qi}
C {lab_pin.sym} 620 670 0 0 {name=l143 sig_type=std_logic lab=s2k}
C {lab_pin.sym} 620 640 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {nfet.sym} 800 640 0 0 {name=Ns2n7 model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 820 610 0 0 {name=l145 sig_type=std_logic lab=s2qb}
C {lab_pin.sym} 780 640 0 0 {name=l146 sig_type=std_logic lab=s2qi}
C {lab_pin.sym} 820 670 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 640 0 0 {name=l148 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 640 0 0 {name=Ns2p9 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1020 610 0 0 {name=l149 sig_type=std_logic lab=s2y}
C {lab_pin.sym} 980 640 0 0 {name=l150 sig_type=std_logic lab=s2qb}
C {lab_pin.sym} 1020 670 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 640 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {pfet.sym} 1200 640 0 0 {name=Ns3p1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 610 0 0 {name=l153 sig_type=std_logic lab=s3a}
C {lab_pin.sym} 1180 640 0 0 {name=l154 sig_type=std_logic lab=s3qb}
C {lab_pin.sym} 1220 670 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 640 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {pfet.sym} 1400 640 0 0 {name=Ns3p2 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1420 610 0 0 {name=l157 sig_type=std_logic lab=s3x}
C {lab_pin.sym} 1380 640 0 0 {name=l158 sig_type=std_logic lab=s2qi}
C {lab_pin.sym} 1420 670 0 0 {name=l159 sig_type=std_logic lab=s3a}
C {lab_pin.sym} 1420 640 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 800 0 0 {name=Ns3n1 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 770 0 0 {name=l161 sig_type=std_logic lab=s3x}
C {lab_pin.sym} -20 800 0 0 {name=l162 sig_type=std_logic lab=s3qb}
C {lab_pin.sym} 20 830 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l164 sig_type=std_logic lab=vss}
C {pfet.sym} 200 800 0 0 {name=Ns3p3 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 770 0 0 {name=l165 sig_type=std_logic lab=s3y}
C {lab_pin.sym} 180 800 0 0 {name=l166 sig_type=std_logic lab=s2qi}
C {lab_pin.sym} 220 830 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 800 0 0 {name=Ns3n2 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 770 0 0 {name=l169 sig_type=std_logic lab=s3y}
C {lab_pin.sym} 380 800 0 0 {name=l170 sig_type=std_logic lab=s3x}
C {lab_pin.sym} 420 830 0 0 {name=l171 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 420 800 0 0 {name=l172 sig_type=std_logic lab=vss}
C {nfet.sym} 600 800 0 0 {name=Ns3n3 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 770 0 0 {name=l173 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 580 800 0 0 {name=l174 sig_type=std_logic lab=s2qi}
C {lab_pin.sym} 620 830 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l176 sig_type=std_logic lab=vss}
C {pfet.sym} 800 800 0 0 {name=Ns3p4 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 770 0 0 {name=l177 sig_type=std_logic lab=s3qb}
C {lab_pin.sym} 780 800 0 0 {name=l178 sig_type=std_logic lab=s3y}
C {lab_pin.sym} 820 830 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 800 0 0 {name=Ns3n4 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1020 770 0 0 {name=l181 sig_type=std_logic lab=s3qb}
C {lab_pin.sym} 980 800 0 0 {name=l182 sig_type=std_logic lab=s3y}
C {lab_pin.sym} 1020 830 0 0 {name=l183 sig_type=std_logic lab=s3c}
C {lab_pin.sym} 1020 800 0 0 {name=l184 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 800 0 0 {name=Ns3n5 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 770 0 0 {name=l185 sig_type=std_logic lab=s3c}
C {lab_pin.sym} 1180 800 0 0 {name=l186 sig_type=std_logic lab=s2qi}
C {lab_pin.sym} 1220 830 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l188 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 800 0 0 {name=Ns3pr model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 770 0 0 {name=l189 sig_type=std_logic lab=s3qb}
C {lab_pin.sym} 1380 800 0 0 {name=l190 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1420 830 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 960 0 0 {name=Ns3p6 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 930 0 0 {name=l193 sig_type=std_logic lab=s3qi}
C {lab_pin.sym} -20 960 0 0 {name=l194 sig_type=std_logic lab=s3qb}
C {lab_pin.sym} 20 990 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 960 0 0 {name=Ns3n6 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 930 0 0 {name=l197 sig_type=std_logic lab=s3qi}
C {lab_pin.sym} 180 960 0 0 {name=l198 sig_type=std_logic lab=s3qb}
C {lab_pin.sym} 220 990 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 960 0 0 {name=l200 sig_type=std_logic lab=vss}
C {pfet.sym} 400 960 0 0 {name=Ns3p7 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 420 930 0 0 {name=l201 sig_type=std_logic lab=s3k}
C {lab_pin.sym} 380 960 0 0 {name=l202 sig_type=std_logic lab=s3qi}
C {lab_pin.sym} 420 990 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 960 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {pfet.sym} 600 960 0 0 {name=Ns3p8 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 620 930 0 0 {name=l205 sig_type=std_logic lab=s3qb}
C {lab_pin.sym} 580 960 0 0 {name=l206 sig_type=std_logic lab=s3qi}
C {lab_pin.sym} 620 990 0 0 {name=l207 sig_type=std_logic lab=s3k}
C {lab_pin.sym} 620 960 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {nfet.sym} 800 960 0 0 {name=Ns3n7 model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 820 930 0 0 {name=l209 sig_type=std_logic lab=s3qb}
C {lab_pin.sym} 780 960 0 0 {name=l210 sig_type=std_logic lab=s3qi}
C {lab_pin.sym} 820 990 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 960 0 0 {name=l212 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 960 0 0 {name=Ns3p9 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1020 930 0 0 {name=l213 sig_type=std_logic lab=s3y}
C {lab_pin.sym} 980 960 0 0 {name=l214 sig_type=std_logic lab=s3qb}
C {lab_pin.sym} 1020 990 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 960 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {pfet.sym} 1200 960 0 0 {name=Nop1 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 930 0 0 {name=l217 sig_type=std_logic lab=qo}
C {lab_pin.sym} 1180 960 0 0 {name=l218 sig_type=std_logic lab=s3qi}
C {lab_pin.sym} 1220 990 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 960 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {nfet.sym} 1400 960 0 0 {name=Non1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1420 930 0 0 {name=l221 sig_type=std_logic lab=qo}
C {lab_pin.sym} 1380 960 0 0 {name=l222 sig_type=std_logic lab=s3qi}
C {lab_pin.sym} 1420 990 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 960 0 0 {name=l224 sig_type=std_logic lab=vss}
C {pfet.sym} 0 1120 0 0 {name=Nop2 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 1090 0 0 {name=l225 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1120 0 0 {name=l226 sig_type=std_logic lab=qo}
C {lab_pin.sym} 20 1150 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 1120 0 0 {name=Non2 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 220 1090 0 0 {name=l229 sig_type=std_logic lab=q}
C {lab_pin.sym} 180 1120 0 0 {name=l230 sig_type=std_logic lab=qo}
C {lab_pin.sym} 220 1150 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1120 0 0 {name=l232 sig_type=std_logic lab=vss}
C {capa.sym} 400 1120 0 0 {name=Cckn value="\{cwire\}" m=1}
C {lab_pin.sym} 400 1090 0 0 {name=l233 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 400 1150 0 0 {name=l234 sig_type=std_logic lab=vss}
C {capa.sym} 600 1120 0 0 {name=Cgm value="\{cwire\}" m=1}
C {lab_pin.sym} 600 1090 0 0 {name=l235 sig_type=std_logic lab=gm}
C {lab_pin.sym} 600 1150 0 0 {name=l236 sig_type=std_logic lab=vss}
C {capa.sym} 800 1120 0 0 {name=Cck1 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 1090 0 0 {name=l237 sig_type=std_logic lab=ck1}
C {lab_pin.sym} 800 1150 0 0 {name=l238 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1120 0 0 {name=Cs1a value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 1090 0 0 {name=l239 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1000 1150 0 0 {name=l240 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1120 0 0 {name=Cs1x value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 1090 0 0 {name=l241 sig_type=std_logic lab=s1x}
C {lab_pin.sym} 1200 1150 0 0 {name=l242 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1120 0 0 {name=Cs1y value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 1090 0 0 {name=l243 sig_type=std_logic lab=s1y}
C {lab_pin.sym} 1400 1150 0 0 {name=l244 sig_type=std_logic lab=vss}
C {capa.sym} 0 1280 0 0 {name=Cs1b value="\{cwire\}" m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l245 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 0 1310 0 0 {name=l246 sig_type=std_logic lab=vss}
C {capa.sym} 200 1280 0 0 {name=Cs1qb value="\{cwire\}" m=1}
C {lab_pin.sym} 200 1250 0 0 {name=l247 sig_type=std_logic lab=s1qb}
C {lab_pin.sym} 200 1310 0 0 {name=l248 sig_type=std_logic lab=vss}
C {capa.sym} 400 1280 0 0 {name=Cs1c value="\{cwire\}" m=1}
C {lab_pin.sym} 400 1250 0 0 {name=l249 sig_type=std_logic lab=s1c}
C {lab_pin.sym} 400 1310 0 0 {name=l250 sig_type=std_logic lab=vss}
C {capa.sym} 600 1280 0 0 {name=Cs1qi value="\{cwire\}" m=1}
C {lab_pin.sym} 600 1250 0 0 {name=l251 sig_type=std_logic lab=s1qi}
C {lab_pin.sym} 600 1310 0 0 {name=l252 sig_type=std_logic lab=vss}
C {capa.sym} 800 1280 0 0 {name=Cs1k value="\{cwire\}" m=1}
C {lab_pin.sym} 800 1250 0 0 {name=l253 sig_type=std_logic lab=s1k}
C {lab_pin.sym} 800 1310 0 0 {name=l254 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1280 0 0 {name=Cs2a value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 1250 0 0 {name=l255 sig_type=std_logic lab=s2a}
C {lab_pin.sym} 1000 1310 0 0 {name=l256 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1280 0 0 {name=Cs2x value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 1250 0 0 {name=l257 sig_type=std_logic lab=s2x}
C {lab_pin.sym} 1200 1310 0 0 {name=l258 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1280 0 0 {name=Cs2y value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 1250 0 0 {name=l259 sig_type=std_logic lab=s2y}
C {lab_pin.sym} 1400 1310 0 0 {name=l260 sig_type=std_logic lab=vss}
C {capa.sym} 0 1440 0 0 {name=Cs2b value="\{cwire\}" m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l261 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 0 1470 0 0 {name=l262 sig_type=std_logic lab=vss}
C {capa.sym} 200 1440 0 0 {name=Cs2qb value="\{cwire\}" m=1}
C {lab_pin.sym} 200 1410 0 0 {name=l263 sig_type=std_logic lab=s2qb}
C {lab_pin.sym} 200 1470 0 0 {name=l264 sig_type=std_logic lab=vss}
C {capa.sym} 400 1440 0 0 {name=Cs2c value="\{cwire\}" m=1}
C {lab_pin.sym} 400 1410 0 0 {name=l265 sig_type=std_logic lab=s2c}
C {lab_pin.sym} 400 1470 0 0 {name=l266 sig_type=std_logic lab=vss}
C {capa.sym} 600 1440 0 0 {name=Cs2qi value="\{cwire\}" m=1}
C {lab_pin.sym} 600 1410 0 0 {name=l267 sig_type=std_logic lab=s2qi}
C {lab_pin.sym} 600 1470 0 0 {name=l268 sig_type=std_logic lab=vss}
C {capa.sym} 800 1440 0 0 {name=Cs2k value="\{cwire\}" m=1}
C {lab_pin.sym} 800 1410 0 0 {name=l269 sig_type=std_logic lab=s2k}
C {lab_pin.sym} 800 1470 0 0 {name=l270 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1440 0 0 {name=Cs3a value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 1410 0 0 {name=l271 sig_type=std_logic lab=s3a}
C {lab_pin.sym} 1000 1470 0 0 {name=l272 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1440 0 0 {name=Cs3x value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 1410 0 0 {name=l273 sig_type=std_logic lab=s3x}
C {lab_pin.sym} 1200 1470 0 0 {name=l274 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1440 0 0 {name=Cs3y value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 1410 0 0 {name=l275 sig_type=std_logic lab=s3y}
C {lab_pin.sym} 1400 1470 0 0 {name=l276 sig_type=std_logic lab=vss}
C {capa.sym} 0 1600 0 0 {name=Cs3b value="\{cwire\}" m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l277 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 0 1630 0 0 {name=l278 sig_type=std_logic lab=vss}
C {capa.sym} 200 1600 0 0 {name=Cs3qb value="\{cwire\}" m=1}
C {lab_pin.sym} 200 1570 0 0 {name=l279 sig_type=std_logic lab=s3qb}
C {lab_pin.sym} 200 1630 0 0 {name=l280 sig_type=std_logic lab=vss}
C {capa.sym} 400 1600 0 0 {name=Cs3c value="\{cwire\}" m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l281 sig_type=std_logic lab=s3c}
C {lab_pin.sym} 400 1630 0 0 {name=l282 sig_type=std_logic lab=vss}
C {capa.sym} 600 1600 0 0 {name=Cs3qi value="\{cwire\}" m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l283 sig_type=std_logic lab=s3qi}
C {lab_pin.sym} 600 1630 0 0 {name=l284 sig_type=std_logic lab=vss}
C {capa.sym} 800 1600 0 0 {name=Cs3k value="\{cwire\}" m=1}
C {lab_pin.sym} 800 1570 0 0 {name=l285 sig_type=std_logic lab=s3k}
C {lab_pin.sym} 800 1630 0 0 {name=l286 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1600 0 0 {name=Cqo value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l287 sig_type=std_logic lab=qo}
C {lab_pin.sym} 1000 1630 0 0 {name=l288 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1600 0 0 {name=Cq value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l289 sig_type=std_logic lab=q}
C {lab_pin.sym} 1200 1630 0 0 {name=l290 sig_type=std_logic lab=vss}
