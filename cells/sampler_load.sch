v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -160 -600 0 0 {name=notes only_toplevel=false value="* sampler_load: the d-input stage of tspc_sampler, alone, as the load that a sampler puts on a phase (patap).
* It stands in for a whole tspc_sampler on the phases that carry no real sampler, so that every buffered
* phase sees the load of one sampler d input while the loop bench simulates 3 devices, not 18, on each.
* Topology: the sampler's p-latch input with its clock held low, as in a dummy sampler (clk tied to vss, so
* the internal ck is low and the clocked pmos is on): Np1 (gate d) from vdd to a, Np2 (gate vss: the
* clock held low) from a to x, Nn1 (gate d) from x to vss. Sizes are the sampler's: Np1 and Np2 nfin=4,
* Nn1 nfin=2, l=21n. Left out: the next stage's gate on x (Nn2, nfin 3), a second-order part of d's load
* through the Miller coupling of x.
* Every local net carries \{cwire\} to vss; junction areas by the devices' per-fin rule (sym/nfet.sym).
* Figures: the loop bench (benches/loop.sp) simulates this cell on the unsampled phases in the closed loop
* (schematic)."}
C {ipin.sym} -160 30 0 0 {name=p1 lab=d}
C {iopin.sym} -160 -220 0 1 {name=p2 lab=vdd}
C {iopin.sym} -160 160 0 1 {name=p3 lab=vss}
C {pfet.sym} 0 -150 2 1 {name=Np1 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {pfet.sym} 0 -30 2 1 {name=Np2 model=pmos_rvt nfin=4 l=21n}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 90 0 0 {name=Nn1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {capa.sym} 90 -60 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 90 -30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {capa.sym} 90 60 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 90 90 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 60 -90 0 0 {name=w1 sig_type=std_logic lab=a}
C {lab_wire.sym} 60 30 0 0 {name=w2 sig_type=std_logic lab=x}
N 20 -120 20 -90 {lab=a}
N 20 -90 20 -60 {lab=a}
N 20 -90 60 -90 {lab=a}
N 60 -90 90 -90 {lab=a}
N -160 30 -100 30 {lab=d}
N -100 -150 -100 30 {lab=d}
N -100 -150 -20 -150 {lab=d}
N -100 30 -100 90 {lab=d}
N -100 90 -20 90 {lab=d}
N -160 -220 20 -220 {lab=vdd}
N 20 -220 20 -180 {lab=vdd}
N -160 160 20 160 {lab=vss}
N -40 -30 -20 -30 {lab=vss}
N 20 120 20 160 {lab=vss}
N 20 0 20 30 {lab=x}
N 20 30 20 60 {lab=x}
N 20 30 60 30 {lab=x}
N 60 30 90 30 {lab=x}
