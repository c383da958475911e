#!/usr/bin/env python3
"""Writes the pump netlists of the design attempts at the row static_phase_error_mismatch (doc/attempts/), each a
`.subckt cp` with cells/cp's ports, for tools/pump_mc.py. They are explorations, not cells of the IP.

The variants share one topology, the difference against cells/cp being the current matching: no replica and no
follower. The binary legs (units of UNIT fins, nmos_rvt and pmos_rvt l=42n, base leg plus legs of 1, 2, 4, 8 units,
switched at their gates by icp_k AND en as in cells/cp) feed the switch nodes xn and xp; steering switches (slvt
l=21n) send xp and xn to vctl during up and dn and to the dummy node dum otherwise. dum is a capacitor alone, so the
legs' own parked imbalance I_up - I_dn integrates on it; a servo of two tailed pairs (nmos_slvt with its tail on
vbn, pmos_slvt with its tail on vbpf) compares dum with vctl and trims the source legs through their diode vbp, so
that in equilibrium the parked currents of the very legs that pump are equal (a servo on dum, not on a replica).
The switch gates swing between vss and a rail vhn (nmos switches) and between a rail vlp and vdd (pmos switches);
with rails below the supply the switches work in saturation and hold xn and xp while they steer.
Attempts 1 .. 3 use that topology. Attempts 4 .. 6 (kind "chop") keep cells/cp's bias chain, its code logic and its
sink-current servo A3 (a unit sink leg whose drain nd is fed a fixed share of vbpf; A3 compares nd with dum and
trims the vbn diode, so that the sink legs carry the share at the drain voltage dum), and replace its replica, its
match amplifier A1 and its dum follower A2 by a servo on the pumping legs' own parked charge, chopped:
  legs: a base leg and binary legs of 1, 2, 4, 8 units of UNIT fins (nmos_rvt on vbn, pmos_rvt on vbp, l=42n),
      gated at their gates by icp_k AND en as in cells/cp, their drains on the switch nodes px (source) and ny (sink);
  steering: full-swing inverter drivers (DRV fins) on up, upb, dnb, dn; pmos_slvt switches of SW fins send px to vctl
      (up) or dum (upb), nmos_slvt switches of SW fins send ny to vctl (dn) or dum (dnb), each nmos switch with a
      pmos_slvt helper of HELPER fins; dum is a capacitor (CD fF x cscale) and gates alone, so the legs' parked
      imbalance I_up - I_dn integrates on it;
  the chop toggle: a static master-slave flip-flop (transmission gates and inverters) clocked by up through a
      2-fin inverter (the same inverter on dn as its dummy load), its slave node fed back, so that ch and chb change
      at every rising edge of up (every cycle at lock: the reset overlap fires up every cycle); buffered (2 and 4
      fins) to the chop switches;
  G1, the chopped integrator: input chop transmission gates (slvt, 1 fin) give the pairs' inputs ia = vctl,
      ib = dum while ch is high and the other way round while chb is; a complementary pair of pairs (nmos_slvt with
      a tail on vbn, pmos_slvt with a tail on vbpf; G1F fins, tails G1T) each with a mirror (pmos_rvt, nmos_rvt)
      whose diode side and output side are exchanged with the input (transmission gates from each branch's drain to
      the mirror's gate and to the output), so that the pairs' and the mirrors' offsets change sign every cycle and
      average out over two cycles while the signal (vctl - dum) keeps its sign; the output current integrates on
      vtr (CTR fF x cscale), which drives an nmos_rvt trim device (TRIM fins) from the vbp diode to vss beside the
      fixed copy N34 (N34 fins on vbcp, or on vbn with N34G = "vbn": a copy of the sink legs' bias, so that the
      source's reference follows the sink's and the trim covers only their mismatch): vtr up, more source current;
  G2, the proportional path (not chopped, for the loop's zero): attempt 1's two tailed pairs (G2F fins, tails G2T)
      whose vctl-side branches go into vbp. Its offset only moves vtr's level: at DC the integrator G1 holds
      dum = vctl on average over the chop, whatever G2's offset.
The servo sees dum and vctl only (never the phase error): I_up = I_dn at the pump's working point, with no
follower, replica or second integrator on the phase error.
Attempts 10 on (kind "robust", an unchopped servo) keep cells/cp's bias chain, code logic, switch drivers and sink-current
servo A3, and remove its replica and its dum follower A2: dum is a capacitor (CD fF x cscale) and gates alone, so the
pumping legs' own parked imbalance integrates on it; A1 (cells/cp's complementary pseudo-differential pairs, its output
oa on CC fF x cscale) compares dum with vctl and steers a bidirectional trim current (pmos_rvt of TP fins on vbpf, nmos_rvt
of TN fins on vbn) into the source legs' diode vbp (NDIO fins), so that the parked source and sink currents are equal
at dum = vctl; A3 compares its servo leg's drain nd with vctl. Legs of UNIT fins at length LL, steering switches of SW
fins with nmos-side helpers of HP fins, drivers of DRV fins; TIE (a length) adds an always-on pass gate (nmos_rvt and
pmos_rvt, one fin) from dum to vctl, a DC path for dum so that the operating point solves. Attempts 30 on (the bias
chain dense): N30 of N30 fins on vbcp into the vbpf diode of PF fins, N32 of N32 fins on vbpf into the vbn diode, N34
of N34 fins on vbcp into the vbp diode, each at a few microamps a fin; with no_a3 the servo leg, A3 and its trims
are left out, so that the sink legs are set by their diode vbn alone and A1 matches the source legs to them; with
sink_vbcp the sink legs' gates (and the vbn trim) take vbcp itself, rbias's diode, and N32 and the vbn diode are
left out (one mirror on the sink side).
Attempt 5's variants: 40 to 47 (attempts 1 .. 3's topology, rails "full") try denser legs, a dense bias chain
(VPF, N30, N32, NDIO, N34, PDIO: fins of the vbpf diode, the copies and the legs' diodes; LL the legs' and diodes'
length), REP (the servo pairs' dum-side branches into vbr, a replica of the vbp diode fed by its own copy of vbcp,
instead of the rails) and servo "vbp2"; 50 and 51 (kind "robust", servo "pairs") put attempt 2's tailed pairs in
place of A1 beside A3 (pair_servo); 52 to 59 (kind "robust") are variant 24 with wider trims (TP, TN: both servos'
trim sources), 16-fin switches and 8-fin helpers, A3's and A1's capacitors (CC3, CC) and CDUM (a capacitor on dum
itself): variant 57 was attempt 5's cell (cells/cp from commit 0aa26ae to b83b8be); 60 and 61 give A3's switch copy
2 and 3 fins (NRSW).
Options (--attempt N picks the set of the attempt's note):
  rails: "ideal" (voltage sources inside the cell at vhn = VH and vlp = vdd - VH: an exploration of the floor, not a
         buildable cell), "diode" (vhn = Vgs of a diode-connected nmos_rvt, vlp = vdd - Vsg of a pmos_rvt diode, each
         fed 40 uA), or "full" (vhn = vdd, vlp = vss: the switches in triode);
  servo: "vbp" (each pair's vctl-side branch straight into vbp) or "vbp2" (each pair made single-ended by a mirror
         onto vbp, so that its standing current cancels at any common mode).

    python3 tools/pump_variants.py --attempt N --out FILE
"""
import argparse
import sys

