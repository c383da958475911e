#!/usr/bin/env python3
"""Writes doc/wire2x.md: every locked row's figure and margin at the nominal and at the doubled wire load.

    python3 tools/wire2x_table.py --values RUN/spec/values.csv --run "COMMAND at commit HASH" \
        --values2x RUN2X/spec/values.csv --run2x "COMMAND at commit HASH" [--values2x ... --run2x ...] \
        [--out doc/wire2x.md]

On ASAP7 nothing analog is drawn, so the layout step is a run with every wire load doubled (cwire 0.15 fF ->
0.3 fF, `signoff sim ... --at cwire=0.3e-15`) and a report of the change in each margin. --values is the whole
`signoff run` (its points are named by the corner alone: the locked corners' cwire of 0.15 fF), --values2x the
doubled run (points 'CORNER cwire=3e-16'); a file given in the other's place fails. The doubled run may come in
parts (some benches in one signoff sim, the rest in another): --values2x and --run2x once each a part, paired in
order; a row at a corner that two parts both give fails (two runs of one bench). For each row of the locked
limits, then each of the configuration's own rows (--config, signoff/patap.toml), and each corner it is judged at: the figure at each load, the margin to the limit at each (in % of the
limit, signed: negative when missed; for a limit of 0, in the row's unit), the change, and the figure's source
(tools/results_table.py's mapping). Where a run printed several values at one point, the worst (least margin)
counts. A row that signoff could not measure at some corner of a run has no line in that run's values.csv at any
corner (signoff leaves a row out whole when one of its runs failed), so it is reported as without a figure in that
run. A missing file, a wrong header, an unknown row or corner, or a value that is not a number fails.
"""
import argparse
import csv
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results_table import limit_text, load_rows, short_corner, source_of  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOMINAL_F = 0.15e-15
DOUBLED_F = 0.3e-15
HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


def margin(row, value):
    """(margin, in_percent): the signed distance of value inside the row's limits, negative when missed; in % of the
    limit, or in the row's unit where the binding limit is 0. For a row with min and max, the nearer limit binds."""
    found = []
    if "min" in row:
        lim = float(row["min"])
        found.append((value - lim, lim))
    if "max" in row:
        lim = float(row["max"])
        found.append((lim - value, lim))
    if not found:
        raise TableError(f"row {row['name']} has no min or max")
    d, lim = min(found, key=lambda p: p[0] / abs(p[1]) if p[1] else p[0])
    if lim == 0:
        return d, False
    return 100.0 * d / abs(lim), True


def within(row, value):
    return ("min" not in row or value >= float(row["min"])) and ("max" not in row or value <= float(row["max"]))


def read_values(path, rows, corners, cwire):
    """{(row, corner): [values]} from a values.csv whose points are named 'CORNER' (cwire None: the locked
    corners' own load) or 'CORNER cwire=X' (X equal to cwire). TableError for anything else."""
    try:
        fh = open(path, newline="", encoding="utf-8")
    except OSError as exc:
        raise TableError(f"cannot read {path}: {exc}") from None
    got = {}
    with fh:
        reader = csv.reader(fh)
        head = next(reader, None)
        if head != HEADER:
            raise TableError(f"{path}: the header is {head}, not {HEADER}")
        for n, rec in enumerate(reader, start=2):
            if len(rec) != len(HEADER):
                raise TableError(f"{path} line {n}: {len(rec)} fields, not {len(HEADER)}")
            name, where, value = rec[0], rec[1].split(), rec[2]
            if name not in rows:
                raise TableError(f"{path} line {n}: row {name} is not in the limits or the configuration")
            if not where or where[0] not in corners:
                raise TableError(f"{path} line {n}: corner {rec[1]!r} is not in the limits")
            conds = dict(w.split("=", 1) for w in where[1:] if "=" in w)
            if len(conds) != len(where) - 1 or set(conds) - {"cwire"}:
                raise TableError(f"{path} line {n}: point {rec[1]!r} has conditions other than cwire")
            if cwire is None and "cwire" in conds:
                raise TableError(f"{path} line {n}: point {rec[1]!r} sets cwire, but this run stands for the "
                                 f"locked corners' own load (is this the doubled run?)")
            if cwire is not None:
                try:
                    given = float(conds["cwire"])
                except (KeyError, ValueError):
                    raise TableError(f"{path} line {n}: point {rec[1]!r} is not at cwire={cwire:g} "
                                     f"(is this the run at the locked corners' load?)") from None
                if not math.isclose(given, cwire, rel_tol=1e-6):
                    raise TableError(f"{path} line {n}: point {rec[1]!r} is at cwire={given:g}, not {cwire:g}")
            try:
                v = float(value)
            except ValueError:
                raise TableError(f"{path} line {n}: value {value!r} is not a number") from None
            if not math.isfinite(v):
                raise TableError(f"{path} line {n}: value {value!r} is not finite")
            got.setdefault((name, where[0]), []).append(v)
    return got


def worst(row, values):
    """The value with the least margin."""
    return min(values, key=lambda v: margin(row, v)[0])


def fmt_margin(m):
    d, pct = m
    return f"{d:+.1f} %" if pct else f"{d:+.4g} (limit 0)"


def status(row, a, b):
    if a is None and b is None:
        return "no figure in either run"
    if b is None:
        return "**no figure at 0.3 fF** (the doubled run gave none)"
    if a is None:
        return "no figure at 0.15 fF (the nominal run gave none)"
    ok_a, ok_b = within(row, a), within(row, b)
    if ok_a and not ok_b:
        return "**FAILS with doubled loads**"
    if ok_a and ok_b:
        return "met at both"
    if not ok_a and ok_b:
        return "met only with doubled loads"
    return "missed at both"


