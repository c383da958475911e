#!/usr/bin/env python3
"""Draws cells/tspc_sampler.sch. Upper row, left to right: the input p-latch (Np1 Np2 Nn1), the precharged
stage (Np3 Nn2 Nn3), the n-latch (Np4 Nn4 Nn5), the output inverter (Np6 Nn6) and the keeper (Np7 Np8 Nn7),
whose output qb returns under the row to the output inverter's input. Lower row: the internal clock buffer
(clk -> ckb -> ck); ck reaches its four gates by label."""
import sys

from sch import Sch, attrs_of
from notes import NOTES, notes_line

YT, YM, YB = -180, -60, 60  # device rows of a stack; its nodes at -120 (upper) and 0 (lower)
VDD, VSS = -240, 120


def stack3(s, A, X, names, kinds, gates, nodes, bodies):
    """Three devices in series at column X, top to bottom; nodes = (top rail, upper, lower, bottom rail)."""
    pins = []
    ys = (YT, YM, YB)
    for i in range(3):
        k = kinds[i]
        rot, flip = (2, 1) if k == "p" else (0, 0)
        top, bot = nodes[i], nodes[i + 1]
        if k == "p":
            pins.append(s.mos("p", A[names[i]], X, ys[i], d=bot, g=gates[i], s=top, b=bodies[i],
                              rot=rot, flip=flip, blab="r"))
        else:
            pins.append(s.mos("n", A[names[i]], X, ys[i], d=top, g=gates[i], s=bot, b=bodies[i], blab="r"))
    top_pin = lambda p, k: p["s"] if k == "p" else p["d"]
    bot_pin = lambda p, k: p["d"] if k == "p" else p["s"]
    s.wire(nodes[1], bot_pin(pins[0], kinds[0]), (X + 20, -120), top_pin(pins[1], kinds[1]))
    s.wire(nodes[2], bot_pin(pins[1], kinds[1]), (X + 20, 0), top_pin(pins[2], kinds[2]))
    s.wire(nodes[0], top_pin(pins[0], kinds[0]), (X + 20, VDD))
    s.wire(nodes[3], bot_pin(pins[2], kinds[2]), (X + 20, VSS))
    return pins


def inverter(s, A, X, pname, nname, a, y, yt=YT, yb=YB, vdd=VDD, vss=VSS):
    p = s.mos("p", A[pname], X, yt, d=y, g=a, s="vdd", b="vdd", rot=2, flip=1, blab="r")
    n = s.mos("n", A[nname], X, yb, d=y, g=a, s="vss", b="vss", blab="r")
    mid = (yt + yb) // 2
    s.wire(y, p["d"], (X + 20, mid), n["d"])
    s.wire(a, p["g"], (X - 50, yt), (X - 50, mid), (X - 50, yb), n["g"])
    s.wire("vdd", p["s"], (X + 20, vdd))
    s.wire("vss", n["s"], (X + 20, vss))
    return (X + 20, mid), (X - 50, mid)