ATTEMPTS = {
    1: dict(rails="ideal", vh=0.55, servo="vbp", ptail=16, ntail=4, pf=4, drv=12, cd=200),
    2: dict(rails="full", servo="vbp", ptail=32, ntail=8, pf=8, drv=4, cd=600),
    3: dict(rails="diode", rn=2, servo="vbp2", ptail=32, ntail=8, pf=8, n34=5, pdio=4, drv=4, cd=500),
    4: dict(kind="chop", unit=4, ndio=6, n34=1, pdio=8, drv=4, sw=12, helper=6, nrsw=2, share=5, g1f=2, g1t=3,
            ctr=400, trim=4, g2f=2, g2t=3, cd=200),
    5: dict(kind="chop", unit=8, ndio=10, n34=1, pdio=12, drv=4, sw=20, helper=10, nrsw=3, share=5, g1f=2, g1t=3,
            ctr=150, trim=4, g2f=4, g2t=6, cd=150),
    6: dict(kind="chop", unit=8, ndio=10, n34=4, n34g="vbn", pdio=12, drv=4, sw=20, helper=10, nrsw=3, share=5,
            g1f=2, g1t=3, ctr=150, trim=4, g2f=4, g2t=6, cd=150),
    10: dict(kind="robust", unit=6, ll="21n", sw=16, hp=8, drv=8, cd=200),
    11: dict(kind="robust", unit=3, ll="21n", sw=8, hp=4, drv=4, cd=200),
    12: dict(kind="robust", unit=2, ndio=3, ll="21n", sw=6, hp=3, drv=4, cd=200),
    13: dict(kind="robust", unit=3, ll="21n", sw=8, hp=4, drv=4, cd=200, tp=8, tn=4, tf=8),
    14: dict(kind="robust", unit=3, ll="21n", sw=24, hp=12, drv=8, cd=200, tp=8, tn=4, tf=8),
    15: dict(kind="robust", unit=4, ndio=6, ll="21n", sw=32, hp=16, drv=8, cd=200, tp=8, tn=6, tf=8),
    16: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=200, pf=4, tp=4, tn=3, tf=8),
    17: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=200, tp=8, tn=3, tf=8),
    18: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=200, tp=8, tn=3, tf=8, tie="336n"),
    19: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=50, tp=8, tn=3, tf=8, tie="336n", cc=10,
             cc3=20),
    20: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=200, tp=8, tn=3, tf=8, tie="336n", cc=2000),
    21: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=200, tp=8, tn=3, tf=8, tie="336n", cc=2000,
             tf1=2),
    22: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=200, tp=8, tn=3, tf=8, tie="336n", cc=500,
             zf=1),
    23: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=400, tp=8, tn=3, tf=8, tie="336n", cc=1000,
             zf=1),
    24: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=200, tp=8, tn=3, tf=8, tie="336n", cc=500,
             zf=2),
    30: dict(kind="robust", unit=1, ndio=2, ll="42n", sw=24, hp=12, drv=8, cd=200, tp=2, tn=2, tf=8, tie="336n", cc=500,
             zf=2, pf=3, n30=4, n32=2, n34=3, no_a3=True),
    31: dict(kind="robust", unit=1, ndio=2, ll="42n", sw=24, hp=12, drv=8, cd=200, tp=2, tn=2, tf=8, tie="336n", cc=500,
             zf=2, pf=3, n30=4, n32=3, n34=4, no_a3=True),
    32: dict(kind="robust", unit=1, ndio=2, ll="42n", sw=24, hp=12, drv=8, cd=200, tp=2, tn=2, tf=8, tie="336n", cc=500,
             zf=2, pf=2, n30=2, n34=2, no_a3=True, sink_vbcp=True),
    40: dict(rails="full", servo="vbp", ptail=6, ntail=4, pf=8, drv=4, sw=8, cd=600, unit=1, unitp=1,
             vpf=3, n30=4, n32=3, ndio=2, n34=4, pdio=2),
    41: dict(rails="full", servo="vbp", ptail=6, ntail=4, pf=8, drv=4, sw=8, cd=600, unit=2, unitp=2,
             vpf=3, n30=4, n32=3, ndio=2, n34=4, pdio=2),
    42: dict(rails="full", servo="vbp", rep=True, ptail=6, ntail=4, pf=8, drv=4, sw=8, cd=600, ll="84n", unit=2,
             unitp=3, vpf=3, n30=4, n32=3, ndio=4, n34=4, pdio=6),
    43: dict(rails="full", servo="vbp", rep=True, ptail=6, ntail=8, pf=8, drv=4, sw=8, cd=600, ll="168n", unit=4,
             unitp=6, vpf=3, n30=4, n32=3, ndio=8, n34=4, pdio=12),
    44: dict(rails="full", servo="vbp", rep=True, ptail=6, ntail=4, pf=8, drv=4, sw=8, cd=600, unit=1, unitp=1,
             vpf=3, n30=4, n32=3, ndio=2, n34=4, pdio=2),
    45: dict(rails="full", servo="vbp2", ptail=2, ntail=4, pf=8, drv=4, sw=8, cd=600, ll="42n", unit=4,
             unitp=6, vpf=3, n30=4, n32=3, ndio=8, n34=4, pdio=12),
    46: dict(rails="full", servo="vbp2", ptail=2, ntail=4, pf=8, drv=4, sw=8, cd=600, ll="42n", unit=3,
             unitp=4, vpf=3, n30=4, n32=3, ndio=6, n34=4, pdio=8),
    47: dict(rails="full", servo="vbp2", ptail=2, ntail=4, pf=8, drv=4, sw=8, cd=600, ll="84n", unit=4,
             unitp=6, vpf=3, n30=4, n32=3, ndio=8, n34=4, pdio=12),
    50: dict(kind="robust", servo="pairs", unit=2, ndio=3, ll="42n", sw=8, hp=4, drv=8, cd=600, tp=8, tn=3,
             ntail=4, ptail=6),
    51: dict(kind="robust", servo="pairs", unit=2, ndio=3, ll="42n", sw=12, hp=6, drv=8, cd=600, tp=8, tn=3,
             ntail=4, ptail=6),
    52: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=200, tp=16, tn=6, tf=8, tie="336n",
             cc=500, zf=2),
    53: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=16, hp=8, drv=8, cd=200, tp=8, tn=3, tf=8, tie="336n",
             cc=500, zf=2),
    54: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=16, hp=8, drv=8, cd=200, tp=16, tn=6, tf=8, tie="336n",
             cc=500, zf=2),
    55: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=16, hp=8, drv=8, cd=200, tp=16, tn=6, tf=8, tie="336n",
             cc=500, zf=2, cc3=400),
    56: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=16, hp=8, drv=8, cd=200, tp=16, tn=6, tf=8, tie="336n",
             cc=200, zf=2, cc3=400),
    57: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=16, hp=8, drv=8, cd=200, tp=16, tn=6, tf=8, tie="336n",
             cc=200, zf=2, cc3=400, cdum=100),
    58: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=16, hp=8, drv=8, cd=200, tp=16, tn=6, tf=8, tie="336n",
             cc=200, zf=4, cc3=400),
    59: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=16, hp=8, drv=8, cd=200, tp=8, tn=3, tf=8, tie="336n",
             cc=200, zf=2, cc3=400),
    60: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=16, hp=8, drv=8, cd=200, tp=16, tn=6, tf=8, tie="336n",
             cc=200, zf=2, cc3=400, cdum=100, nrsw=2),
    61: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=16, hp=8, drv=8, cd=200, tp=16, tn=6, tf=8, tie="336n",
             cc=200, zf=2, cc3=400, cdum=100, nrsw=3),
}
PORTS = "up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd vss"
ICP = ("icp0", "icp1", "icp2", "icp3")


