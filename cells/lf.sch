v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -300 -760 0 0 {name=notes only_toplevel=false value="* lf: capacitor loop filter with a preset switch (patap).
* Topology: C1 = 200 fF x cscale from vctl to vss (the whole filter: a first-order DLL loop). Preset: a
*   transmission gate (N3 nmos_slvt / N4 pmos_slvt nfin=2 l=21n) from vmid to vctl, closed while rst = 1; the
*   cell makes rstb with its own inverter (N2 / N1, rvt nfin=1).
* Sizes: C1 = 200 fF x cscale sets the loop's gain per reference cycle, K = Q_PD x K_DL / C_vctl (Q_PD the
*   detector's charge per second of phase error, about 1.3 x I_CP; K_DL the delay line's gain; C_vctl = C1 plus
*   the line's varactors on vctl, about 80 to 110 fF at tt; all measured by the model bench). With 250 fF the
*   pump's top code left the least bandwidth under 15 MHz at 3.2 GHz (the model on the block measurements of tt
*   and ss 100 C: 14.8 and 13.9 MHz at code 15, taking C1 alone); 200 fF lifts the whole range and the trim
*   brings the fast rates down. A larger C1 would make the pump's switching charge per cycle a smaller step on
*   vctl. No capacitor of the pump sits on vctl: its compensation capacitors hang on its servos' outputs and on
*   its parking node dum, which a long pass gate ties to vctl for DC only. The pass gate is slvt because vmid sits near
*   mid-supply, where rvt devices would barely conduct; nfin=2 keeps its on-resistance low enough to preset vctl
*   while its off-leakage stays small against the pump current. The rstb inverter drives only the pmos gate.
* Figures: the loop bench (benches/loop.sp) simulates this cell in the closed loop with rst = 0 (schematic; that
*   run presets vctl by its initial condition, so no bench of the project exercises the preset switch yet);
*   the model bench measures K at every corner (its kvctl figures).
* Junction areas come from the symbols' per-fin rule (sym/nfet.sym, sym/pfet.sym); \{cwire\} on rstb and vctl.
* Known weaknesses: the preset switch cannot hold vctl against the full pump current (rst assumes cp en = 0, or a
*   balanced pump); its off-leakage adds to the pump's mismatch as a static error."}
C {iopin.sym} 520 0 0 0 {name=p1 lab=vctl}
C {ipin.sym} -280 -140 0 0 {name=p2 lab=rst}
C {ipin.sym} -280 0 0 0 {name=p3 lab=vmid}
C {iopin.sym} -280 -280 0 1 {name=p4 lab=vdd}
C {iopin.sym} -280 200 0 1 {name=p5 lab=vss}
C {lab_pin.sym} -240 200 0 1 {name=l1 sig_type=std_logic lab=vss}
C {pfet.sym} -100 -200 2 1 {name=N2 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} -80 -200 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {nfet.sym} -100 -80 0 0 {name=N1 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} -80 -80 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {capa.sym} 40 -110 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 40 -80 0 1 {name=l5 sig_type=std_logic lab=vss}
C {pfet.sym} 150 -80 1 0 {name=N4 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 150 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {nfet.sym} 150 80 1 1 {name=N3 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 150 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 130 0 0 {name=l8 sig_type=std_logic lab=rst}
C {capa.sym} 300 30 0 0 {name=C1 value="\{200e-15*cscale\}" m=1}
C {lab_pin.sym} 300 60 0 1 {name=l9 sig_type=std_logic lab=vss}
C {capa.sym} 440 30 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 440 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 -140 0 0 {name=w1 sig_type=std_logic lab=rstb}
N -280 -140 -140 -140 {lab=rst}
N -140 -200 -140 -140 {lab=rst}
N -140 -200 -120 -200 {lab=rst}
N -140 -140 -140 -80 {lab=rst}
N -140 -80 -120 -80 {lab=rst}
N 120 130 150 130 {lab=rst}
N 150 100 150 130 {lab=rst}
N -80 -170 -80 -140 {lab=rstb}
N -80 -140 -80 -110 {lab=rstb}
N -80 -140 40 -140 {lab=rstb}
N 40 -140 100 -140 {lab=rstb}
N 100 -140 150 -140 {lab=rstb}
N 150 -140 150 -100 {lab=rstb}
N 180 -60 210 -60 {lab=vctl}
N 180 60 210 60 {lab=vctl}
N 210 -60 210 0 {lab=vctl}
N 210 0 210 60 {lab=vctl}
N 210 0 300 0 {lab=vctl}
N 300 0 440 0 {lab=vctl}
N 440 0 520 0 {lab=vctl}
N -280 -280 -80 -280 {lab=vdd}
N -80 -280 -80 -230 {lab=vdd}
N 150 -60 150 -30 {lab=vdd}
N -280 0 90 0 {lab=vmid}
N 90 -60 90 0 {lab=vmid}
N 90 -60 120 -60 {lab=vmid}
N 90 0 90 60 {lab=vmid}
N 90 60 120 60 {lab=vmid}
N -280 200 -240 200 {lab=vss}
N -80 -50 -80 -30 {lab=vss}
N 150 30 150 60 {lab=vss}
