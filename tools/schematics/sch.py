"""A small writer of xschem schematics: devices, wires, labels and pins by coordinates, with checks.

Wires are given as polylines of a net. Before writing, every segment is split at each endpoint or pin of the
same net that lies inside it (xschem joins wires at endpoints only), and the drawing is checked: no point of one
net on a wire or pin of another, every device pin reached by a wire or a label, every net one connected piece
(pieces of one name may be joined by labels of that name).
"""
import re

# Pin offsets of the symbols at rotation 0, flip 0.
SYMPINS = {
    "nfet.sym": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet.sym": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "capa.sym": {"p": (0, -30), "m": (0, 30)},
    "lab_pin.sym": {"p": (0, 0)},
    "ipin.sym": {"p": (0, 0)},
    "opin.sym": {"p": (0, 0)},
    "iopin.sym": {"p": (0, 0)},
    "lab_wire.sym": {"p": (0, 0)},
}


def xform(rot, flip, x, y):
    if flip:
        x = -x
    if rot == 0:
        return x, y
    if rot == 1:
        return -y, x
    if rot == 2:
        return -x, -y
    return y, -x


class Sch:
    def __init__(self, notes_line):
        self.notes = notes_line  # the code_shown C line, kept byte for byte
        self.inst = []  # (sym, x, y, rot, flip, attrs, {pin: net})
        self.pins = []  # (x, y, net, owner)
        self.wires = []  # (net, x1, y1, x2, y2)
        self.nl = 0
        self.ports = []

    # ---- placing
    def _place(self, sym, x, y, rot, flip, attrs, nets):
        self.inst.append((sym, x, y, rot, flip, attrs, nets))
        out = {}
        for p, net in nets.items():
            dx, dy = xform(rot, flip, *SYMPINS[sym][p])
            self.pins.append((x + dx, y + dy, net, attrs.split()[0]))
            out[p] = (x + dx, y + dy)
        return out

    def port(self, kind, net, x, y, flip=0):
        self.ports.append(net)
        self._place(kind + ".sym", x, y, 0, flip, "name=p%d lab=%s" % (len(self.ports), net), {"p": net})
        return (x, y)

    def label(self, net, x, y, rot=0, flip=0):
        self.nl += 1
        self._place("lab_pin.sym", x, y, rot, flip, "name=l%d sig_type=std_logic lab=%s" % (self.nl, net), {"p": net})

    def name(self, net, x, y):
        """A wire name (lab_wire) at (x, y) on a wire of net: shows the node's name in the drawing."""
        self.nw = getattr(self, "nw", 0) + 1
        self._place("lab_wire.sym", x, y, 0, 0, "name=w%d sig_type=std_logic lab=%s" % (self.nw, net), {"p": net})

    def mos(self, kind, attrs, x, y, d, g, s, b, rot=0, flip=0, blab=None):
        """kind 'n' or 'p'; attrs 'name=.. model=.. nfin=.. l=..'. blab: where the body label's text goes."""
        sym = "nfet.sym" if kind == "n" else "pfet.sym"
        pins = self._place(sym, x, y, rot, flip, attrs, {"d": d, "g": g, "s": s, "b": b})
        if blab is not None:
            bx, by = pins["b"]
            if blab == "r":
                self.label(b, bx, by, 0, 1)
            elif blab == "l":
                self.label(b, bx, by, 0, 0)
            else:  # a stub (dx, dy, side) from the body pin, then the label
                dx, dy, side = blab
                self.wire(b, (bx, by), (bx + dx, by + dy))
                self.label(b, bx + dx, by + dy, 0, 1 if side == "r" else 0)
        return pins

    def cap(self, attrs, x, y, p, m="vss", mlab=True):
        """Capacitor whose top pin is at (x, y); its bottom pin gets a label of m unless mlab is False."""
        pins = self._place("capa.sym", x, y + 30, 0, 0, attrs, {"p": p, "m": m})
        if mlab:
            self.label(m, x, y + 60, 0, 1)
        return pins

    def wire(self, net, *pts):
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            assert x1 == x2 or y1 == y2, (net, pts)
            if (x1, y1) != (x2, y2):
                self.wires.append((net, x1, y1, x2, y2))

    # ---- checks and output
    @staticmethod
    def _inside(px, py, w):
        _, x1, y1, x2, y2 = w
        if x1 == x2 == px:
            return min(y1, y2) < py < max(y1, y2)
        if y1 == y2 == py:
            return min(x1, x2) < px < max(x1, x2)
        return False

    def _split(self):
        pts = {}
        for net, x1, y1, x2, y2 in self.wires:
            pts.setdefault(net, set()).update([(x1, y1), (x2, y2)])
        for x, y, net, _ in self.pins:
            pts.setdefault(net, set()).add((x, y))
        out = []
        for w in self.wires:
            net, x1, y1, x2, y2 = w
            cuts = sorted([p for p in pts[net] if self._inside(p[0], p[1], w)] + [(x1, y1), (x2, y2)])
            for a, b in zip(cuts, cuts[1:]):
                out.append((net, a[0], a[1], b[0], b[1]))
        self.wires = sorted(set(out))

    def check(self):
        self._split()
        errs = []
        owner = {}
        for net, x1, y1, x2, y2 in self.wires:
            for p in ((x1, y1), (x2, y2)):
                if owner.setdefault(p, net) != net:
                    errs.append("point %s of %s and %s" % (p, net, owner[p]))
        for x, y, net, who in self.pins:
            if owner.setdefault((x, y), net) != net:
                errs.append("pin %s of %s (%s) on %s" % ((x, y), net, who, owner[(x, y)]))
        for p, net in owner.items():
            for w in self.wires:
                if w[0] != net and self._inside(p[0], p[1], w):
                    errs.append("point %s of %s inside a wire of %s" % (p, net, w[0]))
        ends = {}
        for net, x1, y1, x2, y2 in self.wires:
            ends[(x1, y1)] = ends.get((x1, y1), 0) + 1
            ends[(x2, y2)] = ends.get((x2, y2), 0) + 1
        # pins at one point (pin on pin) are allowed only for a label on a device pin
        at = {}
        for x, y, net, who in self.pins:
            at.setdefault((x, y), []).append(who)
        for x, y, net, who in self.pins:
            if (x, y) not in ends and len(at[(x, y)]) < 2:
                errs.append("pin of %s (%s) at %s is unconnected" % (who, net, (x, y)))
        # connectivity per net: wires joined at shared endpoints; pins join what they touch; labels join by name
        parent = {}

        def find(a):
            while parent.setdefault(a, a) != a:
                parent[a] = parent.setdefault(parent[a], parent[a])
                a = parent[a]
            return a

        def join(a, b):
            parent[find(a)] = find(b)

        for net, x1, y1, x2, y2 in self.wires:
            join((x1, y1), (x2, y2))
        for x, y, net, who in self.pins:
            if who.startswith("name=l") or who.startswith("name=p") or who.startswith("name=w"):
                join((x, y), ("net", net))
        comps = {}
        for x, y, net, who in self.pins:
            comps.setdefault(net, set()).add(find((x, y)))
        for net, c in comps.items():
            if len(c) > 1:
                errs.append("net %s is in %d pieces" % (net, len(c)))
        return errs

    def text(self):
        errs = self.check()
        if errs:
            raise SystemExit("\n".join(errs))
        out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}", self.notes]
        for sym, x, y, rot, flip, attrs, nets in self.inst:
            out.append("C {%s} %g %g %d %d {%s}" % (sym, x, y, rot, flip, attrs))
        for net, x1, y1, x2, y2 in self.wires:
            out.append("N %g %g %g %g {lab=%s}" % (x1, y1, x2, y2, net))
        return "\n".join(out) + "\n"


def notes_of(path):
    """The code_shown C line of an existing schematic (it spans several lines)."""
    text = open(path).read()
    m = re.search(r"^C \{code_shown\.sym\}.*?\"\}$", text, re.S | re.M)
    return m.group(0)


def attrs_of(path):
    """name -> the attribute text of each device and capacitor C line of an existing schematic."""
    out = {}
    for m in re.finditer(r"^C \{(nfet|pfet|capa)\.sym\} \S+ \S+ \S+ \S+ \{(.*)\}$", open(path).read(), re.M):
        name = re.match(r"name=(\S+)", m.group(2)).group(1)
        out[name] = m.group(2)
    return out
