#!/usr/bin/env python3
"""Draws cells/cp.sch. Main band between one vdd rail (top) and one vss rail (bottom), left to right: the
reference mirrors (vbpf diode and its copy into the vbn diode, the vbp diode) with the trim stacks that A1 (oa)
and A3 (ob) steer into them; the base leg and the binary legs icp0..icp3, each a pmos source on px over a pmos
gate network (pass gate from vbp, pull-up) and an nmos sink on ny over its gate network (pass gate from vbn,
pull-down); the steering switches (px and ny to vctl or to dum, with the pmos helpers); A2, the follower that
drives dum; the replica leg pair (rpx, rep, rny) and its pass gate into dum; A1 (rep against dum, output oa);
the servo leg Nr (pcs, nd, nrs) and A3 (nd against dum, output ob). Lower band: the enable inverter and each
leg's gate logic (eb_k = NAND(icp_k, en), e_k), under its leg, and the four switch drivers under the switches."""
import re
import sys

from sch import Sch, attrs_of, notes_of

VDD, VSS = 0, 800  # main band rails
PXY, NYY = 160, 640  # the px and ny buses
YT, YB = 80, 720  # rows of the top (pmos) and bottom (nmos) devices
V2, S2 = 1000, 1500  # lower band rails
XL = -700

CAPS = {}  # net -> [cap names], from the netlist before the drawing


