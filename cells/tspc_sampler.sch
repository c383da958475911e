v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -160 -1000 0 0 {name=notes only_toplevel=false value="* tspc_sampler: true-single-phase-clock flip-flop of patap (ASAP7, BSIM-CMG through OSDI). It samples a tap
* (d) on the rising edge of the reference's buffered clock (clk) and holds q, rail to rail and static.
* Ports: d clk q vdd vss. A phase that carries no sampler gets a dummy load (sampler_load, this cell's input stage).
* Topology: two-inverter internal clock buffer (clk -> ckb -> ck), then the nine-transistor positive-edge TSPC
* flip-flop (p-latch x = not d while ck is low; precharged node y, evaluated while ck is high; n-latch
* qb = not y while ck is high), an output inverter qb -> q and a weak feedback inverter q -> qb (keeper).
* Sizes and reasons (all l=21n unless said):
*   Np10/Nn10 nfin=2/2, Np11/Nn11 nfin=3/3 (clock buffer): the reference's buffer sees one 2/2 inverter (4 fins)
*     instead of ten clocked fins; the buffer's delay moves the internal sampling instant later, onto the clk
*     pin's edge (the bare TSPC samples d before its clock edge).
*   Np1 (d) nfin=4, Np2 (ck) nfin=4, Nn1 (d) nfin=2: x is pulled up through a two-pmos stack, so the pmos get
*     twice the fins of Nn1 to bring x's rise and fall (the falling-d and rising-d decisions) close together.
*     d carries 6 fins of gate, small against the lanes' load on the phase.
*   Np3 (ck) nfin=1: precharges y in the low half of the clock; small for little clock load. Nn2 (x) and
*     Nn3 (ck) nfin=3: discharge y fast when x = 1, so the race at the rising edge (y still high while Nn5 turns
*     on) is short and qb barely dips.
*   Np4 (y) nfin=2, Nn4 (y) and Nn5 (ck) nfin=2: the output latch; drives the output inverter and keeper.
*   Np6/Nn6 nfin=1: output inverter; q drives one logic input (a synchroniser's flip-flop).
*   Keeper Np7+Np8 (two in series) nfin=1 l=42n, Nn7 nfin=1 l=42n: weak, so stage 3 overrides it in every
*     evaluation (the pmos are stacked because stage 3 pulls qb down through two nmos). It makes qb static:
*     with clk held low qb would float from power-up, and at the falling clock edge (y's precharge turns Nn4 on
*     while node c sits at 0 V) charge sharing would pull a high qb part-way down; leakage moves a floating qb
*     and y over held cycles.
* With clk held low every gate is driven: x = not d (Np1/Np2 or Nn1), y by Np3, qb and q by the keeper latch,
* ck/ckb by the buffer. The diffusion node b between Nn2 and Nn3 floats while x = 0; no gate is on it.
* Figures: the loop bench (benches/loop.sp) simulates the four samplers in the closed loop (schematic); no bench
* of the project measures this cell's setup, hold, aperture or power yet.
* Every local net carries \{cwire\} to vss. Junction areas come from the symbols' per-fin rule (sym/nfet.sym, sym/pfet.sym); the kit's model cards
* set zero fringe capacitance."}
C {ipin.sym} -160 -120 0 0 {name=p1 lab=d}
C {ipin.sym} -160 420 0 0 {name=p2 lab=clk}
C {opin.sym} 1220 -290 0 0 {name=p3 lab=q}
C {iopin.sym} -160 -240 0 1 {name=p4 lab=vdd}
C {iopin.sym} -160 120 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 800 120 0 0 {name=l1 sig_type=std_logic lab=vss}
C {pfet.sym} 0 -180 2 1 {name=Np1 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 -180 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 -60 2 1 {name=Np2 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 60 0 0 {name=Nn1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l5 sig_type=std_logic lab=ck}
C {capa.sym} 90 -90 0 0 {name=Ca value="\{cwire\}" m=1}
C {lab_pin.sym} 90 -60 0 1 {name=l6 sig_type=std_logic lab=vss}
C {capa.sym} 90 30 0 0 {name=Cx value="\{cwire\}" m=1}
C {lab_pin.sym} 90 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {pfet.sym} 260 -180 2 1 {name=Np3 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 280 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {nfet.sym} 260 -60 0 0 {name=Nn2 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 280 -60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {nfet.sym} 260 60 0 0 {name=Nn3 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 280 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -180 0 0 {name=l11 sig_type=std_logic lab=ck}
C {lab_pin.sym} 240 60 0 0 {name=l12 sig_type=std_logic lab=ck}
C {capa.sym} 350 -90 0 0 {name=Cy value="\{cwire\}" m=1}
C {lab_pin.sym} 350 -60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {capa.sym} 350 30 0 0 {name=Cb value="\{cwire\}" m=1}
C {lab_pin.sym} 350 60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {pfet.sym} 520 -180 2 1 {name=Np4 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 540 -180 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {nfet.sym} 520 -60 0 0 {name=Nn4 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 540 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {nfet.sym} 520 60 0 0 {name=Nn5 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 540 60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 60 0 0 {name=l18 sig_type=std_logic lab=ck}
C {capa.sym} 610 30 0 0 {name=Cc value="\{cwire\}" m=1}
C {lab_pin.sym} 610 60 0 1 {name=l19 sig_type=std_logic lab=vss}
C {capa.sym} 610 -90 0 0 {name=Cqb value="\{cwire\}" m=1}
C {lab_pin.sym} 610 -60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {pfet.sym} 780 -180 2 1 {name=Np6 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 800 -180 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {nfet.sym} 780 60 0 0 {name=Nn6 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 800 60 0 1 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 870 -30 0 0 {name=Cq value="\{cwire\}" m=1}
C {lab_pin.sym} 870 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {pfet.sym} 1020 -180 2 1 {name=Np7 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1040 -180 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {pfet.sym} 1020 -60 2 1 {name=Np8 model=pmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1040 -60 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {nfet.sym} 1020 60 0 0 {name=Nn7 model=nmos_rvt nfin=1 l=42n}
C {lab_pin.sym} 1040 60 0 1 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 1110 -90 0 0 {name=Ck1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1110 -60 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -240 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 300 2 1 {name=Np10 model=pmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 300 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 540 0 0 {name=Nn10 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 540 0 1 {name=l30 sig_type=std_logic lab=vss}
C {pfet.sym} 220 300 2 1 {name=Np11 model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 240 300 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {nfet.sym} 220 540 0 0 {name=Nn11 model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 240 540 0 1 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 90 450 0 0 {name=Cckb value="\{cwire\}" m=1}
C {lab_pin.sym} 90 480 0 1 {name=l33 sig_type=std_logic lab=vss}
C {capa.sym} 310 450 0 0 {name=Cck value="\{cwire\}" m=1}
C {lab_pin.sym} 310 480 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 420 0 1 {name=l35 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 240 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_wire.sym} 60 -120 0 0 {name=w1 sig_type=std_logic lab=a}
C {lab_wire.sym} 160 0 0 0 {name=w2 sig_type=std_logic lab=x}
C {lab_wire.sym} 440 -120 0 0 {name=w3 sig_type=std_logic lab=y}
C {lab_wire.sym} 320 0 0 0 {name=w4 sig_type=std_logic lab=b}
C {lab_wire.sym} 700 -120 0 0 {name=w5 sig_type=std_logic lab=qb}
C {lab_wire.sym} 580 0 0 0 {name=w6 sig_type=std_logic lab=c}
C {lab_wire.sym} 1080 -120 0 0 {name=w7 sig_type=std_logic lab=k1}
C {lab_wire.sym} 150 420 0 0 {name=w8 sig_type=std_logic lab=ckb}
C {lab_wire.sym} 1120 180 0 0 {name=w9 sig_type=std_logic lab=qb}
N 20 -150 20 -120 {lab=a}
N 20 -120 20 -90 {lab=a}
N 20 -120 60 -120 {lab=a}
N 60 -120 90 -120 {lab=a}
N 280 -30 280 0 {lab=b}
N 280 0 280 30 {lab=b}
N 280 0 320 0 {lab=b}
N 320 0 350 0 {lab=b}
N 540 -30 540 0 {lab=c}
N 540 0 540 30 {lab=c}
N 540 0 580 0 {lab=c}
N 580 0 610 0 {lab=c}
N 240 330 240 420 {lab=ck}
N 240 420 240 510 {lab=ck}
N 240 420 310 420 {lab=ck}
N 310 420 370 420 {lab=ck}
N 20 330 20 420 {lab=ckb}
N 20 420 20 510 {lab=ckb}
N 20 420 90 420 {lab=ckb}
N 90 420 150 420 {lab=ckb}
N 150 420 170 420 {lab=ckb}
N 170 300 170 420 {lab=ckb}
N 170 300 200 300 {lab=ckb}
N 170 420 170 540 {lab=ckb}
N 170 540 200 540 {lab=ckb}
N -160 420 -50 420 {lab=clk}
N -50 300 -50 420 {lab=clk}
N -50 300 -20 300 {lab=clk}
N -50 420 -50 540 {lab=clk}
N -50 540 -20 540 {lab=clk}
N -160 -120 -80 -120 {lab=d}
N -80 -180 -80 -120 {lab=d}
N -80 -180 -20 -180 {lab=d}
N -80 -120 -80 60 {lab=d}
N -80 60 -20 60 {lab=d}
N 1040 -150 1040 -120 {lab=k1}
N 1040 -120 1040 -90 {lab=k1}
N 1040 -120 1080 -120 {lab=k1}
N 1080 -120 1110 -120 {lab=k1}
N 800 -150 800 -60 {lab=q}
N 800 -60 800 30 {lab=q}
N 800 -60 870 -60 {lab=q}
N 870 -60 970 -60 {lab=q}
N 970 -290 970 -180 {lab=q}
N 970 -290 1220 -290 {lab=q}
N 970 -180 970 -60 {lab=q}
N 970 -180 1000 -180 {lab=q}
N 970 -60 970 60 {lab=q}
N 970 -60 1000 -60 {lab=q}
N 970 60 1000 60 {lab=q}
N 540 -150 540 -120 {lab=qb}
N 540 -120 540 -90 {lab=qb}
N 540 -120 610 -120 {lab=qb}
N 610 -120 700 -120 {lab=qb}
N 700 -120 730 -120 {lab=qb}
N 730 -180 730 -120 {lab=qb}
N 730 -180 760 -180 {lab=qb}
N 730 -120 730 -60 {lab=qb}
N 730 -60 730 60 {lab=qb}
N 730 60 730 180 {lab=qb}
N 730 60 760 60 {lab=qb}
N 730 180 1120 180 {lab=qb}
N 1040 -30 1040 0 {lab=qb}
N 1040 0 1040 30 {lab=qb}
N 1040 0 1160 0 {lab=qb}
N 1120 180 1160 180 {lab=qb}
N 1160 0 1160 180 {lab=qb}
N -160 -240 20 -240 {lab=vdd}
N 20 -240 20 -210 {lab=vdd}
N 20 -240 280 -240 {lab=vdd}
N 20 240 20 270 {lab=vdd}
N 20 240 240 240 {lab=vdd}
N 240 240 240 270 {lab=vdd}
N 280 -240 280 -210 {lab=vdd}
N 280 -240 540 -240 {lab=vdd}
N 540 -240 540 -210 {lab=vdd}
N 540 -240 800 -240 {lab=vdd}
N 800 -240 800 -210 {lab=vdd}
N 1040 -240 1040 -210 {lab=vdd}
N -160 120 20 120 {lab=vss}
N 20 90 20 120 {lab=vss}
N 20 120 280 120 {lab=vss}
N 20 570 20 600 {lab=vss}
N 20 600 240 600 {lab=vss}
N 240 570 240 600 {lab=vss}
N 280 90 280 120 {lab=vss}
N 280 120 540 120 {lab=vss}
N 540 90 540 120 {lab=vss}
N 800 90 800 120 {lab=vss}
N 800 120 1040 120 {lab=vss}
N 1040 90 1040 120 {lab=vss}
N 20 -30 20 0 {lab=x}
N 20 0 20 30 {lab=x}
N 20 0 90 0 {lab=x}
N 90 0 160 0 {lab=x}
N 160 0 200 0 {lab=x}
N 200 -60 200 0 {lab=x}
N 200 -60 240 -60 {lab=x}
N 280 -150 280 -120 {lab=y}
N 280 -120 280 -90 {lab=y}
N 280 -120 350 -120 {lab=y}
N 350 -120 440 -120 {lab=y}
N 440 -120 470 -120 {lab=y}
N 470 -180 470 -120 {lab=y}
N 470 -180 500 -180 {lab=y}
N 470 -120 470 -60 {lab=y}
N 470 -60 500 -60 {lab=y}