def build(corners, rows, nominal, doubled, run, run2x):
    """The Markdown text of doc/wire2x.md: corners, the limits' corner names; rows, [row] in the table's order."""
    lines, fails, missing = [], [], []
    for row in rows:
        judged = row.get("corners") or corners
        for c in judged:
            va, vb = nominal.get((row["name"], c)), doubled.get((row["name"], c))
            a = worst(row, va) if va else None
            b = worst(row, vb) if vb else None
            st = status(row, a, b)
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            if "FAILS" in st:
                fails.append(f"{name} at {short_corner(c)}: {a:.4g} -> {b:.4g} {row.get('unit', '')}".rstrip()
                             + f" (margin {fmt_margin(margin(row, a))} -> {fmt_margin(margin(row, b))})")
            if b is None and a is not None:
                missing.append(f"{name} at {short_corner(c)}")
            ma = fmt_margin(margin(row, a)) if a is not None else ""
            mb = fmt_margin(margin(row, b)) if b is not None else ""
            if a is not None and b is not None:
                da, pa = margin(row, a)
                db, _ = margin(row, b)
                ch = f"{b - a:+.4g}" + (f" ({db - da:+.1f} points)" if pa else "")
            else:
                ch = ""
            fig = lambda v: "none" if v is None else f"{v:.4g}"  # noqa: E731
            lines.append(f"| {name} | {short_corner(c)} | {limit_text(row)} | {fig(a)} | {ma} | {fig(b)} | {mb} | "
                         f"{ch} | {source_of(row)} | {st} |")
    out = ["# Every margin at doubled wire loads",
           "",
           "Generated by tools/wire2x_table.py (`make wire2x-doc`) from two runs' spec/values.csv, the locked "
           "limits and the configuration's own rows; do not edit.",
           "",
           "On ASAP7 nothing analog is drawn: the layout step is a run with every wire load doubled, cwire 0.15 fF "
           "-> 0.3 fF on every local net of every block and on the benches' own nets.",
           "",
           f"- At 0.15 fF (the locked corners): {run}.",
           f"- At 0.3 fF (every wire load doubled): {run2x}.",
           "",
           "Margin: the signed distance inside the limit in % of the limit (negative: missed; for a limit of 0, in "
           "the row's unit); change: the figure at 0.3 fF less the one at 0.15 fF, and the margin's change in points. "
           "Where a run printed several values at one point, the worst counts. 'none': the run gave no figure for the "
           "row (a row whose bench failed at any corner has no figure at any corner in that run's values.csv). "
           "Stretch rows are marked and gate nothing.",
           ""]
    out.append("Rows that fail with doubled loads (met at 0.15 fF, missed at 0.3 fF): "
               + ("none." if not fails else ""))
    out += [f"- {f}" for f in fails]
    out.append("")
    out.append("Rows with a figure at 0.15 fF and none at 0.3 fF: " + ("none." if not missing else ""))
    out += [f"- {m}" for m in missing]
    out += ["",
            "| row | corner | limit | 0.15 fF | margin | 0.3 fF | margin | change | source | status |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    out += lines
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--values", required=True, help="spec/values.csv of the whole signoff run at 0.15 fF")
    ap.add_argument("--run", required=True, help="that run: the command and the commit")
    ap.add_argument("--values2x", required=True, action="append",
                    help="spec/values.csv of the doubled run at 0.3 fF (once for each part of it)")
    ap.add_argument("--run2x", required=True, action="append",
                    help="that run: the command and the commit (once for each --values2x, in the same order)")
    ap.add_argument("--limits", default=os.path.join(ROOT, "signoff", "patap.limits.toml"))
    ap.add_argument("--config", default=os.path.join(ROOT, "signoff", "patap.toml"),
                    help="the configuration whose own [[spec]] rows follow the locked ones")
    ap.add_argument("--out", help="the file to write (default: print)")
    args = ap.parse_args(argv)
    try:
        if not args.run.strip() or not all(r.strip() for r in args.run2x):
            raise TableError("each run needs its name: the command and the commit (--run, --run2x)")
        if len(args.values2x) != len(args.run2x):
            raise TableError(f"{len(args.values2x)} doubled runs (--values2x) but {len(args.run2x)} names (--run2x)")
        try:
            corners, rows = load_rows(args.limits, args.config)
        except (OSError, tomllib.TOMLDecodeError, ValueError) as exc:
            raise TableError(f"cannot read the limits {args.limits} and the configuration {args.config}: "
                             f"{exc}") from None
        nominal = read_values(args.values, rows, corners, None)
        if not nominal:
            raise TableError(f"{args.values} holds no figure")
        doubled = {}
        for path in args.values2x:
            part = read_values(path, rows, corners, DOUBLED_F)
            if not part:
                raise TableError(f"{path} holds no figure")
            twice = sorted(set(part) & set(doubled))
            if twice:
                raise TableError(f"{path}: row {twice[0][0]} at {twice[0][1]} is also in an earlier doubled run")
            doubled.update(part)
        text = build(corners, list(rows.values()), nominal, doubled, args.run, "; and ".join(args.run2x))
    except TableError as exc:
        print(f"wire2x_table: {exc}", file=sys.stderr)
        return 1
    if args.out:
        with open(args.out, "w", encoding="utf-8") as fh:
            fh.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
