#!/usr/bin/env python3
"""Writes the README's table of results from what a whole `signoff run` left (spec/values.csv) and the locked limits.

    python3 tools/results_table.py --values build/signoff/patap/spec/values.csv --run "COMMAND at commit HASH" \
        [--into README.md]

Prints a Markdown table: one line a row of the locked limits, then one a row of the configuration's own (--config,
signoff/patap.toml: rows that the project adds, marked so in the limit column), its limit, its figure at each corner
of the limits
(a blank cell: the row is not judged at that corner; 'none': judged there but no value was measured; 4 significant
digits, or more where 4 would put a figure on the other side of its limit), and its
source: 'model' for the figures of the benches model and logic (the loop model and the logic against it; the
model's parameters come from block benches on the schematic), 'model and schematic' for the bench step (the
model against the transistor loop), 'layout' for the bench flow (the control logic's routed block, timed on the
kit's logic libraries with its extracted wires), 'schematic' for the rest (transistor benches on the
leaf cells' xschem netlists). It fails on a missing or empty values file, a wrong header, a short line, a value
that is not a number, a row or corner that neither the limits nor the configuration holds, and a row that both
name. With --into FILE it writes the table into FILE between the lines BEGIN and END below (each once, BEGIN
first), in place of what stood there, and fails where they are not so.
"""
import argparse
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_BENCHES = ("model", "logic")
# The markers between which --into writes the table (the README's results).
BEGIN = "<!-- results table: written by tools/results_table.py (make readme-table); do not edit by hand -->"
END = "<!-- end of the results table -->"


def short_corner(corner):
    """tt_0p70v_25c -> 'tt 0.70 V 25 C'."""
    return corner.replace("_0p", " 0.").replace("v_", " V ").replace("c", " C")


def limit_text(row):
    """A row's limit as the table shows it: '>= 15 MHz', '<= 3 mW (stretch)', '>= 14 and <= 16 mV'."""
    unit = row.get("unit", "")
    lim = []
    if "min" in row:
        lim.append(f">= {row['min']}")
    if "max" in row:
        lim.append(f"<= {row['max']}")
    return (" and ".join(lim) + (f" {unit}" if unit else "") + (" (stretch)" if row.get("stretch") else "")
            + (" (project's row)" if row.get("own") else ""))


def source_of(row):
    """Where a row's figure comes from, by its bench: 'model', 'model and schematic', 'layout' or 'schematic'."""
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    return {"step": "model and schematic", "flow": "layout"}.get(bench, "schematic")


def shown(value, row):
    """A figure as the table shows it: 4 significant digits, or as many more as it takes for the shown figure to
    stand on the same side of each of the row's bounds as the figure itself (1.6667 against at most 1.6667 is
    shown as 1.6667, never as 1.667)."""
    def side(v):
        return tuple(((v >= row[k]) if k == "min" else (v <= row[k])) for k in ("min", "max") if k in row)
    for digits in range(4, 16):
        text = f"{value:.{digits}g}"
        if side(float(text)) == side(value):
            return text
    return repr(value)


def load_rows(limits_path, config_path):
    """(corners, {name: row}) of the locked limits' rows, then the configuration's own [[spec]] rows (each marked
    own = True). ValueError where a row is named twice; OSError or tomllib's error for a file that can't be read."""
    with open(limits_path, "rb") as fh:
        limits = tomllib.load(fh)
    corners = [c["name"] for c in limits["corner"]]
    rows = {r["name"]: r for r in limits["spec"]}
    if config_path:
        with open(config_path, "rb") as fh:
            conf = tomllib.load(fh)
        for r in conf.get("spec", []):
            if r.get("name") in rows:
                raise ValueError(f"row {r.get('name')} is in both {limits_path} and {config_path}")
            rows[r["name"]] = dict(r, own=True)
    return corners, rows


def read_values(path, rows, corners):
    """{(row, corner): value text} of a values.csv. ValueError for a file with no header row,where,value, a line
    whose fields don't match the header, a value that is not a number, a row or corner that neither the limits nor
    the configuration holds, and a file with no figure; OSError for a file that can't be read."""
    got = {}
    with open(path, newline="", encoding="utf-8") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no header row,where,value")
        for rec in reader:
            if None in rec.values() or None in rec:
                raise ValueError(f"{path} line {reader.line_num}: the fields don't match the header")
            try:
                float(rec["value"])
            except ValueError:
                raise ValueError(f"{path} line {reader.line_num}: {rec['value']!r} is not a number") from None
            if rec["row"] not in rows:
                raise ValueError(f"row {rec['row']} is not in the limits or the configuration")
            if rec["where"] not in corners:
                raise ValueError(f"corner {rec['where']} is not in the limits")
            got[(rec["row"], rec["where"])] = rec["value"]
    if not got:
        raise ValueError(f"{path} holds no figure")
    return got


def cells_of(name, row, corners, got):
    """A row's cells, one a corner: '' where the row is not judged, 'none' where no figure was measured, else the
    figure as shown()."""
    judged = row.get("corners", corners)
    cells = []
    for c in corners:
        if c not in judged:
            cells.append("")
        else:
            v = got.get((name, c))
            cells.append("none" if v is None else shown(float(v), row))
    return cells


def table_lines(rows, corners, got):
    """The table's Markdown lines: header, rule, then one line a row (row, limit, each corner, source)."""
    lines = ["| row | limit | " + " | ".join(short_corner(c) for c in corners) + " | source |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for name, row in rows.items():
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells_of(name, row, corners, got))
                     + f" | {source_of(row)} |")
    return lines


def into(text, table):
    """text with the lines between BEGIN and END replaced by table (a list of lines); ValueError unless each marker
    stands once, alone on its line, BEGIN before END."""
    lines = text.split("\n")
    if lines.count(BEGIN) != 1 or lines.count(END) != 1 or lines.index(BEGIN) > lines.index(END):
        raise ValueError("the file does not hold the table's two markers once each, in order")
    return "\n".join(lines[:lines.index(BEGIN) + 1] + table + lines[lines.index(END):])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--values", required=True)
    ap.add_argument("--limits", default=os.path.join(ROOT, "signoff", "patap.limits.toml"))
    ap.add_argument("--config", default=os.path.join(ROOT, "signoff", "patap.toml"),
                    help="the configuration whose own [[spec]] rows are listed after the locked ones")
    ap.add_argument("--run", required=True, help="the command and commit that made the values")
    ap.add_argument("--into", help="a file to write the table into, between its markers (else it is printed)")
    args = ap.parse_args(argv)
    try:
        corners, rows = load_rows(args.limits, args.config)
        got = read_values(args.values, rows, corners)
    except ValueError as exc:
        sys.exit(f"results_table: {exc}")
    out = [f"Made by {args.run}; written by tools/results_table.py from its spec/values.csv (the locked rows, then "
           "the configuration's own).", ""] + table_lines(rows, corners, got)
    if args.into:
        try:
            with open(args.into, encoding="utf-8") as fh:
                text = into(fh.read(), out)
        except (OSError, ValueError) as exc:
            sys.exit(f"results_table: {args.into}: {exc}")
        with open(args.into, "w", encoding="utf-8") as fh:
            fh.write(text)
        return 0
    for line in out:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
