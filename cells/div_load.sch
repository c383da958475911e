v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -160 -640 0 0 {name=notes only_toplevel=false value="* div_load: the clock-input gate of tspc_div8, alone, as the load that the divider puts on ck_p, for ck_n (patap).
* patap_top's ck_p drives the input stage's p input and the divider's clk; ck_n drives the input stage's n input.
* This cell on ck_n gives it the same load (patap blocks and ports, Rules: every tap sees the same load).
* Topology: tspc_div8's clock gate as it runs (rstb high): the nand2 Ngp1/Ngp2 (parallel pmos) and Ngn1/Ngn2
* (series nmos), with Ngp2's gate at vdd (off) and Ngn2's at vdd (on), so ckn = not clk; and the inverter
* Nbp/Nbn that ckn drives (ck1). Sizes are the divider's: Ngp1, Ngp2, Ngn1, Ngn2 nfin=2, Nbp/Nbn nfin=3,
* l=21n. The gate on clk: Ngp1 and Ngn1, 2 + 2 fins, the divider's 4 fins on ck_p, so ck_n carries 24 + 4 fins of
* gate as ck_p does. Left out: the divider's first stage on ck1 (four clocked devices, 8 fins), whose part of
* clk's load comes only through the inverter's gate-drain coupling to ckn.
* Measured input capacitance of clk (the charge that an ideal source gives over one 15 ps edge, divided by vdd,
* both cells side by side at 4 GHz, tt 0.7 V 25 C, cwire 0.15 fF; schematic): 0.2210 fF for this cell and 0.2210
* fF for tspc_div8's clk with rstb high, rising and falling edges alike within 0.01 % (patap blocks and ports,
* Changes and additions: Clock input).
* Every local net carries \{cwire\} to vss; junction areas by the devices' per-fin rule (sym/nfet.sym).
* Figures: the benches that simulate patap_top (loop, model, step, mismatch, logic) carry this cell on ck_n
* (schematic)."}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=clk}
C {iopin.sym} -200 -240 0 1 {name=p2 lab=vdd}
C {iopin.sym} -200 120 0 1 {name=p3 lab=vss}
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
C {lab_pin.sym} 140 -180 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 60 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {pfet.sym} 340 -180 2 1 {name=Nbp model=pmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 360 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {nfet.sym} 340 60 0 0 {name=Nbn model=nmos_rvt nfin=3 l=21n}
C {lab_pin.sym} 360 60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {capa.sym} 430 -30 0 0 {name=Cck1 value="\{cwire\}" m=1}
C {lab_pin.sym} 430 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 -120 0 0 {name=w1 sig_type=std_logic lab=ckn}
C {lab_wire.sym} 60 0 0 0 {name=w2 sig_type=std_logic lab=gm}
C {lab_wire.sym} 400 -60 0 0 {name=w3 sig_type=std_logic lab=ck1}
N 360 -150 360 -60 {lab=ck1}
N 360 -60 360 30 {lab=ck1}
N 360 -60 400 -60 {lab=ck1}
N 400 -60 430 -60 {lab=ck1}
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
N -200 -240 20 -240 {lab=vdd}
N 20 -240 20 -210 {lab=vdd}
N 20 -240 180 -240 {lab=vdd}
N 180 -240 180 -210 {lab=vdd}
N 180 -240 360 -240 {lab=vdd}
N 360 -240 360 -210 {lab=vdd}
N -200 120 20 120 {lab=vss}
N 20 90 20 120 {lab=vss}
N 20 120 360 120 {lab=vss}
N 360 90 360 120 {lab=vss}
