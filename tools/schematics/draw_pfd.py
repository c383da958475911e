#!/usr/bin/env python3
"""Draws cells/pfd.sch. Two flip-flops, the same drawing twice (up, clocked by ref, on top; dn, clocked by fb,
at the bottom) and the reset chain between them. In each flip-flop, upper tier left to right: the clock
inverter (ckb), the precharge pmos of the master node a and the master nand (a, r4), the slave pass gate
ab -> s, the nor (s, r3) giving q, the true output (two inverters to up/dn); lower tier: the master keeper
(inverter ab -> af drawn right to left, pass gate af -> a), the slave keeper (inverter q -> sf, pass gate
sf -> s), the always-on pass gate q -> t1 and the inverter t1 -> upb/dnb. The clock, its inverse ckb and the
reset line r0 (active low) reach their gates by label; q reaches the reset nand by label.

The devices (model, nfin, l) and the nets on each device's pins are read from the intended netlist
(INTENDED, the circuit as designed), so that the checks of sch.py (no pin of one net on a wire of another) also
check every wire's net against the devices; the capacitors' attributes come from the earlier schematic."""
import sys

from notes import notes_line
import pfd_notes
from sch import Sch, attrs_of

INTENDED = "pfd_intended.spice"
A = attrs_of("orig/pfd.sch")
NETS = {}
for line in open(INTENDED):
    t = line.split()
    if t and t[0][0] in "NC" and not line.startswith("*"):
        NETS[t[0]] = t[1:5] if t[0][0] == "N" else t[1:3]
        if t[0][0] == "N":
            kw = dict(x.split("=", 1) for x in t[6:] if "=" in x)
            A[t[0]] = "name=%s model=%s nfin=%s l=%s" % (t[0], t[5], kw["nfin"], kw["l"])
A = {k: v for k, v in A.items() if k in NETS}
CAP = {NETS[n][0]: n for n in NETS if n.startswith("Cw")}

# orientation -> (rot, flip) per kind, and where the body label goes
ORIENT = {
    "v": {"n": (0, 0), "p": (2, 1)},      # gate left; nmos d on top, pmos s on top
    "vr": {"n": (0, 1), "p": (2, 0)},     # gate right (mirrored)
    "gt_sl": {"n": (1, 0), "p": (1, 0)},  # gate on top, s left, d right
    "gt_dl": {"n": (3, 1), "p": (3, 1)},  # gate on top, d left, s right
    "gb_sl": {"n": (1, 1), "p": (1, 1)},  # gate below, s left, d right
    "gb_dl": {"n": (3, 0), "p": (3, 0)},  # gate below, d left, s right
}


