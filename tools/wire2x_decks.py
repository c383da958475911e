#!/usr/bin/env python3
"""Checks that a doubled-wire-load run reached every deck: each ngspice deck that the run left carries the doubled cwire.

    python3 tools/wire2x_decks.py build/wire2x [--cwire 0.3e-15] [--config signoff/patap.toml]

`signoff sim ... --at cwire=X` sets the value two ways: a command bench's decks include the run folder's
header.spice, whose `.param cwire=X` comes after the corner's own parameters; a deck bench gets `.param cwire=X`
appended after its own lines (the last .param wins). A deck that set cwire itself after that, or that a bench wrote
without the header, would run at another load and give the nominal figure under the doubled run's name. So for
every deck (*.sp) under the run's spec/ folder this reads the deck and the files it includes (relative to the
deck's folder or the project's root), and fails unless its last assignment of cwire is X, no assignment holds
another value (the locked corners' 0.15e-15 above all), and some element uses {cwire}. It also fails when a bench
of the configuration has no run folder at a corner that its rows are judged at, or a run folder holds no deck,
or an assignment can't be read as a number. Prints one line a deck and a summary; exit 0 only when all hold.
"""
import argparse
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
_ASSIGN = re.compile(r"(?<![\w.])cwire\s*=\s*(\{[^}]*\}|'[^']*'|[^\s,)]+)", re.I)
_USE = re.compile(r"[{'][^}']*\bcwire\b", re.I)
_INCLUDE = re.compile(r"""^\s*\.inc\w*\s+['"]?([^'"\s]+)""", re.I)


class CheckError(Exception):
    pass


def spice_number(text):
    """A SPICE number (3e-16, 0.3e-15, 0.3f, 0.3fF) as a float; CheckError for anything else (an expression)."""
    word = text.strip().strip("{}'\" ").strip()
    m = _NUMBER.fullmatch(word)
    if not m:
        raise CheckError(f"cwire = {text!r} is not a plain number")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """The lines of a SPICE text with continuations (+) joined and comments (* and ; or $ tails) dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s(?:;|\$)\s", " " + line, maxsplit=1)[0].strip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def deck_lines(path, root=ROOT, seen=()):
    """The deck's logical lines with its includes read in, in order (each file once a chain)."""
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as exc:
        raise CheckError(f"cannot read {path}: {exc}") from None
    lines = []
    for line in logical_lines(text):
        m = _INCLUDE.match(line)
        if not m:
            lines.append(line)
            continue
        name = os.path.expandvars(m.group(1))
        cands = [name] if os.path.isabs(name) else [os.path.join(os.path.dirname(path), name), os.path.join(root, name)]
        found = next((c for c in cands if os.path.isfile(c)), None)
        if found is None:
            raise CheckError(f"{path}: the included file {name} is not there")
        found = os.path.realpath(found)
        if found not in seen:
            lines += deck_lines(found, root, (*seen, os.path.realpath(path)))
    return lines


def check_deck(path, want, root=ROOT, rel=1e-6):
    """(ok, text) for one deck: its effective cwire, every other assignment, and whether any element uses it."""
    lines = deck_lines(path, root)
    values = []
    for line in lines:
        for m in _ASSIGN.finditer(line):
            values.append(spice_number(m.group(1)))
    uses = any(_USE.search(line) for line in lines if not line.lower().startswith(".param"))
    if not values:
        return False, "no assignment of cwire"
    other = sorted({v for v in values if abs(v - want) > rel * abs(want)})
    last = values[-1]
    if abs(last - want) > rel * abs(want):
        return False, f"its last cwire is {last:.4g}, not {want:.4g}"
    if other:
        return False, f"it also assigns cwire = {', '.join(f'{v:.4g}' for v in other)}"
    if not uses:
        return False, "no element uses {cwire}"
    return True, f"cwire = {last:.4g} ({len(values)} assignment{'s' * (len(values) > 1)})"


def expected_folders(config, want):
    """{bench: [run folder names]} for every bench of the configuration, at the corners its rows are judged at
    (signoff's folder name: the point 'CORNER cwire=X' with every character outside [\\w.+-] made '_')."""
    with open(config, "rb") as fh:
        conf = tomllib.load(fh)
    inc = conf.get("include")
    if inc:
        limits_path = inc if os.path.isabs(inc) else os.path.join(ROOT, inc)
        with open(limits_path, "rb") as fh:
            limits = tomllib.load(fh)
    else:
        limits = conf
    corners = [c["name"] for c in limits.get("corner", []) + conf.get("corner", [])]
    rows = limits.get("spec", []) + conf.get("spec", [])
    out = {}
    for bench in conf.get("bench", []):
        name = bench["name"]
        judged = [r.get("corners") or corners for r in rows if r["figure"].split(".")[0] == name]
        at = list(dict.fromkeys(c for cs in judged for c in cs)) or corners
        out[name] = [re.sub(r"[^\w.+-]", "_", f"{c} cwire={want}") for c in at]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="the run's --out folder (holds spec/)")
    ap.add_argument("--cwire", type=float, default=0.3e-15)
    ap.add_argument("--config", default=os.path.join(ROOT, "signoff", "patap.toml"))
    ap.add_argument("--bench", action="append", help="expect run folders of these benches only (default: every bench)")
    ap.add_argument("--corner", action="append", help="expect run folders at these corners only (default: each row's)")
    args = ap.parse_args(argv)
    spec = os.path.join(args.run, "spec")
    bad = []
    decks = 0
    try:
        folders = expected_folders(args.config, args.cwire)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as exc:
        print(f"wire2x_decks: cannot read the configuration {args.config}: {exc}")
        return 1
    if args.bench:
        if unknown := sorted(set(args.bench) - set(folders)):
            print(f"wire2x_decks: no bench {', '.join(unknown)} in {args.config}")
            return 1
        folders = {b: n for b, n in folders.items() if b in args.bench}
    for bench, names in folders.items():
        for name in names:
            if args.corner and not any(name.startswith(c + "_cwire") for c in args.corner):
                continue
            folder = os.path.join(spec, bench, name)
            if not os.path.isdir(folder):
                bad.append(f"{bench}: no run folder {name}")
                continue
            found = sorted(glob.glob(os.path.join(folder, "**", "*.sp"), recursive=True))
            if not found:
                bad.append(f"{bench}: {name} holds no deck")
    for path in sorted(glob.glob(os.path.join(spec, "**", "*.sp"), recursive=True)):
        decks += 1
        try:
            ok, text = check_deck(path, args.cwire)
        except CheckError as exc:
            ok, text = False, str(exc)
        shown = os.path.relpath(path, args.run)
        print(f"{'ok  ' if ok else 'FAIL'} {shown}: {text}")
        if not ok:
            bad.append(f"{shown}: {text}")
    if decks == 0:
        bad.append(f"no deck under {spec}")
    for line in bad:
        print(f"wire2x_decks: {line}")
    print(f"wire2x_decks: {decks} decks read, {len(bad)} faults; cwire {args.cwire:.4g} "
          + ("reached every deck" if not bad else "did NOT reach every deck"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
