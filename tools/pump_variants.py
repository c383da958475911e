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
Attempts 10 on (kind "robust", an unchopped servo) keep cells/cp's bias chain, code logic, switch drivers and sink-current
servo A3, and remove its replica and its dum follower A2: dum is a capacitor (CD fF x cscale) and gates alone, so the
pumping legs' own parked imbalance integrates on it; A1 (cells/cp's complementary pseudo-differential pairs, its output
oa on CC fF x cscale) compares dum with vctl and steers a bidirectional trim current (pmos_rvt of TP fins on vbpf, nmos_rvt
of TN fins on vbn) into the source legs' diode vbp (NDIO fins), so that the parked source and sink currents are equal
at dum = vctl; A3 compares its servo leg's drain nd with vctl. Legs of UNIT fins at length LL, steering switches of SW
fins with nmos-side helpers of HP fins, drivers of DRV fins; TIE (a length) adds an always-on pass gate (nmos_rvt and
pmos_rvt, one fin) from dum to vctl, a DC path for dum so that the operating point solves.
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
    24: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=200, tp=8, tn=3, tf=8, tie="336n", cc=500,
             zf=2),
    23: dict(kind="robust", unit=2, ndio=3, ll="42n", sw=24, hp=12, drv=8, cd=400, tp=8, tn=3, tf=8, tie="336n", cc=1000,
             zf=1),
}


def dev(name, d, g, s, b, model, nf, length):
    return (f"{name} {d} {g} {s} {b} {model} nfin={nf} l={length} asej={{{nf} * 1.458e-15}} adej={{{nf} * 1.458e-15}} "
            f"psej={{{nf} * 1.62e-7}} pdej={{{nf} * 1.62e-7}}")


def bias_and_base(ndio, n34, pdio, pf, ll, xn, xp, u, up_):
    """The reference mirrors (vbcp copies N30 and N34, the vbpf diode of pf fins and its copy N32, the vbn diode of
    ndio fins and the vbp diode of pdio fins at length ll), the base leg's gate networks and the base leg (u and
    up_ fins on the switch nodes xn and xp), as in cells/cp."""
    return [dev("N30", "vbpf", "vbcp", "vss", "vss", "nmos_rvt", 2, "42n"),
            dev("N31", "vbpf", "vbpf", "vdd", "vdd", "pmos_rvt", pf, "42n"),
            dev("N32", "vbn", "vbpf", "vdd", "vdd", "pmos_rvt", pf, "42n"),
            dev("N33", "vbn", "vbn", "vss", "vss", "nmos_rvt", ndio, ll),
            dev("N34", "vbp", "vbcp", "vss", "vss", "nmos_rvt", n34, "42n"),
            dev("N35", "vbp", "vbp", "vdd", "vdd", "pmos_rvt", pdio, ll),
            dev("N36", "vbn", "en", "gnb", "vss", "nmos_rvt", 1, "21n"),
            dev("N37", "vbn", "enb", "gnb", "vdd", "pmos_rvt", 1, "21n"),
            dev("N38", "gnb", "enb", "vss", "vss", "nmos_rvt", 1, "21n"),
            dev("N39", "vbp", "en", "gpb", "vss", "nmos_rvt", 1, "21n"),
            dev("N40", "vbp", "enb", "gpb", "vdd", "pmos_rvt", 1, "21n"),
            dev("N41", "gpb", "en", "vdd", "vdd", "pmos_rvt", 1, "21n"),
            dev("N42", xn, "gnb", "vss", "vss", "nmos_rvt", u, ll),
            dev("N43", xp, "gpb", "vdd", "vdd", "pmos_rvt", up_, ll)]


def pump(p):
    """The netlist text of the variant p (its kind: attempts 1 .. 3's topology, or "robust"; see the module text)."""
    return with_wires(robust(p)) if p.get("kind") == "robust" else pump_rails(p)


