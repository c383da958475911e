#!/usr/bin/env python3
"""Draws cells/tspc_div8.sch. Row 1: the clock gate (nand2 ckn of clk and rstb, inverter to ck1) and stage 1;
rows 2 and 3: stages 2 and 3, the output inverters after stage 3. In each stage, left to right: the input latch
(p1 p2 n1, d = qb), the precharged stage (p3 n2 n3) with the y keeper p9, the n-latch (p4 n4 n5) with the reset
pmos pr, the inverter p6/n6 (qi) and the qb keeper (p7 p8 n7); qb returns from the keeper over the top to the
input latch and p9. A stage's clock reaches its four gates by label (ck1, s1qi, s2qi), and rstb by label."""
import sys

from notes import NOTES, notes_line
from sch import Sch, attrs_of

A = attrs_of("orig/tspc_div8.sch")


class Row:
    def __init__(self, s, y0):
        self.s, self.y0 = s, y0
        self.YT, self.YM, self.YB = y0 - 180, y0 - 60, y0 + 60
        self.UP, self.LO = y0 - 120, y0  # the upper and lower node of a stack
        self.VDD, self.VSS, self.BUS = y0 - 240, y0 + 120, y0 - 320

    def p(self, name, x, y, d, g, s="vdd"):
        return self.s.mos("p", A[name], x, y, d=d, g=g, s=s, b="vdd", rot=2, flip=1, blab="r")

    def n(self, name, x, y, d, g, s="vss"):
        return self.s.mos("n", A[name], x, y, d=d, g=g, s=s, b="vss", blab="r")

    def stack3(self, X, names, kinds, gates, nodes):
        ys = (self.YT, self.YM, self.YB)
        pins = []
        for i in range(3):
            top, bot = nodes[i], nodes[i + 1]
            if kinds[i] == "p":
                pins.append(self.p(names[i], X, ys[i], d=bot, g=gates[i], s=top))
            else:
                pins.append(self.n(names[i], X, ys[i], d=top, g=gates[i], s=bot))
        tp = lambda q, k: q["s"] if k == "p" else q["d"]
        bp = lambda q, k: q["d"] if k == "p" else q["s"]
        self.s.wire(nodes[1], bp(pins[0], kinds[0]), (X + 20, self.UP), tp(pins[1], kinds[1]))
        self.s.wire(nodes[2], bp(pins[1], kinds[1]), (X + 20, self.LO), tp(pins[2], kinds[2]))
        self.s.wire("vdd", tp(pins[0], kinds[0]), (X + 20, self.VDD))
        self.s.wire("vss", bp(pins[2], kinds[2]), (X + 20, self.VSS))
        return pins

    def inverter(self, X, pn, nn, a, y, ain):
        """Inverter at column X; the input a arrives on the gate line at height ain; the output at YM."""
        pp = self.p(pn, X, self.YT, d=y, g=a)
        nq = self.n(nn, X, self.YB, d=y, g=a)
        self.s.wire(y, pp["d"], (X + 20, self.YM), nq["d"])
        self.s.wire(a, pp["g"], (X - 50, self.YT), (X - 50, ain), (X - 50, self.YB), nq["g"])
        self.s.wire("vdd", pp["s"], (X + 20, self.VDD))
        self.s.wire("vss", nq["s"], (X + 20, self.VSS))
        return (X + 20, self.YM)