def dev(name, d, g, s, b, model, nf, length):
    return (f"{name} {d} {g} {s} {b} {model} nfin={nf} l={length} asej={{{nf} * 1.458e-15}} adej={{{nf} * 1.458e-15}} "
            f"psej={{{nf} * 1.62e-7}} pdej={{{nf} * 1.62e-7}}")


def names(numbered, first, named):
    """The device names of one repeated group: numbered from N{first} on as in cells/cp, or else those named."""
    return [f"N{first + i}" for i in range(len(named))] if numbered else named


def code_logic(numbered=False):
    """The enable inverter and each code bit's eb_k = NAND(icp_k, en) and e_k, as in cells/cp (the devices numbered
    as there with numbered, else named Nc{k}a .. Nc{k}f)."""
    out = [dev("N1", "enb", "en", "vss", "vss", "nmos_rvt", 1, "21n"),
           dev("N2", "enb", "en", "vdd", "vdd", "pmos_rvt", 1, "21n")]
    for k in range(4):
        n = names(numbered, 3 + 6 * k, [f"Nc{k}{c}" for c in "abcdef"])
        out += [dev(n[0], f"eb{k}", f"icp{k}", f"eb{k}_x", "vss", "nmos_rvt", 1, "21n"),
                dev(n[1], f"eb{k}_x", "en", "vss", "vss", "nmos_rvt", 1, "21n"),
                dev(n[2], f"eb{k}", f"icp{k}", "vdd", "vdd", "pmos_rvt", 1, "21n"),
                dev(n[3], f"eb{k}", "en", "vdd", "vdd", "pmos_rvt", 1, "21n"),
                dev(n[4], f"e{k}", f"eb{k}", "vss", "vss", "nmos_rvt", 1, "21n"),
                dev(n[5], f"e{k}", f"eb{k}", "vdd", "vdd", "pmos_rvt", 1, "21n")]
    return out


