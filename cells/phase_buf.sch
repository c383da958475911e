v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 0 -300 0 0 {name=notes only_toplevel=false value="* phase_buf: inverter phase buffer of the patap delay line, one per tap and side (ASAP7, BSIM-CMG through OSDI).
* Topology: a tapered chain of three inverters (odd, so y is the inverse of a: ph_k = phase_buf(t_kn) is in
* phase with t_kp), sizes 1 -> 4/5 -> 16/20 fins (nmos/pmos), all rvt l=21n.
* Sizes and reasons:
*   first inverter nmos/pmos_rvt nfin=1: the tap load must stay small and identical on every tap
*     (about 0.1 fF of gate against the 5 to 15 fF that a stage output carries).
*   second inverter nmos nfin=4, pmos nfin=5; output inverter nmos nfin=16, pmos nfin=20: a fan-out of
*     about 4 to 5 per stage into 20 fF plus one sampler d input; the pmos is 1.25x the nmos because the
*     kit's rvt pmos gives about 0.9x the nmos current per fin at l=21n and the output edges should match.
* Every local net carries \{cwire\} to vss. The kit's model cards set no junction parameters (BSIM-CMG defaults,
* no junction areas given) and zero fringe capacitance.
* Measured (schematic, in the delay-line bench: each tap side of spice/dl.spice drives one phase_buf into
* 20 fF plus a sampler-input stand-in (nmos+pmos gate, nfin=2); decks fin_*):
*   output edges 20-80 %, rise / fall: ss_0p665v_100c at 4.8 GHz 30.6 / 28.0 ps (half period 104 ps);
*     tt at 4 GHz 20.2 / 19.7 ps; ff_0p735v_0c at 3.2 GHz 14.4 / 14.6 ps.
*   tap to output delay at tt 48 ps; against vdd -0.10 ps/mV (common to every tap, and to the ref and fb
*     buffers of the loop); duty of the buffered phases 50.4 % at tt (51.1 % on tap 0).
* Known weakness: its delay against vdd is five times the line's (per mV), so supply ripple moves every
*   phase together against the lanes' data."}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} -400 30 0 0 {name=p2 lab=y}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Np1 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=y1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 0 0 0 {name=Nn1 model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=y1}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {pfet.sym} 400 0 0 0 {name=Np2 model=pmos_rvt nfin=5 l=21n}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=y2}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=y1}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 0 0 0 {name=Nn2 model=nmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=y2}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=y1}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {pfet.sym} 800 0 0 0 {name=Np3 model=pmos_rvt nfin=20 l=21n}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=y2}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {nfet.sym} 1000 0 0 0 {name=Nn3 model=nmos_rvt nfin=16 l=21n}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 1200 0 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1200 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 1400 0 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l27 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1400 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 0 160 0 0 {name=Cw3 value="\{cwire\}" m=1}
C {lab_pin.sym} 0 130 0 0 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 0 190 0 0 {name=l30 sig_type=std_logic lab=vss}
