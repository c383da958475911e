v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 0 -300 0 0 {name=notes only_toplevel=false value="* rbias: replica bias of the patap delay line (ASAP7, BSIM-CMG through OSDI).
* Topology:
*   iref (10 uA pushed in) -> diode Nd0 nmos_rvt nfin=2 l=42n; vbcp joins iref through an always-on pass gate
*     (Ntn/Ntp, no dc current), so vbcp is the gate voltage of a diode-connected nmos_rvt nfin=2 l=42n carrying
*     10 uA, as the pump expects.
*   header replica: Nm1 (nmos_rvt nfin=4 l=42n, gate on the iref diode) sinks 20 uA through the enable switch
*     Nse1 from the diode-connected Nrp, pmos_rvt nfin=2 l=42n = 1/12 of a stage header (nfin=24): vbp.
*   footer replica: Nm2 (pmos_rvt nfin=4 l=42n, gate vbp) sources about 40 uA into the diode-connected Nrn,
*     nmos_rvt nfin=2 l=42n = 1/12 of a stage footer (nfin=24): vbn.
*     The replicas run at about 10 and 20 uA per fin, so the stage footers and headers (24 fins each) limit
*     the current only a little (light starving: about +8 % of delay at tt against vbn = vdd, vbp = vss);
*     with a fixed iref, the footer/header limit stays put over process and temperature.
*   vmid: a stack of five equal diode-connected nmos_slvt nfin=12 l=21n from vdd to vss; vmid is the second
*     node from vss, 2/5 vdd, the middle of the fine-tune range (the line's delay midpoint sits at
*     vctl = 0.39 to 0.41 vdd at every corner); equal devices make the ratio independent of process and
*     temperature; nfin=12 for an output resistance of tens of kOhm (the preset of the loop filter).
*   enable: en = 1 biases on; en = 0 opens Nse1, pulls vbp to vdd (Npu) and vbn to vss (Npd, from the
*     inverter Nie/Nien), which stops the line. vbcp and vmid stay on (iref comes from outside).
* Measured (schematic, operating point, iref = 10 uA from a bench source; decks rbf_*, rbz_*):
*   corner          vbn    vbp    vbcp   vmid   R(vmid)  supply current (with iref)
*   tt_0p70v_25c    0.530  0.173  0.442  0.280  19 kOhm  51 uA
*   ss_0p665v_100c  0.514  0.143  0.462  0.266  15 kOhm  40 uA
*   ss_0p665v_0c    0.526  0.134  0.470  0.266  61 kOhm  40 uA
*   ff_0p735v_0c    0.524  0.224  0.422  0.294  14 kOhm  60 uA
*   ff_0p735v_100c  0.521  0.232  0.408  0.294   5 kOhm  65 uA
*   en = 0: vbn 0 V (under 6 uV), vbp = vdd at every corner; supply current 10-19 uA (iref, vmid stack).
* Known weaknesses (first cut): vmid is a plain ratio of vdd and settles slowly against a large load at
* ss_0p665v_0c (61 kOhm); the mirrors feeding the replicas have only 0.15-0.2 V of headroom.
* No resistors (the kit has none) and no ideal sources. Every local net carries \{cwire\} to vss. The kit's model
* cards set no junction parameters (BSIM-CMG defaults, no junction areas given)."}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 30 0 0 {name=p2 lab=en}
C {opin.sym} -400 60 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 90 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 120 0 0 {name=p5 lab=vbcp}
C {opin.sym} -400 150 0 0 {name=p6 lab=vmid}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nie model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 0 0 0 {name=Nien model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {nfet.sym} 400 0 0 0 {name=Nd0 model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {nfet.sym} 600 0 0 0 {name=Ntn model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {pfet.sym} 800 0 0 0 {name=Ntp model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=Nm1 model=nmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=x1}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 0 0 0 {name=Nse1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 0 0 0 {name=Nrp model=pmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 160 0 0 {name=Npu model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 190 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {pfet.sym} 200 160 0 0 {name=Nm2 model=pmos_rvt nfin=4 l=42n}
C {lab_pin.sym} 220 130 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 160 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 190 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 160 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 160 0 0 {name=Nrn model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 420 130 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 160 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 190 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l44 sig_type=std_logic lab=vss}
C {nfet.sym} 600 160 0 0 {name=Npd model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 130 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 160 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 190 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l48 sig_type=std_logic lab=vss}
C {nfet.sym} 800 160 0 0 {name=Nk1 model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 820 130 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 160 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 190 0 0 {name=l51 sig_type=std_logic lab=k3}
C {lab_pin.sym} 820 160 0 0 {name=l52 sig_type=std_logic lab=vss}
C {nfet.sym} 1000 160 0 0 {name=Nk2 model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 1020 130 0 0 {name=l53 sig_type=std_logic lab=k3}
C {lab_pin.sym} 980 160 0 0 {name=l54 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1020 190 0 0 {name=l55 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1020 160 0 0 {name=l56 sig_type=std_logic lab=vss}
C {nfet.sym} 1200 160 0 0 {name=Nk3 model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 1220 130 0 0 {name=l57 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1180 160 0 0 {name=l58 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1220 190 0 0 {name=l59 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1220 160 0 0 {name=l60 sig_type=std_logic lab=vss}
C {nfet.sym} 1400 160 0 0 {name=Nk4 model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 1420 130 0 0 {name=l61 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1380 160 0 0 {name=l62 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1420 190 0 0 {name=l63 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1420 160 0 0 {name=l64 sig_type=std_logic lab=vss}
C {nfet.sym} 0 320 0 0 {name=Nk5 model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 20 290 0 0 {name=l65 sig_type=std_logic lab=k1}
C {lab_pin.sym} -20 320 0 0 {name=l66 sig_type=std_logic lab=k1}
C {lab_pin.sym} 20 350 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 200 320 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 290 0 0 {name=l69 sig_type=std_logic lab=enb}
C {lab_pin.sym} 200 350 0 0 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 400 320 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 290 0 0 {name=l71 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 350 0 0 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 600 320 0 0 {name=Cw3 value="\{cwire\}" m=1}
C {lab_pin.sym} 600 290 0 0 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 350 0 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 800 320 0 0 {name=Cw4 value="\{cwire\}" m=1}
C {lab_pin.sym} 800 290 0 0 {name=l75 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 350 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 1000 320 0 0 {name=Cw5 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 290 0 0 {name=l77 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1000 350 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 1200 320 0 0 {name=Cw6 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 290 0 0 {name=l79 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1200 350 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 1400 320 0 0 {name=Cw7 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 290 0 0 {name=l81 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1400 350 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 0 480 0 0 {name=Cw8 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 450 0 0 {name=l83 sig_type=std_logic lab=k1}
C {lab_pin.sym} 0 510 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 200 480 0 0 {name=Cw9 value="\{cwire\}" m=1}
C {lab_pin.sym} 200 450 0 0 {name=l85 sig_type=std_logic lab=k2}
C {lab_pin.sym} 200 510 0 0 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 400 480 0 0 {name=Cw10 value="\{cwire\}" m=1}
C {lab_pin.sym} 400 450 0 0 {name=l87 sig_type=std_logic lab=k3}
C {lab_pin.sym} 400 510 0 0 {name=l88 sig_type=std_logic lab=vss}