def main(out):
    src = "orig/cp.sch"
    A = attrs_of(src)
    for line in open("before/cp.spice"):
        t = line.split()
        if t and t[0][0] == "C" and not line.startswith("*"):
            CAPS.setdefault(t[1], []).append(t[0])
    notes = re.sub(r"^C \{code_shown\.sym\} \S+ \S+ ", "C {code_shown.sym} %d -1800 " % XL, notes_of(src))
    s = Sch(notes)
    used = set()

    def cap(net, x, y):
        nm = [n for n in CAPS[net] if n.startswith("Cw")][0]
        CAPS[net].remove(nm)
        used.add(nm)
        s.cap(A[nm], x, y, net)

    def P(nm, cx, y, d, g, sn, gate="l", flipud=False):
        """pmos with its d/s line at x=cx; source on top unless flipud (drain on top)."""
        used.add(nm)
        if not flipud:
            rot, flip, x = (2, 1, cx - 20) if gate == "l" else (2, 0, cx + 20)
        else:
            rot, flip, x = (0, 0, cx - 20) if gate == "l" else (0, 1, cx + 20)
        return s.mos("p", A[nm], x, y, d=d, g=g, s=sn, b="vdd", rot=rot, flip=flip,
                     blab="r" if gate == "l" else "l")

    def N(nm, cx, y, d, g, sn, gate="l", flipud=False):
        """nmos with its d/s line at x=cx; drain on top unless flipud (source on top)."""
        used.add(nm)
        if not flipud:
            rot, flip, x = (0, 0, cx - 20) if gate == "l" else (0, 1, cx + 20)
        else:
            rot, flip, x = (2, 1, cx - 20) if gate == "l" else (2, 0, cx + 20)
        return s.mos("n", A[nm], x, y, d=d, g=g, s=sn, b="vss", rot=rot, flip=flip,
                     blab="r" if gate == "l" else "l")

    def glab(pins, net, side="l"):
        s.label(net, *pins["g"], 0, 0 if side == "l" else 1)

    top_x, bot_x, top2_x, bot2_x = [], [], [], []  # columns that reach the rails

    # ---- ports: inputs on the left edge of the lower band, vbcp on the left of the main band, vctl on the right
    s.port("ipin", "up", XL, 1560)
    s.port("ipin", "upb", XL, 1620)
    s.port("ipin", "dn", XL, 1680)
    s.port("ipin", "dnb", XL, 1740)
    s.port("ipin", "en", XL, 1240)
    for k in range(4):
        s.port("ipin", "icp%d" % k, XL, 1300 + 60 * k)
    s.port("ipin", "vbcp", XL, YB)
    # vctl, vdd, vss placed below, once the right edge is known
    for i, net in enumerate(("up", "upb", "dn", "dnb")):
        s.wire(net, (XL, 1560 + 60 * i), (XL + 80, 1560 + 60 * i))
        s.label(net, XL + 80, 1560 + 60 * i, 0, 1)
    for k in range(4):
        y = 1300 + 60 * k
        s.wire("icp%d" % k, (XL, y), (XL + 80, y))
        s.label("icp%d" % k, XL + 80, y, 0, 1)

    # ---- reference mirrors: vbpf diode (N31) over its 10 uA copy (N30 on vbcp); N32 copies vbpf into the vbn diode N33
    c = -560
    p31 = P("N31", c, YT, "vbpf", "vbpf", "vdd", gate="r")
    n30 = N("N30", c, YB, "vbpf", "vbcp", "vss", gate="l")
    top_x.append(c); bot_x.append(c)
    s.wire("vbcp", (XL, YB), n30["g"])
    s.wire("vbpf", p31["d"], (c, 140), (c, 400), n30["d"])
    s.wire("vbpf", p31["g"], (c + 80, YT), (c + 80, 140), (c, 140))
    s.wire("vbpf", (c + 80, YT), (c + 160, YT))
    s.wire("vbpf", (c, 400), (c + 60, 400))
    cap("vbpf", c + 60, 400)
    s.name("vbpf", c + 30, 400)
    c2 = c + 200
    p32 = P("N32", c2, YT, "vbn", "vbpf", "vdd", gate="l")
    n33 = N("N33", c2, YB, "vbn", "vbn", "vss", gate="r")
    top_x.append(c2); bot_x.append(c2)
    s.wire("vbn", p32["d"], (c2, 400), (c2, 660), n33["d"])
    s.wire("vbn", n33["g"], (c2 + 80, YB), (c2 + 80, 660), (c2, 660))
    # A3's trim stacks on vbn: N142 (vbpf) / N143 (ob) from vdd, N145 (ob) / N144 (vbn) to vss
    c3 = c2 + 200
    p142 = P("N142", c3, YT, "pty", "vbpf", "vdd", gate="r")
    p143 = P("N143", c3, 230, "vbn", "ob", "pty", gate="r")
    n145 = N("N145", c3, 570, "vbn", "ob", "nty", gate="r")
    n144 = N("N144", c3, YB, "nty", "vbn", "vss", gate="r")
    top_x.append(c3); bot_x.append(c3)
    glab(p142, "vbpf", "r")
    glab(p143, "ob", "r")
    glab(n145, "ob", "r")
    glab(n144, "vbn", "r")
    s.wire("pty", p142["d"], p143["s"])
    s.name("pty", c3, 180)
    s.wire("nty", n145["s"], n144["d"])
    s.name("nty", c3, 620)
    s.wire("vbn", p143["d"], (c3, 400), n145["d"])
    s.wire("vbn", (c2, 400), (c2 + 60, 400), (c3, 400))
    cap("vbn", c2 + 60, 400)
    s.name("vbn", c2 + 130, 400)
    s.label("vbn", c2, 400, 0, 0)
    # vbp diode N35 over its copy N34 (vbcp); A1's trim stacks N105 (vbpf) / N106 (oa), N108 (oa) / N107 (vbn)
    c4 = c3 + 260
    p35 = P("N35", c4, YT, "vbp", "vbp", "vdd", gate="r")
    n34 = N("N34", c4, YB, "vbp", "vbcp", "vss", gate="r")
    top_x.append(c4); bot_x.append(c4)
    glab(n34, "vbcp", "r")
    s.wire("vbp", p35["d"], (c4, 140), (c4, 400), n34["d"])
    s.wire("vbp", p35["g"], (c4 + 80, YT), (c4 + 80, 140), (c4, 140))
    c5 = c4 + 200
    p105 = P("N105", c5, YT, "ptx", "vbpf", "vdd", gate="r")
    p106 = P("N106", c5, 230, "vbp", "oa", "ptx", gate="r")
    n108 = N("N108", c5, 570, "vbp", "oa", "ntx", gate="r")
    n107 = N("N107", c5, YB, "ntx", "vbn", "vss", gate="r")
    top_x.append(c5); bot_x.append(c5)
    glab(p105, "vbpf", "r")
    glab(p106, "oa", "r")
    glab(n108, "oa", "r")
    glab(n107, "vbn", "r")
    s.wire("ptx", p105["d"], p106["s"])
    s.name("ptx", c5, 180)
    s.wire("ntx", n108["s"], n107["d"])
    s.name("ntx", c5, 620)
    s.wire("vbp", p106["d"], (c5, 400), n108["d"])
    s.wire("vbp", (c4, 400), (c4 + 60, 400), (c5, 400))
    cap("vbp", c4 + 60, 400)
    s.label("vbp", c4, 400, 0, 0)
    s.name("vbp", c4 + 130, 400)
    # caps of the trim stacks' inner nodes, beside them
    s.wire("pty", (c3, 180), (c3 - 110, 180))
    cap("pty", c3 - 110, 180)
    s.wire("ptx", (c5, 180), (c5 - 110, 180))
    cap("ptx", c5 - 110, 180)

    # ---- the legs: base leg (en/enb, gpb/gnb) and binary legs k (e_k/eb_k, gp_k/gn_k)
    legs = [("b", "N43", "N39", "N40", "N41", "N42", "N36", "N37", "N38", "gpb", "gnb", "en", "enb")]
    for k in range(4):
        b = 44 + 8 * k
        legs.append((str(k), "N%d" % (b + 7), "N%d" % (b + 3), "N%d" % (b + 4), "N%d" % (b + 5), "N%d" % (b + 6),
                     "N%d" % b, "N%d" % (b + 1), "N%d" % (b + 2), "gp%d" % k, "gn%d" % k, "e%d" % k, "eb%d" % k))
    X0 = c5 + 240
    W = 480
    for i, (tag, np_, pgn, pgp, pu, nn, ngn, ngp, pd, gp, gn, e, eb) in enumerate(legs):
        x0 = X0 + i * W
        # pmos source leg on px, its pull-up and its pass gate from vbp
        lp = P(np_, x0 + 360, YT, "px", gp, "vdd", gate="l")
        up = P(pu, x0 + 140, YT, gp, e, "vdd", gate="l")
        top_x += [x0 + 360, x0 + 140]
        glab(up, e)
        s.wire("px", lp["d"], (x0 + 360, PXY))
        a = N(pgn, x0 + 60, 270, "vbp", e, gp, gate="l")
        bq = P(pgp, x0 + 180, 270, "vbp", eb, gp, gate="r", flipud=True)
        glab(a, e)
        glab(bq, eb, "r")
        s.wire("vbp", a["d"], (x0 + 60, 210), (x0 + 180, 210), bq["d"])
        s.label("vbp", x0 + 120, 210, 0, 0)
        s.wire(gp, a["s"], (x0 + 60, 330), (x0 + 180, 330), bq["s"])
        s.wire(gp, (x0 + 180, 330), (x0 + 290, 330), (x0 + 290, 130), (x0 + 290, YT), lp["g"])
        s.wire(gp, up["d"], (x0 + 140, 130), (x0 + 290, 130))
        cap(gp, x0 + 290, 330)
        s.name(gp, x0 + 230, 330)
        # nmos sink leg on ny, its pull-down and its pass gate from vbn
        ln = N(nn, x0 + 360, YB, "ny", gn, "vss", gate="l")
        dn_ = N(pd, x0 + 140, YB, gn, eb, "vss", gate="l")
        bot_x += [x0 + 360, x0 + 140]
        glab(dn_, eb)
        s.wire("ny", ln["d"], (x0 + 360, NYY))
        a = N(ngn, x0 + 60, 490, "vbn", e, gn, gate="l")
        bq = P(ngp, x0 + 180, 490, "vbn", eb, gn, gate="r", flipud=True)
        glab(a, e)
        glab(bq, eb, "r")
        s.wire("vbn", a["d"], (x0 + 60, 430), (x0 + 180, 430), bq["d"])
        s.label("vbn", x0 + 120, 430, 0, 0)
        s.wire(gn, a["s"], (x0 + 60, 550), (x0 + 180, 550), bq["s"])
        s.wire(gn, (x0 + 180, 550), (x0 + 290, 550), (x0 + 290, 670), (x0 + 290, YB), ln["g"])
        s.wire(gn, dn_["d"], (x0 + 140, 670), (x0 + 290, 670))
        cap(gn, x0 + 230, 550)
        s.name(gn, x0 + 270, 550)
    s.name("gpb", X0 + 290, 250)
    s.name("gnb", X0 + 290, 600)
    XS = X0 + len(legs) * W + 100  # the steering switches
    s.wire("px", (X0 + 360, PXY), (XS + 280, PXY))
    s.wire("ny", (X0 + 360, NYY), (XS + 420, NYY))
    s.name("px", XS - 200, PXY)
    s.name("ny", XS - 200, NYY)
    cap("px", XS - 160, PXY)
    cap("ny", XS - 80, NYY)

    # ---- steering: px -> vctl (N84, gs1) / dum (N85, gs2); ny -> vctl (N86, gs3; helper N88, gs4) / dum (N87,
    # gs4; helper N89, gs3)
    v = XS
    d_ = XS + 280
    s84 = P("N84", v, 230, "px", "gs1", "vctl", gate="l", flipud=True)
    s86 = N("N86", v, 570, "ny", "gs3", "vctl", gate="l", flipud=True)
    s88 = P("N88", v + 140, 570, "ny", "gs4", "vctl", gate="l")
    glab(s84, "gs1"); glab(s86, "gs3"); glab(s88, "gs4")
    s.wire("px", (v, PXY), s84["d"])
    s.wire("ny", (v, NYY), s86["d"])
    s.wire("ny", (v + 140, NYY), s88["d"])
    s.wire("vctl", s84["s"], (v, 400), (v, 480), s86["s"])
    s.wire("vctl", (v, 480), (v + 140, 480), s88["s"])
    s.wire("vctl", (v, 400), (v + 70, 400))
    cap("vctl", v + 70, 400)
    s.label("vctl", v, 400, 0, 0)
    s85 = P("N85", d_, 230, "px", "gs2", "dum", gate="l", flipud=True)
    s87 = N("N87", d_, 570, "ny", "gs4", "dum", gate="l", flipud=True)
    s89 = P("N89", d_ + 140, 570, "ny", "gs3", "dum", gate="l")
    glab(s85, "gs2"); glab(s87, "gs4"); glab(s89, "gs3")
    s.wire("px", (d_, PXY), s85["d"])
    s.wire("ny", (d_, NYY), s87["d"])
    s.wire("ny", (d_ + 140, NYY), s89["d"])
    s.wire("dum", s85["s"], (d_, 400), (d_, 480), s87["s"])
    s.wire("dum", (d_, 480), (d_ + 140, 480), s89["s"])
    s.wire("dum", (d_, 400), (d_ + 70, 400))
    s.label("dum", d_ + 70, 400, 0, 1)
    s.name("dum", d_ + 35, 400)

    def amp(x, dev, n1, out, n2, ina, inb, outcaps=()):
        """Complementary pseudo-differential pair with mirror loads: columns n1 (pmos diode over the ina nmos),
        out (pmos mirror over the inb nmos), out (inb pmos over the nmos mirror), n2 (ina pmos over the nmos
        diode). dev: pt1 nb1 pt2 nb2 pt3 nb3 pt4 nb4."""
        pt1, nb1, pt2, nb2, pt3, nb3, pt4, nb4 = dev
        k0, k1, k2, k3 = x, x + 200, x + 400, x + 600
        a = P(pt1, k0, YT, n1, n1, "vdd", gate="r")
        b = N(nb1, k0, YB, n1, ina, "vss", gate="l")
        c_ = P(pt2, k1, YT, out, n1, "vdd", gate="l")
        d = N(nb2, k1, YB, out, inb, "vss", gate="l")
        e = P(pt3, k2, YT, out, inb, "vdd", gate="r")
        f = N(nb3, k2, YB, out, n2, "vss", gate="r")
        g = P(pt4, k3, YT, n2, ina, "vdd", gate="r")
        h = N(nb4, k3, YB, n2, n2, "vss", gate="l")
        top_x.extend([k0, k1, k2, k3]); bot_x.extend([k0, k1, k2, k3])
        glab(b, ina); glab(d, inb); glab(e, inb, "r"); glab(g, ina, "r")
        s.wire(n1, a["d"], (k0, 140), (k0, 400), b["d"])
        s.wire(n1, a["g"], (k0 + 80, YT), (k0 + 80, 140), (k0, 140))
        s.wire(n1, (k0 + 80, YT), c_["g"])
        s.wire(n1, (k0, 400), (k0 + 60, 400))
        cap(n1, k0 + 60, 400)
        s.name(n1, k0 + 30, 400)
        s.wire(out, c_["d"], (k1, 400), d["d"])
        s.wire(out, e["d"], (k2, 300), (k2, 400), f["d"])
        s.wire(out, (k1, 300), (k1 + 100, 300), (k2, 300))
        for j, cn in enumerate(outcaps):
            cx = k1 + 30 + 60 * j
            s.cap(A[cn], cx, 300, out)
            used.add(cn)
            CAPS[out].remove(cn)
        s.name(out, k1 + 40, 300)
        s.wire(n2, g["d"], (k3, 400), (k3, 660), h["d"])
        s.wire(n2, h["g"], (k3 - 80, YB), (k3 - 80, 660), (k3, 660))
        s.wire(n2, (k3 - 80, YB), f["g"])
        s.wire(n2, (k3, 400), (k3 + 60, 400))
        cap(n2, k3 + 60, 400)
        s.name(n2, k3 + 30, 400)
        return (k1, 400), (k2, 250)

    # ---- A2: the dum follower (vctl against dum) and its inverter N122/N121 onto dum, with Cd
    XA2 = d_ + 420
    o1l, o1r = amp(XA2, ("N112", "N111", "N113", "N110", "N115", "N118", "N116", "N117"), "fa", "o1", "fb",
                   "dum", "vctl", outcaps=["Cw40"])
    ki = XA2 + 860
    ip = P("N122", ki, YT, "dum", "o1", "vdd", gate="l")
    inn = N("N121", ki, YB, "dum", "o1", "vss", gate="l")
    top_x.append(ki); bot_x.append(ki)
    s.wire("o1", o1r, (ki - 100, 250))
    s.wire("o1", ip["g"], (ki - 100, YT), (ki - 100, 250), (ki - 100, YB), inn["g"])
    s.wire("dum", ip["d"], (ki, 400), inn["d"])
    s.wire("dum", (ki, 400), (ki + 80, 400), (ki + 160, 400), (ki + 240, 400))
    cap("dum", ki + 80, 400)
    s.cap(A["Cd"], ki + 160, 400, "dum"); used.add("Cd"); CAPS["dum"].remove("Cd")
    s.label("dum", ki + 240, 400, 0, 1)

    # ---- replica leg pair: N90 (gpb) over N91 (rpx -> rep), N92/N93 (rep -> rny), N94 (gnb); pass gate to dum
    kr = ki + 420
    r90 = P("N90", kr, YT, "rpx", "gpb", "vdd", gate="l")
    r91 = P("N91", kr, 200, "rep", "vss", "rpx", gate="l")
    r92 = N("N92", kr, 520, "rep", "vdd", "rny", gate="l")
    r93 = P("N93", kr + 120, 520, "rny", "vss", "rep", gate="r")
    r94 = N("N94", kr, YB, "rny", "gnb", "vss", gate="l")
    top_x.append(kr); bot_x.append(kr)
    glab(r90, "gpb"); glab(r91, "vss"); glab(r92, "vdd"); glab(r93, "vss", "r"); glab(r94, "gnb")
    s.wire("rpx", r90["d"], r91["s"])
    s.name("rpx", kr + 40, 140)
    s.wire("rep", r91["d"], (kr, 400), r92["d"])
    s.wire("rep", (kr, 460), (kr + 120, 460), r93["s"])
    s.wire("rny", r92["s"], (kr, 600), (kr, 660), r94["d"])
    s.wire("rny", (kr, 600), (kr + 120, 600), r93["d"])
    s.name("rny", kr + 40, 660)
    # pass gate rep -> dum: N119 (nmos, gate vdd) and N120 (pmos, gate vss), side by side
    kp = kr + 260
    pg1 = N("N119", kp, 340, "rep", "vdd", "dum", gate="l")
    pg2 = P("N120", kp + 140, 340, "rep", "vss", "dum", gate="r", flipud=True)
    glab(pg1, "vdd"); glab(pg2, "vss", "r")
    s.wire("rep", (kr, 400), (kr + 60, 400), (kr + 60, 280), (kp, 280), pg1["d"])
    s.wire("rep", (kp, 280), (kp + 140, 280), pg2["d"])
    s.wire("dum", pg1["s"], (kp, 420), (kp + 140, 420), pg2["s"])
    s.wire("dum", (kp + 70, 420), (kp + 70, 460))
    s.label("dum", kp + 70, 460, 0, 1)
    s.name("rep", kr + 60, 340)
    s.wire("rep", (kp + 140, 280), (kp + 320, 280))
    s.label("rep", kp + 320, 280, 0, 1)

    # ---- A1: rep against dum, output oa (Cc)
    XA1 = kp + 420
    amp(XA1, ("N98", "N96", "N99", "N97", "N102", "N104", "N101", "N103"), "a1", "oa", "b1", "dum", "rep",
        outcaps=["Cw41", "Cc"])

    # ---- the servo leg Nr: N132 (vbpf) over the cascode N133 (vbpf) onto nd, N131 (vdd) and N130 (vbn) to vss
    kn = XA1 + 860
    q132 = P("N132", kn, YT, "pcs", "vbpf", "vdd", gate="l")
    q133 = P("N133", kn, 230, "nd", "vbpf", "pcs", gate="l")
    q131 = N("N131", kn, 570, "nd", "vdd", "nrs", gate="l")
    q130 = N("N130", kn, YB, "nrs", "vbn", "vss", gate="l")
    top_x.append(kn); bot_x.append(kn)
    glab(q132, "vbpf"); glab(q133, "vbpf"); glab(q131, "vdd"); glab(q130, "vbn")
    s.wire("pcs", q132["d"], q133["s"])
    s.name("pcs", kn + 40, 180)
    s.wire("nrs", q131["s"], q130["d"])
    s.name("nrs", kn + 40, 620)
    s.wire("nd", q133["d"], (kn, 400), q131["d"])
    s.wire("nd", (kn, 400), (kn + 100, 400))
    s.label("nd", kn + 100, 400, 0, 1)
    s.name("nd", kn + 30, 400)
    cap("nd", kn + 70, 400)
    XA3 = kn + 300
    amp(XA3, ("N136", "N134", "N137", "N135", "N139", "N141", "N138", "N140"), "c1", "ob", "d1", "dum", "nd",
        outcaps=["Cw42", "Cc3"])
    XR = XA3 + 900

    # ---- inner-node caps on short stubs
    for net, x0, x, y in (("nty", c3, c3 - 60, 620), ("ntx", c5, c5 - 60, 620), ("rpx", kr, kr + 80, 140),
                          ("rny", kr, kr + 80, 660), ("pcs", kn, kn + 80, 180), ("nrs", kn, kn + 80, 620)):
        s.wire(net, (x0, y), (x, y))
        cap(net, x, y)
    cap("rep", kp + 260, 280)
    s.label("oa", XA1 + 400, 400, 0, 1)
    s.label("ob", XA3 + 400, 400, 0, 1)
    lower(s, A, cap, P, N, glab, X0, W, legs, XS, top2_x, bot2_x)
    XR = max(XR, XS + 1400)
    for xx in top_x:
        s.wire("vdd", (xx, VDD + 50), (xx, VDD))
    for xx in bot_x:
        s.wire("vss", (xx, VSS - 50), (xx, VSS))
    s.wire("vdd", (XL, VDD), *sorted((xx, VDD) for xx in top_x), (XR, VDD))
    s.wire("vss", (XL, VSS), *sorted((xx, VSS) for xx in bot_x), (XR, VSS))
    for xx in top2_x:
        s.wire("vdd", (xx, V2 + 50), (xx, V2))
    for xx in bot2_x:
        s.wire("vss", (xx, S2 - 50), (xx, S2))
    s.wire("vdd", (XL + 200, V2), *sorted((xx, V2) for xx in top2_x))
    s.wire("vss", (XL + 200, S2), *sorted((xx, S2) for xx in bot2_x))
    s.label("vdd", XL + 200, V2, 0, 0)
    s.label("vss", XL + 200, S2, 0, 0)
    s.port("opin", "vctl", XR, 400)
    s.wire("vctl", (XR - 100, 400), (XR, 400))
    s.label("vctl", XR - 100, 400, 0, 0)
    s.port("iopin", "vdd", XL, VDD, flip=1)
    s.port("iopin", "vss", XL, VSS, flip=1)
    left = [n for n, l in CAPS.items() if l]
    assert not left, left
    missing = set(A) - used
    assert not missing, sorted(missing)

    # instances in the order of the schematic before the drawing (ports, then devices and capacitors as they
    # were), so that xschem writes the netlist's lines in the same order; labels and wire names after them
    order = {nm: i for i, nm in enumerate(re.findall(r"^C \{(?:nfet|pfet|capa)\.sym\} \S+ \S+ \S+ \S+ \{name=(\S+)",
                                                     open(src).read(), re.M))}

    def key(inst):
        sym, nm = inst[0], inst[5].split()[0][5:]
        if sym in ("ipin.sym", "opin.sym", "iopin.sym"):
            return (0, 0)
        if nm in order:
            return (1, order[nm])
        return (2, 0)
    s.inst.sort(key=key)
    open(out, "w").write(s.text())


