# rbias: the mirrors feeding the replicas run in triode (21 and 38 uA at tt, not 40 and 160 uA)

Seen (benches/rbias.py, `make rbias CORNER=tt_0p70v_25c`, schematic, commit 4dd3f09 with the bench uncommitted):
rbias's comment said that Nm1 (nmos_rvt nfin=8 l=42n, gate on the 2-fin iref diode Nd0) sinks 40 uA by its
mirror ratio into the header replica Nrp, and that Nm2 (pmos_rvt nfin=8, gate vbp) sources about 160 uA into the
footer replica Nrn ("a hand figure"). Measured at the corner's vdd with the twelve stages' gates on vbp and vbn:
Nm1 21.06 uA, its |Vds| 0.058 V against BSIM-CMG's Vdsat 0.157 V (gds/gm 1.46); Nm2 38.49 uA, |Vds| 0.089 V
against 0.288 V (gds/gm 2.09). Both are in triode at every corner run (doc/rbias.md).

Cause: the hand figure took both mirrors to be in saturation. Nm1's drain sits at vbp less the enable switch's
drop, and vbp is only 0.11 to 0.17 V above vss (the header replica's Vsg is most of the supply, for light
starving); Nm2's drain is vbn, 0.58 to 0.64 V, 0.08 to 0.11 V below vdd. So each mirror is a resistor-like
device whose current follows its Vds: the replica currents rise with the supply (d ln I / d vdd about 3.5 /V for
the header replica and 4 /V for the footer's at tt), and vbp and vbn follow the supply by 0.46 and 0.80 V/V instead
of the 1 and 0 V/V that fixed currents would give.

Fix: no circuit change in this step (a change regenerates every design input). The comment of cells/rbias.sch
now gives the measured currents, regions and slopes, and what they cost the line: the line's supply slope with
vbp and vbn held as a perfect current replica would hold them, against rbias live (doc/rbias.md).