class Draw:
    def __init__(self, s):
        self.s = s

    def dev(self, name, x, y, orient="v"):
        kind = "n" if A[name].split("model=")[1].startswith("n") else "p"
        d, g, so, b = NETS[name]
        rot, flip = ORIENT[orient][kind]
        if orient == "v":
            blab = "r"
        elif orient == "vr":
            blab = "l"
        elif orient.startswith("gt"):
            blab = (0, 20, "r")
        else:
            blab = (0, -20, "r")
        return self.s.mos(kind, A[name], x, y, d=d, g=g, s=so, b=b, rot=rot, flip=flip, blab=blab)

    def w(self, net, *pts):
        self.s.wire(net, *pts)

    def lab(self, net, pin, dx=0, dy=0, side="l"):
        """A label of net at pin, or at the end of a stub (dx, dy) from it; side: where its text goes."""
        x, y = pin
        if dx or dy:
            self.w(net, pin, (x + dx, y + dy))
        self.s.label(net, x + dx, y + dy, 0, 0 if side == "l" else 1)

    def sup(self, pin, up):
        """vdd (up) or vss (down) by a short stub and a label at the source."""
        x, y = pin
        net = "vdd" if up else "vss"
        y2 = y - 20 if up else y + 20
        self.w(net, pin, (x, y2))
        self.s.label(net, x, y2, 0, 1)

    def cap(self, net, x, y):
        """The net's {cwire} capacitor, its top pin at (x, y) on a wire of the net."""
        self.s.cap(A[CAP[net]], x, y, net)

    def inv(self, pn, nn, X, yt, yb, ain=None, mirror=False):
        """Inverter at column X: pmos at yt over nmos at yb; returns (input point, output point).
        mirror: gates on the right (drawn right to left)."""
        o = "vr" if mirror else "v"
        p = self.dev(pn, X, yt, o)
        n = self.dev(nn, X, yb, o)
        a, y = NETS[pn][1], NETS[pn][0]
        sx = X - 20 if mirror else X + 20
        gx = X + 50 if mirror else X - 50
        mid = (yt + yb) // 2
        self.w(y, p["d"], (sx, mid), n["d"])
        pts = [p["g"], (gx, yt)] + ([(gx, ain)] if ain is not None else []) + [(gx, mid), (gx, yb), n["g"]]
        self.w(a, *pts)
        self.sup(p["s"], True)
        self.sup(n["s"], False)
        return (gx, mid if ain is None else ain), (sx, mid)

    def tg(self, pn, nn, XC, yc, left, right, pl="gt_dl", nl="gb_dl"):
        """Horizontal pass gate centred at (XC, yc): pmos above (gate on top), nmos below (gate below);
        the nets left and right are joined by verticals at XC -+ 60. Returns (left point, right point,
        pmos gate, nmos gate)."""
        p = self.dev(pn, XC, yc - 60, pl)
        n = self.dev(nn, XC, yc + 60, nl)
        lp = p["d"] if pl == "gt_dl" else p["s"]
        rp = p["s"] if pl == "gt_dl" else p["d"]
        ln = n["d"] if nl == "gb_dl" else n["s"]
        rn = n["s"] if nl == "gb_dl" else n["d"]
        self.w(left, lp, (XC - 60, lp[1]), (XC - 60, yc), (XC - 60, ln[1]), ln)
        self.w(right, rp, (XC + 60, rp[1]), (XC + 60, yc), (XC + 60, rn[1]), rn)
        return (XC - 60, yc), (XC + 60, yc), p["g"], n["g"]


