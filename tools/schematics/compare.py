#!/usr/bin/env python3
"""Compare two xschem netlists of one cell: same .subckt line (ports in order), same devices by name with the
same model/value and parameters, and the same nets on the same terminals, modulo a one-to-one renaming of the
nets that are not ports (mapped through the device terminals). Usage: compare.py BEFORE.spice AFTER.spice
Prints one line of result; exit 1 on any difference.
"""
import sys


def parse(path):
    sub, dev = None, {}
    for line in open(path):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".subckt"):
            sub = line.split()[1:]
            continue
        if line.startswith(".") or sub is None:
            continue
        tok = line.split()
        name = tok[0]
        if name[0] in "Nn":
            nodes, rest = tok[1:5], tok[5:]
        elif name[0] in "Cc":
            nodes, rest = tok[1:3], tok[3:]
        else:
            raise SystemExit("%s: unknown device line %r" % (path, line))
        if name in dev:
            raise SystemExit("%s: device %s twice" % (path, name))
        dev[name] = (nodes, rest)
    if sub is None:
        raise SystemExit("%s: no .subckt line" % path)
    return sub, dev


def main():
    a_sub, a = parse(sys.argv[1])
    b_sub, b = parse(sys.argv[2])
    errs = []
    if a_sub != b_sub:
        errs.append("subckt line differs: %s / %s" % (a_sub, b_sub))
    ports = set(a_sub[1:])
    if set(a) != set(b):
        errs.append("devices only before: %s; only after: %s" % (sorted(set(a) - set(b)), sorted(set(b) - set(a))))
    fwd, back = {}, {}
    for name in sorted(set(a) & set(b)):
        (na, ra), (nb, rb) = a[name], b[name]
        if ra != rb:
            errs.append("%s: parameters %s / %s" % (name, ra, rb))
        for term, (x, y) in enumerate(zip(na, nb)):
            if x in ports or y in ports:
                if x != y:
                    errs.append("%s terminal %d: %s / %s (a port must keep its name)" % (name, term + 1, x, y))
                continue
            if fwd.setdefault(x, y) != y or back.setdefault(y, x) != x:
                errs.append("%s terminal %d: net %s -> %s breaks the one-to-one map (%s -> %s, %s <- %s)"
                            % (name, term + 1, x, y, x, fwd[x], y, back[y]))
    renamed = sorted("%s->%s" % kv for kv in fwd.items() if kv[0] != kv[1])
    if errs:
        print("DIFFERENT: " + "; ".join(errs))
        sys.exit(1)
    print("SAME: %d devices, ports %s, %d local nets (%d renamed: %s)"
          % (len(a), " ".join(a_sub[1:]), len(fwd), len(renamed), " ".join(renamed) if renamed else "none"))


if __name__ == "__main__":
    main()