def stage(s, r, S, k, clk, last):
    """Stage k (1..3) at x origin S on row r, clocked by clk."""
    w = s.wire
    P = "Ns%d" % k
    a, x, y, b, qb, c, qi, kk = ("s%d%s" % (k, t) for t in ("a", "x", "y", "b", "qb", "c", "qi", "k"))
    XA, XB, XP, XC, XR, XD, XE = S, S + 260, S + 460, S + 620, S + 780, S + 980, S + 1220
    # input latch: x = not qb while the clock is low
    r.stack3(XA, (P + "p1", P + "p2", P + "n1"), "ppn", (qb, clk, qb), ("vdd", a, x, "vss"))
    w(qb, (XA - 20, r.YT), (XA - 80, r.YT), (XA - 80, r.YB), (XA - 20, r.YB))
    s.label(clk, XA - 20, r.YM, 0, 0)
    w(a, (XA + 20, r.UP), (XA + 90, r.UP))
    s.cap(A["C" + a], XA + 90, r.UP, a)
    w(x, (XA + 20, r.LO), (XA + 90, r.LO), (XB - 60, r.LO), (XB - 60, r.YM), (XB - 20, r.YM))
    s.cap(A["C" + x], XA + 90, r.LO, x)
    # precharged stage and the y keeper p9 (gate qb)
    r.stack3(XB, (P + "p3", P + "n2", P + "n3"), "pnn", (clk, x, clk), ("vdd", y, b, "vss"))
    s.label(clk, XB - 20, r.YT, 0, 0)
    s.label(clk, XB - 20, r.YB, 0, 0)
    w(b, (XB + 20, r.LO), (XB + 90, r.LO))
    s.cap(A["C" + b], XB + 90, r.LO, b)
    p9 = r.p(P + "p9", XP, r.YT, d=y, g=qb)
    w("vdd", p9["s"], (XP + 20, r.VDD))
    w(y, p9["d"], (XP + 20, r.UP))
    w(y, (XB + 20, r.UP), (XB + 90, r.UP), (XP + 20, r.UP), (XC - 50, r.UP))
    s.cap(A["C" + y], XB + 90, r.UP, y)
    w(qb, p9["g"], (XP - 50, r.YT), (XP - 50, r.BUS))
    # n-latch, qb = not y while the clock is high, and the reset pmos pr (gate rstb)
    r.stack3(XC, (P + "p4", P + "n4", P + "n5"), "pnn", (y, y, clk), ("vdd", qb, c, "vss"))
    w(y, (XC - 20, r.YT), (XC - 50, r.YT), (XC - 50, r.UP), (XC - 50, r.YM), (XC - 20, r.YM))
    s.label(clk, XC - 20, r.YB, 0, 0)
    w(c, (XC + 20, r.LO), (XC + 90, r.LO))
    s.cap(A["C" + c], XC + 90, r.LO, c)
    pr = r.p(P + "pr", XR, r.YT, d=qb, g="rstb")
    s.label("rstb", XR - 20, r.YT, 0, 0)
    w("vdd", pr["s"], (XR + 20, r.VDD))
    w(qb, pr["d"], (XR + 20, r.UP))
    w(qb, (XC + 20, r.UP), (XR + 20, r.UP), (XR + 90, r.UP), (XD - 50, r.UP))
    s.cap(A["C" + qb], XR + 90, r.UP, qb)
    # qi = not qb: the next stage's clock
    o = r.inverter(XD, P + "p6", P + "n6", qb, qi, r.UP)
    w(qi, o, (XD + 90, r.YM), (XE - 50, r.YM))
    s.cap(A["C" + qi], XD + 90, r.YM, qi)
    # qb keeper q -> qb: p7 + p8 / n7, gates qi
    pk = r.stack3(XE, (P + "p7", P + "p8", P + "n7"), "ppn", (qi, qi, qi), ("vdd", kk, qb, "vss"))
    w(qi, (XE - 20, r.YT), (XE - 50, r.YT), (XE - 50, r.YM), (XE - 50, r.YB), (XE - 20, r.YB))
    w(qi, (XE - 50, r.YM), (XE - 20, r.YM))
    w(qi, (XE - 50, r.YT), (XE - 50, r.VDD - 30))
    s.label(qi, XE - 50, r.VDD - 30, 0, 1)
    w(kk, (XE + 20, r.UP), (XE + 90, r.UP))
    s.cap(A["C" + kk], XE + 90, r.UP, kk)
    # qb back over the top to the input latch and p9
    w(qb, (XE + 20, r.LO), (XE + 140, r.LO), (XE + 140, r.BUS), (XD - 50, r.BUS), (XP - 50, r.BUS), (XA - 80, r.BUS), (XA - 80, r.YT))
    # rails: vdd in three pieces (gaps for the qb branch to p9 and the label of qi), vss in one
    w("vdd", (XA + 20, r.VDD), (XB + 20, r.VDD))
    s.label("vdd", XA + 20, r.VDD, 0, 0)
    w("vdd", (XP + 20, r.VDD), (XC + 20, r.VDD), (XR + 20, r.VDD))
    s.label("vdd", XP + 20, r.VDD, 0, 0)
    s.label("vdd", XD + 20, r.VDD, 0, 1)
    w(qb, (XD - 50, r.YT), (XD - 50, r.BUS))
    s.label("vdd", XE + 20, r.VDD, 0, 1)
    w("vss", (XA + 20, r.VSS), (XE + 20, r.VSS))
    s.label("vss", XA + 20, r.VSS, 0, 0)
    for net, px, py in ((a, XA + 60, r.UP), (x, XA + 150, r.LO), (y, XC - 90, r.UP), (b, XB + 60, r.LO),
                        (qb, XD - 90, r.UP), (c, XC + 60, r.LO), (kk, XE + 60, r.UP), (qb, XA + 60, r.BUS)):
        s.name(net, px, py)
    return qi, XE + 140


