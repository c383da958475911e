#!/usr/bin/env python3
"""Writes doc/datasheet.md from a whole signoff run's folder and the project's own documents.

    python3 tools/datasheet.py --run build/signoff/patap --run-as "COMMAND at commit HASH" [--out doc/datasheet.md]

The datasheet says what the IP is, its pins (spice/patap.spice, spice/patap_top.spice's port notes, rtl/patap_ctrl's
ports) and register map (doc/blocks.md's table, its words checked against rtl/patap_ctrl.sv's), its operating
conditions (the specification's, and the locked corners), every row's figure at every corner with signoff's status
and the figure's source (tools/results_table.py's functions), each row's margin at its worst corner in the run and
with every wire load doubled (doc/wire2x.md), the power by block at tt (doc/power_blocks.md), the logic's area and
slack (the flow rows and the flow bench's own lines), the plots (doc/plots/, with the run that drew them,
doc/plots/run.txt), the pending rows with their reasons (signoff/pending), the verdict and the planted faults
(report.json), and the notes on how each figure was made (doc/datasheet_notes.md, hand-written).
From the run folder it reads spec/table.md (signoff's status of each row), spec/values.csv (the figures),
report.json (the verdict, the faults, each judged row's pass or fail) and spec/flow/*/command.log (area, cells).
Any input that is missing or that it can't read whole fails the run with its reason: a missing file, a garbled
line, a row of the limits that the run's table leaves out, a report that disagrees with the table, a port of
patap_top without a note.
"""
import argparse
import glob
import json
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results_table import cells_of, limit_text, load_rows, read_values, short_corner, shown, source_of  # noqa: E402
import wire2x_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# The plots that the datasheet shows, in its order: file, caption, source of the figure.
PLOTS = [
    ("tuning.png", "line delay at the two ends of the pump's compliance, every band, at tt and the slowest- and "
     "fastest-tuning corners (bench tuning)", "schematic"),
    ("lock_tt.png", "the typical loop run: phase error and vctl from the preset to lock (bench loop)", "schematic"),
    ("step_tt.png", "a 10 ps step of the reference at tt: the transistor loop's response (each sign less its twin "
     "run) against the model's (bench step)", "model and schematic"),
    ("jitter_sources.png", "each source's share of the random jitter at the last tap at tt: an estimate from the "
     "simulated impulse sensitivities and .noise at the cycle's bias points, not a noise transient (bench model)",
     "model and schematic"),
    ("ctrl_layout.png", "patap_ctrl routed by the kit's stock OpenROAD flow, metal 1 to 7 and their vias (bench "
     "flow)", "layout"),
]


class SheetError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as fh:
            return fh.read()
    except OSError as exc:
        raise SheetError(f"cannot read {what} {path}: {exc.strerror}") from None


def split_md_row(line):
    """The cells of a Markdown table line, '\\|' kept as a '|' inside a cell."""
    if not (line.startswith("|") and line.rstrip().endswith("|")):
        raise SheetError(f"not a table line: {line[:80]!r}")
    body = line.strip()[1:-1]
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", body)]


def read_status(path, rows):
    """{row name: signoff's status text} from the run's spec/table.md, whose first column is each row's 'about'.
    Fails on a wrong header, a line that isn't a row of the limits or the configuration, a row named twice, and a
    row that the table leaves out."""
    lines = [ln for ln in read_text(path, "the run's table").splitlines() if ln.strip()]
    if len(lines) < 2 or split_md_row(lines[0]) != TABLE_HEAD:
        raise SheetError(f"{path}: the header is not {' | '.join(TABLE_HEAD)}")
    by_about = {r.get("about"): name for name, r in rows.items()}
    status = {}
    for n, line in enumerate(lines[2:], start=3):
        cells = split_md_row(line)
        if len(cells) != len(TABLE_HEAD):
            raise SheetError(f"{path} line {n}: {len(cells)} cells, not {len(TABLE_HEAD)}")
        name = by_about.get(cells[0])
        if name is None:
            raise SheetError(f"{path} line {n}: no row of the limits or the configuration is {cells[0][:60]!r}")
        if name in status:
            raise SheetError(f"{path} line {n}: row {name} a second time")
        if not cells[-1]:
            raise SheetError(f"{path} line {n}: row {name} has no status")
        status[name] = cells[-1]
    missing = [r for r in rows if r not in status]
    if missing:
        raise SheetError(f"{path}: no line for row(s) {', '.join(missing)}")
    return status


