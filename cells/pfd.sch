v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} 2200 -300 0 0 {name=notes only_toplevel=false value="* pfd: static-CMOS phase-frequency detector with a self-timed reset (patap).
* Topology. Two sides of the same circuit: ref sets up (devices N1..N15), fb sets dn (N16..N30); the reset and the
*   equalisers (N31..N44) are shared. On the up side:
*   set node X (active low, upb's side): the input nmos N2 (gate ref) in series with N3 (gate en) pulls X low at
*   ref's rising edge; N1 (pmos, gate rstb) pulls it back high at the reset. up = NOT X through one inverter
*   (N10/N11); upb = X through an always-on transmission gate (N14 nmos gate vdd, N15 pmos gate vss) whose delay
*   matches the inverter's, so that up and upb switch together and the pump's two switches see complementary edges.
*   A weak keeper (N12/N13, from up) holds X in either state between the set and the reset.
*   arm node en: precharged high by N4 (pmos, gate ref) while ref is low, cleared by N5 (gate c_m) at the reset, so
*   that a reset that comes while ref is still high does not set X again; kept by N6..N9 (an inverter and a weak
*   feedback inverter).
*   Reset: c_m = inverting C-element of the two X nodes (N31..N34, keeper N37/N38 from rstb) rises once both X are
*   low and falls only once both are high again; rstb = NOT c_m (N35/N36) drives both reset pmos; rst_eq = NOT rstb
*   (N39/N40). The reset is self-timed: its loop (C-element, rstb inverter, reset pmos) is the up/dn overlap at zero
*   error, so there is no dead zone, and it tracks the corner.
*   Equalisers: during the reset a transmission gate joins the two X nodes (N41/N42, gates rst_eq and rstb) and
*   another joins up and dn (N43/N44): both pulses end on one common edge, which the reset pmos and the output
*   inverters' nmos of either side do not set alone. Each turns on two gate delays after c_m rises (both X low,
*   both up and dn high by then) and off when rstb rises again (both X high, up and dn low), so it never touches the
*   start of a pulse.
* Why (the PFD's share of the static phase error under a 15 mV threshold offset on every transistor): each device in
*   the paths ref -> up/upb (the start) and reset -> the end of up/upb moves a pulse edge, and the pump's charge
*   follows the mean of up's and upb's switching, so a device that both see counts fully and one that only one sees
*   counts by half. Here the start has two devices in series to X (N2, N3) and one stage after it, the end is common
*   to both sides, and every switching device is slvt (the most overdrive at 0.665 V), l=21n. The largest term left
*   is the input nmos N2 read against ref's edge (the phase buffer driving its 20 fF replica load): its offset over
*   that edge's slope, which no sizing of the PFD removes.
* Sizes (nfin; l=21n slvt unless said):
*   N2/N3 20: X carries the output inverter, the transmission gate with upb's load, the C-element and the junctions;
*     a larger stack lowers the input device's shift (doc/attempts/pfd-7.md) and lengthens the reset (X rises
*     later).
*   N1 14: X's rise at the reset, which with the equaliser sets the end of both pulses.
*   N10/N11 8/8: up drives the pump's input inverter (12 + 12 fins of lvt gate in the pump's next version, 8 + 8 rvt in
*     the pump cell of this tree) and \{cwire\}; upb gets the same load through the transmission gate N14 2 / N15 1,
*     sized so that its edges meet up's.
*   N31/N32 8, N33/N34 4: the C-element's rise (both X low) sets the reset's start; its fall only ends the reset.
*   N35/N36 10/8: rstb drives both reset pmos and the equalisers' pmos.
*   N41/N42 8/8: joins the X nodes within the reset; N43/N44 2/2: joins up and dn; N39/N40 2/2.
*   N4 2, N5 2 and the keepers (N6/N7 lvt 1/1, feedback and X keepers lvt 1 fin l=42n, C-element keeper the same):
*     off the timing paths; the keepers only hold nodes and are weak so that the set and the reset overrule them.
* Junction areas come from the symbols' per-fin rule (sym/nfet.sym, sym/pfet.sym); the \{cwire\} load on every net
*   stands in for the wiring and the fringe capacitance that the model cards set to zero.
* Figures (schematic: the cells' xschem netlists, \{cwire\} on every net, junction areas; no layout). The cell is the
*   same on commits 8485b0e to f7336e4; each run names the commit that it ran on.
*   Share of the static phase error under mismatch, the offsets on the PFD's 44 transistors alone (the pump cell of
*   this tree, 8 + 8 rvt input inverters): `make mismatch-diag MM_ARGS='--only pfd' MM_TAG=pfd CORNER=C`, 20 seeds,
*   sigma (n - 1) of e* / worst |e*| (seed) / median / the macro's nominal e* with no offset, every seed decided:
*     tt (8485b0e) 0.90 / 2.49 (127) / 0.69 / +0.61 ps; ss 0.665 V 100 C (4952c32) 1.59 / 4.54 (127) / 1.43 / +1.55;
*     ff 0.735 V 0 C (4952c32) 0.76 / 1.68 (127) / 0.48 / +0.32; ff 0.735 V 100 C (f7336e4) 0.76 / 1.64 (53) / 0.65 /
*     +0.09; ss 0.665 V 0 C (f7336e4): no seed decided, the bench's nominal point did not settle
*     (doc/failures/pfd-mismatch-ss0-start-mid-edge.md). The cell before (commit 25f6267's pfd): 1.53 / 2.88 at
*     tt (doc/static-error-budget.md); 2.36 / 4.27 (113) / 1.53 / +0.82 at ss 100 C and 2.44 / 4.96 (113) / 2.16 /
*     +1.62 at ss 0 C, every seed decided (the same command with MM_TAG=pfdbefore, on e31bd34 and f7336e4 with that
*     netlist).
*   The budget, first order (`make pfd-sensitivity CORNER=C`: this cell with the pump's input load of 12 + 12 fins of
*   lvt gate on each output, behind the macro's ref and fb drive; each transistor +15 mV alone, the offset's shift):
*     tt (4952c32): root-sum-square 1.00 ps: the input nmos N2 and N17 0.62 ps each (0.88 ps together), the output
*     inverter's pmos 0.21 and nmos 0.14, the reset pmos 0.13, the arm stack nmos 0.13, the arm's clearing nmos 0.10,
*     the transmission gate's nmos 0.09 ps each, every other transistor under 0.04 ps; 0.49 ps without N2 and N17.
*     ss 0.665 V 100 C (e31bd34): 1.65 ps, N2 and N17 1.05 ps each. The input nmos reads ref's (fb's) edge from the
*     phase buffer with its 20 fF replica load: its shift is that edge's time to cross 15 mV more.
*   With that load (`make pfd-sensitivity CORNER=C SENS_ARGS='--only N2' PFD_TAG=-nom`, f7336e4), overlap / buffered
*     ref to up / upb's edge less up's: tt 30.9 / 14.8 / -0.4 ps; ss 100 C 41.0 / 19.7 / -1.2; ss 0 C 36.5 / 19.1 /
*     -1.0; ff 0 C 25.4 / 11.6 / +0.2; ff 100 C 28.1 / 12.3 / +0.1.
*   Detector, pfd + the pump cell of this tree at code 8, vctl held at 0.35 V, ref and fb from kit buffers
*     (`make pfd-detector CORNER=C`: periods 250, 208.3 and 312.5 ps, shifts -10, -3, -1, 0, +1, +3, +10 ps, 8 cycles
*     settled from the pump's operating point, 8 measured): the charge rose at every step in every run (no dead zone);
*     overlap / zero crossing / slope through zero (-1 .. +1 ps) / mean slope between +-3 and +-10 ps (their ratio):
*     tt (8485b0e): 4 GHz 30.9 ps / -0.16 ps / 69.2 uA / 65.4 uA (1.06); 4.8 GHz 30.8 / +1.00 / 71.5 / 65.4 (1.09);
*       3.2 GHz 30.9 / +0.20 / 70.0 / 64.8 (1.08);
*     ss 0.665 V 100 C (4952c32): 40.9 / +0.16 / 65.6 / 62.0 (1.06); 40.9 / +2.04 / 63.7 / 60.3 (1.06);
*       41.0 / -0.34 / 67.2 / 63.4 (1.06);
*     ss 0.665 V 0 C (e31bd34): 36.4 / +0.67 / 70.6 / 65.1 (1.08); 36.4 / +3.17 / 67.0 / 62.6 (1.07);
*       36.4 / -0.59 / 70.3 / 64.8 (1.08);
*     ff 0.735 V 0 C (e31bd34): 25.4 / +0.34 / 78.6 / 66.4 (1.18); 25.4 / -0.15 / 70.8 / 66.9 (1.06);
*       25.4 / +0.48 / 63.4 / 55.8 (1.14);
*     ff 0.735 V 100 C (f7336e4): 28.1 / +0.76 / 72.0 / 66.7 (1.08); 28.1 / +0.56 / 71.3 / 67.0 (1.06);
*       28.1 / +0.74 / 63.0 / 58.9 (1.07).
*   The zero crossing's change with the period is the pump's: the cell before, in the same deck at ss 100 C
*     (`python3 benches/pfd_detector.py --periods 208.333,250` with that corner's signoff header and the tree's cells
*     with the cell before, on e31bd34): -0.44 ps at 4 GHz, +1.41 ps at 4.8 GHz (overlap 47.1 ps); this cell's own
*     widths differ by 0.27 ps at 4.8 GHz and 0.28 ps at 4 GHz (pfd-sensitivity at ss 100 C, SENS_ARGS='--period
*     208.333 --only N2' and '--period 250 --only N2', e31bd34).
*   4.8 GHz at ss 0.665 V 100 C with large errors (`make pfd-detector CORNER=ss_0p665v_100c PFD_ARGS='--periods 208.333
*     --shifts=-50,-30,-10,0,10,30,50' PFD_TAG=-large`, f7336e4): the charge rose at every step from -50 to +50 ps (a
*     quarter period), -2.94e-15 to +2.58e-15 C a cycle: the reset and the arm node's recovery finish before the next
*     edge.
* Known weaknesses: the overlap (30.9 ps at tt) is longer than the pump's switches need; shorter resets (21 to 24 ps,
*   a faster C-element and reset pmos) raised the input nmos's share (doc/attempts/pfd-6.md). The zero crossing with
*   the pump moves with the corner (-0.16 to +0.76 ps at 4 GHz) while the cell's own widths differ by 0.21 to 0.35 ps
*   (pfd-sensitivity); not traced further (up is an inverter's edge, upb a transmission gate's, and the pump turns
*   up's rise and dnb's fall into its two currents). The DC operating point at ref = fb = 0 is the reset
*   loop's midpoint (doc/failures/pfd-dc-op-midpoint-reset-loop.md); the benches start this cell from uic or held
*   states. The input nmos's share under mismatch is set by ref's and fb's edges, which the PFD does not shape.
*   The mismatch bench's detector-and-pump deck starts at an instant where this cell's up and dn are mid-edge at ss
*   0.665 V 0 C, and there it decides no seed (doc/failures/pfd-mismatch-ss0-start-mid-edge.md)."}
C {ipin.sym} -60 330 0 0 {name=p1 lab=ref}
C {ipin.sym} -60 1430 0 0 {name=p2 lab=fb}
C {opin.sym} 2000 60 0 0 {name=p3 lab=up}
C {opin.sym} 2000 300 0 0 {name=p4 lab=upb}
C {opin.sym} 2000 1160 0 0 {name=p5 lab=dn}
C {opin.sym} 2000 1400 0 0 {name=p6 lab=dnb}
C {iopin.sym} -60 -200 0 1 {name=p7 lab=vdd}
C {iopin.sym} -60 -160 0 1 {name=p8 lab=vss}
C {pfet.sym} 580 0 2 1 {name=N1 model=pmos_slvt nfin=14 l=21n}
C {nfet.sym} 580 120 0 0 {name=N2 model=nmos_slvt nfin=20 l=21n}
C {nfet.sym} 580 240 0 0 {name=N3 model=nmos_slvt nfin=20 l=21n}
C {pfet.sym} 100 0 2 1 {name=N4 model=pmos_slvt nfin=2 l=21n}
C {nfet.sym} 100 120 0 0 {name=N5 model=nmos_slvt nfin=2 l=21n}
C {pfet.sym} 260 0 2 1 {name=N6 model=pmos_lvt nfin=1 l=21n}
C {nfet.sym} 260 120 0 0 {name=N7 model=nmos_lvt nfin=1 l=21n}
C {pfet.sym} 400 0 2 0 {name=N8 model=pmos_lvt nfin=1 l=42n}
C {nfet.sym} 400 120 0 1 {name=N9 model=nmos_lvt nfin=1 l=42n}
C {pfet.sym} 760 0 2 1 {name=N10 model=pmos_slvt nfin=8 l=21n}
C {nfet.sym} 760 120 0 0 {name=N11 model=nmos_slvt nfin=8 l=21n}
C {pfet.sym} 880 0 2 0 {name=N12 model=pmos_lvt nfin=1 l=42n}
C {nfet.sym} 880 120 0 1 {name=N13 model=nmos_lvt nfin=1 l=42n}
C {nfet.sym} 760 240 0 0 {name=N14 model=nmos_slvt nfin=2 l=21n}
C {pfet.sym} 880 240 0 0 {name=N15 model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 600 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 270 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 240 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 150 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 120 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 150 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 150 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 120 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 120 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 120 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 240 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 240 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 240 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 240 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l30 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 80 120 0 0 {name=l31 sig_type=std_logic lab=c_m}
C {capa.sym} 160 120 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} 160 150 0 1 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 330 130 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 330 160 0 1 {name=l33 sig_type=std_logic lab=vss}
C {capa.sym} 640 210 0 0 {name=Cw3 value="\{cwire\}" m=1}
C {lab_pin.sym} 640 240 0 1 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 680 120 0 0 {name=Cw4 value="\{cwire\}" m=1}
C {lab_pin.sym} 680 150 0 1 {name=l35 sig_type=std_logic lab=vss}
C {capa.sym} 1100 120 0 0 {name=Cw5 value="\{cwire\}" m=1}
C {lab_pin.sym} 1100 150 0 1 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 1100 360 0 0 {name=Cw6 value="\{cwire\}" m=1}
C {lab_pin.sym} 1100 390 0 1 {name=l37 sig_type=std_logic lab=vss}
C {pfet.sym} 580 1100 2 1 {name=N16 model=pmos_slvt nfin=14 l=21n}
C {nfet.sym} 580 1220 0 0 {name=N17 model=nmos_slvt nfin=20 l=21n}
C {nfet.sym} 580 1340 0 0 {name=N18 model=nmos_slvt nfin=20 l=21n}
C {pfet.sym} 100 1100 2 1 {name=N19 model=pmos_slvt nfin=2 l=21n}
C {nfet.sym} 100 1220 0 0 {name=N20 model=nmos_slvt nfin=2 l=21n}
C {pfet.sym} 260 1100 2 1 {name=N21 model=pmos_lvt nfin=1 l=21n}
C {nfet.sym} 260 1220 0 0 {name=N22 model=nmos_lvt nfin=1 l=21n}
C {pfet.sym} 400 1100 2 0 {name=N23 model=pmos_lvt nfin=1 l=42n}
C {nfet.sym} 400 1220 0 1 {name=N24 model=nmos_lvt nfin=1 l=42n}
C {pfet.sym} 760 1100 2 1 {name=N25 model=pmos_slvt nfin=8 l=21n}
C {nfet.sym} 760 1220 0 0 {name=N26 model=nmos_slvt nfin=8 l=21n}
C {pfet.sym} 880 1100 2 0 {name=N27 model=pmos_lvt nfin=1 l=42n}
C {nfet.sym} 880 1220 0 1 {name=N28 model=nmos_lvt nfin=1 l=42n}
C {nfet.sym} 760 1340 0 0 {name=N29 model=nmos_slvt nfin=2 l=21n}
C {pfet.sym} 880 1340 0 0 {name=N30 model=pmos_slvt nfin=1 l=21n}
C {lab_pin.sym} 600 1070 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1100 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1070 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1100 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1070 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1100 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1070 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1100 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1070 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1100 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1070 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1100 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1370 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1340 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1250 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1220 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1250 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1220 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1250 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1220 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1250 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1220 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1250 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1220 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1220 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1340 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1340 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1340 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1340 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1100 0 0 {name=l67 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 80 1220 0 0 {name=l68 sig_type=std_logic lab=c_m}
C {capa.sym} 160 1220 0 0 {name=Cw7 value="\{cwire\}" m=1}
C {lab_pin.sym} 160 1250 0 1 {name=l69 sig_type=std_logic lab=vss}
C {capa.sym} 330 1230 0 0 {name=Cw8 value="\{cwire\}" m=1}
C {lab_pin.sym} 330 1260 0 1 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 640 1310 0 0 {name=Cw9 value="\{cwire\}" m=1}
C {lab_pin.sym} 640 1340 0 1 {name=l71 sig_type=std_logic lab=vss}
C {capa.sym} 680 1220 0 0 {name=Cw10 value="\{cwire\}" m=1}
C {lab_pin.sym} 680 1250 0 1 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 1100 1220 0 0 {name=Cw11 value="\{cwire\}" m=1}
C {lab_pin.sym} 1100 1250 0 1 {name=l73 sig_type=std_logic lab=vss}
C {capa.sym} 1100 1460 0 0 {name=Cw12 value="\{cwire\}" m=1}
C {lab_pin.sym} 1100 1490 0 1 {name=l74 sig_type=std_logic lab=vss}
C {pfet.sym} 1280 500 2 1 {name=N31 model=pmos_slvt nfin=8 l=21n}
C {pfet.sym} 1280 600 2 1 {name=N32 model=pmos_slvt nfin=8 l=21n}
C {nfet.sym} 1280 700 0 0 {name=N33 model=nmos_slvt nfin=4 l=21n}
C {nfet.sym} 1280 800 0 0 {name=N34 model=nmos_slvt nfin=4 l=21n}
C {pfet.sym} 1460 600 2 1 {name=N35 model=pmos_slvt nfin=10 l=21n}
C {nfet.sym} 1460 700 0 0 {name=N36 model=nmos_slvt nfin=8 l=21n}
C {pfet.sym} 1600 600 2 0 {name=N37 model=pmos_lvt nfin=1 l=42n}
C {nfet.sym} 1600 700 0 1 {name=N38 model=nmos_lvt nfin=1 l=42n}
C {pfet.sym} 1720 600 2 1 {name=N39 model=pmos_slvt nfin=2 l=21n}
C {nfet.sym} 1720 700 0 0 {name=N40 model=nmos_slvt nfin=2 l=21n}
C {nfet.sym} 1160 960 0 0 {name=N41 model=nmos_slvt nfin=8 l=21n}
C {pfet.sym} 1260 960 0 0 {name=N42 model=pmos_slvt nfin=8 l=21n}
C {nfet.sym} 1860 700 0 0 {name=N43 model=nmos_slvt nfin=2 l=21n}
C {pfet.sym} 1960 700 0 0 {name=N44 model=pmos_slvt nfin=2 l=21n}
C {lab_pin.sym} 1300 470 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 500 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 570 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 600 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 570 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 570 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 600 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 830 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 800 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 730 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 700 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 730 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 700 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 730 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 700 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 600 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 700 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 960 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 960 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 700 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 700 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 650 0 1 {name=l97 sig_type=std_logic lab=rst_eq}
C {lab_pin.sym} 1480 655 0 1 {name=l98 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1300 650 0 1 {name=l99 sig_type=std_logic lab=c_m}
C {lab_pin.sym} 1140 960 0 0 {name=l100 sig_type=std_logic lab=rst_eq}
C {lab_pin.sym} 1240 960 0 0 {name=l101 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1840 700 0 0 {name=l102 sig_type=std_logic lab=rst_eq}
C {lab_pin.sym} 1940 700 0 0 {name=l103 sig_type=std_logic lab=rstb}
C {capa.sym} 1340 580 0 0 {name=Cw13 value="\{cwire\}" m=1}
C {lab_pin.sym} 1340 610 0 1 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 1340 780 0 0 {name=Cw14 value="\{cwire\}" m=1}
C {lab_pin.sym} 1340 810 0 1 {name=l105 sig_type=std_logic lab=vss}
C {capa.sym} 1380 710 0 0 {name=Cw15 value="\{cwire\}" m=1}
C {lab_pin.sym} 1380 740 0 1 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 1540 710 0 0 {name=Cw16 value="\{cwire\}" m=1}
C {lab_pin.sym} 1540 740 0 1 {name=l107 sig_type=std_logic lab=vss}
C {capa.sym} 1780 680 0 0 {name=Cw17 value="\{cwire\}" m=1}
C {lab_pin.sym} 1780 710 0 1 {name=l108 sig_type=std_logic lab=vss}
N -60 330 40 330 {lab=ref}
N 40 330 520 330 {lab=ref}
N 520 330 520 120 {lab=ref}
N 520 120 560 120 {lab=ref}
N 40 330 40 0 {lab=ref}
N 40 0 80 0 {lab=ref}
N 120 30 120 60 {lab=u_en}
N 120 60 120 90 {lab=u_en}
N 120 60 160 60 {lab=u_en}
N 160 60 240 60 {lab=u_en}
N 240 0 240 60 {lab=u_en}
N 240 60 240 75 {lab=u_en}
N 240 75 240 120 {lab=u_en}
N 380 30 380 75 {lab=u_en}
N 380 75 380 90 {lab=u_en}
N 380 75 240 75 {lab=u_en}
N 240 120 240 200 {lab=u_en}
N 240 200 540 200 {lab=u_en}
N 540 200 540 240 {lab=u_en}
N 540 240 560 240 {lab=u_en}
N 280 30 280 45 {lab=u_enk}
N 280 45 280 90 {lab=u_enk}
N 280 45 330 45 {lab=u_enk}
N 330 45 420 45 {lab=u_enk}
N 420 0 420 45 {lab=u_enk}
N 420 45 420 120 {lab=u_enk}
N 600 150 600 180 {lab=u_s}
N 600 180 600 210 {lab=u_s}
N 600 30 600 60 {lab=u_x}
N 600 60 600 90 {lab=u_x}
N 600 60 680 60 {lab=u_x}
N 680 60 740 60 {lab=u_x}
N 740 0 740 45 {lab=u_x}
N 740 45 740 60 {lab=u_x}
N 740 60 740 120 {lab=u_x}
N 860 30 860 45 {lab=u_x}
N 860 45 860 90 {lab=u_x}
N 860 45 740 45 {lab=u_x}
N 740 120 740 180 {lab=u_x}
N 740 180 780 180 {lab=u_x}
N 780 180 780 210 {lab=u_x}
N 780 210 900 210 {lab=u_x}
N 780 30 780 60 {lab=up}
N 780 60 780 90 {lab=up}
N 780 60 900 60 {lab=up}
N 900 0 900 60 {lab=up}
N 900 60 900 120 {lab=up}
N 900 60 1100 60 {lab=up}
N 1100 60 1820 60 {lab=up}
N 1820 60 2000 60 {lab=up}
N 780 270 840 270 {lab=upb}
N 840 270 900 270 {lab=upb}
N 840 270 840 300 {lab=upb}
N 840 300 1100 300 {lab=upb}
N 1100 300 2000 300 {lab=upb}
N 160 60 160 90 {lab=u_en}
N 330 45 330 100 {lab=u_enk}
N 600 180 640 180 {lab=u_s}
N 680 60 680 90 {lab=u_x}
N 1100 60 1100 90 {lab=up}
N 1100 300 1100 330 {lab=upb}
N 900 210 1000 210 {lab=u_x}
N 1000 210 1000 500 {lab=u_x}
N 1000 500 1000 700 {lab=u_x}
N 1000 700 1000 930 {lab=u_x}
N 1000 500 1260 500 {lab=u_x}
N 1000 700 1260 700 {lab=u_x}
N 1000 930 1180 930 {lab=u_x}
N -60 1430 40 1430 {lab=fb}
N 40 1430 520 1430 {lab=fb}
N 520 1430 520 1220 {lab=fb}
N 520 1220 560 1220 {lab=fb}
N 40 1430 40 1100 {lab=fb}
N 40 1100 80 1100 {lab=fb}
N 120 1130 120 1160 {lab=d_en}
N 120 1160 120 1190 {lab=d_en}
N 120 1160 160 1160 {lab=d_en}
N 160 1160 240 1160 {lab=d_en}
N 240 1100 240 1160 {lab=d_en}
N 240 1160 240 1175 {lab=d_en}
N 240 1175 240 1220 {lab=d_en}
N 380 1130 380 1175 {lab=d_en}
N 380 1175 380 1190 {lab=d_en}
N 380 1175 240 1175 {lab=d_en}
N 240 1220 240 1300 {lab=d_en}
N 240 1300 540 1300 {lab=d_en}
N 540 1300 540 1340 {lab=d_en}
N 540 1340 560 1340 {lab=d_en}
N 280 1130 280 1145 {lab=d_enk}
N 280 1145 280 1190 {lab=d_enk}
N 280 1145 330 1145 {lab=d_enk}
N 330 1145 420 1145 {lab=d_enk}
N 420 1100 420 1145 {lab=d_enk}
N 420 1145 420 1220 {lab=d_enk}
N 600 1250 600 1280 {lab=d_s}
N 600 1280 600 1310 {lab=d_s}
N 600 1130 600 1160 {lab=d_x}
N 600 1160 600 1190 {lab=d_x}
N 600 1160 680 1160 {lab=d_x}
N 680 1160 740 1160 {lab=d_x}
N 740 1100 740 1145 {lab=d_x}
N 740 1145 740 1160 {lab=d_x}
N 740 1160 740 1220 {lab=d_x}
N 860 1130 860 1145 {lab=d_x}
N 860 1145 860 1190 {lab=d_x}
N 860 1145 740 1145 {lab=d_x}
N 740 1220 740 1280 {lab=d_x}
N 740 1280 780 1280 {lab=d_x}
N 780 1280 780 1310 {lab=d_x}
N 780 1310 900 1310 {lab=d_x}
N 780 1130 780 1160 {lab=dn}
N 780 1160 780 1190 {lab=dn}
N 780 1160 900 1160 {lab=dn}
N 900 1100 900 1160 {lab=dn}
N 900 1160 900 1220 {lab=dn}
N 900 1160 1100 1160 {lab=dn}
N 1100 1160 1820 1160 {lab=dn}
N 1820 1160 1840 1160 {lab=dn}
N 1840 1160 2000 1160 {lab=dn}
N 780 1370 840 1370 {lab=dnb}
N 840 1370 900 1370 {lab=dnb}
N 840 1370 840 1400 {lab=dnb}
N 840 1400 1100 1400 {lab=dnb}
N 1100 1400 2000 1400 {lab=dnb}
N 160 1160 160 1190 {lab=d_en}
N 330 1145 330 1200 {lab=d_enk}
N 600 1280 640 1280 {lab=d_s}
N 680 1160 680 1190 {lab=d_x}
N 1100 1160 1100 1190 {lab=dn}
N 1100 1400 1100 1430 {lab=dnb}
N 900 1310 1040 1310 {lab=d_x}
N 1040 1310 1040 990 {lab=d_x}
N 1040 990 1040 800 {lab=d_x}
N 1040 800 1040 600 {lab=d_x}
N 1040 600 1260 600 {lab=d_x}
N 1040 800 1260 800 {lab=d_x}
N 1040 990 1180 990 {lab=d_x}
N 1300 530 1300 550 {lab=c_p}
N 1300 550 1300 570 {lab=c_p}
N 1300 730 1300 750 {lab=c_n}
N 1300 750 1300 770 {lab=c_n}
N 1300 630 1300 650 {lab=c_m}
N 1300 650 1300 670 {lab=c_m}
N 1300 650 1380 650 {lab=c_m}
N 1380 650 1440 650 {lab=c_m}
N 1440 600 1440 640 {lab=c_m}
N 1440 640 1440 650 {lab=c_m}
N 1440 650 1440 700 {lab=c_m}
N 1580 630 1580 640 {lab=c_m}
N 1580 640 1580 670 {lab=c_m}
N 1580 640 1440 640 {lab=c_m}
N 1480 630 1480 655 {lab=rstb}
N 1480 655 1480 670 {lab=rstb}
N 1480 655 1540 655 {lab=rstb}
N 1540 655 1620 655 {lab=rstb}
N 1620 600 1620 655 {lab=rstb}
N 1620 655 1700 655 {lab=rstb}
N 1620 600 1620 655 {lab=rstb}
N 1620 655 1620 700 {lab=rstb}
N 1700 600 1700 655 {lab=rstb}
N 1700 655 1700 700 {lab=rstb}
N 1740 630 1740 650 {lab=rst_eq}
N 1740 650 1740 670 {lab=rst_eq}
N 1180 930 1280 930 {lab=u_x}
N 1180 990 1280 990 {lab=d_x}
N 1820 60 1820 670 {lab=up}
N 1820 670 1880 670 {lab=up}
N 1880 670 1980 670 {lab=up}
N 1840 1160 1840 730 {lab=dn}
N 1840 730 1880 730 {lab=dn}
N 1880 730 1980 730 {lab=dn}
N 1300 550 1340 550 {lab=c_p}
N 1300 750 1340 750 {lab=c_n}
N 1380 650 1380 680 {lab=c_m}
N 1540 655 1540 680 {lab=rstb}
N 1740 650 1780 650 {lab=rst_eq}