def inverter(s, cap, P, N, pn, nn, inp, out, c, top2_x, bot2_x, inwire=None, outlab=True):
    """A static inverter at column c of the lower band: input on a stub to the left, output to the right."""
    a = P(pn, c, 1080, out, inp, "vdd", gate="l")
    b = N(nn, c, 1420, out, inp, "vss", gate="l")
    top2_x.append(c); bot2_x.append(c)
    s.wire(inp, a["g"], (c - 80, 1080), (c - 80, 1240), (c - 80, 1420), b["g"])
    if inwire is None:
        s.wire(inp, (c - 80, 1240), (c - 120, 1240))
        s.label(inp, c - 120, 1240, 0, 0)
    s.wire(out, a["d"], (c, 1240), b["d"])
    s.wire(out, (c, 1240), (c + 40, 1240), (c + 80, 1240))
    cap(out, c + 40, 1240)
    if outlab:
        s.label(out, c + 80, 1240, 0, 1)


def lower(s, A, cap, P, N, glab, X0, W, legs, XS, top2_x, bot2_x):
    # enable inverter under the base leg: en (from the port) -> enb
    xb = X0 + 360
    s.wire("en", (XL, 1240), (xb - 80, 1240))
    inverter(s, cap, P, N, "N2", "N1", "en", "enb", xb, top2_x, bot2_x, inwire=True)
    # each binary leg: eb_k = NAND(icp_k, en) (N5, N6 pull-ups; N3 over N4), e_k its inverse (N8, N7)
    for k in range(4):
        x0 = X0 + (k + 1) * W
        b = 3 + 6 * k
        icp, eb, ebx, e = "icp%d" % k, "eb%d" % k, "eb%d_x" % k, "e%d" % k
        a, bb = x0 + 80, x0 + 200
        p5 = P("N%d" % (b + 2), a, 1080, eb, icp, "vdd", gate="l")
        p6 = P("N%d" % (b + 3), bb, 1080, eb, "en", "vdd", gate="r")
        n3 = N("N%d" % b, a, 1260, eb, icp, ebx, gate="l")
        n4 = N("N%d" % (b + 1), a, 1420, ebx, "en", "vss", gate="l")
        top2_x.extend([a, bb]); bot2_x.append(a)
        glab(p6, "en", "r"); glab(n4, "en")
        s.wire(icp, p5["g"], (a - 70, 1080), (a - 70, 1170), (a - 70, 1260), n3["g"])
        s.label(icp, a - 70, 1170, 0, 0)
        s.wire(eb, p5["d"], (a, 1160), (a, 1200), n3["d"])
        s.wire(eb, p6["d"], (bb, 1160), (a, 1160))
        s.wire(ebx, n3["s"], (a, 1320), n4["d"])
        s.wire(ebx, (a, 1320), (a + 60, 1320))
        cap(ebx, a + 60, 1320)
        s.name(ebx, a + 30, 1320)
        c = x0 + 360
        s.wire(eb, (a, 1200), (a + 150, 1200), (c - 80, 1200))
        cap(eb, a + 150, 1200)
        s.label(eb, a + 40, 1200, 0, 1)
        inverter(s, cap, P, N, "N%d" % (b + 5), "N%d" % (b + 4), eb, e, c, top2_x, bot2_x, inwire=True)
        s.wire(eb, (c - 80, 1200), (c - 80, 1240))
    # the switch drivers under the switches: gs1 = /up, gs2 = /upb, gs3 = /dnb, gs4 = /dn
    for j, (pn, nn, inp, out) in enumerate((("N77", "N76", "up", "gs1"), ("N79", "N78", "upb", "gs2"),
                                            ("N81", "N80", "dnb", "gs3"), ("N83", "N82", "dn", "gs4"))):
        inverter(s, cap, P, N, pn, nn, inp, out, XS + 140 + 360 * j, top2_x, bot2_x)


if __name__ == "__main__":
    main(sys.argv[1])