def bias(pf, ndio, n34, pdio, ll, n34g="vbcp", n30=2, n32=None):
    """The reference mirrors, as in cells/cp: the vbcp copy N30 (n30 fins) into the vbpf diode of pf fins and its
    copy N32 (n32 fins, else pf) into the vbn diode of ndio fins, the copy N34 (n34 fins, its gate n34g) into the vbp
    diode of pdio fins (the diodes of the legs at length ll)."""
    return [dev("N30", "vbpf", "vbcp", "vss", "vss", "nmos_rvt", n30, "42n"),
            dev("N31", "vbpf", "vbpf", "vdd", "vdd", "pmos_rvt", pf, "42n"),
            dev("N32", "vbn", "vbpf", "vdd", "vdd", "pmos_rvt", pf if n32 is None else n32, "42n"),
            dev("N33", "vbn", "vbn", "vss", "vss", "nmos_rvt", ndio, ll),
            dev("N34", "vbp", n34g, "vss", "vss", "nmos_rvt", n34, "42n"),
            dev("N35", "vbp", "vbp", "vdd", "vdd", "pmos_rvt", pdio, ll)]


def legs(u, up_, xn, xp, ll, numbered=False):
    """The base leg (gated by en) and the binary legs of 1, 2, 4, 8 units (gated by icp_k AND en) at their gates:
    sink legs of u fins on vbn into xn, source legs of up_ fins on vbp into xp, at length ll (the binary legs'
    devices numbered as in cells/cp with numbered, else named Ng{k}a .. Ng{k}f, Nl{k}n and Nl{k}p)."""
    out = [dev("N36", "vbn", "en", "gnb", "vss", "nmos_rvt", 1, "21n"),
           dev("N37", "vbn", "enb", "gnb", "vdd", "pmos_rvt", 1, "21n"),
           dev("N38", "gnb", "enb", "vss", "vss", "nmos_rvt", 1, "21n"),
           dev("N39", "vbp", "en", "gpb", "vss", "nmos_rvt", 1, "21n"),
           dev("N40", "vbp", "enb", "gpb", "vdd", "pmos_rvt", 1, "21n"),
           dev("N41", "gpb", "en", "vdd", "vdd", "pmos_rvt", 1, "21n"),
           dev("N42", xn, "gnb", "vss", "vss", "nmos_rvt", u, ll),
           dev("N43", xp, "gpb", "vdd", "vdd", "pmos_rvt", up_, ll)]
    for k in range(4):
        n = names(numbered, 44 + 8 * k, [f"Ng{k}{c}" for c in "abcdef"] + [f"Nl{k}n", f"Nl{k}p"])
        out += [dev(n[0], "vbn", f"e{k}", f"gn{k}", "vss", "nmos_rvt", 1, "21n"),
                dev(n[1], "vbn", f"eb{k}", f"gn{k}", "vdd", "pmos_rvt", 1, "21n"),
                dev(n[2], f"gn{k}", f"eb{k}", "vss", "vss", "nmos_rvt", 1, "21n"),
                dev(n[3], "vbp", f"e{k}", f"gp{k}", "vss", "nmos_rvt", 1, "21n"),
                dev(n[4], "vbp", f"eb{k}", f"gp{k}", "vdd", "pmos_rvt", 1, "21n"),
                dev(n[5], f"gp{k}", f"e{k}", "vdd", "vdd", "pmos_rvt", 1, "21n"),
                dev(n[6], xn, f"gn{k}", "vss", "vss", "nmos_rvt", u * 2 ** k, ll),
                dev(n[7], xp, f"gp{k}", "vdd", "vdd", "pmos_rvt", up_ * 2 ** k, ll)]
    return out


def drivers(drv, numbered=False):
    """The switch drivers, inverters of drv fins (nmos_rvt, pmos_rvt) from up, upb, dnb and dn to gs1 .. gs4 (named
    N76 .. N83 as in cells/cp with numbered, else N76n, N76p, N78n, ..)."""
    out = []
    for b, i, o in ((76, "up", "gs1"), (78, "upb", "gs2"), (80, "dnb", "gs3"), (82, "dn", "gs4")):
        nn, np_ = names(numbered, b, [f"N{b}n", f"N{b}p"])
        out += [dev(nn, o, i, "vss", "vss", "nmos_rvt", drv, "21n"),
                dev(np_, o, i, "vdd", "vdd", "pmos_rvt", drv, "21n")]
    return out


def steering(sw, hp):
    """The slvt switches of sw fins: px to vctl (gs1) or dum (gs2), ny to vctl (gs3) or dum (gs4), and beside each
    nmos switch a pmos helper of hp fins (none with hp = 0)."""
    out = [dev("N84", "px", "gs1", "vctl", "vdd", "pmos_slvt", sw, "21n"),
           dev("N85", "px", "gs2", "dum", "vdd", "pmos_slvt", sw, "21n"),
           dev("N86", "ny", "gs3", "vctl", "vss", "nmos_slvt", sw, "21n"),
           dev("N87", "ny", "gs4", "dum", "vss", "nmos_slvt", sw, "21n")]
    if hp:
        out += [dev("N88", "ny", "gs4", "vctl", "vdd", "pmos_slvt", hp, "21n"),
                dev("N89", "ny", "gs3", "dum", "vdd", "pmos_slvt", hp, "21n")]
    return out