def flipflop(D, ox, oy, pre, clk):
    """One flip-flop and its outputs; pre 'u' or 'd'; device numbers from the up flip-flop's (N1..N21,
    N43..N50), offset for dn."""
    off, offo = (0, 0) if pre == "u" else (21, 8)
    N = lambda k: ("N71" if pre == "u" else "N72") if k == 71 else "N%d" % (k + (off if k <= 21 else offo))
    net = lambda t: pre + "_" + t
    YT, YM, YB = oy - 180, oy - 60, oy + 60
    UP, LO = oy - 120, oy
    LT, LB, LM = oy + 300, oy + 540, oy + 420  # lower tier: inverter rows and the middle
    w, lab, cap = D.w, D.lab, D.cap
    ckb = net("ckb")
    # clock inverter clk -> ckb
    i, o = D.inv(N(2), N(1), ox, YT, YB)
    w(clk, (ox - 300, YM), i)
    w(ckb, o, (ox + 60, YM), (ox + 110, YM))
    cap(ckb, ox + 60, YM)
    lab(ckb, (ox + 110, YM), side="r")
    # precharge pmos N3 (vdd -> a, gate clk) and the master nand (a, r4) -> ab
    XP, XN = ox + 260, ox + 460
    p3 = D.dev(N(3), XP, YT)
    D.sup(p3["s"], True)
    lab(clk, p3["g"])
    a, ab, abx = net("a"), net("ab"), net("ab_x")
    p6 = D.dev(N(6), XN, YT)
    p7 = D.dev(N(7), XN + 160, YT)
    n4 = D.dev(N(4), XN, YM)
    n5 = D.dev(N(5), XN, YB)
    for q in (p6, p7):
        D.sup(q["s"], True)
    D.sup(n5["s"], False)
    lab("r0", p7["g"])
    lab("r0", n5["g"])
    w(ab, p6["d"], (XN + 20, UP), n4["d"])
    w(ab, p7["d"], (XN + 180, UP))
    w(ab, (XN + 20, UP), (XN + 180, UP), (XN + 220, UP))
    w(abx, n4["s"], (XN + 20, LO), n5["d"])
    w(abx, (XN + 20, LO), (XN + 90, LO))
    cap(abx, XN + 90, LO)
    w(a, p6["g"], (XN - 50, YT), (XN - 50, UP), (XN - 50, YM), n4["g"])
    w(a, p3["d"], (XP + 20, UP), (XP + 80, UP), (XN - 50, UP))
    cap(a, XP + 80, UP)
    # slave pass gate ab -> s (N12 nmos, N13 pmos; d = ab on the left)
    XT2 = XN + 400
    l2, r2, g13, g12 = D.tg(N(13), N(12), XT2, UP, ab, net("s"))
    w(ab, (XN + 220, UP), (XN + 270, UP), l2)
    cap(ab, XN + 270, UP)
    lab(ckb, g13, 0, -30, "r")
    lab(clk, g12, 0, 30, "r")
    # set pmos N71 (vdd -> s, gate r0) and the inverter s -> q: N16 (pmos), N14 (nmos)
    s_, q = net("s"), net("q")
    XR = XT2 + 240
    XS = XT2 + 120
    p71 = D.dev(N(71), XS, YT)
    D.sup(p71["s"], True)
    lab("r0", p71["g"])
    w(s_, p71["d"], (XS + 20, UP))
    ia_s, q_out = D.inv(N(16), N(14), XR, YT, YB, ain=UP)
    w(s_, r2, (XT2 + 110, UP), (XS + 20, UP), (XR - 80, UP), ia_s)
    cap(s_, XT2 + 110, UP)
    w(q, q_out, (XR + 20, LO), (XR + 180, LO))
    # true output: q -> i1 -> up
    XO = XR + 440
    i1 = net("i1")
    out = "up" if pre == "u" else "dn"
    outb = "upb" if pre == "u" else "dnb"
    ia, ya = D.inv(N(44), N(43), XO, YT, YB, ain=LO)
    lab(q, (XR + 240, LO), 0, -50, "r")
    w(q, (XR + 180, LO), (XR + 240, LO), (XR + 280, LO), ia)
    cap(q, XR + 280, LO)
    ib, yb_ = D.inv(N(46), N(45), XO + 240, YT, YB)
    w(i1, ya, (XO + 90, YM), ib)
    cap(i1, XO + 90, YM)
    w(out, yb_, (XO + 330, YM), (XO + 400, YM))
    cap(out, XO + 330, YM)
    D.s.port("opin", out, XO + 400, YM)
    # lower tier: master keeper, inverter ab -> af (mirrored) and pass gate af -> a (N10 nmos, N11 pmos, d = a)
    af = net("af")
    XK = XN + 170
    ka, ko = D.inv(N(9), N(8), XK, LT, LB, mirror=True)
    w(ab, (XN + 220, UP), (XN + 220, LT))
    XT1 = XP + 170
    l1, r1, g11, g10 = D.tg(N(11), N(10), XT1, LM, a, af)
    w(a, (XP + 20, UP), (XP + 20, LM), l1)
    w(af, r1, (XK - 110, LM), ko)
    cap(af, XK - 110, LM)
    lab(ckb, g11, 0, -30, "r")
    lab(clk, g10, 0, 30, "r")
    # slave keeper: inverter q -> sf (mirrored), pass gate sf -> s (N20 nmos gate ckb, N21 pmos gate clk; d = s)
    sf = net("sf")
    XK2 = XR + 190
    ka2, ko2 = D.inv(N(19), N(18), XK2, LT, LB, mirror=True)
    w(q, (XR + 240, LO), (XR + 240, LT))
    XT3 = XR - 20
    l3, r3, g21, g20 = D.tg(N(21), N(20), XT3, LM, s_, sf)
    w(s_, (XR - 80, UP), (XR - 80, YB), l3)
    w(sf, r3, (XR + 80, LM), ko2)
    cap(sf, XR + 80, LM)
    lab(clk, g21, 0, -30, "r")
    lab(ckb, g20, 0, 30, "r")
    # complement output: always-on pass gate q -> t1 (N47 nmos gate vdd, N48 pmos gate vss; d = q), t1 -> upb
    t1 = net("t1")
    XT4 = XO + 40
    l4, r4, g48, g47 = D.tg(N(48), N(47), XT4, LM, q, t1)
    w(q, (XR + 240, LT), (XR + 240, LM), l4)
    lab("vss", g48, 0, -30, "r")
    lab("vdd", g47, 0, 30, "r")
    ic, yc = D.inv(N(50), N(49), XO + 240, LT, LB)
    w(t1, r4, (XT4 + 100, LM), ic)
    cap(t1, XT4 + 100, LM)
    w(outb, yc, (XO + 330, LM), (XO + 400, LM))
    cap(outb, XO + 330, LM)
    D.s.port("opin", outb, XO + 400, LM)
    for t, px, py in (("a", XP + 130, UP), ("ab", XN + 80, UP), ("ab_x", XN + 60, LO), ("af", XK - 50, LM),
                      ("s", XT2 + 140, UP), ("sf", XR + 130, LM), ("i1", XO + 150, YM),
                      ("t1", XO + 170, LM)):
        D.s.name(net(t), px, py)


