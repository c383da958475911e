#!/usr/bin/env python3
"""Draws cells/phase_buf.sch: the three inverters of the tapered chain left to right (a -> y1 -> y2 -> y), one
vdd rail on top and one vss rail below, each node's {cwire} load hanging under its wire."""
import re
import sys

from sch import Sch, attrs_of, notes_of

VDD, YT, YM, YB, VSS = -240, -150, -60, 30, 120  # rails, pmos row, output level, nmos row


def inverter(s, A, X, pname, nname, a, y):
    """pmos over nmos at column X (drains at X+20), gates joined at X-50; returns (output, input) points."""
    p = s.mos("p", A[pname], X, YT, d=y, g=a, s="vdd", b="vdd", rot=2, flip=1, blab="r")
    n = s.mos("n", A[nname], X, YB, d=y, g=a, s="vss", b="vss", blab="r")
    s.wire(y, p["d"], (X + 20, YM), n["d"])
    s.wire(a, p["g"], (X - 50, YT), (X - 50, YM), (X - 50, YB), n["g"])
    s.wire("vdd", p["s"], (X + 20, VDD))
    s.wire("vss", n["s"], (X + 20, VSS))
    return (X + 20, YM), (X - 50, YM)


def main(out):
    src = "orig/phase_buf.sch"
    A = attrs_of(src)
    notes = re.sub(r"^C \{code_shown\.sym\} \S+ \S+ ", "C {code_shown.sym} -160 -1060 ", notes_of(src))
    s = Sch(notes)
    X1, X2, X3 = 0, 300, 600
    # ports, in the order of the .subckt line
    s.port("ipin", "a", -160, YM)
    s.port("opin", "y", X3 + 260, YM)
    s.port("iopin", "vdd", -160, VDD, flip=1)
    s.port("iopin", "vss", -160, VSS, flip=1)
    s.wire("vdd", (-160, VDD), (X1 + 20, VDD), (X2 + 20, VDD), (X3 + 20, VDD))
    s.wire("vss", (-160, VSS), (X1 + 20, VSS), (X2 + 20, VSS), (X3 + 20, VSS))
    o1, i1 = inverter(s, A, X1, "Np1", "Nn1", "a", "y1")
    o2, i2 = inverter(s, A, X2, "Np2", "Nn2", "y1", "y2")
    o3, i3 = inverter(s, A, X3, "Np3", "Nn3", "y2", "y")
    s.wire("a", (-160, YM), i1)
    s.wire("y1", o1, (X1 + 120, YM), i2)
    s.cap(A["Cw1"], X1 + 120, YM, "y1")
    s.wire("y2", o2, (X2 + 120, YM), i3)
    s.cap(A["Cw2"], X2 + 120, YM, "y2")
    s.wire("y", o3, (X3 + 120, YM), (X3 + 260, YM))
    s.cap(A["Cw3"], X3 + 120, YM, "y")
    s.name("y1", X1 + 200, YM)
    s.name("y2", X2 + 200, YM)
    open(out, "w").write(s.text())


if __name__ == "__main__":
    main(sys.argv[1])
