v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -160 -1060 0 0 {name=notes only_toplevel=false value="* phase_buf: inverter phase buffer of the patap delay line, one per tap and side (ASAP7, BSIM-CMG through OSDI).
* Topology: a tapered chain of three static inverters (odd, so y is the inverse of a: ph_k = phase_buf(t_kn) is in
* phase with t_kp), sizes 1/1 -> 5/6 -> 20/24 fins (nmos/pmos), every device slvt, l=21n.
* Why: under the specification's 15 mV threshold offset on every transistor, a buffer's delay spread grows with its
* delay and falls with its overdrive, and the loop corrects neither that spread nor the buffer's delay against vdd.
* slvt gives the most overdrive at 0.665 V and the shortest delay; three stages are the fewest that take a 2-fin
* tap load up to 20 fF plus a sampler input.
* Sizes and reasons:
*   first inverter nmos/pmos_slvt nfin=1: the load on the tap stays at 2 fins of gate (about 0.1 fF against the few
*     fF of a stage output), the same on every tap. A larger first stage does not pay: the larger part of a buffer's
*     spread is its first stage's switching threshold read against the tap's edge (the offset over the edge's
*     slope), which no size removes, while each extra fin on the 18 buffered tap sides slows the line
*     (doc/failures/buf-tap-load.md).
*   second inverter nmos 5 / pmos 6, output inverter nmos 20 / pmos 24: fan-outs of about 5 and 4 into 20 fF plus
*     one sampler d input; the pmos 1.2x the nmos for equal rise and fall (the kit's slvt pmos is the weaker per fin).
* Every local net carries \{cwire\} to vss; junction areas by the devices' per-fin rule (sym/nfet.sym, sym/pfet.sym);
* the kit's model cards set zero fringe capacitance.
* Measured (schematic; spice/patap_top.spice with the loop held open at the corner's lock point, every lane phase
* loaded with 20 fF, 4 GHz):
*   bench mismatch (20 seeds, 15 mV on every transistor, largest error of the eight spacings of the loaded phases,
*     both sides and edges): tt_0p70v_25c (band 5, vctl 0.254 V) 7.81 ps worst, 5.32 median, 2.06 without
*     mismatch; ss_0p665v_100c (band 2, vctl 0.271 V) 10.43 worst, 7.22 median, 3.96 without mismatch;
*     ss_0p665v_0c (band 3, vctl 0.409 V) 10.75 / 7.42 / 3.68; ff_0p735v_0c (band 9, vctl 0.255 V)
*     6.95 / 5.19 / 1.35; ff_0p735v_100c (band 9, vctl 0.416 V) 7.24 / 5.32 / 2.07.
*     The specification's 6 ps is not met. Same lock points, offsets on one kind of cell alone (bench mismatch
*     --only): the 20 phase buffers, tt 6.20 worst, 4.36 median, ss 8.88 / 6.15; the 12 line stages (dl_stage),
*     tt 5.30 / 4.02, ss 7.59 / 5.29. Without mismatch the first two spacings carry 2.1 ps (tt) and 4.0 ps (ss) of their own:
*     the input stage xin, driven by the clock's kit buffers, gives t0 and t1 edges unlike the later taps'.
*   bench mismatch, nominal run: the longest 20-80 % edge of the loaded phases 15.4 ps at tt, 21.8 ps at
*     ss_0p665v_100c (half a period at 4.8 GHz: 104 ps; 4.8 GHz itself not run by a project bench).
*   supply_sensitivity (meas/supply.py, which the model bench runs), tt, band 5, vctl 0.254 V, vdd +-10 mV:
*     a buffer's own delay -0.049 ps/mV; for reference the line ph0 -> fbb -0.221 ps/mV and the last buffered
*     tap against the clock input -0.249 ps/mV.
* Known weaknesses: a buffer's spread is set by its first stage's threshold against the tap's edge, so the tap
*   spacing under mismatch depends on the line's edge rate as much as on this cell; its delay against vdd is common
*   to every phase and moves all of them against the lanes' data, uncorrected by the loop."}
C {ipin.sym} -160 -60 0 0 {name=p1 lab=a}
C {opin.sym} 860 -60 0 0 {name=p2 lab=y}
C {iopin.sym} -160 -240 0 1 {name=p3 lab=vdd}
C {iopin.sym} -160 120 0 1 {name=p4 lab=vss}
C {pfet.sym} 0 -150 2 1 {name=Np1 model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 30 0 0 {name=Nn1 model=nmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {pfet.sym} 300 -150 2 1 {name=Np2 model=pmos_slvt nfin=6 l=21n}
C {lab_pin.sym} 320 -150 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {nfet.sym} 300 30 0 0 {name=Nn2 model=nmos_slvt nfin=5 l=21n}
C {lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {pfet.sym} 600 -150 2 1 {name=Np3 model=pmos_slvt nfin=24 l=21n}
C {lab_pin.sym} 620 -150 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 30 0 0 {name=Nn3 model=nmos_slvt nfin=20 l=21n}
C {lab_pin.sym} 620 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {capa.sym} 120 -30 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 120 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {capa.sym} 420 -30 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {capa.sym} 720 -30 0 0 {name=Cw3 value="\{cwire\}" m=1}
C {lab_pin.sym} 720 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 200 -60 0 0 {name=w1 sig_type=std_logic lab=y1}
C {lab_wire.sym} 500 -60 0 0 {name=w2 sig_type=std_logic lab=y2}
N -160 -60 -50 -60 {lab=a}
N -50 -150 -50 -60 {lab=a}
N -50 -150 -20 -150 {lab=a}
N -50 -60 -50 30 {lab=a}
N -50 30 -20 30 {lab=a}
N -160 -240 20 -240 {lab=vdd}
N 20 -240 20 -180 {lab=vdd}
N 20 -240 320 -240 {lab=vdd}
N 320 -240 320 -180 {lab=vdd}
N 320 -240 620 -240 {lab=vdd}
N 620 -240 620 -180 {lab=vdd}
N -160 120 20 120 {lab=vss}
N 20 60 20 120 {lab=vss}
N 20 120 320 120 {lab=vss}
N 320 60 320 120 {lab=vss}
N 320 120 620 120 {lab=vss}
N 620 60 620 120 {lab=vss}
N 620 -120 620 -60 {lab=y}
N 620 -60 620 0 {lab=y}
N 620 -60 720 -60 {lab=y}
N 720 -60 860 -60 {lab=y}
N 20 -120 20 -60 {lab=y1}
N 20 -60 20 0 {lab=y1}
N 20 -60 120 -60 {lab=y1}
N 120 -60 200 -60 {lab=y1}
N 200 -60 250 -60 {lab=y1}
N 250 -150 250 -60 {lab=y1}
N 250 -150 280 -150 {lab=y1}
N 250 -60 250 30 {lab=y1}
N 250 30 280 30 {lab=y1}
N 320 -120 320 -60 {lab=y2}
N 320 -60 320 0 {lab=y2}
N 320 -60 420 -60 {lab=y2}
N 420 -60 500 -60 {lab=y2}
N 500 -60 550 -60 {lab=y2}
N 550 -150 550 -60 {lab=y2}
N 550 -150 580 -150 {lab=y2}
N 550 -60 550 30 {lab=y2}
N 550 30 580 30 {lab=y2}
