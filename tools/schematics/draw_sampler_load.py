#!/usr/bin/env python3
"""Draws cells/sampler_load.sch: the three-device stack of the sampler's input stage, vdd on top."""
import sys

from sch import Sch, attrs_of, notes_of


def main(out):
    A = attrs_of("orig/sampler_load.sch")
    notes = notes_of("orig/sampler_load.sch").replace("} -420 -560 0 0 {", "} -160 -600 0 0 {", 1).replace(
        "(sym/nfet.sym).\"}", "(sym/nfet.sym).\n* Figures: the loop bench (benches/loop.sp) simulates this cell on the unsampled phases in the closed loop\n* (schematic).\"}")
    s = Sch(notes)
    s.port("ipin", "d", -160, 30)
    s.port("iopin", "vdd", -160, -220, flip=1)
    s.port("iopin", "vss", -160, 160, flip=1)
    p1 = s.mos("p", A["Np1"], 0, -150, d="a", g="d", s="vdd", b="vdd", rot=2, flip=1, blab="r")
    p2 = s.mos("p", A["Np2"], 0, -30, d="x", g="vss", s="a", b="vdd", rot=2, flip=1, blab="r")
    n1 = s.mos("n", A["Nn1"], 0, 90, d="x", g="d", s="vss", b="vss", blab="r")
    s.wire("vdd", (-160, -220), (20, -220), p1["s"])
    s.wire("vss", (-160, 160), (20, 160), n1["s"])
    s.wire("a", p1["d"], (20, -90), p2["s"])
    s.wire("a", (20, -90), (90, -90))
    s.cap(A["Cw1"], 90, -90, "a")
    s.wire("x", p2["d"], (20, 30), n1["d"])
    s.wire("x", (20, 30), (90, 30))
    s.cap(A["Cw2"], 90, 30, "x")
    s.wire("d", p1["g"], (-100, -150), (-100, 30), (-100, 90), n1["g"])
    s.wire("d", (-160, 30), (-100, 30))
    s.wire("vss", p2["g"], (-40, -30))
    s.label("vss", -40, -30, 0, 0)
    s.name("a", 60, -90)
    s.name("x", 60, 30)
    open(out, "w").write(s.text())


if __name__ == "__main__":
    main(sys.argv[1])
