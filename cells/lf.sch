v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 0 -300 0 0 {name=notes only_toplevel=false value="* lf: capacitor loop filter with a preset switch (patap).
* Topology: C1 = 250 fF x cscale from vctl to vss (the whole filter: a first-order DLL loop). Preset: a
*   transmission gate (nmos_slvt / pmos_slvt nfin=2 l=21n) from vmid to vctl, closed while rst = 1; the cell makes
*   rstb with its own inverter (rvt nfin=1).
* Sizes: C1 sets K = I_CP x K_DL / C1 per reference cycle. With the pump at icp code 7 and K_DL = 150 ps/V (the
*   delay line's first-cut figure), the locking transient against an ideal line gives K = 0.056 at tt (deck
*   hyb_tt_0p70v_25c_b, schematic: pfd + cp + lf on transistors, B-source line as a design aid), about 33 MHz at
*   4 GHz. A larger C1 also keeps the pump's switching ripple on vctl small (about 0.2 fC of transition charge
*   per cycle gives < 1 mV, < 0.15 ps of line delay). slvt pass gate: vmid is about 0.35 V, where rvt devices
*   (Vt about 0.3 V) would barely conduct; on-resistance a few kOhm, so the preset settles in a few ns.
* Figures (schematic, deck hyb_CORNER_b, start 25 ps off lock, released from the preset at 3 ns, 40 ns run):
*   |error| < 1 ps after 12.5 ns tt, 14.2 ns ss 0 C, 12.7 ns ff 0 C; at ss 100 C and ff 100 C the error passes
*   zero after ~15 ns and then drifts slowly to about -1.3 ps. Mean error over the last 40 cycles: -0.57 ps tt,
*   -1.32 ps ss 100 C, -0.54 ps ss 0 C, -0.13 ps ff 0 C, -1.21 ps ff 100 C, varying by 0.25 .. 0.35 ps over
*   those 40 cycles (the slow tail of the pump's matching loop: see the pump's weaknesses). Re-run from
*   cells/*.spice at tt: |error| < 1 ps after 13.2 ns, mean -0.40 ps.
* The model cards set no junction parameters (BSIM-CMG defaults, no junction areas given); \{cwire\} on rstb and vctl.
* Known weaknesses: the preset switch cannot hold vctl against the full pump current (rst assumes cp en = 0, or a
*   balanced pump); its off-leakage (slvt) is a few nA, negligible against the pump (a fraction of a ps of error)."}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctl}
C {ipin.sym} -400 30 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 60 0 0 {name=p3 lab=vmid}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
C {capa.sym} 0 0 0 0 {name=C1 value="\{250e-15*cscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {nfet.sym} 200 0 0 0 {name=N1 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {pfet.sym} 400 0 0 0 {name=N2 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N3 model=nmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=rst}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {pfet.sym} 800 0 0 0 {name=N4 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 820 -30 0 0 {name=l15 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {capa.sym} 1000 0 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1000 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {capa.sym} 1200 0 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1200 30 0 0 {name=l22 sig_type=std_logic lab=vss}
