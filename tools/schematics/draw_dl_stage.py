#!/usr/bin/env python3
"""Draws cells/dl_stage.sch. Two rows of the same form, side A (inp -> outn) on top and side B (inn -> outp)
below: on the left the starved inverter (header, input pmos, input nmos, footer; vdd on top), then the output
wire to the right edge with its loads hanging under it: the wire's {cwire}, the MOS capacitor on vctl (NvN,
NvP), the MOS capacitor on the follower's vs (NwN, NwP) and the four switched band capacitors (b0 .. b3).
Lowest row: the source follower of vctl that makes vs (Nfo, sink Nsk, Cdv) and the weak cross-coupled pair
(NlpP/NlnP outn -> outp, NlpN/NlnN outp -> outn), which reach the outputs by label."""
import re
import sys

from sch import Sch, attrs_of, notes_of

XL, XR = -300, 1420  # the edges: port pins
BANDS = (620, 820, 1020, 1220)  # columns of the band branches


def mos_cap(s, A, name, X, y, gate, sd, line_y):
    """A MOS capacitor: nmos at (X, y), gate dropped from the output wire at line_y, drain and source looped
    together on its right and labelled sd."""
    m = s.mos("n", A[name], X, y, d=sd, g=gate, s=sd, b="vss", blab="r")
    s.wire(gate, (X - 50, line_y), (X - 50, y), m["g"])
    s.wire(sd, m["d"], (X + 20, y - 50), (X + 80, y - 50), (X + 80, y), (X + 80, y + 50), (X + 20, y + 50), m["s"])
    s.label(sd, X + 80, y, 0, 1)


def side(s, A, oy, t, inp, out, ports):
    """One starved inverter and its output's loads. t: 'A' (inp -> outn, band nodes xn*) or 'B' (inn -> outp,
    xp*); oy: the level of the input nmos. ports: the row whose gates and rails meet the port pins."""
    vdd, vss, yo = oy - 380, oy + 220, oy - 90
    bside = "N" if t == "A" else "P"
    x = "xn" if t == "A" else "xp"
    sp, sn = "sp" + t, "sn" + t
    h = s.mos("p", A["Nh" + t], 0, oy - 300, d=sp, g="vbp", s="vdd", b="vdd", rot=2, flip=1, blab="r")
    p = s.mos("p", A["Np" + t], 0, oy - 180, d=out, g=inp, s=sp, b="vdd", rot=2, flip=1, blab="r")
    n = s.mos("n", A["Nn" + t], 0, oy, d=out, g=inp, s=sn, b="vss", blab="r")
    f = s.mos("n", A["Nf" + t], 0, oy + 120, d=sn, g="vbn", s="vss", b="vss", blab="r")
    s.wire("vdd", h["s"], (20, vdd))
    s.wire(sp, h["d"], (20, oy - 240), p["s"])
    s.wire(sp, (20, oy - 240), (100, oy - 240))
    s.cap(A["Cw3" if t == "A" else "Cw5"], 100, oy - 240, sp)
    s.wire(out, p["d"], (20, yo), n["d"])
    s.wire(sn, n["s"], (20, oy + 60), f["d"])
    s.wire(sn, (20, oy + 60), (100, oy + 60))
    s.cap(A["Cw4" if t == "A" else "Cw6"], 100, oy + 60, sn)
    s.wire("vss", f["s"], (20, vss))
    s.wire(inp, p["g"], (-50, oy - 180), (-50, yo), (-50, oy), n["g"])
    s.wire(inp, (XL, yo), (-50, yo))
    if ports:
        s.wire("vbp", (XL, oy - 300), h["g"])
        s.wire("vbn", (XL, oy + 120), f["g"])
        s.wire("vdd", (XL, vdd), (20, vdd))
        s.wire("vss", (XL, vss), (20, vss))
    else:
        s.label("vbp", *h["g"], 0, 0)
        s.label("vbn", *f["g"], 0, 0)
        s.wire("vdd", (-100, vdd), (20, vdd))
        s.label("vdd", -100, vdd, 0, 0)
        s.wire("vss", (-100, vss), (20, vss))
        s.label("vss", -100, vss, 0, 0)
    # the output wire and its loads
    s.wire(out, (20, yo), (100, yo), (180, yo), (400, yo), *[(bx, yo) for bx in BANDS], (XR, yo))
    s.cap(A["Cw2" if t == "A" else "Cw1"], 100, yo, out)
    mos_cap(s, A, "Nv" + bside, 230, oy + 30, out, "vctl", yo)
    mos_cap(s, A, "Nw" + bside, 450, oy + 30, out, "vs", yo)
    # band branches: capacitor from the output to node x_i, switch from x_i to vss
    cw = {"A": ("Cw11", "Cw12", "Cw13", "Cw14"), "B": ("Cw7", "Cw8", "Cw9", "Cw10")}[t]
    for i, bx in enumerate(BANDS):
        xi = "%s%d" % (x, i)
        s.cap(A["Cb%d%s" % (i, bside)], bx, yo, out, m=xi, mlab=False)
        sw = s.mos("n", A["Ns%d%s" % (i, bside)], bx - 20, oy + 90, d=xi, g="b%d" % i, s="vss", b="vss", blab="r")
        s.wire(xi, (bx, yo + 60), (bx, oy), sw["d"])
        s.wire(xi, (bx, oy), (bx + 70, oy))
        s.cap(A[cw[i]], bx + 70, oy, xi)
        s.label("b%d" % i, *sw["g"], 0, 0)
        s.wire("vss", sw["s"], (bx, vss))
        s.name(xi, bx + 40, oy)
    s.name(sp, 60, oy - 240)
    s.name(sn, 60, oy + 60)
    s.wire("vss", (20, vss), *[(bx, vss) for bx in BANDS])


