#!/usr/bin/env python3
"""Draws cells/lf.sch: the rstb inverter on the left, the preset transmission gate in the middle, C1 and the
wire load on vctl on the right."""
import sys

from notes import NOTES, notes_line
from sch import Sch, attrs_of




def main(out):
    A = attrs_of("orig/lf.sch")
    s = Sch(notes_line(NOTES["lf"], -300, -760))
    # ports, in the order of the .subckt line
    s.port("iopin", "vctl", 520, 0)
    s.port("ipin", "rst", -280, -140)
    s.port("ipin", "vmid", -280, 0)
    s.port("iopin", "vdd", -280, -280, flip=1)
    s.port("iopin", "vss", -280, 200, flip=1)
    s.wire("vdd", (-280, -280), (-80, -280))
    s.wire("vss", (-280, 200), (-240, 200))
    s.label("vss", -240, 200, 0, 1)
    # rstb inverter: N2 (pmos, source up) over N1
    p = s.mos("p", A["N2"], -100, -200, d="rstb", g="rst", s="vdd", b="vdd", rot=2, flip=1, blab="r")
    n = s.mos("n", A["N1"], -100, -80, d="rstb", g="rst", s="vss", b="vss", blab="r")
    s.wire("vdd", p["s"], (-80, -280))
    s.wire("vss", n["s"], (-80, -30))
    s.label("vss", -80, -30, 0, 1)
    s.wire("rst", (-280, -140), (-140, -140))
    s.wire("rst", p["g"], (-140, -200), (-140, -80), n["g"])
    s.wire("rstb", p["d"], (-80, -140), n["d"])
    s.wire("rstb", (-80, -140), (40, -140), (150, -140), (150, -100))
    s.cap(A["Cw1"], 40, -140, "rstb")
    # transmission gate vmid -> vctl: N4 (pmos, gate rstb on top), N3 (nmos, gate rst below)
    tp = s.mos("p", A["N4"], 150, -80, d="vctl", g="rstb", s="vmid", b="vdd", rot=1, flip=0, blab=(0, 30, "r"))
    tn = s.mos("n", A["N3"], 150, 80, d="vctl", g="rst", s="vmid", b="vss", rot=1, flip=1, blab=(0, -30, "r"))
    s.wire("rst", tn["g"], (150, 130), (120, 130))
    s.label("rst", 120, 130, 0, 0)
    s.wire("vmid", tp["s"], (90, -60), (90, 0), (90, 60), tn["s"])
    s.wire("vmid", (-280, 0), (90, 0))
    s.wire("vctl", tp["d"], (210, -60), (210, 0), (210, 60), tn["d"])
    s.wire("vctl", (210, 0), (300, 0), (440, 0), (520, 0))
    s.cap(A["C1"], 300, 0, "vctl")
    s.cap(A["Cw2"], 440, 0, "vctl")
    s.name("rstb", 100, -140)
    open(out, "w").write(s.text())


if __name__ == "__main__":
    main(sys.argv[1])