def reset(D, ox, oy):
    """r0 = nand(u_q, d_q), active low, to the master nands and the set pmos of both flip-flops by label."""
    YT, YM, YB, UP, LO = oy - 180, oy - 60, oy + 60, oy - 120, oy
    w, lab, cap = D.w, D.lab, D.cap
    XN = ox
    p61 = D.dev("N61", XN, YT)
    p62 = D.dev("N62", XN + 160, YT)
    n59 = D.dev("N59", XN, YM)
    n60 = D.dev("N60", XN, YB)
    for q in (p61, p62):
        D.sup(q["s"], True)
    D.sup(n60["s"], False)
    lab("d_q", p62["g"])
    lab("d_q", n60["g"])
    w("u_q", p61["g"], (XN - 50, YT), (XN - 50, UP), (XN - 50, YM), n59["g"])
    lab("u_q", (XN - 50, UP), -40, 0, "l")
    w("r0_x", n59["s"], (XN + 20, LO), n60["d"])
    w("r0_x", (XN + 20, LO), (XN + 90, LO))
    cap("r0_x", XN + 90, LO)
    w("r0", p61["d"], (XN + 20, UP), n59["d"])
    w("r0", p62["d"], (XN + 180, UP))
    w("r0", (XN + 20, UP), (XN + 180, UP), (XN + 240, UP), (XN + 320, UP))
    cap("r0", XN + 240, UP)
    lab("r0", (XN + 320, UP), side="r")
    D.s.name("r0_x", XN + 60, LO)


def main(out):
    s = Sch(notes_line(pfd_notes.text(), 2050, -300))
    D = Draw(s)
    # ports first, in the order of the .subckt line (up upb dn dnb are placed by the flip-flops)
    s.port("ipin", "ref", -300, -60)
    s.port("ipin", "fb", -300, 1600)
    flipflop(D, 0, 0, "u", "ref")
    flipflop(D, 0, 1660, "d", "fb")
    reset(D, 460, 1060)
    s.port("iopin", "vdd", -300, -300, flip=1)
    s.port("iopin", "vss", -300, -260, flip=1)
    for net, y in (("vdd", -300), ("vss", -260)):
        s.wire(net, (-300, y), (-240, y))
        s.label(net, -240, y, 0, 1)
    open(out, "w").write(s.text())


if __name__ == "__main__":
    main(sys.argv[1])