def main(out):
    A = attrs_of("orig/tspc_sampler.sch")
    s = Sch(notes_line(NOTES["tspc_sampler"], -160, -1000))
    X1, X2, X3, X4, X5 = 0, 260, 520, 780, 1020
    s.port("ipin", "d", -160, -120)
    s.port("ipin", "clk", -160, 420)
    s.port("opin", "q", X5 + 200, -290)
    s.port("iopin", "vdd", -160, VDD, flip=1)
    s.port("iopin", "vss", -160, VSS, flip=1)
    # supply rails of the upper row: stages 1..3 and the output inverter on one vdd rail; stages 1..3 on
    # one vss rail; the output inverter's and the keeper's vss on a second rail, the keeper's vdd by label
    s.wire("vdd", (-160, VDD), (X1 + 20, VDD), (X2 + 20, VDD), (X3 + 20, VDD), (X4 + 20, VDD))
    s.wire("vss", (-160, VSS), (X1 + 20, VSS), (X2 + 20, VSS), (X3 + 20, VSS))
    s.wire("vss", (X4 + 20, VSS), (X5 + 20, VSS))
    s.label("vss", X4 + 20, VSS, 0, 0)
    # stage 1: x = not d while ck is low
    p = stack3(s, A, X1, ("Np1", "Np2", "Nn1"), "ppn", ("d", "ck", "d"), ("vdd", "a", "x", "vss"),
               ("vdd", "vdd", "vss"))
    s.wire("d", p[0]["g"], (X1 - 80, YT), (X1 - 80, -120), (X1 - 80, YB), p[2]["g"])
    s.wire("d", (-160, -120), (X1 - 80, -120))
    s.label("ck", X1 - 20, YM, 0, 0)
    s.wire("a", (X1 + 20, -120), (X1 + 90, -120))
    s.cap(A["Ca"], X1 + 90, -120, "a")
    s.wire("x", (X1 + 20, 0), (X1 + 90, 0), (X2 - 60, 0), (X2 - 60, YM), (X2 - 20, YM))
    s.cap(A["Cx"], X1 + 90, 0, "x")
    # stage 2: y precharged while ck is low, discharged through Nn2/Nn3 when x = 1
    p = stack3(s, A, X2, ("Np3", "Nn2", "Nn3"), "pnn", ("ck", "x", "ck"), ("vdd", "y", "b", "vss"),
               ("vdd", "vss", "vss"))
    s.label("ck", X2 - 20, YT, 0, 0)
    s.label("ck", X2 - 20, YB, 0, 0)
    s.wire("y", (X2 + 20, -120), (X2 + 90, -120), (X3 - 50, -120))
    s.wire("y", (X3 - 50, YT), (X3 - 50, -120), (X3 - 50, YM), (X3 - 20, YM))
    s.cap(A["Cy"], X2 + 90, -120, "y")
    s.wire("b", (X2 + 20, 0), (X2 + 90, 0))
    s.cap(A["Cb"], X2 + 90, 0, "b")
    # stage 3: the n-latch, qb = not y while ck is high
    p3 = stack3(s, A, X3, ("Np4", "Nn4", "Nn5"), "pnn", ("y", "y", "ck"), ("vdd", "qb", "c", "vss"),
                ("vdd", "vss", "vss"))
    s.wire("y", (X3 - 50, YT), (X3 - 20, YT))
    s.label("ck", X3 - 20, YB, 0, 0)
    s.wire("c", (X3 + 20, 0), (X3 + 90, 0))
    s.cap(A["Cc"], X3 + 90, 0, "c")
    s.wire("qb", (X3 + 20, -120), (X3 + 90, -120), (X4 - 50, -120))
    s.cap(A["Cqb"], X3 + 90, -120, "qb")
    # output inverter qb -> q
    qo, qi = inverter(s, A, X4, "Np6", "Nn6", "qb", "q")
    s.wire("q", qo, (X4 + 90, -60), (X5 - 50, -60))
    s.cap(A["Cq"], X4 + 90, -60, "q")
    # keeper: q -> qb through Np7+Np8 / Nn7
    pk = [s.mos("p", A["Np7"], X5, YT, d="k1", g="q", s="vdd", b="vdd", rot=2, flip=1, blab="r"),
          s.mos("p", A["Np8"], X5, YM, d="qb", g="q", s="k1", b="vdd", rot=2, flip=1, blab="r"),
          s.mos("n", A["Nn7"], X5, YB, d="qb", g="q", s="vss", b="vss", blab="r")]
    s.wire("k1", pk[0]["d"], (X5 + 20, -120), pk[1]["s"])
    s.wire("k1", (X5 + 20, -120), (X5 + 90, -120))
    s.cap(A["Ck1"], X5 + 90, -120, "k1")
    s.wire("qb", pk[1]["d"], (X5 + 20, 0), pk[2]["d"])
    s.wire("vdd", pk[0]["s"], (X5 + 20, VDD))
    s.label("vdd", X5 + 20, VDD, 0, 1)
    s.wire("vss", pk[2]["s"], (X5 + 20, VSS))
    s.wire("q", pk[0]["g"], (X5 - 50, YT), (X5 - 50, -60), (X5 - 50, YB), pk[2]["g"])
    s.wire("q", (X5 - 50, -60), (X5 - 20, -60))
    s.wire("q", (X5 - 50, YT), (X5 - 50, -290), (X5 + 200, -290))
    s.wire("qb", (X5 + 20, 0), (X5 + 140, 0), (X5 + 140, 180), (X4 - 50, 180), (X4 - 50, YB))
    # lower row: the clock buffer clk -> ckb -> ck
    T, B, V2, S2 = 300, 540, 240, 600
    o1, i1 = inverter(s, A, X1, "Np10", "Nn10", "clk", "ckb", T, B, V2, S2)
    o2, i2 = inverter(s, A, X1 + 220, "Np11", "Nn11", "ckb", "ck", T, B, V2, S2)
    s.wire("clk", (-160, 420), i1)
    s.wire("ckb", o1, (X1 + 90, 420), i2)
    s.cap(A["Cckb"], X1 + 90, 420, "ckb")
    s.wire("ck", o2, (X1 + 310, 420), (X1 + 370, 420))
    s.cap(A["Cck"], X1 + 310, 420, "ck")
    s.label("ck", X1 + 370, 420, 0, 1)
    s.wire("vdd", (X1 + 20, V2), (X1 + 240, V2))
    s.label("vdd", X1 + 20, V2, 0, 0)
    s.wire("vss", (X1 + 20, S2), (X1 + 240, S2))
    s.label("vss", X1 + 20, S2, 0, 0)
    # node names, as the comment uses them
    for net, x, y in (("a", X1 + 60, -120), ("x", X2 - 100, 0), ("y", X3 - 80, -120), ("b", X2 + 60, 0),
                      ("qb", X4 - 80, -120), ("c", X3 + 60, 0), ("k1", X5 + 60, -120), ("ckb", X1 + 150, 420),
                      ("qb", X5 + 100, 180)):
        s.name(net, x, y)
    open(out, "w").write(s.text())


if __name__ == "__main__":
    main(sys.argv[1])