def a3(u, ll, nrsw, share, ref, tp, tn, ltn):
    """The servo leg and A3, as in cells/cp: a sink leg of u fins (length ll) behind an slvt cascode of nrsw fins,
    its drain nd fed a share of vbpf (share fins); A3 compares nd with ref and trims the vbn diode with a current
    from vbpf (tp fins) and into vss (tn fins at length ltn)."""
    return [dev("N130", "nrs", "vbn", "vss", "vss", "nmos_rvt", u, ll),
            dev("N131", "nd", "vdd", "nrs", "vss", "nmos_slvt", nrsw, "21n"),
            dev("N132", "pcs", "vbpf", "vdd", "vdd", "pmos_rvt", share, "42n"),
            dev("N133", "nd", "vbpf", "pcs", "vdd", "pmos_slvt", share, "42n"),
            dev("N134", "c1", ref, "vss", "vss", "nmos_rvt", 4, "42n"),
            dev("N135", "ob", "nd", "vss", "vss", "nmos_rvt", 4, "42n"),
            dev("N136", "c1", "c1", "vdd", "vdd", "pmos_slvt", 4, "42n"),
            dev("N137", "ob", "c1", "vdd", "vdd", "pmos_slvt", 4, "42n"),
            dev("N138", "d1", ref, "vdd", "vdd", "pmos_rvt", 4, "42n"),
            dev("N139", "ob", "nd", "vdd", "vdd", "pmos_rvt", 4, "42n"),
            dev("N140", "d1", "d1", "vss", "vss", "nmos_slvt", 4, "42n"),
            dev("N141", "ob", "d1", "vss", "vss", "nmos_slvt", 4, "42n"),
            dev("N142", "pty", "vbpf", "vdd", "vdd", "pmos_rvt", tp, "42n"),
            dev("N143", "vbn", "ob", "pty", "vdd", "pmos_rvt", 4, "42n"),
            dev("N144", "nty", "vbn", "vss", "vss", "nmos_rvt", tn, ltn),
            dev("N145", "vbn", "ob", "nty", "vss", "nmos_rvt", 4, "42n")]


def subckt(lines, skip=(), m=""):
    """The subcircuit text: cells/cp's ports, the lines, and {cwire} (with the suffix m) on every net of a device
    but the supplies, the pump's inputs, vbcp and the nets in skip."""
    nets = sorted({w for ln in lines if ln.startswith("N") for w in ln.split()[1:4]}
                  - {"vdd", "vss", "up", "upb", "dn", "dnb", "en", "vbcp", *skip})
    out = [f".subckt cp {PORTS}", *lines]
    out += [f"Cw{i} {n} vss {{cwire}}{m}" for i, n in enumerate(nets)]
    return "\n".join(out + [".ends"]) + "\n"


def pump(p):
    """The lines of one variant of attempts 1 .. 3's topology (see the module text)."""
    lines = code_logic()
    a = lines.append
    u, up_, ll = p.get("unit", 2), p.get("unitp", 2), p.get("ll", "42n")
    lines += bias(p.get("vpf", 8), p.get("ndio", 2), p.get("n34", 2), p.get("pdio", 2), ll, n30=p.get("n30", 2),
                  n32=p.get("n32"))
    lines += legs(u, up_, "xn", "xp", ll)
    rails = p["rails"]
    if rails == "ideal":
        a(f"Vrh vhn vss {p['vh']:g}")
        a(f"Brl vlp vss v = v(vdd) - {p['vh']:g}")
    elif rails == "full":
        hn, lp = "vdd", "vss"
    elif rails == "diode":
        rn = p.get("rn", 2)
        a(dev("Nr1", "vhn", "vbpf", "vdd", "vdd", "pmos_rvt", 32, "42n"))
        a(dev("Nr2", "vhn", "vhn", "vss", "vss", "nmos_rvt", rn, "42n"))
        a(dev("Nr3", "vlp", "vbn", "vss", "vss", "nmos_rvt", 8, "42n"))
        a(dev("Nr4", "vlp", "vlp", "vdd", "vdd", "pmos_rvt", rn, "42n"))
        a("Crh vhn vss {100e-15*cscale}")
        a("Crl vlp vss {100e-15*cscale}")
    else:
        raise ValueError(f"rails {rails!r}")
    if rails != "full":
        hn, lp = "vhn", "vlp"
    df = p.get("drv", 4)
    a(dev("N76", "gs1", "up", lp, "vss", "nmos_lvt", df, "21n"))
    a(dev("N77", "gs1", "up", "vdd", "vdd", "pmos_lvt", df, "21n"))
    a(dev("N78", "gs2", "upb", lp, "vss", "nmos_lvt", df, "21n"))
    a(dev("N79", "gs2", "upb", "vdd", "vdd", "pmos_lvt", df, "21n"))
    a(dev("N80", "gs3", "dnb", "vss", "vss", "nmos_lvt", df, "21n"))
    a(dev("N81", "gs3", "dnb", hn, "vdd", "pmos_lvt", df, "21n"))
    a(dev("N82", "gs4", "dn", "vss", "vss", "nmos_lvt", df, "21n"))
    a(dev("N83", "gs4", "dn", hn, "vdd", "pmos_lvt", df, "21n"))
    sw = p.get("sw", 8)
    a(dev("N84", "vctl", "gs1", "xp", "vdd", "pmos_slvt", sw, "21n"))
    a(dev("N85", "dum", "gs2", "xp", "vdd", "pmos_slvt", sw, "21n"))
    a(dev("N86", "vctl", "gs3", "xn", "vss", "nmos_slvt", sw, "21n"))
    a(dev("N87", "dum", "gs4", "xn", "vss", "nmos_slvt", sw, "21n"))
    pf, tl = p.get("pf", 2), "42n"
    if p["servo"] == "vbp":
        # rep: the pairs' dum-side branches into a replica of the vbp diode (vbr, fed by its own copy of vbcp)
        # instead of the rails, so that both branches of each pair see the same drain voltage at balance
        dn_, dp_ = ("vbr", "vbr") if p.get("rep") else ("vdd", "vss")
        if p.get("rep"):
            a(dev("Nr5", "vbr", "vbr", "vdd", "vdd", "pmos_rvt", p.get("pdio", 2), ll))
            a(dev("Nr6", "vbr", "vbcp", "vss", "vss", "nmos_rvt", p.get("n34", 2), "42n"))
        a(dev("Ns1", dn_, "dum", "tn", "vss", "nmos_slvt", pf, tl))
        a(dev("Ns2", "vbp", "vctl", "tn", "vss", "nmos_slvt", pf, tl))
        a(dev("Ns3", "tn", "vbn", "vss", "vss", "nmos_rvt", p["ntail"], ll))
        a(dev("Ns6", dp_, "dum", "tp", "vdd", "pmos_slvt", pf, tl))
        a(dev("Ns7", "vbp", "vctl", "tp", "vdd", "pmos_slvt", pf, tl))
        a(dev("Ns8", "tp", "vbpf", "vdd", "vdd", "pmos_rvt", p["ptail"], "42n"))
    elif p["servo"] == "vbp2":
        a(dev("Ns1", "dm1", "dum", "tn", "vss", "nmos_slvt", pf, tl))
        a(dev("Ns2", "vbp", "vctl", "tn", "vss", "nmos_slvt", pf, tl))
        a(dev("Ns3", "tn", "vbn", "vss", "vss", "nmos_rvt", p["ntail"], ll))
        a(dev("Nm1", "dm1", "dm1", "vdd", "vdd", "pmos_rvt", 2, ll))
        a(dev("Nm2", "vbp", "dm1", "vdd", "vdd", "pmos_rvt", 2, ll))
        a(dev("Ns6", "dm2", "dum", "tp", "vdd", "pmos_slvt", pf, tl))
        a(dev("Ns7", "vbp", "vctl", "tp", "vdd", "pmos_slvt", pf, tl))
        a(dev("Ns8", "tp", "vbpf", "vdd", "vdd", "pmos_rvt", p["ptail"], "42n"))
        a(dev("Nm3", "dm2", "dm2", "vss", "vss", "nmos_rvt", 2, ll))
        a(dev("Nm4", "vbp", "dm2", "vss", "vss", "nmos_rvt", 2, ll))
    else:
        raise ValueError(f"servo {p['servo']!r}")
    a(f"Cd dum vss {{{p['cd']}e-15*cscale}}")
    return lines