def read_report(path, status):
    """(verdict, {row: pass|fail}, [(fault, status, text)], spec check's seconds) from report.json; fails where a
    judged row's pass or fail disagrees with the table's status (met / missed)."""
    try:
        rep = json.loads(read_text(path, "the run's report"))
        verdict = rep["verdict"]
        items = rep["checks"]["spec"]["items"]
        judged = {it["name"]: it["status"] for it in items}
        faults = [(it["name"], it["status"], it["text"]) for it in rep["checks"].get("faults", {}).get("items", [])]
        seconds = float(rep["checks"]["spec"]["seconds"])
    except (ValueError, KeyError, TypeError) as exc:
        raise SheetError(f"{path}: not a signoff report ({exc.__class__.__name__}: {exc})") from None
    for name, st in judged.items():
        if name not in status:
            raise SheetError(f"{path}: row {name} is not in the run's table")
        word = status[name].split()[0]
        if (st, word) not in (("pass", "met"), ("fail", "missed")):
            raise SheetError(f"{path}: row {name} is '{st}' in the report but '{status[name]}' in the table")
    return verdict, judged, faults, seconds


def read_flow_log(run):
    """{name: value text} of the flow bench's figure lines (area_um2, cells, ...) and its comment lines."""
    logs = sorted(glob.glob(os.path.join(run, "spec", "flow", "*", "command.log")))
    if len(logs) != 1:
        raise SheetError(f"{run}: {len(logs)} flow bench logs (spec/flow/*/command.log), not 1")
    figs, notes = {}, []
    for line in read_text(logs[0], "the flow bench's log").splitlines():
        m = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
        if m:
            figs[m.group(1)] = m.group(2)
        elif line.startswith("# flow:"):
            notes.append(line[len("# flow:"):].strip())
    for k in ("area_um2", "cells"):
        if k not in figs:
            raise SheetError(f"{logs[0]}: no line '{k} = number'")
        try:
            float(figs[k])
        except ValueError:
            raise SheetError(f"{logs[0]}: {k} = {figs[k]!r} is not a number") from None
    return figs, notes


