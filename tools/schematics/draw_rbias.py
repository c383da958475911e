#!/usr/bin/env python3
"""Draws cells/rbias.sch. Upper band, left to right between one vdd and one vss rail: iref enters on the left,
the always-on pass gate (Ntn/Ntp) hands it to vbcp, the diode Nd0 mirrors it into Nm1; the header replica
(Nm1, enable switch Nse1, diode Nrp with the pull-up Npu beside it) makes vbp; vbp mirrors through Nm2 into the
footer replica (diode Nrn, pull-down Npd beside it), which makes vbn. Lower band: the enable inverter
(en -> enb) on the left and the stack of five diodes (vdd -> k3 -> vmid -> k2 -> k1 -> vss) on the right."""
import re
import sys

from sch import Sch, attrs_of, notes_of

VDD, VSS = -320, 240  # rails of the upper band
YP, YS, YM = -220, -20, 130  # rows: the pmos, the enable switch Nse1, the mirror nmos
XL, XR = -480, 950  # the edges: port pins


def main(out):
    src = "orig/rbias.sch"
    A = attrs_of(src)
    notes = re.sub(r"^C \{code_shown\.sym\} \S+ \S+ ", "C {code_shown.sym} -480 -1120 ", notes_of(src))
    s = Sch(notes)
    # ports, in the order of the .subckt line
    s.port("ipin", "iref", XL, -120)
    s.port("ipin", "en", XL, 540)
    s.port("opin", "vbn", XR, 40)
    s.port("opin", "vbp", XR, -120)
    s.port("opin", "vbcp", XL, 0, flip=1)
    s.port("opin", "vmid", XR, 645)
    s.port("iopin", "vdd", XL, VDD, flip=1)
    s.port("iopin", "vss", XL, VSS, flip=1)

    # iref, the always-on pass gate to vbcp (iref on its upper side, vbcp below) and the diode Nd0
    PX = -340
    tn = s.mos("n", A["Ntn"], PX, -60, d="iref", g="vdd", s="vbcp", b="vss", blab="r")
    tp = s.mos("p", A["Ntp"], PX + 200, -60, d="iref", g="vss", s="vbcp", b="vdd", flip=1, blab="l")
    s.label("vdd", *tn["g"], 0, 0)
    s.label("vss", *tp["g"], 0, 1)
    s.wire("iref", (XL, -120), (PX + 20, -120), tn["d"])
    s.wire("iref", (PX + 20, -120), (PX + 180, -120), tp["d"])
    s.wire("iref", (PX + 180, -120), (-60, -120), (-20, -120), (-20, 40), (-20, 100))
    s.cap(A["Cw6"], -60, -120, "iref")
    s.wire("vbcp", tn["s"], (PX + 20, 0), (PX + 180, 0), tp["s"])
    s.wire("vbcp", (XL, 0), (-420, 0), (PX + 20, 0))
    s.cap(A["Cw5"], -420, 0, "vbcp")
    d0 = s.mos("n", A["Nd0"], 0, YM, d="iref", g="iref", s="vss", b="vss", flip=1, blab="l")
    s.wire("iref", (-20, 40), (60, 40), (60, YM), d0["g"])
    s.wire("vss", d0["s"], (-20, VSS))

    # header replica: Nm1 sinks the mirrored current through Nse1 from the diode Nrp (vbp); Npu pulls vbp up
    cx = 250
    m1 = s.mos("n", A["Nm1"], cx - 20, YM, d="x1", g="iref", s="vss", b="vss", blab="r")
    se = s.mos("n", A["Nse1"], cx - 20, YS, d="vbp", g="en", s="x1", b="vss", blab="r")
    rp = s.mos("p", A["Nrp"], cx + 20, YP, d="vbp", g="vbp", s="vdd", b="vdd", rot=2, flip=0, blab="l")
    pu = s.mos("p", A["Npu"], cx - 200, YP, d="vbp", g="en", s="vdd", b="vdd", rot=2, flip=1, blab="r")
    s.wire("iref", (60, YM), m1["g"])
    s.label("en", *se["g"], 0, 0)
    s.label("en", *pu["g"], 0, 0)
    s.wire("x1", se["s"], (cx, 50), m1["d"])
    s.wire("x1", (cx, 50), (cx + 80, 50))
    s.cap(A["Cw2"], cx + 80, 50, "x1")
    s.wire("vbp", rp["d"], (cx, -120), se["d"])
    s.wire("vbp", pu["d"], (cx - 180, -120), (cx, -120))
    s.wire("vbp", (cx, -120), (cx + 80, -120), (cx + 80, YP), rp["g"])
    s.cap(A["Cw3"], cx + 80, -120, "vbp")
    s.wire("vbp", (cx + 80, -120), (cx + 160, -120))
    s.label("vbp", cx + 160, -120, 0, 1)
    s.wire("vdd", rp["s"], (cx, VDD))
    s.wire("vdd", pu["s"], (cx - 180, VDD))
    s.wire("vss", m1["s"], (cx, VSS))

    # footer replica: Nm2 (gate vbp) feeds the diode Nrn (vbn); Npd pulls vbn down
    cx2 = 550
    m2 = s.mos("p", A["Nm2"], cx2 - 20, YP, d="vbn", g="vbp", s="vdd", b="vdd", rot=2, flip=1, blab="r")
    rn = s.mos("n", A["Nrn"], cx2 + 20, YM, d="vbn", g="vbn", s="vss", b="vss", flip=1, blab="l")
    pd = s.mos("n", A["Npd"], cx2 + 180, YM, d="vbn", g="enb", s="vss", b="vss", blab="r")
    s.wire("vbp", (cx + 80, YP), m2["g"])
    s.wire("vbn", m2["d"], (cx2, 40), rn["d"])
    s.wire("vbn", (cx2, 40), (cx2 + 80, 40), (cx2 + 80, YM), rn["g"])
    s.wire("vbn", (cx2 + 80, 40), (cx2 + 200, 40), pd["d"])
    s.wire("vbn", (cx2 + 200, 40), (cx2 + 280, 40), (XR, 40))
    s.cap(A["Cw4"], cx2 + 280, 40, "vbn")
    s.label("enb", *pd["g"], 0, 0)
    s.wire("vdd", m2["s"], (cx2, VDD))
    s.wire("vss", rn["s"], (cx2, VSS))
    s.wire("vss", pd["s"], (cx2 + 200, VSS))
    s.wire("vbp", (XR - 100, -120), (XR, -120))
    s.label("vbp", XR - 100, -120, 0, 0)

    # rails
    s.wire("vdd", (XL, VDD), (cx - 180, VDD), (cx, VDD), (cx2, VDD))
    s.wire("vss", (XL, VSS), (-20, VSS), (cx, VSS), (cx2, VSS), (cx2 + 200, VSS))

    # lower band: the enable inverter en -> enb
    IX = -250
    ip = s.mos("p", A["Nie"], IX, 480, d="enb", g="en", s="vdd", b="vdd", rot=2, flip=1, blab="r")
    inn = s.mos("n", A["Nien"], IX, 600, d="enb", g="en", s="vss", b="vss", blab="r")
    s.wire("en", (XL, 540), (IX - 50, 540))
    s.wire("en", ip["g"], (IX - 50, 480), (IX - 50, 540), (IX - 50, 600), inn["g"])
    s.wire("enb", ip["d"], (IX + 20, 540), inn["d"])
    s.wire("enb", (IX + 20, 540), (IX + 120, 540), (IX + 220, 540))
    s.cap(A["Cw1"], IX + 120, 540, "enb")
    s.label("enb", IX + 220, 540, 0, 1)
    s.wire("vdd", ip["s"], (IX + 20, 400))
    s.label("vdd", IX + 20, 400, 0, 1)
    s.wire("vss", inn["s"], (IX + 20, 680))
    s.label("vss", IX + 20, 680, 0, 1)

    # lower band: five equal diodes from vdd to vss; vmid is the third node from vss
    sx = 650
    names = ("Nk1", "Nk2", "Nk3", "Nk4", "Nk5")
    nodes = ("vdd", "k3", "vmid", "k2", "k1", "vss")
    caps = {"k3": "Cw10", "vmid": "Cw9", "k2": "Cw7", "k1": "Cw8"}
    ys = (480, 590, 700, 810, 920)
    for i, (nm, y) in enumerate(zip(names, ys)):
        top, bot = nodes[i], nodes[i + 1]
        k = s.mos("n", A[nm], sx - 20, y, d=top, g=top, s=bot, b="vss", blab="r")
        s.wire(top, k["g"], (sx - 70, y), (sx - 70, y - 55), (sx, y - 55))
        if i == 0:
            s.wire("vdd", k["d"], (sx, y - 55), (sx, 400))
            s.label("vdd", sx, 400, 0, 1)
        else:
            s.wire(top, (sx, y - 80), (sx, y - 55), k["d"])
        if i == 4:
            s.wire("vss", k["s"], (sx, y + 60))
            s.label("vss", sx, y + 60, 0, 1)
    for i in range(1, 5):
        net, y = nodes[i], ys[i] - 55
        s.wire(net, (sx, y), (sx + 100, y))
        s.cap(A[caps[net]], sx + 100, y, net)
        if net == "vmid":
            s.wire(net, (sx + 100, y), (XR, y))
        else:
            s.name(net, sx + 60, y)
    s.name("x1", cx + 50, 50)
    open(out, "w").write(s.text())


if __name__ == "__main__":
    main(sys.argv[1])