def tg(name, a, b, gn, gp, nf=1, model="slvt"):
    """A transmission gate between a and b: nmos gated by gn, pmos by gp."""
    return [dev(f"{name}n", a, gn, b, "vss", f"nmos_{model}", nf, "21n"),
            dev(f"{name}p", a, gp, b, "vdd", f"pmos_{model}", nf, "21n")]


def inv(name, i, o, nf=1, model="rvt"):
    return [dev(f"{name}n", o, i, "vss", "vss", f"nmos_{model}", nf, "21n"),
            dev(f"{name}p", o, i, "vdd", "vdd", f"pmos_{model}", nf, "21n")]


def chop_mirror(name, k, xa, xb, gate, out="vtr"):
    """The output chop of one pair's mirror: while ch is high branch xa is the diode (to the mirror's gate) and xb
    the output, while chb is high the other way round (transmission gates name k .. k+3)."""
    return (tg(f"{name}{k}", xa, gate, "ch", "chb") + tg(f"{name}{k + 1}", xb, out, "ch", "chb")
            + tg(f"{name}{k + 2}", xb, gate, "chb", "ch") + tg(f"{name}{k + 3}", xa, out, "chb", "ch"))


def pump_chop(p):
    """The lines of a chopped-servo variant (kind "chop", attempts 4 .. 6; see the module text)."""
    lines = code_logic()
    a = lines.append
    ext = lines.extend
    u, ll = p["unit"], "42n"
    # bias from vbcp: vbpf (pmos diode), vbn (nmos diode, trimmed by A3), vbp (pmos diode, trimmed by the servo)
    ext(bias(p.get("pf31", 8), p["ndio"], p["n34"], p["pdio"], ll, p.get("n34g", "vbcp")))
    # base leg gates (en) and binary leg gates (icp_k AND en), as cells/cp
    ext(legs(u, u, "ny", "px", ll))
    # steering: full-swing drivers, slvt switches, a pmos helper beside each nmos switch
    ext(drivers(p["drv"]))
    ext(steering(p["sw"], p["helper"]))
    # A3 (as cells/cp): the sink legs' current set at the drain voltage dum (= vctl) against a share of vbpf
    ext(a3(u, ll, p["nrsw"], p["share"], "dum", p.get("a3p", 4), 4, "42n"))
    a("Cc3 ob vss {100e-15*cscale}")
    # the chop toggle: a static master-slave flip-flop clocked by up (through a 1-fin inverter; the same inverter
    # on dn as its dummy load), its slave's node fed back: ch and chb change at every rising edge of up
    ext(inv("Nk1", "vss" if p.get("freeze") else "up", "ckb", 2))
    ext(inv("Nk2", "ckb", "ck", 4))
    ext(inv("Nk3", "dn", "dnk", 2))
    ext(tg("Nt1", "sk", "m", "ckb", "ck", 2, "rvt"))       # master, open while up is low
    ext(inv("Nt2", "m", "mb", 4))
    ext(inv("Nt3", "mb", "mk", 1))
    ext(tg("Nt4", "mk", "m", "ck", "ckb", 1, "rvt"))       # master's keeper, while up is high
    ext(tg("Nt5", "mb", "q", "ck", "ckb", 4, "rvt"))       # slave, open while up is high
    ext(inv("Nt6", "q", "qb", 1))
    ext(inv("Nt7", "qb", "sk", 1))
    ext(tg("Nt8", "sk", "q", "ckb", "ck", 1, "rvt"))       # slave's keeper, while up is low
    ext(inv("Nt9", "q", "chb", 2))                          # the chop switches' drivers
    ext(inv("Nt10", "chb", "ch", 4))
    # G1, the chopped integrating transconductor: input chop (ch: ia = vctl, ib = dum; chb: swapped), a
    # complementary pair of pairs, each with a mirror whose diode side is chopped with the input, out into vtr
    ext(tg("Ni1", "vctl", "ia", "ch", "chb"))
    ext(tg("Ni2", "dum", "ib", "ch", "chb"))
    ext(tg("Ni3", "dum", "ia", "chb", "ch"))
    ext(tg("Ni4", "vctl", "ib", "chb", "ch"))
    pf, tf, tfp = p["g1f"], p["g1t"], p.get("g1tp", p["g1t"])
    a(dev("Na", "da", "ia", "tn1", "vss", "nmos_slvt", pf, ll))
    a(dev("Nb", "db", "ib", "tn1", "vss", "nmos_slvt", pf, ll))
    a(dev("Nta", "tn1", "vbn", "vss", "vss", "nmos_rvt", tf, ll))
    a(dev("Npa", "da", "g1", "vdd", "vdd", "pmos_rvt", pf, ll))
    a(dev("Npb", "db", "g1", "vdd", "vdd", "pmos_rvt", pf, ll))
    ext(chop_mirror("Nm", 1, "da", "db", "g1"))
    a(dev("Nqc", "dc", "ia", "tp1", "vdd", "pmos_slvt", pf, ll))
    a(dev("Nqd", "dd", "ib", "tp1", "vdd", "pmos_slvt", pf, ll))
    a(dev("Nqt", "tp1", "vbpf", "vdd", "vdd", "pmos_rvt", tfp, ll))
    a(dev("Nnc", "dc", "g2", "vss", "vss", "nmos_rvt", pf, ll))
    a(dev("Nnd", "dd", "g2", "vss", "vss", "nmos_rvt", pf, ll))
    ext(chop_mirror("Nm", 5, "dc", "dd", "g2"))
    a(f"Ctr vtr vss {{{p['ctr']}e-15*cscale}}")
    a(dev("Ntr", "vbp", "vtr", "vss", "vss", "nmos_rvt", p["trim"], ll))   # vtr up: more source current
    # G2, the proportional path (not chopped): each pair's vctl-side branch into vbp
    g2f, g2t, g2tp = p["g2f"], p["g2t"], p.get("g2tp", p["g2t"])
    a(dev("Ns1", "vdd", "dum", "tn2", "vss", "nmos_slvt", g2f, ll))
    a(dev("Ns2", "vbp", "vctl", "tn2", "vss", "nmos_slvt", g2f, ll))
    a(dev("Ns3", "tn2", "vbn", "vss", "vss", "nmos_rvt", g2t, ll))
    a(dev("Ns6", "vss", "dum", "tp2", "vdd", "pmos_slvt", g2f, ll))
    a(dev("Ns7", "vbp", "vctl", "tp2", "vdd", "pmos_slvt", g2f, ll))
    a(dev("Ns8", "tp2", "vbpf", "vdd", "vdd", "pmos_rvt", g2tp, ll))
    a(f"Cd dum vss {{{p['cd']}e-15*cscale}}")
    return lines