def read_pending(path):
    """[(key, reason)] of signoff/pending; fails on a line with a key and no reason."""
    out = []
    for n, line in enumerate(read_text(path, "the pending list").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise SheetError(f"{path} line {n}: key {parts[0]} has no reason")
        out.append((parts[0], parts[1].strip()))
    return out


def subckt(text, name):
    """The ports of .subckt NAME in a netlist's text, its '+' lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == name:
            return tok[2:]
    raise SheetError(f"no .subckt {name}")


def expand(spec):
    """'ph0..ph7' -> ['ph0', ..., 'ph7']; a plain name -> [name]."""
    m = re.fullmatch(r"([a-z_]+)(\d+)\.\.([a-z_]+)(\d+)", spec)
    if not m:
        return [spec]
    if m.group(1) != m.group(3) or int(m.group(2)) > int(m.group(4)):
        raise SheetError(f"port range {spec} is not a range")
    return [f"{m.group(1)}{i}" for i in range(int(m.group(2)), int(m.group(4)) + 1)]


def port_notes(top_text, ports):
    """[(names as written, description)] from the '* Ports' block of patap_top's opening comment: a line of port
    names (or ranges, 'ph0..ph7') then its description, continuation lines indented further. Fails on a port of
    the subckt without a note, and on a note of a port that the subckt lacks."""
    lines = top_text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.strip().lower().startswith("* ports"))
    except StopIteration:
        raise SheetError("spice/patap_top.spice: no '* Ports' block in its opening comment") from None
    notes = []
    for ln in lines[start + 1:]:
        body = ln[1:] if ln.startswith("*") else None
        if body is None or not body.strip():
            break
        indent = len(body) - len(body.lstrip())
        tok = body.split()
        if indent > 4:
            # a continuation of the note above, indented under its description
            if not notes:
                raise SheetError(f"spice/patap_top.spice: a port note without a port: {ln.strip()!r}")
            notes[-1][1] += " " + body.strip()
            continue
        names = []
        while tok and re.fullmatch(r"[a-z_]+\d*(\.\.[a-z_]+\d+)?", tok[0]) and \
                all(p in ports for p in expand(tok[0])):
            names.append(tok.pop(0))
        if not names:
            raise SheetError(f"spice/patap_top.spice: a note of port(s) {tok[0] if tok else ''} that patap_top "
                             "lacks")
        notes.append([names, " ".join(tok)])
    named = [p for names, _ in notes for spec in names for p in expand(spec)]
    bare = [p for p in ports if p not in named and p not in ("vdd", "vss")]
    if bare:
        raise SheetError(f"spice/patap_top.spice: port(s) {', '.join(bare)} without a note in its '* Ports' block")
    return [(" ".join(names), text) for names, text in notes]


def rtl_ports(text):
    """[(direction, width, name)] of patap_ctrl's port list."""
    m = re.search(r"module\s+patap_ctrl\b.*?\)\s*\((.*?)\);", text, re.S)
    if not m:
        raise SheetError("rtl/patap_ctrl.sv: no port list of module patap_ctrl")
    out = []
    for line in m.group(1).splitlines():
        line = line.split("//")[0].strip().rstrip(",")
        if not line:
            continue
        p = re.fullmatch(r"(input|output)\s+(?:wire|logic)?\s*(\[\d+:\d+\])?\s*(\w+)", line)
        if not p:
            raise SheetError(f"rtl/patap_ctrl.sv: port line not read: {line!r}")
        out.append((p.group(1), p.group(2) or "", p.group(3)))
    if not out:
        raise SheetError("rtl/patap_ctrl.sv: patap_ctrl has no ports")
    return out


def register_map(blocks_text, rtl_text):
    """(heading, table lines) of doc/blocks.md's register map; fails unless each word that it names (address and
    name) is in rtl/patap_ctrl.sv's register comment, and each word of that comment is in the table."""
    lines = blocks_text.splitlines()
    try:
        i = next(k for k, ln in enumerate(lines) if ln.startswith("Register map"))
    except StopIteration:
        raise SheetError("doc/blocks.md: no 'Register map' paragraph") from None
    table = []
    for ln in lines[i + 1:]:
        if not ln.startswith("|"):
            break
        table.append(ln)
    if len(table) < 3 or split_md_row(table[0])[:2] != ["addr", "name"]:
        raise SheetError("doc/blocks.md: the register map's table is not | addr | name | bits |")
    words = {}
    for ln in table[2:]:
        addr, name = split_md_row(ln)[:2]
        if re.fullmatch(r"\d+", addr):
            words[int(addr)] = name.split()[0]
    rtl = {int(a): n for a, n in re.findall(r"^//\s{3}(\d+)\s+([A-Z][A-Z/]+)\b", rtl_text, re.M)}
    if not rtl:
        raise SheetError("rtl/patap_ctrl.sv: no register words in its comment")
    if words != rtl:
        raise SheetError(f"the register words of doc/blocks.md {words} differ from rtl/patap_ctrl.sv's {rtl}")
    return lines[i], table


def wire2x_margins(path, rows):
    """(run lines, {row: (corner, figure text, margin text)}) from doc/wire2x.md: the run that each load came
    from, and each row's least margin with every wire load doubled."""
    text = read_text(path, "the doubled-load report")
    runs = [ln[2:].strip().rstrip(".") for ln in text.splitlines()
            if ln.startswith("- At 0.15 fF") or ln.startswith("- At 0.3 fF")]
    if len(runs) != 2:
        raise SheetError(f"{path}: not the two run lines '- At 0.15 fF' and '- At 0.3 fF'")
    head = "| row | corner | limit | 0.15 fF | margin | 0.3 fF | margin | change | source | status |"
    lines = text.splitlines()
    if head not in lines:
        raise SheetError(f"{path}: no table headed {head}")
    best = {}
    for ln in lines[lines.index(head) + 2:]:
        if not ln.startswith("|"):
            break
        cells = split_md_row(ln)
        if len(cells) != 10:
            raise SheetError(f"{path}: a line of {len(cells)} cells, not 10: {ln[:60]!r}")
        name = cells[0].replace(" (stretch)", "")
        if name not in rows:
            raise SheetError(f"{path}: row {name} is not in the limits or the configuration")
        if cells[5] in ("none", ""):
            continue
        m = re.fullmatch(r"([+-]\d+(?:\.\d+)?(?:e[+-]?\d+)?)( %| \(limit 0\))", cells[6])
        if not m:
            raise SheetError(f"{path}: row {name} at {cells[1]}: margin {cells[6]!r} not read")
        value = float(m.group(1))
        if name not in best or value < best[name][0]:
            best[name] = (value, cells[1], cells[5], cells[6])
    return runs, {k: v[1:] for k, v in best.items()}


def power_table(path):
    """(run line, table lines, comparison line) of doc/power_blocks.md."""
    lines = read_text(path, "the power by block").splitlines()
    run = [ln for ln in lines if ln.startswith("Run: ")]
    table = [ln for ln in lines if ln.startswith("|")]
    comp = [ln for ln in lines if ln.startswith("The loop bench's power_mw")]
    if len(run) != 1 or len(table) < 3 or not table[-1].startswith("| sum |"):
        raise SheetError(f"{path}: not a power table (a 'Run:' line, and a table ending in its sum)")
    return run[0][len("Run: "):].rstrip("."), table, (comp[0] if comp else "")


def build(a):
    corners_list, rows = load_rows(a.limits, a.config)
    with open(a.limits, "rb") as fh:
        corner_defs = tomllib.load(fh)["corner"]
    try:
        got = read_values(os.path.join(a.run, "spec", "values.csv"), rows, corners_list)
    except OSError as exc:
        raise SheetError(f"cannot read the run's values {exc.filename}: {exc.strerror}") from None
    try:
        many = wire2x_table.read_values(os.path.join(a.run, "spec", "values.csv"), rows, corners_list, None)
    except wire2x_table.TableError as exc:
        raise SheetError(str(exc)) from None
    status = read_status(os.path.join(a.run, "spec", "table.md"), rows)
    verdict, judged, faults, seconds = read_report(os.path.join(a.run, "report.json"), status)
    flow_figs, flow_notes = read_flow_log(a.run)
    pending = read_pending(a.pending)
    top_text = read_text(os.path.join(ROOT, "spice", "patap_top.spice"), "the top netlist")
    top_ports = subckt(top_text, "patap_top")
    patap_ports = subckt(read_text(os.path.join(ROOT, "spice", "patap.spice"), "the macro's netlist"), "patap")
    notes = port_notes(top_text, top_ports)
    rtl_text = read_text(os.path.join(ROOT, "rtl", "patap_ctrl.sv"), "the logic's top")
    ports = rtl_ports(rtl_text)
    reg_head, reg_table = register_map(read_text(os.path.join(ROOT, "doc", "blocks.md"), "the blocks page"),
                                       rtl_text)
    w2x_runs, w2x = wire2x_margins(a.wire2x, rows)
    p_run, p_table, p_comp = power_table(a.power)
    # run.txt: a comment line that says what it is, then the run's name
    plots_run = " ".join(ln.strip() for ln in read_text(os.path.join(a.plots, "run.txt"), "the plots' run")
                         .splitlines() if not ln.startswith("#")).strip()
    if not plots_run:
        raise SheetError(f"{os.path.join(a.plots, 'run.txt')} is empty")
    extra = ""
    if a.notes:
        # the notes' own opening comment line says what the file is; the datasheet leaves it out
        extra = "\n".join(ln for ln in read_text(a.notes, "the datasheet's notes").splitlines()
                          if not ln.startswith("<!--")).strip()
    run = a.run_as
    out = []
    w = out.append
    w("<!-- Generated by tools/datasheet.py (make datasheet) from a whole signoff run's folder and the documents "
      "named below; do not edit. -->")
    w("# patap datasheet")
    w("")
    w(f"Generated by tools/datasheet.py (`make datasheet`) from {run}: its spec/table.md, spec/values.csv, "
      "report.json and the flow bench's log; with doc/wire2x.md, doc/power_blocks.md, doc/plots/, signoff/pending, "
      "spice/patap.spice, spice/patap_top.spice, rtl/patap_ctrl.sv and doc/blocks.md. Every figure below names its "
      "run; 'schematic' figures come from transistor benches on the leaf cells' xschem netlists (no layout), "
      "'model' ones from the loop model on block measurements of the schematic, 'layout' ones from the control "
      "logic's routed block.")
    w("")
    w(f"Verdict of this run: SIGNOFF {verdict} (only SIGNOFF PASS is a sign-off; OPEN: what failed stands in "
      f"signoff/pending, listed below). Its rows took {seconds / 60:.1f} minutes of wall in signoff's spec check.")
    w("")
    w("## What it is")
    w("")
    w("patap is a multiphase delay-locked loop for the receive side of a serial-link macro on the ASAP7 predictive "
      "FinFET kit: it takes the forwarded clock, 4 GHz (rated 3.2 to 4.8 GHz), and gives eight phases 45 degrees "
      "apart, each side, shared by four lanes. Its delay line is tuned by capacitance: eight differential "
      "current-starved stages, each with a binary switched-capacitor band load and a MOS-capacitor fine tune on "
      "vctl. A static-CMOS PFD with a delayed reset drives a matched current-steering charge pump with a trimmed "
      "current into a capacitor filter: a first-order loop. A replica bias sets the stages' starving; TSPC "
      "samplers on alternate taps steer the band search and flag a false lock; a TSPC divide-by-8 clocks the "
      "control logic patap_ctrl (SystemVerilog: start-up, band search, pump trim, lock detection, registers on the "
      "host's clock). It is a pre-layout design on predictive models: the analog blocks are schematics, the logic "
      "is routed.")
    w("")
    w("## Pins")
    w("")
    w("The macro `patap` (spice/patap.spice), as the lanes use it: " + " ".join(f"`{p}`" for p in patap_ports) + ". "
      "It is `patap_top` with the samplers' reference input ref_p/ref_n tied to ck_p/ck_n and the PFD's reference "
      "pref tied to phb0. The ports of `patap_top` (spice/patap_top.spice):")
    w("")
    w("| pins | function |")
    w("|---|---|")
    for names, text in notes:
        w(f"| {names} | {text} |")
    w("| vdd vss | supply, 0.7 V +-5 %, and ground |")
    w("")
    w("The control logic `patap_ctrl` (rtl/patap_ctrl.sv): clk is clk_div, rst_n the macro's rstb, smp the "
      "samplers' outputs (synchronised inside), band, icp, cp_en, lf_rst and en drive patap_top's control inputs; "
      "the register port runs on the host's reg_clk.")
    w("")
    w("| port | direction | width |")
    w("|---|---|---|")
    for d, width, name in ports:
        w(f"| {name} | {d} | {width or '1'} |")
    w("")
    w("## Register map")
    w("")
    w(reg_head.rstrip(":") + " (doc/blocks.md, Logic; its words are those of rtl/patap_ctrl.sv's opening comment):")
    w("")
    out.extend(reg_table)
    w("")
    w("## Operating conditions")
    w("")
    w("The specification's: input clock 3.2 to 4.8 GHz (4 GHz typical), forwarded and differential; supply 0.7 V "
      "+-5 %; 0 to 100 C at the temperature of the last band search; after a temperature drift the static "
      "error is not held at every corner (see lock_point_room under Pending); every phase buffer drives 20 fF per "
      "phase per side. Capacitors of the IP are ideal with a 20 % spread over the corners (cscale); every local net "
      "carries 0.15 fF (cwire); mismatch is a 15 mV sigma threshold offset (the mismatch bench's fixed seeds). The "
      "macro's bias block feeds iref, 10 uA (doc/blocks.md). "
      "The locked corners:")
    w("")
    w("| corner | process | vdd (V) | temperature (C) | cscale | cwire (fF) |")
    w("|---|---|---|---|---|---|")
    for c in corner_defs:
        p = c.get("params", {})
        cwire = f"{float(p['cwire']) * 1e15:g}" if "cwire" in p else ""
        w(f"| {short_corner(c['name'])} | {c['process']} | {c['vdd']} | {c['temp']} | {p.get('cscale', '')} | {cwire} |")
    w("")
    w("## Figures")
    w("")
    w(f"Every row of the locked limits, then the configuration's own rows, at every corner, from {run} "
      "(tools/results_table.py's cells: a blank cell, the row is not judged at that corner; 'none', judged there "
      "but no figure was measured). Status: signoff's own words, from the run's spec/table.md (signoff says 'on "
      "the schematic' of every simulated row, the model's too; the Source column says where each figure comes "
      "from).")
    w("")
    w("| Parameter | Limit | " + " | ".join(short_corner(c) for c in corners_list) + " | Status | Source |")
    w("|---|---|" + "---|" * len(corners_list) + "---|---|")
    for name, row in rows.items():
        w(f"| {name} | {limit_text(row)} | " + " | ".join(cells_of(name, row, corners_list, got))
          + f" | {status[name]} | {source_of(row)} |")
    w("")
    w("What each row measures (the limits' own words):")
    w("")
    for name, row in rows.items():
        w(f"- {name}: {row.get('about', '')}")
    w("")
    w("## Margins")
    w("")
    w(f"Each row's least margin over its corners: in {run} at 0.15 fF, and with every wire load doubled "
      "(doc/wire2x.md, generated by tools/wire2x_table.py from its own two runs: " + "; ".join(w2x_runs) + "). "
      "Margin: the signed distance inside the limit in % of the limit (negative: missed; for a limit of 0, in the "
      "row's unit). 'none' at 0.3 fF: the doubled run gave no figure (the flow's rows are not in it: the flow times "
      "the kit's logic libraries, on which no analog wire load bears).")
    w("")
    w("| row | limit | worst corner | figure | margin | worst corner, 0.3 fF | figure | margin |")
    w("|---|---|---|---|---|---|---|---|")
    for name, row in rows.items():
        vals = [(c, v) for (r, c), vs in many.items() if r == name for v in vs]
        if vals:
            c, v = min(vals, key=lambda cv: wire2x_table.margin(row, cv[1])[0])
            nominal = f"{short_corner(c)} | {shown(v, row)} | {wire2x_table.fmt_margin(wire2x_table.margin(row, v))}"
        else:
            nominal = "none | | "
        dc, dv, dm = w2x.get(name, ("none", "", ""))
        w(f"| {name} | {limit_text(row)} | {nominal} | {dc} | {dv} | {dm} |")
    w("")
    w("## Power by block at tt")
    w("")
    w(f"From doc/power_blocks.md (`make power-blocks`; run: {p_run}). Source: schematic.")
    w("")
    out.extend(p_table)
    if p_comp:
        w("")
        w(p_comp)
    w("")
    w("## Control logic: area and slack")
    w("")
    w(f"patap_ctrl through the kit's stock OpenROAD flow (bench flow, in {run}): {flow_figs['cells']} logic cells, "
      f"{float(flow_figs['area_um2']):g} um^2 of logic cells (the flow bench's own lines; fillers and tap cells not "
      "counted). Source: layout.")
    w("")
    w("| row | limit | figure | status |")
    w("|---|---|---|---|")
    for name, row in rows.items():
        if row["figure"].split(".")[0] == "flow":
            w(f"| {name} | {limit_text(row)} | {cells_of(name, row, corners_list, got)[0] or 'none'} | "
              f"{status[name]} |")
    for note in flow_notes:
        if "minutes" in note:
            w("")
            w(f"The flow's cost in that run: {note}.")
    w("")
    w("## Plots")
    w("")
    w(f"Drawn by `make plots` from {plots_run}.")
    w("")
    for fname, caption, source in PLOTS:
        if os.path.exists(os.path.join(a.plots, fname)):
            w(f"![{caption}](plots/{fname})")
            w("")
            w(f"doc/plots/{fname}: {caption}. Source: {source}.")
        else:
            w(f"doc/plots/{fname}: not drawn ({caption}): the file is not in doc/plots.")
        w("")
    w("## Planted faults")
    w("")
    if not faults:
        w("The run's report holds no planted fault.")
    for name, st, text in faults:
        w(f"- {name}: {text} (signoff: {st})")
    w("")
    w("## Pending")
    w("")
    w("What is not met or not built yet, as signoff/pending says it (a key spec:ROW is a locked row that fails; "
      "the other keys are parts of the specification or repairs not done yet):")
    w("")
    for key, reason in pending:
        w(f"- **{key}**: {reason}")
    w("")
    if extra:
        w("## How the figures were made")
        w("")
        w(extra)
        w("")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, help="a whole signoff run's folder (spec/, report.json)")
    ap.add_argument("--run-as", required=True, help="the run's command and commit")
    ap.add_argument("--limits", default=os.path.join(ROOT, "signoff", "patap.limits.toml"))
    ap.add_argument("--config", default=os.path.join(ROOT, "signoff", "patap.toml"))
    ap.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    ap.add_argument("--wire2x", default=os.path.join(ROOT, "doc", "wire2x.md"))
    ap.add_argument("--power", default=os.path.join(ROOT, "doc", "power_blocks.md"))
    ap.add_argument("--plots", default=os.path.join(ROOT, "doc", "plots"))
    ap.add_argument("--notes", default=os.path.join(ROOT, "doc", "datasheet_notes.md"),
                    help="hand-written notes on how the figures were made, included whole ('' for none)")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    a = ap.parse_args(argv)
    if not a.run_as.strip():
        print("datasheet: --run-as is empty: say the run's command and commit", file=sys.stderr)
        return 1
    try:
        text = build(a)
    except (SheetError, ValueError, OSError, tomllib.TOMLDecodeError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    with open(a.out, "w", encoding="utf-8") as fh:
        fh.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
