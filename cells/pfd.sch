v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 2050 -300 0 0 {name=notes only_toplevel=false value="* pfd: static-CMOS phase-frequency detector with a self-timed reset (patap).
* Topology: two resettable D = 1 master-slave flip-flops, one clocked by ref (gives up), one by fb (gives dn);
*   both flip-flops and both output stages are the same circuit, so the up and dn paths are symmetric.
*   Flip-flop: master node a is precharged to 1 by a PMOS while the clock is low (D = 1); ab = NAND(a, r0);
*   a keeper (inverter + pass gate closed while the clock is high) holds the master; the slave pass gate (open while
*   the clock is high) passes ab to s; q = NOT s (one inverter); a keeper closed while the clock is low holds s.
*   A rising clock edge pulls s low through the pass gate and sets q.
*   Reset: r0 = NAND(q_up, q_dn), active low, drives the set PMOS of each slave node s (s -> 1, so q -> 0, whatever
*   the clock's phase) and the master NANDs (ab -> 1; while the clock is high the master keeper then clears a, so
*   that the flip-flop waits for the next rising edge). The reset is self-timed: it ends when q falls, three gate
*   delays (NAND, set PMOS, inverter) after q rose; that loop delay is the up/dn overlap at zero phase error (no
*   dead zone), and it tracks the corner as the pump's switches do.
*   The slave keeper inverter has a weak long NMOS (nfin=1 l=42n) and a nfin=2 PMOS: its high switching threshold
*   gives the cell a digital DC operating point (q = 0) instead of an analog midpoint of the reset loop.
*   Outputs: true output = two inverters (q -> i1 -> up, nfin 2 then 4); complement = an always-on pass gate
*   (nfin 1 / 1) and one inverter (nfin 4), so that up/upb (and dn/dnb) switch at nearly the same time.
* Sizes (l=21n, lvt throughout): the slave inverter q = NOT s is pmos 6 / nmos 4, the set PMOS nfin 4, the reset
*   NAND nfin 4, the slave pass gate nfin 4, the master NAND nmos nfin 4 and its reset pmos nfin 4, the master
*   keeper nfin 4 and the slave keeper's pass gate nfin 2: with the junction areas of the per-fin rule on every
*   device these nodes carry large junction loads, and the clock-to-up delay, the reset loop and the master's clearing must
*   all fit in the time before the next edge at 4.8 GHz at ss 0.665 V 100 C. lvt because it is faster than rvt at
*   the slow corner (an rvt version of this cell left too little of 4.8 GHz's period there); the leakage of these
*   60 small devices is small against the macro's supply current. The clock inverter, the precharge PMOS, the
*   master NAND's PMOS on a and i1 are nfin 2.
* Reset length: the overlap must outlast the pump's steering switches' change of state at the fastest corner;
*   it is not longer because the overlap multiplies any up/down current mismatch into static
*   offset (offset = mismatch x overlap) and because at 4.8 GHz the PFD must be free again (clock-to-up delay
*   plus overlap, and the master's recovery) before the next edge.
* Figures (schematic; the model bench's detector runs, meas/pump.py: pfd + cp behind kit buffers through 100 ohm at
*   4.0 GHz, pump code 8, vctl held at the corner's point, phase errors -5, 0, +5 ps, each run read from its own
*   settle figure; `signoff sim signoff/patap.toml model --corner C -j 1` in make design-inputs on commit 2aeffb8,
*   cells/cp with its bootstrap follower):
*   up/dn overlap at zero error / offset (zero crossing of the net charge) / gain (charge per second of error):
*   tt 34.6 ps / -0.21 ps / 90.1 uA (vctl 0.33 V); ss 100 C 47.1 / -0.16 / 88.7 (0.30 V); ss 0 C 43.5 / +0.01 /
*   89.9 (0.31 V); ff 0 C 27.1 / +0.01 / 82.3 (0.36 V); ff 100 C 29.6 / +0.10 / 87.9 (0.34 V). The offset at a
*   quarter and three quarters of the compliance (zero shift): tt +0.57 / -0.52 ps (0.24 / 0.42 V), ss 100 C
*   +0.40 / -0.61 (0.225 / 0.375 V), ss 0 C +0.37 / -0.45 (0.23 / 0.39 V), ff 0 C +1.19 / -0.10 (0.265 / 0.455 V),
*   ff 100 C +0.86 / +0.27 (0.245 / 0.435 V). The overlap is the PFD's own and has not moved since the rates 3.2 and
*   4.8 GHz were run with an earlier pump (34.6 ps at tt at all three); the offsets and gains at those rates were not
*   measured on the pump as it stands.
* Junction areas come from the symbols' per-fin rule (sym/nfet.sym, sym/pfet.sym); the \{cwire\} load on every net stands in for the wiring
*   and the fringe capacitance that the model cards set to zero.
* Known weaknesses: the master is cleared through its keeper while the clock is high, which finishes only about
*   when r0 rises (a longer reset would lengthen the overlap); the up/upb and dn/dnb complements are matched by
*   a pass gate against an inverter, which tracks only roughly over corners; the pump therefore re-buffers all
*   four signals with its own balanced drivers, and the detector's offset is measured together with the pump."}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 1600 0 0 {name=p2 lab=fb}
C {pfet.sym} 0 -180 2 1 {name=N2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 -180 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l4 sig_type=std_logic lab=vss}
C {capa.sym} 60 -30 0 0 {name=Cw24 value="\{cwire\}" m=1}
C {lab_pin.sym} 60 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -60 0 1 {name=l6 sig_type=std_logic lab=u_ckb}
C {pfet.sym} 260 -180 2 1 {name=N3 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 280 -180 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -230 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -180 0 0 {name=l9 sig_type=std_logic lab=ref}
C {pfet.sym} 460 -180 2 1 {name=N6 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 480 -180 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {pfet.sym} 620 -180 2 1 {name=N7 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 640 -180 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {nfet.sym} 460 -60 0 0 {name=N4 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 480 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {nfet.sym} 460 60 0 0 {name=N5 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 480 60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -230 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 110 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -180 0 0 {name=l17 sig_type=std_logic lab=r0}
C {lab_pin.sym} 440 60 0 0 {name=l18 sig_type=std_logic lab=r0}
C {capa.sym} 550 30 0 0 {name=Cw22 value="\{cwire\}" m=1}
C {lab_pin.sym} 550 60 0 1 {name=l19 sig_type=std_logic lab=vss}
C {capa.sym} 340 -90 0 0 {name=Cw20 value="\{cwire\}" m=1}
C {lab_pin.sym} 340 -60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {pfet.sym} 860 -180 3 1 {name=N13 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 860 -140 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {nfet.sym} 860 -60 3 0 {name=N12 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 860 -100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 730 -90 0 0 {name=Cw21 value="\{cwire\}" m=1}
C {lab_pin.sym} 730 -60 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -230 0 1 {name=l24 sig_type=std_logic lab=u_ckb}
C {lab_pin.sym} 860 -10 0 1 {name=l25 sig_type=std_logic lab=ref}
C {pfet.sym} 980 -180 2 1 {name=N71 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1000 -180 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -180 0 0 {name=l28 sig_type=std_logic lab=r0}
C {pfet.sym} 1100 -180 2 1 {name=N16 model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 1120 -180 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {nfet.sym} 1100 60 0 0 {name=N14 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1120 60 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 110 0 1 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 970 -90 0 0 {name=Cw28 value="\{cwire\}" m=1}
C {lab_pin.sym} 970 -60 0 1 {name=l33 sig_type=std_logic lab=vss}
C {pfet.sym} 1540 -180 2 1 {name=N44 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1560 -180 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {nfet.sym} 1540 60 0 0 {name=N43 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1560 60 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -230 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 110 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -50 0 1 {name=l38 sig_type=std_logic lab=u_q}
C {capa.sym} 1380 30 0 0 {name=Cw26 value="\{cwire\}" m=1}
C {lab_pin.sym} 1380 60 0 1 {name=l39 sig_type=std_logic lab=vss}
C {pfet.sym} 1780 -180 2 1 {name=N46 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1800 -180 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {nfet.sym} 1780 60 0 0 {name=N45 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1800 60 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -230 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 110 0 1 {name=l43 sig_type=std_logic lab=vss}
C {capa.sym} 1630 -30 0 0 {name=Cw25 value="\{cwire\}" m=1}
C {lab_pin.sym} 1630 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 1870 -30 0 0 {name=Cw31 value="\{cwire\}" m=1}
C {lab_pin.sym} 1870 0 0 1 {name=l45 sig_type=std_logic lab=vss}
C {opin.sym} 1940 -60 0 0 {name=p3 lab=up}
C {pfet.sym} 630 300 2 0 {name=N9 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 610 300 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {nfet.sym} 630 540 0 1 {name=N8 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 610 540 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 610 250 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 610 590 0 1 {name=l49 sig_type=std_logic lab=vss}
C {pfet.sym} 430 360 3 1 {name=N11 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 430 400 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {nfet.sym} 430 480 3 0 {name=N10 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 430 440 0 1 {name=l51 sig_type=std_logic lab=vss}
C {capa.sym} 520 450 0 0 {name=Cw23 value="\{cwire\}" m=1}
C {lab_pin.sym} 520 480 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 310 0 1 {name=l53 sig_type=std_logic lab=u_ckb}
C {lab_pin.sym} 430 530 0 1 {name=l54 sig_type=std_logic lab=ref}
C {pfet.sym} 1290 300 2 0 {name=N19 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1270 300 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {nfet.sym} 1290 540 0 1 {name=N18 model=nmos_lvt nfin=1 l=42n}
C {lab_pin.sym} 1270 540 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 250 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 590 0 1 {name=l58 sig_type=std_logic lab=vss}
C {pfet.sym} 1080 360 3 1 {name=N21 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1080 400 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {nfet.sym} 1080 480 3 0 {name=N20 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1080 440 0 1 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 1180 450 0 0 {name=Cw29 value="\{cwire\}" m=1}
C {lab_pin.sym} 1180 480 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 310 0 1 {name=l62 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1080 530 0 1 {name=l63 sig_type=std_logic lab=u_ckb}
C {pfet.sym} 1580 360 3 1 {name=N48 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1580 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {nfet.sym} 1580 480 3 0 {name=N47 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1580 440 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 310 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 530 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {pfet.sym} 1780 300 2 1 {name=N50 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1800 300 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {nfet.sym} 1780 540 0 0 {name=N49 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1800 540 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 250 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 590 0 1 {name=l71 sig_type=std_logic lab=vss}
C {capa.sym} 1680 450 0 0 {name=Cw30 value="\{cwire\}" m=1}
C {lab_pin.sym} 1680 480 0 1 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 1870 450 0 0 {name=Cw32 value="\{cwire\}" m=1}
C {lab_pin.sym} 1870 480 0 1 {name=l73 sig_type=std_logic lab=vss}
C {opin.sym} 1940 420 0 0 {name=p4 lab=upb}
C {lab_wire.sym} 390 -120 0 0 {name=w1 sig_type=std_logic lab=u_a}
C {lab_wire.sym} 540 -120 0 0 {name=w2 sig_type=std_logic lab=u_ab}
C {lab_wire.sym} 520 0 0 0 {name=w3 sig_type=std_logic lab=u_ab_x}
C {lab_wire.sym} 580 420 0 0 {name=w4 sig_type=std_logic lab=u_af}
C {lab_wire.sym} 1000 -120 0 0 {name=w5 sig_type=std_logic lab=u_s}
C {lab_wire.sym} 1230 420 0 0 {name=w6 sig_type=std_logic lab=u_sf}
C {lab_wire.sym} 1690 -60 0 0 {name=w7 sig_type=std_logic lab=u_i1}
C {lab_wire.sym} 1710 420 0 0 {name=w8 sig_type=std_logic lab=u_t1}
C {pfet.sym} 0 1480 2 1 {name=N23 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 1480 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 1720 0 0 {name=N22 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 1720 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1430 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1770 0 1 {name=l77 sig_type=std_logic lab=vss}
C {capa.sym} 60 1630 0 0 {name=Cw5 value="\{cwire\}" m=1}
C {lab_pin.sym} 60 1660 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 1600 0 1 {name=l79 sig_type=std_logic lab=d_ckb}
C {pfet.sym} 260 1480 2 1 {name=N24 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 280 1480 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1430 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1480 0 0 {name=l82 sig_type=std_logic lab=fb}
C {pfet.sym} 460 1480 2 1 {name=N27 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 480 1480 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {pfet.sym} 620 1480 2 1 {name=N28 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 640 1480 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {nfet.sym} 460 1600 0 0 {name=N25 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 480 1600 0 1 {name=l85 sig_type=std_logic lab=vss}
C {nfet.sym} 460 1720 0 0 {name=N26 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 480 1720 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1430 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1430 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1770 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1480 0 0 {name=l90 sig_type=std_logic lab=r0}
C {lab_pin.sym} 440 1720 0 0 {name=l91 sig_type=std_logic lab=r0}
C {capa.sym} 550 1690 0 0 {name=Cw3 value="\{cwire\}" m=1}
C {lab_pin.sym} 550 1720 0 1 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 340 1570 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 340 1600 0 1 {name=l93 sig_type=std_logic lab=vss}
C {pfet.sym} 860 1480 3 1 {name=N34 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 860 1520 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {nfet.sym} 860 1600 3 0 {name=N33 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 860 1560 0 1 {name=l95 sig_type=std_logic lab=vss}
C {capa.sym} 730 1570 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 730 1600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1430 0 1 {name=l97 sig_type=std_logic lab=d_ckb}
C {lab_pin.sym} 860 1650 0 1 {name=l98 sig_type=std_logic lab=fb}
C {pfet.sym} 980 1480 2 1 {name=N72 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1000 1480 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1430 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1480 0 0 {name=l101 sig_type=std_logic lab=r0}
C {pfet.sym} 1100 1480 2 1 {name=N37 model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 1120 1480 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {nfet.sym} 1100 1720 0 0 {name=N35 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1120 1720 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1430 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1770 0 1 {name=l105 sig_type=std_logic lab=vss}
C {capa.sym} 970 1570 0 0 {name=Cw9 value="\{cwire\}" m=1}
C {lab_pin.sym} 970 1600 0 1 {name=l106 sig_type=std_logic lab=vss}
C {pfet.sym} 1540 1480 2 1 {name=N52 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1560 1480 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {nfet.sym} 1540 1720 0 0 {name=N51 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1560 1720 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 1430 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 1770 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1610 0 1 {name=l111 sig_type=std_logic lab=d_q}
C {capa.sym} 1380 1690 0 0 {name=Cw7 value="\{cwire\}" m=1}
C {lab_pin.sym} 1380 1720 0 1 {name=l112 sig_type=std_logic lab=vss}
C {pfet.sym} 1780 1480 2 1 {name=N54 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1800 1480 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {nfet.sym} 1780 1720 0 0 {name=N53 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1800 1720 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1430 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 1770 0 1 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 1630 1630 0 0 {name=Cw6 value="\{cwire\}" m=1}
C {lab_pin.sym} 1630 1660 0 1 {name=l117 sig_type=std_logic lab=vss}
C {capa.sym} 1870 1630 0 0 {name=Cw12 value="\{cwire\}" m=1}
C {lab_pin.sym} 1870 1660 0 1 {name=l118 sig_type=std_logic lab=vss}
C {opin.sym} 1940 1600 0 0 {name=p5 lab=dn}
C {pfet.sym} 630 1960 2 0 {name=N30 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 610 1960 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {nfet.sym} 630 2200 0 1 {name=N29 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 610 2200 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 610 1910 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 610 2250 0 1 {name=l122 sig_type=std_logic lab=vss}
C {pfet.sym} 430 2020 3 1 {name=N32 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 430 2060 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {nfet.sym} 430 2140 3 0 {name=N31 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 430 2100 0 1 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 520 2110 0 0 {name=Cw4 value="\{cwire\}" m=1}
C {lab_pin.sym} 520 2140 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 1970 0 1 {name=l126 sig_type=std_logic lab=d_ckb}
C {lab_pin.sym} 430 2190 0 1 {name=l127 sig_type=std_logic lab=fb}
C {pfet.sym} 1290 1960 2 0 {name=N40 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1270 1960 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {nfet.sym} 1290 2200 0 1 {name=N39 model=nmos_lvt nfin=1 l=42n}
C {lab_pin.sym} 1270 2200 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 1910 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 2250 0 1 {name=l131 sig_type=std_logic lab=vss}
C {pfet.sym} 1080 2020 3 1 {name=N42 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1080 2060 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {nfet.sym} 1080 2140 3 0 {name=N41 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1080 2100 0 1 {name=l133 sig_type=std_logic lab=vss}
C {capa.sym} 1180 2110 0 0 {name=Cw10 value="\{cwire\}" m=1}
C {lab_pin.sym} 1180 2140 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1970 0 1 {name=l135 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1080 2190 0 1 {name=l136 sig_type=std_logic lab=d_ckb}
C {pfet.sym} 1580 2020 3 1 {name=N56 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1580 2060 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {nfet.sym} 1580 2140 3 0 {name=N55 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1580 2100 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1970 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2190 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {pfet.sym} 1780 1960 2 1 {name=N58 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1800 1960 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {nfet.sym} 1780 2200 0 0 {name=N57 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1800 2200 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1910 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 2250 0 1 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 1680 2110 0 0 {name=Cw11 value="\{cwire\}" m=1}
C {lab_pin.sym} 1680 2140 0 1 {name=l145 sig_type=std_logic lab=vss}
C {capa.sym} 1870 2110 0 0 {name=Cw13 value="\{cwire\}" m=1}
C {lab_pin.sym} 1870 2140 0 1 {name=l146 sig_type=std_logic lab=vss}
C {opin.sym} 1940 2080 0 0 {name=p6 lab=dnb}
C {lab_wire.sym} 390 1540 0 0 {name=w9 sig_type=std_logic lab=d_a}
C {lab_wire.sym} 540 1540 0 0 {name=w10 sig_type=std_logic lab=d_ab}
C {lab_wire.sym} 520 1660 0 0 {name=w11 sig_type=std_logic lab=d_ab_x}
C {lab_wire.sym} 580 2080 0 0 {name=w12 sig_type=std_logic lab=d_af}
C {lab_wire.sym} 1000 1540 0 0 {name=w13 sig_type=std_logic lab=d_s}
C {lab_wire.sym} 1230 2080 0 0 {name=w14 sig_type=std_logic lab=d_sf}
C {lab_wire.sym} 1690 1600 0 0 {name=w15 sig_type=std_logic lab=d_i1}
C {lab_wire.sym} 1710 2080 0 0 {name=w16 sig_type=std_logic lab=d_t1}
C {pfet.sym} 460 880 2 1 {name=N61 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 480 880 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {pfet.sym} 620 880 2 1 {name=N62 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 640 880 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {nfet.sym} 460 1000 0 0 {name=N59 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 480 1000 0 1 {name=l149 sig_type=std_logic lab=vss}
C {nfet.sym} 460 1120 0 0 {name=N60 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 480 1120 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 830 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 830 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1170 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 880 0 0 {name=l154 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 440 1120 0 0 {name=l155 sig_type=std_logic lab=d_q}
C {lab_pin.sym} 370 940 0 0 {name=l156 sig_type=std_logic lab=u_q}
C {capa.sym} 550 1090 0 0 {name=Cw15 value="\{cwire\}" m=1}
C {lab_pin.sym} 550 1120 0 1 {name=l157 sig_type=std_logic lab=vss}
C {capa.sym} 700 970 0 0 {name=Cw14 value="\{cwire\}" m=1}
C {lab_pin.sym} 700 1000 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 940 0 1 {name=l159 sig_type=std_logic lab=r0}
C {lab_wire.sym} 520 1060 0 0 {name=w17 sig_type=std_logic lab=r0_x}
C {iopin.sym} -300 -300 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 -260 0 1 {name=p8 lab=vss}
C {lab_pin.sym} -240 -300 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -260 0 1 {name=l161 sig_type=std_logic lab=vss}
N 280 1510 280 1540 {lab=d_a}
N 280 1540 280 2080 {lab=d_a}
N 280 1540 340 1540 {lab=d_a}
N 280 2080 370 2080 {lab=d_a}
N 340 1540 390 1540 {lab=d_a}
N 370 2040 370 2080 {lab=d_a}
N 370 2040 400 2040 {lab=d_a}
N 370 2080 370 2120 {lab=d_a}
N 370 2120 400 2120 {lab=d_a}
N 390 1540 410 1540 {lab=d_a}
N 410 1480 410 1540 {lab=d_a}
N 410 1480 440 1480 {lab=d_a}
N 410 1540 410 1600 {lab=d_a}
N 410 1600 440 1600 {lab=d_a}
N 480 1510 480 1540 {lab=d_ab}
N 480 1540 480 1570 {lab=d_ab}
N 480 1540 540 1540 {lab=d_ab}
N 540 1540 640 1540 {lab=d_ab}
N 640 1510 640 1540 {lab=d_ab}
N 640 1540 680 1540 {lab=d_ab}
N 650 1960 680 1960 {lab=d_ab}
N 650 2200 680 2200 {lab=d_ab}
N 680 1540 680 1960 {lab=d_ab}
N 680 1540 730 1540 {lab=d_ab}
N 680 1960 680 2080 {lab=d_ab}
N 680 2080 680 2200 {lab=d_ab}
N 730 1540 800 1540 {lab=d_ab}
N 800 1500 800 1540 {lab=d_ab}
N 800 1500 830 1500 {lab=d_ab}
N 800 1540 800 1580 {lab=d_ab}
N 800 1580 830 1580 {lab=d_ab}
N 480 1630 480 1660 {lab=d_ab_x}
N 480 1660 480 1690 {lab=d_ab_x}
N 480 1660 520 1660 {lab=d_ab_x}
N 520 1660 550 1660 {lab=d_ab_x}
N 460 2040 490 2040 {lab=d_af}
N 460 2120 490 2120 {lab=d_af}
N 490 2040 490 2080 {lab=d_af}
N 490 2080 490 2120 {lab=d_af}
N 490 2080 520 2080 {lab=d_af}
N 520 2080 580 2080 {lab=d_af}
N 580 2080 610 2080 {lab=d_af}
N 610 1990 610 2080 {lab=d_af}
N 610 2080 610 2170 {lab=d_af}
N 20 1510 20 1600 {lab=d_ckb}
N 20 1600 20 1690 {lab=d_ckb}
N 20 1600 60 1600 {lab=d_ckb}
N 60 1600 110 1600 {lab=d_ckb}
N 430 1970 430 2000 {lab=d_ckb}
N 860 1430 860 1460 {lab=d_ckb}
N 1080 2160 1080 2190 {lab=d_ckb}
N 1560 1510 1560 1600 {lab=d_i1}
N 1560 1600 1560 1690 {lab=d_i1}
N 1560 1600 1630 1600 {lab=d_i1}
N 1630 1600 1690 1600 {lab=d_i1}
N 1690 1600 1730 1600 {lab=d_i1}
N 1730 1480 1730 1600 {lab=d_i1}
N 1730 1480 1760 1480 {lab=d_i1}
N 1730 1600 1730 1720 {lab=d_i1}
N 1730 1720 1760 1720 {lab=d_i1}
N 1120 1510 1120 1600 {lab=d_q}
N 1120 1600 1120 1660 {lab=d_q}
N 1120 1660 1120 1690 {lab=d_q}
N 1120 1660 1280 1660 {lab=d_q}
N 1280 1660 1340 1660 {lab=d_q}
N 1310 1960 1340 1960 {lab=d_q}
N 1310 2200 1340 2200 {lab=d_q}
N 1340 1610 1340 1660 {lab=d_q}
N 1340 1660 1340 1960 {lab=d_q}
N 1340 1660 1380 1660 {lab=d_q}
N 1340 1960 1340 2080 {lab=d_q}
N 1340 2080 1340 2200 {lab=d_q}
N 1340 2080 1520 2080 {lab=d_q}
N 1380 1660 1490 1660 {lab=d_q}
N 1490 1480 1490 1600 {lab=d_q}
N 1490 1480 1520 1480 {lab=d_q}
N 1490 1600 1490 1660 {lab=d_q}
N 1490 1660 1490 1720 {lab=d_q}
N 1490 1720 1520 1720 {lab=d_q}
N 1520 2040 1520 2080 {lab=d_q}
N 1520 2040 1550 2040 {lab=d_q}
N 1520 2080 1520 2120 {lab=d_q}
N 1520 2120 1550 2120 {lab=d_q}
N 890 1500 920 1500 {lab=d_s}
N 890 1580 920 1580 {lab=d_s}
N 920 1500 920 1540 {lab=d_s}
N 920 1540 920 1580 {lab=d_s}
N 920 1540 970 1540 {lab=d_s}
N 970 1540 1000 1540 {lab=d_s}
N 1000 1510 1000 1540 {lab=d_s}
N 1000 1540 1020 1540 {lab=d_s}
N 1020 1540 1020 1720 {lab=d_s}
N 1020 1540 1050 1540 {lab=d_s}
N 1020 1720 1020 2040 {lab=d_s}
N 1020 2040 1020 2080 {lab=d_s}
N 1020 2040 1050 2040 {lab=d_s}
N 1020 2080 1020 2120 {lab=d_s}
N 1020 2120 1050 2120 {lab=d_s}
N 1050 1480 1050 1540 {lab=d_s}
N 1050 1480 1080 1480 {lab=d_s}
N 1050 1540 1050 1600 {lab=d_s}
N 1050 1600 1050 1720 {lab=d_s}
N 1050 1720 1080 1720 {lab=d_s}
N 1110 2040 1140 2040 {lab=d_sf}
N 1110 2120 1140 2120 {lab=d_sf}
N 1140 2040 1140 2080 {lab=d_sf}
N 1140 2080 1140 2120 {lab=d_sf}
N 1140 2080 1180 2080 {lab=d_sf}
N 1180 2080 1230 2080 {lab=d_sf}
N 1230 2080 1270 2080 {lab=d_sf}
N 1270 1990 1270 2080 {lab=d_sf}
N 1270 2080 1270 2170 {lab=d_sf}
N 1610 2040 1640 2040 {lab=d_t1}
N 1610 2120 1640 2120 {lab=d_t1}
N 1640 2040 1640 2080 {lab=d_t1}
N 1640 2080 1640 2120 {lab=d_t1}
N 1640 2080 1680 2080 {lab=d_t1}
N 1680 2080 1710 2080 {lab=d_t1}
N 1710 2080 1730 2080 {lab=d_t1}
N 1730 1960 1730 2080 {lab=d_t1}
N 1730 1960 1760 1960 {lab=d_t1}
N 1730 2080 1730 2200 {lab=d_t1}
N 1730 2200 1760 2200 {lab=d_t1}
N 1800 1510 1800 1600 {lab=dn}
N 1800 1600 1800 1690 {lab=dn}
N 1800 1600 1870 1600 {lab=dn}
N 1870 1600 1940 1600 {lab=dn}
N 1800 1990 1800 2080 {lab=dnb}
N 1800 2080 1800 2170 {lab=dnb}
N 1800 2080 1870 2080 {lab=dnb}
N 1870 2080 1940 2080 {lab=dnb}
N -300 1600 -50 1600 {lab=fb}
N -50 1480 -50 1600 {lab=fb}
N -50 1480 -20 1480 {lab=fb}
N -50 1600 -50 1720 {lab=fb}
N -50 1720 -20 1720 {lab=fb}
N 430 2160 430 2190 {lab=fb}
N 860 1620 860 1650 {lab=fb}
N 1080 1970 1080 2000 {lab=fb}
N 480 910 480 940 {lab=r0}
N 480 940 480 970 {lab=r0}
N 480 940 640 940 {lab=r0}
N 640 910 640 940 {lab=r0}
N 640 940 700 940 {lab=r0}
N 700 940 780 940 {lab=r0}
N 480 1030 480 1060 {lab=r0_x}
N 480 1060 480 1090 {lab=r0_x}
N 480 1060 520 1060 {lab=r0_x}
N 520 1060 550 1060 {lab=r0_x}
N -300 -60 -50 -60 {lab=ref}
N -50 -180 -50 -60 {lab=ref}
N -50 -180 -20 -180 {lab=ref}
N -50 -60 -50 60 {lab=ref}
N -50 60 -20 60 {lab=ref}
N 430 500 430 530 {lab=ref}
N 860 -40 860 -10 {lab=ref}
N 1080 310 1080 340 {lab=ref}
N 280 -150 280 -120 {lab=u_a}
N 280 -120 280 420 {lab=u_a}
N 280 -120 340 -120 {lab=u_a}
N 280 420 370 420 {lab=u_a}
N 340 -120 390 -120 {lab=u_a}
N 370 380 370 420 {lab=u_a}
N 370 380 400 380 {lab=u_a}
N 370 420 370 460 {lab=u_a}
N 370 460 400 460 {lab=u_a}
N 390 -120 410 -120 {lab=u_a}
N 410 -180 410 -120 {lab=u_a}
N 410 -180 440 -180 {lab=u_a}
N 410 -120 410 -60 {lab=u_a}
N 410 -60 440 -60 {lab=u_a}
N 480 -150 480 -120 {lab=u_ab}
N 480 -120 480 -90 {lab=u_ab}
N 480 -120 540 -120 {lab=u_ab}
N 540 -120 640 -120 {lab=u_ab}
N 640 -150 640 -120 {lab=u_ab}
N 640 -120 680 -120 {lab=u_ab}
N 650 300 680 300 {lab=u_ab}
N 650 540 680 540 {lab=u_ab}
N 680 -120 680 300 {lab=u_ab}
N 680 -120 730 -120 {lab=u_ab}
N 680 300 680 420 {lab=u_ab}
N 680 420 680 540 {lab=u_ab}
N 730 -120 800 -120 {lab=u_ab}
N 800 -160 800 -120 {lab=u_ab}
N 800 -160 830 -160 {lab=u_ab}
N 800 -120 800 -80 {lab=u_ab}
N 800 -80 830 -80 {lab=u_ab}
N 480 -30 480 0 {lab=u_ab_x}
N 480 0 480 30 {lab=u_ab_x}
N 480 0 520 0 {lab=u_ab_x}
N 520 0 550 0 {lab=u_ab_x}
N 460 380 490 380 {lab=u_af}
N 460 460 490 460 {lab=u_af}
N 490 380 490 420 {lab=u_af}
N 490 420 490 460 {lab=u_af}
N 490 420 520 420 {lab=u_af}
N 520 420 580 420 {lab=u_af}
N 580 420 610 420 {lab=u_af}
N 610 330 610 420 {lab=u_af}
N 610 420 610 510 {lab=u_af}
N 20 -150 20 -60 {lab=u_ckb}
N 20 -60 20 30 {lab=u_ckb}
N 20 -60 60 -60 {lab=u_ckb}
N 60 -60 110 -60 {lab=u_ckb}
N 430 310 430 340 {lab=u_ckb}
N 860 -230 860 -200 {lab=u_ckb}
N 1080 500 1080 530 {lab=u_ckb}
N 1560 -150 1560 -60 {lab=u_i1}
N 1560 -60 1560 30 {lab=u_i1}
N 1560 -60 1630 -60 {lab=u_i1}
N 1630 -60 1690 -60 {lab=u_i1}
N 1690 -60 1730 -60 {lab=u_i1}
N 1730 -180 1730 -60 {lab=u_i1}
N 1730 -180 1760 -180 {lab=u_i1}
N 1730 -60 1730 60 {lab=u_i1}
N 1730 60 1760 60 {lab=u_i1}
N 370 940 410 940 {lab=u_q}
N 410 880 410 940 {lab=u_q}
N 410 880 440 880 {lab=u_q}
N 410 940 410 1000 {lab=u_q}
N 410 1000 440 1000 {lab=u_q}
N 1120 -150 1120 -60 {lab=u_q}
N 1120 -60 1120 0 {lab=u_q}
N 1120 0 1120 30 {lab=u_q}
N 1120 0 1280 0 {lab=u_q}
N 1280 0 1340 0 {lab=u_q}
N 1310 300 1340 300 {lab=u_q}
N 1310 540 1340 540 {lab=u_q}
N 1340 -50 1340 0 {lab=u_q}
N 1340 0 1340 300 {lab=u_q}
N 1340 0 1380 0 {lab=u_q}
N 1340 300 1340 420 {lab=u_q}
N 1340 420 1340 540 {lab=u_q}
N 1340 420 1520 420 {lab=u_q}
N 1380 0 1490 0 {lab=u_q}
N 1490 -180 1490 -60 {lab=u_q}
N 1490 -180 1520 -180 {lab=u_q}
N 1490 -60 1490 0 {lab=u_q}
N 1490 0 1490 60 {lab=u_q}
N 1490 60 1520 60 {lab=u_q}
N 1520 380 1520 420 {lab=u_q}
N 1520 380 1550 380 {lab=u_q}
N 1520 420 1520 460 {lab=u_q}
N 1520 460 1550 460 {lab=u_q}
N 890 -160 920 -160 {lab=u_s}
N 890 -80 920 -80 {lab=u_s}
N 920 -160 920 -120 {lab=u_s}
N 920 -120 920 -80 {lab=u_s}
N 920 -120 970 -120 {lab=u_s}
N 970 -120 1000 -120 {lab=u_s}
N 1000 -150 1000 -120 {lab=u_s}
N 1000 -120 1020 -120 {lab=u_s}
N 1020 -120 1020 60 {lab=u_s}
N 1020 -120 1050 -120 {lab=u_s}
N 1020 60 1020 380 {lab=u_s}
N 1020 380 1020 420 {lab=u_s}
N 1020 380 1050 380 {lab=u_s}
N 1020 420 1020 460 {lab=u_s}
N 1020 460 1050 460 {lab=u_s}
N 1050 -180 1050 -120 {lab=u_s}
N 1050 -180 1080 -180 {lab=u_s}
N 1050 -120 1050 -60 {lab=u_s}
N 1050 -60 1050 60 {lab=u_s}
N 1050 60 1080 60 {lab=u_s}
N 1110 380 1140 380 {lab=u_sf}
N 1110 460 1140 460 {lab=u_sf}
N 1140 380 1140 420 {lab=u_sf}
N 1140 420 1140 460 {lab=u_sf}
N 1140 420 1180 420 {lab=u_sf}
N 1180 420 1230 420 {lab=u_sf}
N 1230 420 1270 420 {lab=u_sf}
N 1270 330 1270 420 {lab=u_sf}
N 1270 420 1270 510 {lab=u_sf}
N 1610 380 1640 380 {lab=u_t1}
N 1610 460 1640 460 {lab=u_t1}
N 1640 380 1640 420 {lab=u_t1}
N 1640 420 1640 460 {lab=u_t1}
N 1640 420 1680 420 {lab=u_t1}
N 1680 420 1710 420 {lab=u_t1}
N 1710 420 1730 420 {lab=u_t1}
N 1730 300 1730 420 {lab=u_t1}
N 1730 300 1760 300 {lab=u_t1}
N 1730 420 1730 540 {lab=u_t1}
N 1730 540 1760 540 {lab=u_t1}
N 1800 -150 1800 -60 {lab=up}
N 1800 -60 1800 30 {lab=up}
N 1800 -60 1870 -60 {lab=up}
N 1870 -60 1940 -60 {lab=up}
N 1800 330 1800 420 {lab=upb}
N 1800 420 1800 510 {lab=upb}
N 1800 420 1870 420 {lab=upb}
N 1870 420 1940 420 {lab=upb}
N -300 -300 -240 -300 {lab=vdd}
N 20 -230 20 -210 {lab=vdd}
N 20 1430 20 1450 {lab=vdd}
N 280 -230 280 -210 {lab=vdd}
N 280 1430 280 1450 {lab=vdd}
N 430 380 430 400 {lab=vdd}
N 430 2040 430 2060 {lab=vdd}
N 480 -230 480 -210 {lab=vdd}
N 480 830 480 850 {lab=vdd}
N 480 1430 480 1450 {lab=vdd}
N 610 250 610 270 {lab=vdd}
N 610 1910 610 1930 {lab=vdd}
N 640 -230 640 -210 {lab=vdd}
N 640 830 640 850 {lab=vdd}
N 640 1430 640 1450 {lab=vdd}
N 860 -160 860 -140 {lab=vdd}
N 860 1500 860 1520 {lab=vdd}
N 1000 -230 1000 -210 {lab=vdd}
N 1000 1430 1000 1450 {lab=vdd}
N 1080 380 1080 400 {lab=vdd}
N 1080 2040 1080 2060 {lab=vdd}
N 1120 -230 1120 -210 {lab=vdd}
N 1120 1430 1120 1450 {lab=vdd}
N 1270 250 1270 270 {lab=vdd}
N 1270 1910 1270 1930 {lab=vdd}
N 1560 -230 1560 -210 {lab=vdd}
N 1560 1430 1560 1450 {lab=vdd}
N 1580 380 1580 400 {lab=vdd}
N 1580 500 1580 530 {lab=vdd}
N 1580 2040 1580 2060 {lab=vdd}
N 1580 2160 1580 2190 {lab=vdd}
N 1800 -230 1800 -210 {lab=vdd}
N 1800 250 1800 270 {lab=vdd}
N 1800 1430 1800 1450 {lab=vdd}
N 1800 1910 1800 1930 {lab=vdd}
N -300 -260 -240 -260 {lab=vss}
N 20 90 20 110 {lab=vss}
N 20 1750 20 1770 {lab=vss}
N 430 440 430 460 {lab=vss}
N 430 2100 430 2120 {lab=vss}
N 480 90 480 110 {lab=vss}
N 480 1150 480 1170 {lab=vss}
N 480 1750 480 1770 {lab=vss}
N 610 570 610 590 {lab=vss}
N 610 2230 610 2250 {lab=vss}
N 860 -100 860 -80 {lab=vss}
N 860 1560 860 1580 {lab=vss}
N 1080 440 1080 460 {lab=vss}
N 1080 2100 1080 2120 {lab=vss}
N 1120 90 1120 110 {lab=vss}
N 1120 1750 1120 1770 {lab=vss}
N 1270 570 1270 590 {lab=vss}
N 1270 2230 1270 2250 {lab=vss}
N 1560 90 1560 110 {lab=vss}
N 1560 1750 1560 1770 {lab=vss}
N 1580 310 1580 340 {lab=vss}
N 1580 440 1580 460 {lab=vss}
N 1580 1970 1580 2000 {lab=vss}
N 1580 2100 1580 2120 {lab=vss}
N 1800 90 1800 110 {lab=vss}
N 1800 570 1800 590 {lab=vss}
N 1800 1750 1800 1770 {lab=vss}
N 1800 2230 1800 2250 {lab=vss}
