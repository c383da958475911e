v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -420 -560 0 0 {name=notes only_toplevel=false value="* sampler_load: the d-input stage of tspc_sampler, alone, as the load that a sampler puts on a phase (patap).
* It stands in for a whole tspc_sampler on the phases that carry no real sampler, so that every buffered
* phase sees the load of one sampler d input while the loop bench simulates 3 devices, not 18, on each.
* Topology: the sampler's p-latch input with its clock held low, as in a dummy sampler (clk tied to vss, so
* the internal ck is low and the clocked pmos is on): Np1 (gate d) from vdd to a, Np2 (gate vss: the
* clock held low) from a to x, Nn1 (gate d) from x to vss. Sizes are the sampler's: Np1 and Np2 nfin=4,
* Nn1 nfin=2, l=21n. Left out: the next stage's gate on x (Nn2, nfin 3), a second-order part of d's load
* through the Miller coupling of x.
* Every local net carries \{cwire\} to vss; junction areas by the devices' per-fin rule (sym/nfet.sym)."}
C {ipin.sym} -120 -40 0 0 {name=p1 lab=d}
C {iopin.sym} -380 -200 0 0 {name=p2 lab=vdd}
C {iopin.sym} -380 -170 0 0 {name=p3 lab=vss}
C {pfet.sym} 0 -120 2 1 {name=Np1 model=pmos_rvt nfin=4 l=21n}
C {pfet.sym} 0 -40 2 1 {name=Np2 model=pmos_rvt nfin=4 l=21n}
C {nfet.sym} 0 40 0 0 {name=Nn1 model=nmos_rvt nfin=2 l=21n}
C {capa.sym} 80 -50 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {capa.sym} 80 30 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -40 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -20 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 60 0 1 {name=l8 sig_type=std_logic lab=vss}
N 20 -90 20 -80 {lab=a}
N 20 -80 20 -70 {lab=a}
N 20 -80 80 -80 {lab=a}
N 20 -10 20 0 {lab=x}
N 20 0 20 10 {lab=x}
N 20 0 80 0 {lab=x}
N -20 -120 -60 -120 {lab=d}
N -60 -120 -60 -40 {lab=d}
N -60 -40 -60 40 {lab=d}
N -60 40 -20 40 {lab=d}
N -120 -40 -60 -40 {lab=d}
