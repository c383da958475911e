v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code_shown.sym} -480 -1350 0 0 {name=notes only_toplevel=false value="* rbias: the bias of the patap delay line (ASAP7, BSIM-CMG through OSDI): a fixed-current mirror whose
* diode-connected replicas of a stage's header and footer give the starving gates vbp and vbn; vbcp for the pump and
* vmid for the filter's preset.
* Topology and sizes:
*   iref (10 uA pushed in) -> diode Nd0 nmos_rvt nfin=2 l=42n; vbcp joins iref through an always-on pass gate
*     (Ntn/Ntp, no dc current), so vbcp is the gate voltage of a diode-connected nmos_rvt nfin=2 l=42n carrying
*     10 uA, as the pump expects. Its density (near weak inversion) is not raised for the pump's matching: Nd0's
*     gate is also Nm1's (below), and Nm1 runs in triode, so a denser diode would raise Nm1's gate and move vbp
*     and vbn; the pump's copies of vbcp match Nd0's device (doc/failures/cp-refchain-gain-spread.md).
*   header replica: Nm1 (nmos_rvt nfin=8 l=42n, gate on the iref diode) sinks through the enable switch Nse1
*     (nmos_rvt nfin=2 l=21n) from the diode-connected Nrp, pmos_rvt nfin=2 l=42n = 1/32 of a stage header
*     (nfin=64): vbp.
*   footer replica: Nm2 (pmos_rvt nfin=8 l=42n, gate vbp) sources into the diode-connected Nrn, nmos_rvt nfin=2
*     l=42n = 1/32 of a stage footer (nfin=64): vbn.
*   Nm1 and Nm2 have four times the fins of the diodes that gate them (twice the first cut's), so that vbp and vbn
*     recharge the gates of the twelve stages' headers and footers quickly (doc/failures/dl-bias-settling.md);
*     l=42n for the mirrors and replicas, as for the stages' headers and footers (flicker noise).
*   The mirrors do not saturate (doc/failures/rbias-mirror-triode.md): Nm1's drain is vbp less Nse1's drop, 0.041 to
*     0.085 V against a Vdsat of 0.135 to 0.193 V, and Nm2's |Vds| is vdd - vbn, 0.077 to 0.105 V against 0.266 to
*     0.334 V. Both run in triode at every corner and over vdd +-5 %, so the replicas carry 14.2 to 28.9 uA (Nm1) and
*     23.9 to 58.3 uA (Nm2), not the 40 and 160 uA of the fin ratios, and their currents rise with the supply. The
*     replicas run at 7 to 15 and 12 to 29 uA a fin, so a stage's header and footer (32 times the fins) would pass
*     0.45 to 0.93 and 0.76 to 1.87 mA at the replicas' own Vds: light starving.
*   vmid: a stack of five equal diode-connected nmos_slvt nfin=12 l=21n from vdd to vss; vmid is the third
*     node from vss, 3/5 vdd. It is the level at which the band search holds vctl: the search keeps the
*     slowest band whose delay at vmid is under the period, so the locked vctl lies below vmid by up to one
*     band step of fine tune; 3/5 vdd keeps that inside 0.15 V .. vmid at every corner. Equal devices make the
*     ratio independent of process and temperature; nfin=12 for an output resistance of tens of kOhm (the preset of
*     the loop filter). The stack carries 0.5 to 9.2 uA.
*   enable: en = 1 biases on; en = 0 opens Nse1, pulls vbp to vdd (Npu) and vbn to vss (Npd, from the
*     inverter Nie/Nien), which stops the line. vbcp and vmid stay on (iref comes from outside).
* Measured (schematic; bench rbias, `make rbias CORNER=C`, benches/rbias.py, doc/rbias.md: rbias with the twelve
* stages' gates on vbp and vbn, DC over vdd +-5 % and .ac; the line's slope ph0 -> fbb on the open-loop macro at the
* corner's 4 GHz lock point, rbias live and with vbp and vbn held by ideal sources as a perfect current replica would
* hold them, a fixed Vsg below vdd and a fixed Vgs above vss):
*   corner          I(Nm1) I(Nm2) Vds/Vdsat vbp     vbn     vmid    dvbp  dvbn  f_vbp   f_vbn   line slope    replica
*                   uA     uA     Nm1  Nm2  V       V       V       /dvdd /dvdd MHz     MHz     live ps/V     ps/V
*   tt_0p70v_25c    21.06  38.49  0.37 0.31 0.131   0.611   0.420   0.46  0.80  256     412     -220.2        -170.2
*   ss_0p665v_100c  14.17  23.86  0.22 0.26 0.112   0.580   0.399   0.35  0.79  230     361     -227.2        -165.2
*   ss_0p665v_0c    15.33  26.50  0.25 0.28 0.106   0.589   0.399   0.39  0.81  272     412     -301.0        -234.6
*   ff_0p735v_0c    28.95  58.33  0.63 0.37 0.164   0.637   0.441   0.62  0.77  233     419     -176.9        -144.6
*   ff_0p735v_100c  26.77  51.58  0.53 0.33 0.169   0.630   0.441   0.55  0.78  205     377     -168.8        -132.1
*   (vbp, vbn, vmid at the corner's vdd; dvbp, dvbn: least-squares slopes over vdd +-5 %, dvmid/dvdd 0.600 at every
*   corner; f_vbp, f_vbn: where (vbp - vdd) / vdd and vbn / vdd depart from their DC values by 1/sqrt(2) of them, a
*   single pole's -3 dB frequency.)
* What the mirror costs the line: the headers' Vsg rises by 0.38 to 0.65 V and the footers' Vgs by 0.77 to 0.81 V a
*   volt of supply, and the replicas' currents by 2.6 to 4.3 and 3.3 to 4.7 % a 10 mV (d ln I / d vdd). A perfect
*   current replica would lower the line's supply slope by 18.3 % (ff_0p735v_0c) to 27.3 % (ss_0p665v_100c), 22.7 %
*   at tt (the mirror adds 22 to 37 % to a perfect replica's slope), 15 to 20 points of it the header's; fixed
*   levels instead would raise the slope by 4 to 22 %. With iref at 5 uA Nm1 comes nearer saturation and the slope
*   falls by 2.7 to 14.1 % (the line 1.7 to 6.3 ps slower). The bias follows the supply to 205 MHz or more, far above
*   the specification's 5 MHz ripple, at which it acts as at DC. A replica loop holding the gate drives (doc/rbias.md,
*   'A replica loop') is not in this cell: it would move vbp and vbn at every corner and with them every design input.
* Known weaknesses: vmid is a plain ratio of vdd; the mirrors run in triode (above); from a cold start the outputs
* settle for nanoseconds (1.2 to 1.9 ns after every net at 0 V, vbn was still 0.38 to 0.46 V, doc/rbias.md).
* No resistors (the kit has none) and no ideal sources. Every local net carries \{cwire\} to vss; junction areas
* by the devices' per-fin rule (sym/nfet.sym, sym/pfet.sym)."}
C {ipin.sym} -480 -120 0 0 {name=p1 lab=iref}
C {ipin.sym} -480 540 0 0 {name=p2 lab=en}
C {opin.sym} 950 40 0 0 {name=p3 lab=vbn}
C {opin.sym} 950 -120 0 0 {name=p4 lab=vbp}
C {opin.sym} -480 0 0 1 {name=p5 lab=vbcp}
C {opin.sym} 950 645 0 0 {name=p6 lab=vmid}
C {iopin.sym} -480 -320 0 1 {name=p7 lab=vdd}
C {iopin.sym} -480 240 0 1 {name=p8 lab=vss}
C {nfet.sym} -340 -60 0 0 {name=Ntn model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} -320 -60 0 1 {name=l1 sig_type=std_logic lab=vss}
C {pfet.sym} -140 -60 0 1 {name=Ntp model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} -160 -60 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -60 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {capa.sym} -60 -90 0 0 {name=Cw6 value="\{cwire\}" m=1}
C {lab_pin.sym} -60 -60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {capa.sym} -420 30 0 0 {name=Cw5 value="\{cwire\}" m=1}
C {lab_pin.sym} -420 60 0 1 {name=l6 sig_type=std_logic lab=vss}
C {nfet.sym} 0 130 0 1 {name=Nd0 model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} -20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {nfet.sym} 230 130 0 0 {name=Nm1 model=nmos_rvt nfin=8 l=42n}
C {lab_pin.sym} 250 130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {nfet.sym} 230 -20 0 0 {name=Nse1 model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 250 -20 0 1 {name=l9 sig_type=std_logic lab=vss}
C {pfet.sym} 270 -220 2 0 {name=Nrp model=pmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 250 -220 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {pfet.sym} 50 -220 2 1 {name=Npu model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 70 -220 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 210 -20 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 30 -220 0 0 {name=l13 sig_type=std_logic lab=en}
C {capa.sym} 330 80 0 0 {name=Cw2 value="\{cwire\}" m=1}
C {lab_pin.sym} 330 110 0 1 {name=l14 sig_type=std_logic lab=vss}
C {capa.sym} 330 -90 0 0 {name=Cw3 value="\{cwire\}" m=1}
C {lab_pin.sym} 330 -60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 410 -120 0 1 {name=l16 sig_type=std_logic lab=vbp}
C {pfet.sym} 530 -220 2 1 {name=Nm2 model=pmos_rvt nfin=8 l=42n}
C {lab_pin.sym} 550 -220 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {nfet.sym} 570 130 0 1 {name=Nrn model=nmos_rvt nfin=2 l=42n}
C {lab_pin.sym} 550 130 0 0 {name=l18 sig_type=std_logic lab=vss}
C {nfet.sym} 730 130 0 0 {name=Npd model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 750 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {capa.sym} 830 70 0 0 {name=Cw4 value="\{cwire\}" m=1}
C {lab_pin.sym} 830 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 130 0 0 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 850 -120 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {pfet.sym} -250 480 2 1 {name=Nie model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} -230 480 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {nfet.sym} -250 600 0 0 {name=Nien model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} -230 600 0 1 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} -130 570 0 0 {name=Cw1 value="\{cwire\}" m=1}
C {lab_pin.sym} -130 600 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -30 540 0 1 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} -230 400 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -230 680 0 1 {name=l28 sig_type=std_logic lab=vss}
C {nfet.sym} 630 480 0 0 {name=Nk1 model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 650 480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 400 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {nfet.sym} 630 590 0 0 {name=Nk2 model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 650 590 0 1 {name=l31 sig_type=std_logic lab=vss}
C {nfet.sym} 630 700 0 0 {name=Nk3 model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 650 700 0 1 {name=l32 sig_type=std_logic lab=vss}
C {nfet.sym} 630 810 0 0 {name=Nk4 model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 650 810 0 1 {name=l33 sig_type=std_logic lab=vss}
C {nfet.sym} 630 920 0 0 {name=Nk5 model=nmos_slvt nfin=12 l=21n}
C {lab_pin.sym} 650 920 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 980 0 1 {name=l35 sig_type=std_logic lab=vss}
C {capa.sym} 750 565 0 0 {name=Cw10 value="\{cwire\}" m=1}
C {lab_pin.sym} 750 595 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 710 535 0 0 {name=w1 sig_type=std_logic lab=k3}
C {capa.sym} 750 675 0 0 {name=Cw9 value="\{cwire\}" m=1}
C {lab_pin.sym} 750 705 0 1 {name=l37 sig_type=std_logic lab=vss}
C {capa.sym} 750 785 0 0 {name=Cw7 value="\{cwire\}" m=1}
C {lab_pin.sym} 750 815 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_wire.sym} 710 755 0 0 {name=w2 sig_type=std_logic lab=k2}
C {capa.sym} 750 895 0 0 {name=Cw8 value="\{cwire\}" m=1}
C {lab_pin.sym} 750 925 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_wire.sym} 710 865 0 0 {name=w3 sig_type=std_logic lab=k1}
C {lab_wire.sym} 300 50 0 0 {name=w4 sig_type=std_logic lab=x1}
N -480 540 -300 540 {lab=en}
N -300 480 -300 540 {lab=en}
N -300 480 -270 480 {lab=en}
N -300 540 -300 600 {lab=en}
N -300 600 -270 600 {lab=en}
N -230 510 -230 540 {lab=enb}
N -230 540 -230 570 {lab=enb}
N -230 540 -130 540 {lab=enb}
N -130 540 -30 540 {lab=enb}
N -480 -120 -320 -120 {lab=iref}
N -320 -120 -320 -90 {lab=iref}
N -320 -120 -160 -120 {lab=iref}
N -160 -120 -160 -90 {lab=iref}
N -160 -120 -60 -120 {lab=iref}
N -60 -120 -20 -120 {lab=iref}
N -20 -120 -20 40 {lab=iref}
N -20 40 -20 100 {lab=iref}
N -20 40 60 40 {lab=iref}
N 20 130 60 130 {lab=iref}
N 60 40 60 130 {lab=iref}
N 60 130 210 130 {lab=iref}
N 580 865 580 920 {lab=k1}
N 580 865 650 865 {lab=k1}
N 580 920 610 920 {lab=k1}
N 650 840 650 865 {lab=k1}
N 650 865 650 890 {lab=k1}
N 650 865 710 865 {lab=k1}
N 710 865 750 865 {lab=k1}
N 580 755 580 810 {lab=k2}
N 580 755 650 755 {lab=k2}
N 580 810 610 810 {lab=k2}
N 650 730 650 755 {lab=k2}
N 650 755 650 780 {lab=k2}
N 650 755 710 755 {lab=k2}
N 710 755 750 755 {lab=k2}
N 580 535 580 590 {lab=k3}
N 580 535 650 535 {lab=k3}
N 580 590 610 590 {lab=k3}
N 650 510 650 535 {lab=k3}
N 650 535 650 560 {lab=k3}
N 650 535 710 535 {lab=k3}
N 710 535 750 535 {lab=k3}
N -480 0 -420 0 {lab=vbcp}
N -420 0 -320 0 {lab=vbcp}
N -320 -30 -320 0 {lab=vbcp}
N -320 0 -160 0 {lab=vbcp}
N -160 -30 -160 0 {lab=vbcp}
N 550 -190 550 40 {lab=vbn}
N 550 40 550 100 {lab=vbn}
N 550 40 630 40 {lab=vbn}
N 590 130 630 130 {lab=vbn}
N 630 40 630 130 {lab=vbn}
N 630 40 750 40 {lab=vbn}
N 750 40 750 100 {lab=vbn}
N 750 40 830 40 {lab=vbn}
N 830 40 950 40 {lab=vbn}
N 70 -190 70 -120 {lab=vbp}
N 70 -120 250 -120 {lab=vbp}
N 250 -190 250 -120 {lab=vbp}
N 250 -120 250 -50 {lab=vbp}
N 250 -120 330 -120 {lab=vbp}
N 290 -220 330 -220 {lab=vbp}
N 330 -220 330 -120 {lab=vbp}
N 330 -220 510 -220 {lab=vbp}
N 330 -120 410 -120 {lab=vbp}
N 850 -120 950 -120 {lab=vbp}
N -480 -320 70 -320 {lab=vdd}
N -230 400 -230 450 {lab=vdd}
N 70 -320 70 -250 {lab=vdd}
N 70 -320 250 -320 {lab=vdd}
N 250 -320 250 -250 {lab=vdd}
N 250 -320 550 -320 {lab=vdd}
N 550 -320 550 -250 {lab=vdd}
N 580 425 580 480 {lab=vdd}
N 580 425 650 425 {lab=vdd}
N 580 480 610 480 {lab=vdd}
N 650 400 650 425 {lab=vdd}
N 650 425 650 450 {lab=vdd}
N 580 645 580 700 {lab=vmid}
N 580 645 650 645 {lab=vmid}
N 580 700 610 700 {lab=vmid}
N 650 620 650 645 {lab=vmid}
N 650 645 650 670 {lab=vmid}
N 650 645 750 645 {lab=vmid}
N 750 645 950 645 {lab=vmid}
N -480 240 -20 240 {lab=vss}
N -230 630 -230 680 {lab=vss}
N -20 160 -20 240 {lab=vss}
N -20 240 250 240 {lab=vss}
N 250 160 250 240 {lab=vss}
N 250 240 550 240 {lab=vss}
N 550 160 550 240 {lab=vss}
N 550 240 750 240 {lab=vss}
N 650 950 650 980 {lab=vss}
N 750 160 750 240 {lab=vss}
N 250 10 250 50 {lab=x1}
N 250 50 250 100 {lab=x1}
N 250 50 300 50 {lab=x1}
N 300 50 330 50 {lab=x1}
