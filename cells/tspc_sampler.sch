v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 0 -300 0 0 {name=notes only_toplevel=false value="* tspc_sampler: true-single-phase-clock flip-flop of patap (ASAP7, BSIM-CMG through OSDI). It samples a tap
* (d) on the rising edge of the reference's buffered clock (clk) and holds q, rail to rail and static.
* Ports: d clk q vdd vss. Dummies of this cell (clk tied to vss, q open) sit on the other phase outputs.
* Topology: two-inverter internal clock buffer (clk -> ckb -> ck), then the nine-transistor positive-edge TSPC
* flip-flop (p-latch x = not d while ck is low; precharged node y, evaluated while ck is high; n-latch
* qb = not y while ck is high), an output inverter qb -> q and a weak feedback inverter q -> qb (keeper).
* Sizes and reasons (all l=21n unless said):
*   Np10/Nn10 nfin=2/2, Np11/Nn11 nfin=3/3 (clock buffer): the refs buffer sees one 2/2 inverter (4 fins)
*     instead of ten clocked fins; its delay (about 15 ps at ss) moves the internal sampling instant onto the
*     clk pin's edge: the bare TSPC sampled d about 15 ps before it (setup 21 ps, hold -14 ps at ss_0p665v_100c).
*   Np1 (d) nfin=4, Np2 (ck) nfin=4, Nn1 (d) nfin=2: x is pulled up through a two-pmos stack, so the pmos get
*     twice the fins of Nn1 to bring x's rise and fall (the falling-d and rising-d decisions) close together.
*     d carries 6 fins of gate, about 0.3 fF against the 20 fF lane load.
*   Np3 (ck) nfin=1: precharges y in the low half of the clock (over 100 ps at 4.8 GHz); small for little
*     clock load. Nn2 (x) and Nn3 (ck) nfin=3: discharge y fast when x = 1, so the race at the rising edge
*     (y still high while Nn5 turns on) is short and qb barely dips.
*   Np4 (y) nfin=2, Nn4 (y) and Nn5 (ck) nfin=2: the output latch; drives the output inverter and keeper.
*   Np6/Nn6 nfin=1: output inverter; q drives one logic input (a synchroniser's flip-flop).
*   Keeper Np7+Np8 (two in series) nfin=1 l=42n, Nn7 nfin=1 l=42n: weak, so stage 3 overrides it in every
*     evaluation (the pmos are stacked because stage 3 pulls qb down through two nmos). It makes qb static:
*     with clk held low (the dummies) qb would float from power-up, and without it the falling clock edge (y's
*     precharge turns Nn4 on while node c sits at 0 V) left qb at 0.52 V with d = 0 at ff_0p735v_100c.
*     Leakage alone moved the keeper-less qb by 10 mV and y by 15 mV over 8 held cycles at 3.2 GHz at
*     ff_0p735v_100c (deck droop_s, schematic), so the keeper is there for the dummies and the race.
* With clk held low every gate is driven: x = not d (Np1/Np2 or Nn1), y by Np3, qb and q by the keeper latch,
* ck/ckb by the buffer. The diffusion node b between Nn2 and Nn3 floats while x = 0; no gate is on it.
* Measured (schematic simulations, benches named by deck; d from a kit BUFx4 into 20 fF, clk from a kit BUFx4
* into four samplers, q into one INVx1, cwire 0.15 fF):
*   capture at 4.8 GHz, d edge 30 ps before and after the clk edge (both polarities): right at all five corners
*     (decks capture_<corner>); q within 4 mV of its rail.
*   setup / hold / aperture at 4.8 GHz, 10 % clock-to-q push-out (deck aperture_<corner>): tt_0p70v_25c 3.4 / 4.6 /
*     8.0 ps; ss_0p665v_100c 2.6 / 6.5 / 9.1 ps; ss_0p665v_0c 7.4 / 3.6 / 11.0 ps; ff_0p735v_0c 2.4 / 4.6 / 7.0 ps;
*     ff_0p735v_100c 0.5 / 5.5 / 6.0 ps. With cwire doubled, ss_0p665v_0c: 8.2 / 7.6 / 15.8 ps.
*   power at 4 GHz, tt_0p70v_25c (deck smppower): 4.8 uW clocked (q = 0), 3.8 uW (q = 1), 1.2 uW as a dummy;
*     d input 0.32 fF.
* Every local net carries \{cwire\} to vss. The kit's model cards set no junction parameters (BSIM-CMG defaults,
* no junction areas given) and zero fringe capacitance."}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 30 0 0 {name=p2 lab=clk}
C {opin.sym} -400 60 0 0 {name=p3 lab=q}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Np10 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 0 0 0 {name=Nn10 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {pfet.sym} 400 0 0 0 {name=Np11 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 0 0 0 {name=Nn11 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {pfet.sym} 800 0 0 0 {name=Np1 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {pfet.sym} 1000 0 0 0 {name=Np2 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=Nn1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 0 0 0 {name=Np3 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 160 0 0 {name=Nn2 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 190 0 0 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 160 0 0 {name=l36 sig_type=std_logic lab=vss}
C {nfet.sym} 200 160 0 0 {name=Nn3 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 220 130 0 0 {name=l37 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 190 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l40 sig_type=std_logic lab=vss}
C {pfet.sym} 400 160 0 0 {name=Np4 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 420 130 0 0 {name=l41 sig_type=std_logic lab=qb}
C {lab_pin.sym} 380 160 0 0 {name=l42 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 190 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 160 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 160 0 0 {name=Nn4 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 620 130 0 0 {name=l45 sig_type=std_logic lab=qb}
C {lab_pin.sym} 580 160 0 0 {name=l46 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 190 0 0 {name=l47 sig_type=std_logic lab=c}
C {lab_pin.sym} 620 160 0 0 {name=l48 sig_type=std_logic lab=vss}
C {nfet.sym} 800 160 0 0 {name=Nn5 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 820 130 0 0 {name=l49 sig_type=std_logic lab=c}
C {lab_pin.sym} 780 160 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 190 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 160 0 0 {name=l52 sig_type=std_logic lab=vss}
C {pfet.sym} 1000 160 0 0 {name=Np6 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1020 130 0 0 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 160 0 0 {name=l54 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 190 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {nfet.sym} 1200 160 0 0 {name=Nn6 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1220 130 0 0 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 160 0 0 {name=l58 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 190 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 160 0 0 {name=l60 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 160 0 0 {name=Np7 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1420 130 0 0 {name=l61 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1380 160 0 0 {name=l62 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 190 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 160 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 320 0 0 {name=Np8 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 20 290 0 0 {name=l65 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 320 0 0 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 350 0 0 {name=l67 sig_type=std_logic lab=k1}
C {lab_pin.sym} 20 320 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 320 0 0 {name=Nn7 model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 220 290 0 0 {name=l69 sig_type=std_logic lab=qb}
C {lab_pin.sym} 180 320 0 0 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 350 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 400 320 0 0 {name=Cckb value="\{cwire\}" m=1}
C {lab_pin.sym} 400 290 0 0 {name=l73 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 400 350 0 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 600 320 0 0 {name=Cck value="\{cwire\}" m=1}
C {lab_pin.sym} 600 290 0 0 {name=l75 sig_type=std_logic lab=ck}
C {lab_pin.sym} 600 350 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 800 320 0 0 {name=Ca value="\{cwire\}" m=1}
C {lab_pin.sym} 800 290 0 0 {name=l77 sig_type=std_logic lab=a}
C {lab_pin.sym} 800 350 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 1000 320 0 0 {name=Cx value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 290 0 0 {name=l79 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 350 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 1200 320 0 0 {name=Cy value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 290 0 0 {name=l81 sig_type=std_logic lab=y}
C {lab_pin.sym} 1200 350 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 1400 320 0 0 {name=Cb value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 290 0 0 {name=l83 sig_type=std_logic lab=b}
C {lab_pin.sym} 1400 350 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 0 480 0 0 {name=Cqb value="\{cwire\}" m=1}
C {lab_pin.sym} 0 450 0 0 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 0 510 0 0 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 200 480 0 0 {name=Cc value="\{cwire\}" m=1}
C {lab_pin.sym} 200 450 0 0 {name=l87 sig_type=std_logic lab=c}
C {lab_pin.sym} 200 510 0 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 400 480 0 0 {name=Cq value="\{cwire\}" m=1}
C {lab_pin.sym} 400 450 0 0 {name=l89 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 510 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 600 480 0 0 {name=Ck1 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 450 0 0 {name=l91 sig_type=std_logic lab=k1}
C {lab_pin.sym} 600 510 0 0 {name=l92 sig_type=std_logic lab=vss}