def main(out):
    s = Sch(notes_line(NOTES["tspc_div8"], -200, -1500))
    r1 = Row(s, 0)
    G, GI = 0, 340
    s.port("ipin", "clk", -200, r1.UP)
    s.port("ipin", "rstb", -200, r1.YB)
    S1 = GI + 300
    s.port("iopin", "vdd", -200, r1.VDD, flip=1)
    s.port("iopin", "vss", -200, r1.VSS, flip=1)
    # clock gate: ckn = nand(clk, rstb), ck1 = not ckn
    p1 = r1.p("Ngp1", G, r1.YT, d="ckn", g="clk")
    p2 = r1.p("Ngp2", G + 160, r1.YT, d="ckn", g="rstb")
    n1 = r1.n("Ngn1", G, r1.YM, d="ckn", g="clk", s="gm")
    n2 = r1.n("Ngn2", G, r1.YB, d="gm", g="rstb")
    s.wire("ckn", p1["d"], (G + 20, r1.UP), n1["d"])
    s.wire("ckn", p2["d"], (G + 180, r1.UP))
    s.wire("ckn", (G + 20, r1.UP), (G + 180, r1.UP), (G + 240, r1.UP), (GI - 50, r1.UP))
    s.cap(A["Cckn"], G + 240, r1.UP, "ckn")
    s.wire("gm", n1["s"], (G + 20, r1.LO), n2["d"])
    s.wire("gm", (G + 20, r1.LO), (G + 90, r1.LO))
    s.cap(A["Cgm"], G + 90, r1.LO, "gm")
    s.wire("clk", p1["g"], (G - 50, r1.YT), (G - 50, r1.UP), (G - 50, r1.YM), n1["g"])
    s.wire("clk", (-200, r1.UP), (G - 50, r1.UP))
    s.wire("rstb", (-200, r1.YB), n2["g"])
    s.label("rstb", G + 140, r1.YT, 0, 0)
    s.wire("vdd", p1["s"], (G + 20, r1.VDD))
    s.wire("vdd", p2["s"], (G + 180, r1.VDD))
    s.wire("vss", n2["s"], (G + 20, r1.VSS))
    o = r1.inverter(GI, "Nbp", "Nbn", "ckn", "ck1", r1.UP)
    s.wire("ck1", o, (GI + 90, r1.YM), (GI + 150, r1.YM))
    s.cap(A["Cck1"], GI + 90, r1.YM, "ck1")
    s.label("ck1", GI + 150, r1.YM, 0, 1)
    s.wire("vdd", (-200, r1.VDD), (G + 20, r1.VDD), (G + 180, r1.VDD), (GI + 20, r1.VDD))
    s.wire("vss", (-200, r1.VSS), (G + 20, r1.VSS), (GI + 20, r1.VSS))
    # the three stages
    stage(s, r1, S1, 1, "ck1", False)
    r2 = Row(s, 640)
    stage(s, r2, S1, 2, "s1qi", False)
    r3 = Row(s, 1280)
    _, xend = stage(s, r3, S1, 3, "s2qi", True)
    # output: q = s3qi through two inverters
    XO = xend + 180
    o1 = r3.inverter(XO, "Nop1", "Non1", "s3qi", "qo", r3.YM)
    s.wire("s3qi", (XO - 50, r3.YM), (XO - 90, r3.YM))
    s.label("s3qi", XO - 90, r3.YM, 0, 0)
    XO2 = XO + 220
    s.wire("qo", o1, (XO + 90, r3.YM), (XO2 - 50, r3.YM))
    s.cap(A["Cqo"], XO + 90, r3.YM, "qo")
    o2 = r3.inverter(XO2, "Nop2", "Non2", "qo", "q", r3.YM)
    s.wire("q", o2, (XO2 + 90, r3.YM), (XO2 + 160, r3.YM))
    s.cap(A["Cq"], XO2 + 90, r3.YM, "q")
    s.port("opin", "q", XO2 + 160, r3.YM)
    s.wire("vdd", (XO + 20, r3.VDD), (XO2 + 20, r3.VDD))
    s.label("vdd", XO + 20, r3.VDD, 0, 0)
    s.wire("vss", (XO + 20, r3.VSS), (XO2 + 20, r3.VSS))
    s.label("vss", XO + 20, r3.VSS, 0, 0)
    s.name("ckn", G + 100, r1.UP)
    s.name("gm", G + 60, r1.LO)
    s.name("qo", XO + 150, r3.YM)
    # order the pins as in the .subckt line: clk rstb q vdd vss
    order = {"clk": 0, "rstb": 1, "q": 2, "vdd": 3, "vss": 4}
    pins = [i for i in s.inst if i[0] in ("ipin.sym", "opin.sym", "iopin.sym")]
    rest = [i for i in s.inst if i[0] not in ("ipin.sym", "opin.sym", "iopin.sym")]
    pins.sort(key=lambda i: order[i[6]["p"]])
    s.inst = pins + rest
    open(out, "w").write(s.text())


if __name__ == "__main__":
    main(sys.argv[1])
