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
}


def dev(name, d, g, s, b, model, nf, length):
    return (f"{name} {d} {g} {s} {b} {model} nfin={nf} l={length} asej={{{nf} * 1.458e-15}} adej={{{nf} * 1.458e-15}} "
            f"psej={{{nf} * 1.62e-7}} pdej={{{nf} * 1.62e-7}}")


def pump(p):
    """The netlist text of one variant (see the module text)."""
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
    a(dev("N30", "vbpf", "vbcp", "vss", "vss", "nmos_rvt", 2, "42n"))
    a(dev("N31", "vbpf", "vbpf", "vdd", "vdd", "pmos_rvt", 8, "42n"))
    a(dev("N32", "vbn", "vbpf", "vdd", "vdd", "pmos_rvt", 8, "42n"))
    a(dev("N33", "vbn", "vbn", "vss", "vss", "nmos_rvt", 2, ll))
    a(dev("N34", "vbp", "vbcp", "vss", "vss", "nmos_rvt", p.get("n34", 2), "42n"))
    a(dev("N35", "vbp", "vbp", "vdd", "vdd", "pmos_rvt", p.get("pdio", 2), ll))
    a(dev("N36", "vbn", "en", "gnb", "vss", "nmos_rvt", 1, "21n"))
    a(dev("N37", "vbn", "enb", "gnb", "vdd", "pmos_rvt", 1, "21n"))
    a(dev("N38", "gnb", "enb", "vss", "vss", "nmos_rvt", 1, "21n"))
    a(dev("N39", "vbp", "en", "gpb", "vss", "nmos_rvt", 1, "21n"))
    a(dev("N40", "vbp", "enb", "gpb", "vdd", "pmos_rvt", 1, "21n"))
    a(dev("N41", "gpb", "en", "vdd", "vdd", "pmos_rvt", 1, "21n"))
    a(dev("N42", "xn", "gnb", "vss", "vss", "nmos_rvt", u, ll))
    a(dev("N43", "xp", "gpb", "vdd", "vdd", "pmos_rvt", up_, ll))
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