def pump_rails(p):
    """The netlist text of one variant of attempts 1 .. 3's topology (see the module text)."""
    lines = []
    a = lines.append
    u, up_, ll = p.get("unit", 2), p.get("unitp", 2), "42n"
    a(".subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd vss")
    a(dev("N1", "enb", "en", "vss", "vss", "nmos_rvt", 1, "21n"))
    a(dev("N2", "enb", "en", "vdd", "vdd", "pmos_rvt", 1, "21n"))
    for k in range(4):
        a(dev(f"Nc{k}a", f"eb{k}", f"icp{k}", f"eb{k}_x", "vss", "nmos_rvt", 1, "21n"))
        a(dev(f"Nc{k}b", f"eb{k}_x", "en", "vss", "vss", "nmos_rvt", 1, "21n"))
        a(dev(f"Nc{k}c", f"eb{k}", f"icp{k}", "vdd", "vdd", "pmos_rvt", 1, "21n"))
        a(dev(f"Nc{k}d", f"eb{k}", "en", "vdd", "vdd", "pmos_rvt", 1, "21n"))
        a(dev(f"Nc{k}e", f"e{k}", f"eb{k}", "vss", "vss", "nmos_rvt", 1, "21n"))
        a(dev(f"Nc{k}f", f"e{k}", f"eb{k}", "vdd", "vdd", "pmos_rvt", 1, "21n"))
    lines += bias_and_base(2, p.get("n34", 2), p.get("pdio", 2), 8, ll, "xn", "xp", u, up_)
    for k in range(4):
        a(dev(f"Ng{k}a", "vbn", f"e{k}", f"gn{k}", "vss", "nmos_rvt", 1, "21n"))
        a(dev(f"Ng{k}b", "vbn", f"eb{k}", f"gn{k}", "vdd", "pmos_rvt", 1, "21n"))
        a(dev(f"Ng{k}c", f"gn{k}", f"eb{k}", "vss", "vss", "nmos_rvt", 1, "21n"))
        a(dev(f"Ng{k}d", "vbp", f"e{k}", f"gp{k}", "vss", "nmos_rvt", 1, "21n"))
        a(dev(f"Ng{k}e", "vbp", f"eb{k}", f"gp{k}", "vdd", "pmos_rvt", 1, "21n"))
        a(dev(f"Ng{k}f", f"gp{k}", f"e{k}", "vdd", "vdd", "pmos_rvt", 1, "21n"))
        a(dev(f"Nl{k}n", "xn", f"gn{k}", "vss", "vss", "nmos_rvt", u * 2 ** k, ll))
        a(dev(f"Nl{k}p", "xp", f"gp{k}", "vdd", "vdd", "pmos_rvt", up_ * 2 ** k, ll))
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
        a(dev("Ns1", "vdd", "dum", "tn", "vss", "nmos_slvt", pf, tl))
        a(dev("Ns2", "vbp", "vctl", "tn", "vss", "nmos_slvt", pf, tl))
        a(dev("Ns3", "tn", "vbn", "vss", "vss", "nmos_rvt", p["ntail"], ll))
        a(dev("Ns6", "vss", "dum", "tp", "vdd", "pmos_slvt", pf, tl))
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
    nets = sorted({w for ln in lines if ln.startswith("N") for w in ln.split()[1:4]}
                  - {"vdd", "vss", "up", "upb", "dn", "dnb", "en", "vbcp"})
    for i, n in enumerate(nets):
        a(f"Cw{i} {n} vss {{cwire}}")
    a(".ends")
    return "\n".join(lines) + "\n"


def code_logic():
    """The enable inverter and each code bit's eb_k = NAND(icp_k, en) and e_k, as in cells/cp."""
    out = [dev("N1", "enb", "en", "vss", "vss", "nmos_rvt", 1, "21n"),
           dev("N2", "enb", "en", "vdd", "vdd", "pmos_rvt", 1, "21n")]
    for k in range(4):
        b = 3 + 6 * k
        out += [dev(f"N{b}", f"eb{k}", f"icp{k}", f"eb{k}_x", "vss", "nmos_rvt", 1, "21n"),
                dev(f"N{b + 1}", f"eb{k}_x", "en", "vss", "vss", "nmos_rvt", 1, "21n"),
                dev(f"N{b + 2}", f"eb{k}", f"icp{k}", "vdd", "vdd", "pmos_rvt", 1, "21n"),
                dev(f"N{b + 3}", f"eb{k}", "en", "vdd", "vdd", "pmos_rvt", 1, "21n"),
                dev(f"N{b + 4}", f"e{k}", f"eb{k}", "vss", "vss", "nmos_rvt", 1, "21n"),
                dev(f"N{b + 5}", f"e{k}", f"eb{k}", "vdd", "vdd", "pmos_rvt", 1, "21n")]
    return out