def inverter(s, A, X, c, pname, nname, a, y):
    p = s.mos("p", A[pname], X, c - 60, d=y, g=a, s="vdd", b="vdd", rot=2, flip=1, blab="r")
    n = s.mos("n", A[nname], X, c + 60, d=y, g=a, s="vss", b="vss", blab="r")
    s.wire(y, p["d"], (X + 20, c), n["d"])
    s.wire(a, p["g"], (X - 50, c - 60), (X - 50, c), (X - 50, c + 60), n["g"])
    s.wire("vdd", p["s"], (X + 20, c - 160))
    s.wire("vss", n["s"], (X + 20, c + 160))
    return (X + 20, c), (X - 50, c)


def main(out):
    src = "orig/dl_stage.sch"
    A = attrs_of(src)
    notes = re.sub(r"^C \{code_shown\.sym\} \S+ \S+ ", "C {code_shown.sym} 1560 -420 ", notes_of(src))
    s = Sch(notes)
    oa, ob, c = 0, 700, 1300  # side A's and side B's input nmos rows; the centre line of the lowest row
    # ports, in the order of the .subckt line
    s.port("ipin", "inp", XL, oa - 90)
    s.port("ipin", "inn", XL, ob - 90)
    s.port("opin", "outp", XR, ob - 90)
    s.port("opin", "outn", XR, oa - 90)
    s.port("ipin", "vctl", XL, c - 60)
    bports = [s.port("ipin", "b%d" % i, XL, c + 260 + 70 * i) for i in range(4)]
    s.port("ipin", "vbn", XL, oa + 120)
    s.port("ipin", "vbp", XL, oa - 300)
    s.port("iopin", "vdd", XL, oa - 380, flip=1)
    s.port("iopin", "vss", XL, oa + 220, flip=1)
    for i, (x, y) in enumerate(bports):
        s.wire("b%d" % i, (x, y), (x + 80, y))
        s.label("b%d" % i, x + 80, y, 0, 1)
    side(s, A, oa, "A", "inp", "outn", True)
    side(s, A, ob, "B", "inn", "outp", False)

    # lowest row, left: the source follower of vctl (Nfo, sink Nsk) makes vs, held by Cdv
    fo = s.mos("n", A["Nfo"], 0, c - 60, d="vdd", g="vctl", s="vs", b="vss", blab="r")
    sk = s.mos("n", A["Nsk"], 0, c + 60, d="vs", g="vbn", s="vss", b="vss", blab="r")
    s.wire("vctl", (XL, c - 60), fo["g"])
    s.label("vbn", *sk["g"], 0, 0)
    s.wire("vs", fo["s"], (20, c), sk["d"])
    s.wire("vs", (20, c), (100, c), (280, c), (360, c))
    s.cap(A["Cdv"], 100, c, "vs")
    s.cap(A["Cw15"], 280, c, "vs")
    s.label("vs", 360, c, 0, 1)
    s.wire("vdd", fo["d"], (20, c - 160))
    s.wire("vss", sk["s"], (20, c + 160))
    # lowest row, right: the cross-coupled pair, outn -> outp (NlpP/NlnP) and outp -> outn (NlpN/NlnN)
    X1, X2 = 600, 900
    o1, i1 = inverter(s, A, X1, c, "NlpP", "NlnP", "outn", "outp")
    o2, i2 = inverter(s, A, X2, c, "NlpN", "NlnN", "outp", "outn")
    s.wire("outn", (X1 - 120, c), i1)
    s.label("outn", X1 - 120, c, 0, 0)
    s.wire("outp", o1, (X1 + 100, c), i2)
    s.label("outp", X1 + 100, c, 0, 1)
    s.wire("outn", o2, (X2 + 100, c))
    s.label("outn", X2 + 100, c, 0, 1)
    s.wire("vdd", (-100, c - 160), (20, c - 160), (X1 + 20, c - 160), (X2 + 20, c - 160))
    s.label("vdd", -100, c - 160, 0, 0)
    s.wire("vss", (-100, c + 160), (20, c + 160), (X1 + 20, c + 160), (X2 + 20, c + 160))
    s.label("vss", -100, c + 160, 0, 0)
    open(out, "w").write(s.text())


if __name__ == "__main__":
    main(sys.argv[1])