def robust(p):
    """The lines of an unchopped-servo variant (kind "robust", attempts 10 on; see the module text): A1 compares dum
    with vctl and steers its bidirectional trim current into vbp (dum above vctl, less source current); A3 compares
    its servo leg's drain nd with vctl."""
    u, ll, ld = p["unit"], p["ll"], p.get("ld", "42n")
    nd_ = p.get("ndio", u * 4 // 3)
    sw, hp, drv = p["sw"], p["hp"], p["drv"]
    L = code_logic(numbered=True)
    a = L.append
    pf = p.get("pf", 8)   # the vbpf diode's fins (10 uA); its copies scale with it
    L += bias(pf, nd_, p.get("n34", 2), nd_, ll, n30=p.get("n30", 2), n32=p.get("n32"))
    L += legs(u, u, "ny", "px", ll, numbered=True)
    L += drivers(drv, numbered=True)
    L += steering(sw, hp)
    af, tf = p.get("af", 4), p.get("tf", 4)
    if p.get("servo") == "pairs":
        L += pair_servo(p, ll)
    else:
        L += a1_servo(p, ll, ld, af, tf)
    if not p.get("no_a3"):   # the servo leg Nr and A3 (nd against vctl)
        L += a3(u, ll, p.get("nrsw", max(1, round(sw / 16))), pf * 3 // 4, "vctl", p.get("tp", 4), p.get("tn", 2),
                ll)
    if p.get("tie"):   # a long always-on pass gate from dum to vctl: a DC path for dum (see the attempt's note)
        a(dev("N119", "dum", "vdd", "vctl", "vss", "nmos_rvt", 1, p["tie"]))
        a(dev("N120", "dum", "vss", "vctl", "vdd", "pmos_rvt", 1, p["tie"]))
    if not p.get("no_a3"):
        a(f"Cc3 ob vss {{{p.get('cc3', 100)}e-15*cscale}} m=1")
    if p.get("servo") != "pairs":
        a(f"Cc oa vss {{{p.get('cc', 50)}e-15*cscale}} m=1")
    if p.get("zf"):   # a zero in the servo loop: Cd behind an always-on slvt pass gate of ZF fins (dum to dz)
        a(dev("N123", "dum", "vdd", "dz", "vss", "nmos_slvt", p["zf"], "21n"))
        a(dev("N124", "dum", "vss", "dz", "vdd", "pmos_slvt", p["zf"], "21n"))
    a(f"Cd {'dz' if p.get('zf') else 'dum'} vss {{{p['cd']}e-15*cscale}} m=1")
    if p.get("cdum"):   # a capacitor on dum itself, beside Cd behind the zero's pass gate
        a(f"Cdm dum vss {{{p['cdum']}e-15*cscale}} m=1")
    if p.get("sink_vbcp"):   # the sink legs (and the vbn trim) on vbcp itself: N32 and the vbn diode N33 left out
        L = [" ".join("vbcp" if w == "vbn" else w for w in ln.split(" ")) for ln in L
             if not ln.startswith(("N32 ", "N33 "))]
    return L


def pair_servo(p, ll):
    """servo "pairs": attempt 2's servo in place of A1: an nmos_slvt pair (tail on vbn) and a pmos_slvt pair (tail
    on vbpf) of PF fins compare dum with vctl; their vctl-side branches go straight into the vbp diode, their dum-side
    branches into vbr, a replica of the vbp diode fed by its own copy of vbcp, so that at balance both branches of
    each pair see the same drain voltage. dum is then the servo's only integrator (the vbp diode is a low-impedance
    node): dum above vctl takes current out of the vctl branches of both pairs, so vbp rises."""
    pf, tl = p.get("spf", 8), "42n"
    nd_ = p.get("ndio", p["unit"] * 4 // 3)
    return [dev("N96", "vbr", "dum", "tn", "vss", "nmos_slvt", pf, tl),
            dev("N97", "vbp", "vctl", "tn", "vss", "nmos_slvt", pf, tl),
            dev("N98", "tn", "vbn", "vss", "vss", "nmos_rvt", p["ntail"], ll),
            dev("N99", "vbr", "dum", "tp", "vdd", "pmos_slvt", pf, tl),
            dev("N100", "vbp", "vctl", "tp", "vdd", "pmos_slvt", pf, tl),
            dev("N101", "tp", "vbpf", "vdd", "vdd", "pmos_rvt", p["ptail"], "42n"),
            dev("N102", "vbr", "vbr", "vdd", "vdd", "pmos_rvt", nd_, ll),
            dev("N103", "vbr", "vbcp", "vss", "vss", "nmos_rvt", p.get("n34", 2), "42n")]


def a1_servo(p, ll, ld, af, tf):
    """A1 and its bidirectional trim into vbp (attempts 10 on)."""
    L = []
    a = L.append
    # A1: dum against vctl (cells/cp's pairs; the vctl side on the diode branches a1/b1, dum on the output oa)
    a(dev("N96", "a1", "vctl", "vss", "vss", "nmos_rvt", af, ld))
    a(dev("N97", "oa", "dum", "vss", "vss", "nmos_rvt", af, ld))
    a(dev("N98", "a1", "a1", "vdd", "vdd", "pmos_slvt", af, ld))
    a(dev("N99", "oa", "a1", "vdd", "vdd", "pmos_slvt", af, ld))
    a(dev("N101", "b1", "vctl", "vdd", "vdd", "pmos_rvt", af, ld))
    a(dev("N102", "oa", "dum", "vdd", "vdd", "pmos_rvt", af, ld))
    a(dev("N103", "b1", "b1", "vss", "vss", "nmos_slvt", af, ld))
    a(dev("N104", "oa", "b1", "vss", "vss", "nmos_slvt", af, ld))
    tp, tn = p.get("tp", 4), p.get("tn", 2)   # trim sources: tp fins on vbpf (42n), tn fins on vbn (length LL)
    a(dev("N105", "ptx", "vbpf", "vdd", "vdd", "pmos_rvt", tp, "42n"))
    a(dev("N106", "vbp", "oa", "ptx", "vdd", "pmos_rvt", p.get("tf1", tf), "42n"))
    a(dev("N107", "ntx", "vbn", "vss", "vss", "nmos_rvt", tn, ll))
    a(dev("N108", "vbp", "oa", "ntx", "vss", "nmos_rvt", p.get("tf1", tf), "42n"))
    return L


def build(p):
    """The netlist text of the variant p (its kind: attempts 1 .. 3's topology, "chop" or "robust")."""
    kind = p.get("kind")
    if kind == "chop":
        return subckt(pump_chop(p), ICP)
    if kind == "robust":
        return subckt(robust(p), ICP, " m=1")
    return subckt(pump(p))


def main(argv=None):
    ap = argparse.ArgumentParser(description="pump netlists of the static-error attempts (design exploration)")
    ap.add_argument("--attempt", type=int, required=True, choices=sorted(ATTEMPTS))
    ap.add_argument("--out", required=True)
    ap.add_argument("--freeze", action="store_true",
                    help='kind "chop": the toggle clocked by vss instead of up, so the chop stays in one state (the '
                         'servo unchopped, its offsets in: what a start from a DC operating point sees at first)')
    a = ap.parse_args(argv)
    p = dict(ATTEMPTS[a.attempt])
    if a.freeze:
        if p.get("kind") != "chop":
            ap.error("--freeze is for the chopped attempts")
        p["freeze"] = True
    with open(a.out, "w") as fh:
        fh.write(f"* Pump of attempt {a.attempt} at static_phase_error_mismatch (doc/attempts/), generated by "
                 f"tools/pump_variants.py --attempt {a.attempt}{' --freeze' if a.freeze else ''}: {p}\n" + build(p))
    return 0


if __name__ == "__main__":
    sys.exit(main())