def robust(p):
    """Attempts 10 on (kind "robust"): cells/cp's bias chain, code logic, switch drivers and sink-current servo A3
    kept; its replica, its match amplifier's replica input and its dum follower A2 removed. dum is a capacitor (CD fF
    x cscale) and gates alone, so the pumping legs' own parked imbalance integrates on it, and A1 (cells/cp's
    complementary pseudo-differential pairs, output oa with CC fF x cscale) compares dum with vctl and steers its
    bidirectional trim current into the source legs' diode vbp: dum above vctl, less source current. A3 compares
    its servo leg's drain nd with vctl. Legs of UNIT fins at length LL, switches of SW fins (helpers HP fins)."""
    u, ll, ld = p["unit"], p["ll"], p.get("ld", "42n")
    nd_ = p.get("ndio", u * 4 // 3)
    sw, hp, drv = p["sw"], p["hp"], p["drv"]
    L = code_logic()
    a = L.append
    pf = p.get("pf", 8)   # the vbpf diode's fins (10 uA); its copies scale with it
    L += bias_and_base(nd_, 2, nd_, pf, ll, "ny", "px", u, u)
    for k in range(4):
        b = 44 + 8 * k
        a(dev(f"N{b}", "vbn", f"e{k}", f"gn{k}", "vss", "nmos_rvt", 1, "21n"))
        a(dev(f"N{b + 1}", "vbn", f"eb{k}", f"gn{k}", "vdd", "pmos_rvt", 1, "21n"))
        a(dev(f"N{b + 2}", f"gn{k}", f"eb{k}", "vss", "vss", "nmos_rvt", 1, "21n"))
        a(dev(f"N{b + 3}", "vbp", f"e{k}", f"gp{k}", "vss", "nmos_rvt", 1, "21n"))
        a(dev(f"N{b + 4}", "vbp", f"eb{k}", f"gp{k}", "vdd", "pmos_rvt", 1, "21n"))
        a(dev(f"N{b + 5}", f"gp{k}", f"e{k}", "vdd", "vdd", "pmos_rvt", 1, "21n"))
        a(dev(f"N{b + 6}", "ny", f"gn{k}", "vss", "vss", "nmos_rvt", u * 2 ** k, ll))
        a(dev(f"N{b + 7}", "px", f"gp{k}", "vdd", "vdd", "pmos_rvt", u * 2 ** k, ll))
    for n_, p_, i, o in (("N76", "N77", "up", "gs1"), ("N78", "N79", "upb", "gs2"), ("N80", "N81", "dnb", "gs3"),
                         ("N82", "N83", "dn", "gs4")):
        a(dev(n_, o, i, "vss", "vss", "nmos_rvt", drv, "21n"))
        a(dev(p_, o, i, "vdd", "vdd", "pmos_rvt", drv, "21n"))
    a(dev("N84", "px", "gs1", "vctl", "vdd", "pmos_slvt", sw, "21n"))
    a(dev("N85", "px", "gs2", "dum", "vdd", "pmos_slvt", sw, "21n"))
    a(dev("N86", "ny", "gs3", "vctl", "vss", "nmos_slvt", sw, "21n"))
    a(dev("N87", "ny", "gs4", "dum", "vss", "nmos_slvt", sw, "21n"))
    a(dev("N88", "ny", "gs4", "vctl", "vdd", "pmos_slvt", hp, "21n"))
    a(dev("N89", "ny", "gs3", "dum", "vdd", "pmos_slvt", hp, "21n"))
    af, tf = p.get("af", 4), p.get("tf", 4)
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
    # the servo leg Nr and A3 (nd against vctl)
    a(dev("N130", "nrs", "vbn", "vss", "vss", "nmos_rvt", u, ll))
    a(dev("N131", "nd", "vdd", "nrs", "vss", "nmos_slvt", p.get("nrsw", max(1, round(sw / 16))), "21n"))
    a(dev("N132", "pcs", "vbpf", "vdd", "vdd", "pmos_rvt", pf * 3 // 4, "42n"))
    a(dev("N133", "nd", "vbpf", "pcs", "vdd", "pmos_slvt", pf * 3 // 4, "42n"))
    a(dev("N134", "c1", "vctl", "vss", "vss", "nmos_rvt", 4, "42n"))
    a(dev("N135", "ob", "nd", "vss", "vss", "nmos_rvt", 4, "42n"))
    a(dev("N136", "c1", "c1", "vdd", "vdd", "pmos_slvt", 4, "42n"))
    a(dev("N137", "ob", "c1", "vdd", "vdd", "pmos_slvt", 4, "42n"))
    a(dev("N138", "d1", "vctl", "vdd", "vdd", "pmos_rvt", 4, "42n"))
    a(dev("N139", "ob", "nd", "vdd", "vdd", "pmos_rvt", 4, "42n"))
    a(dev("N140", "d1", "d1", "vss", "vss", "nmos_slvt", 4, "42n"))
    a(dev("N141", "ob", "d1", "vss", "vss", "nmos_slvt", 4, "42n"))
    a(dev("N142", "pty", "vbpf", "vdd", "vdd", "pmos_rvt", tp, "42n"))
    a(dev("N143", "vbn", "ob", "pty", "vdd", "pmos_rvt", 4, "42n"))
    a(dev("N144", "nty", "vbn", "vss", "vss", "nmos_rvt", tn, ll))
    a(dev("N145", "vbn", "ob", "nty", "vss", "nmos_rvt", 4, "42n"))
    if p.get("tie"):   # a long always-on pass gate from dum to vctl: a DC path for dum (see the attempt's note)
        a(dev("N119", "dum", "vdd", "vctl", "vss", "nmos_rvt", 1, p["tie"]))
        a(dev("N120", "dum", "vss", "vctl", "vdd", "pmos_rvt", 1, p["tie"]))
    a(f"Cc3 ob vss {{{p.get('cc3', 100)}e-15*cscale}} m=1")
    a(f"Cc oa vss {{{p.get('cc', 50)}e-15*cscale}} m=1")
    if p.get("zf"):   # a zero in the servo loop: Cd behind an always-on slvt pass gate of ZF fins (dum to dz)
        a(dev("N123", "dum", "vdd", "dz", "vss", "nmos_slvt", p["zf"], "21n"))
        a(dev("N124", "dum", "vss", "dz", "vdd", "pmos_slvt", p["zf"], "21n"))
    a(f"Cd {'dz' if p.get('zf') else 'dum'} vss {{{p['cd']}e-15*cscale}} m=1")
    return L


def with_wires(lines):
    """The subcircuit text: cells/cp's ports, the lines, and {cwire} on every internal net."""
    nets = sorted({w for ln in lines if ln.startswith("N") for w in ln.split()[1:4]}
                  - {"vdd", "vss", "up", "upb", "dn", "dnb", "en", "vbcp", "icp0", "icp1", "icp2", "icp3"})
    out = [".subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd vss", *lines]
    out += [f"Cw{i} {n} vss {{cwire}} m=1" for i, n in enumerate(nets)]
    return "\n".join(out + [".ends"]) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="pump netlists of the static-error attempts (design exploration)")
    ap.add_argument("--attempt", type=int, required=True, choices=sorted(ATTEMPTS))
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    with open(a.out, "w") as fh:
        fh.write(f"* Pump of attempt {a.attempt} at static_phase_error_mismatch (doc/attempts/), generated by "
                 f"tools/pump_variants.py --attempt {a.attempt}: {ATTEMPTS[a.attempt]}\n" + pump(ATTEMPTS[a.attempt]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
