#!/usr/bin/env python3
"""bench flow: the control logic (patap_ctrl) through the kit's stock OpenROAD flow, and its routed block measured.

Run by signoff as a command bench with no corner of its own (the flow times the kit's own slow and fast
libraries). Steps:
  1. flow/run.sh WORK: the stock flow (OpenROAD-flow-scripts, platform asap7) to the routed block, into
     $SIGNOFF_DIR/flow in a signoff run, else into --work (default build/flow); NUM_CORES from the environment
     (run.sh's default 2). --from WORK skips this and measures an existing WORK, which is only read.
  2. drc_violations: the detailed router's violations, counted in its report (reports/.../5_route_drc.rpt, one
     marker per `violation type:` entry) and checked against the router's own final count in its log
     (logs/.../5_2_route.log, the last `Number of violations = N.`); they must agree.
  3. each corner in its own OpenROAD session (benches/flow_sta.tcl, one thread) with that corner's libraries
     alone loaded: slow, the platform's WC_NLDM_LIB_FILES; fast, its BC_NLDM_LIB_FILES, both as the flow's own
     Makefile expands them for the design's config (`make print-VAR`); on 6_final.odb, 6_final.spef and
     6_final.sdc. Each session gives the worst setup and hold slack, the clock's period, the data delay of the
     worst late and of the worst early path with the SDC's derate and with it unset, the logic cells and their
     area.
Prints (name = value, each once; comment lines start with '#'):
  drc_violations        violations left after detailed routing
  setup_slack_slow_ns   worst setup slack at the slow corner, ns (the SDC's derate applied)
  hold_slack_slow_ns    worst hold slack at the slow corner, ns
  setup_slack_fast_ns   the same at the fast corner
  hold_slack_fast_ns
  derate_pct            the derate measured in the sessions: per corner the smaller of (late / none - 1) and
                        (1 - early / none) of the worst late and early paths' data delays, in %, and the smaller
                        of the two corners; an SDC with no derate gives 0
  period_ns             the clock clk_div's period, ns
  area_um2              the logic cells' area (the cells' outlines), um^2: fill, decap and well-tap cells left out
  cells                 the logic cells (ties included); fill, decap, well-tap, end-cap and antenna cells are not
                        counted (their numbers are printed on comment lines)
Any failure (no flow/run.sh, a flow that stops, a missing result, report or log, an unparsed line, a report that
disagrees with the log, an OpenROAD session that fails or prints a figure twice, not at all or garbled) exits
non-zero and prints no figure.

    python3 benches/flow.py [--work WORK] [--out DIR]          run the flow, then measure
    python3 benches/flow.py --from WORK [--out DIR]            measure an existing run
  (--design, --config and --clock measure another design's run, such as the flow's example designs)
"""
from __future__ import annotations

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
DESIGN = "patap_ctrl"
PLATFORM = "asap7"
CLOCK = "clk_div"
CONFIG = os.path.join(ROOT, "flow", "config.mk")
RUN_SH = os.path.join(ROOT, "flow", "run.sh")
STA_TCL = os.path.join(ROOT, "benches", "flow_sta.tcl")
# each corner and the platform variable that lists its libraries (the kit's slow and fast NLDM views)
CORNERS = (("slow", "WC_NLDM_LIB_FILES"), ("fast", "BC_NLDM_LIB_FILES"))
FIGURES = ("drc_violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
           "hold_slack_fast_ns", "derate_pct", "period_ns", "area_um2", "cells")
# guards against a hang only (the work is bounded by the flow's own steps, not by these)
FLOW_GUARD_S = 6 * 3600
STA_GUARD_S = 1800


class RunError(RuntimeError):
    pass


def say(msg):
    print(f"# {msg}", flush=True)


# ---- the flow's files ------------------------------------------------------------------------------------------
def flow_files(work, design=DESIGN, platform=PLATFORM):
    """The files of a flow run in WORK that the bench reads (ORFS's layout: results/, reports/, logs/ by platform,
    design and variant base)."""
    def under(kind, name):
        return os.path.join(work, kind, platform, design, "base", name)
    return {"odb": under("results", "6_final.odb"), "spef": under("results", "6_final.spef"),
            "sdc": under("results", "6_final.sdc"), "drc": under("reports", "5_route_drc.rpt"),
            "route_log": under("logs", "5_2_route.log")}


def check_files(files):
    for key, path in files.items():
        if not os.path.isfile(path):
            raise RunError(f"the flow run has no {os.path.basename(path)} ({path})")


def run_flow(work, out):
    """flow/run.sh WORK from the project's root; its output goes to OUT/flow_run.log."""
    if not os.path.isfile(RUN_SH):
        raise RunError(f"no {RUN_SH}")
    os.makedirs(work, exist_ok=True)
    log = os.path.join(out, "flow_run.log")
    env = dict(os.environ)
    env.setdefault("NUM_CORES", "2")
    say(f"flow: bash flow/run.sh {work} (NUM_CORES={env['NUM_CORES']}), its output in {log}")
    t0, c0 = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w", encoding="utf-8") as fh:
        try:
            r = subprocess.run(["bash", RUN_SH, work], cwd=ROOT, env=env, stdout=fh, stderr=subprocess.STDOUT,
                               timeout=FLOW_GUARD_S)
        except subprocess.TimeoutExpired as exc:
            raise RunError(f"the flow did not end within the {FLOW_GUARD_S} s guard (see {log})") from exc
    if r.returncode != 0:
        raise RunError(f"the flow stopped (flow/run.sh exit {r.returncode}; see {log})")
    # the flow's cost, for the project's notes (a comment, not a figure): its wall time, and the user and system
    # time of run.sh and every process that it waited for
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)
    say(f"flow: {(time.monotonic() - t0) / 60:.1f} minutes of wall, {cpu / 60:.1f} core-minutes (user and system)")


# ---- detailed routing's violations -----------------------------------------------------------------------------
# The router writes one marker per violation (OpenDB's marker report, as `detailed_route -output_drc` writes it):
#   violation type: NAME
#   <tab>srcs: net:A net:B ...            (the sources; may be empty)
#   <tab>comment: TEXT                    (optional)
#   <tab>bbox = (X0, Y0) - (X1, Y1) on Layer L
_NUM = r"-?\d+(?:\.\d+)?"
_BBOX = re.compile(rf"^\tbbox = \(({_NUM}), ({_NUM})\) - \(({_NUM}), ({_NUM})\) on Layer \S+$")


def parse_drc_report(text):
    """The number of violations in a detailed router's DRC report. RunError on any line that is not part of a
    well-formed marker (a marker missing its sources or its box, a stray or garbled line)."""
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    count = 0
    state = None            # None: between markers; "srcs": after the type line; "body": after the sources
    for no, line in enumerate(lines, 1):
        if line.startswith("violation type: ") and line[len("violation type: "):].strip():
            if state is not None:
                raise RunError(f"DRC report line {no}: a marker before the previous one's box")
            count += 1
            state = "srcs"
        elif state == "srcs" and line.startswith("\tsrcs:"):
            state = "body"
        elif state == "body" and line.startswith("\tcomment: "):
            pass
        elif state == "body" and _BBOX.match(line):
            state = None
        else:
            raise RunError(f"DRC report line {no} not parsed: {line!r}")
    if state is not None:
        raise RunError("DRC report: its last marker is cut short")
    return count


_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$")


def parse_route_log(text):
    """The detailed router's final count of violations in its log: the last `Number of violations = N.` line
    (each search-and-repair iteration prints one, the last is the routing's end), which must be followed by the
    router's `Complete detail routing.`. RunError on a garbled count line or where either is missing."""
    last = None
    done_after = False
    for no, line in enumerate(text.splitlines(), 1):
        if "Number of violations" in line:
            m = _COUNT.match(line)
            if not m:
                raise RunError(f"route log line {no} not parsed: {line!r}")
            last = int(m.group(1))
            done_after = False
        elif _DONE.match(line):
            done_after = True
    if last is None:
        raise RunError("the route log has no count of violations (was detailed routing run?)")
    if not done_after:
        raise RunError("the route log's last count of violations is not followed by the end of detailed routing")
    return last


def drc_violations(report, log):
    for path, what in ((report, "DRC report"), (log, "detailed routing log")):
        if not os.path.isfile(path):
            raise RunError(f"no {what}: {path}")
    with open(report, encoding="utf-8", errors="replace") as fh:
        n_report = parse_drc_report(fh.read())
    with open(log, encoding="utf-8", errors="replace") as fh:
        n_log = parse_route_log(fh.read())
    if n_report != n_log:
        raise RunError(f"the DRC report lists {n_report} violations, the router's log counts {n_log}")
    return n_report


# ---- each corner's libraries -----------------------------------------------------------------------------------
def parse_make_print(text, var):
    """The files that `make print-VAR` lists (its line `VAR: a b c`). RunError unless there is one such line
    naming at least one file, and each file exists."""
    found = [line[len(var) + 2:].split() for line in text.splitlines() if line.startswith(var + ": ")]
    if len(found) != 1:
        raise RunError(f"make print-{var} printed {len(found)} lines of {var}")
    files = found[0]
    if not files:
        raise RunError(f"{var} is empty")
    for f in files:
        if not os.path.isfile(f):
            raise RunError(f"{var} names {f}, which is not there")
    return files


def corner_libs(config, scratch):
    """{corner: [liberty files]} as the flow's Makefile expands each corner's variable for this design's config
    (the platform's config is read after the design's, so the design's own settings count too). The make runs
    with a WORK_HOME of the bench's own, so that nothing is written into a run that --from only reads."""
    if not os.path.isfile(config):
        raise RunError(f"no design config {config}")
    makefile = os.path.join(FLOW_HOME, "Makefile")
    if not os.path.isfile(makefile):
        raise RunError(f"no {makefile} (FLOW_HOME={FLOW_HOME})")
    if shutil.which("make") is None:
        raise RunError("make is not on PATH")
    os.makedirs(scratch, exist_ok=True)
    cmd = ["make", "-s", "--no-print-directory", "-f", makefile, f"DESIGN_CONFIG={config}",
           f"WORK_HOME={scratch}"] + [f"print-{var}" for _, var in CORNERS]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=300)
    if r.returncode != 0:
        raise RunError(f"make print failed (exit {r.returncode}): {r.stderr.strip()[-500:]}")
    libs = {corner: parse_make_print(r.stdout, var) for corner, var in CORNERS}
    shared = set(libs["slow"]) & set(libs["fast"])
    if shared:
        raise RunError(f"the slow and fast corners share libraries: {sorted(shared)}")
    return libs


# ---- one corner's session --------------------------------------------------------------------------------------
# flow_sta.tcl's tagged lines: name -> number of values. Times come as (ns, the libraries' unit, seconds).
STA_LINES = {"time_unit_s": 1, "period_ns": 3, "setup_slack_ns": 3, "hold_slack_ns": 3, "derate_late": 2,
             "derate_early": 2, "cells": 1, "area_um2": 1, "done": 1}
TIME_LINES = ("period_ns", "setup_slack_ns", "hold_slack_ns")


def _number(text, what):
    try:
        v = float(text)
    except ValueError:
        raise RunError(f"session line {what}: {text!r} is not a number") from None
    if not math.isfinite(v):
        raise RunError(f"session line {what}: {text!r} is not finite")
    return v


def _agree(a, b):
    return abs(a - b) <= 1e-6 + 1e-5 * max(abs(a), abs(b))


def parse_sta_output(text):
    """The figures of one flow_sta.tcl session, from its output. RunError where a session reported an error,
    a tagged line is unknown, repeated, missing or garbled, the session did not reach its end, or a time printed
    in ns is not the same time in the libraries' unit (by the unit the session printed) and in seconds: a figure
    printed in ps as if in ns is off by 1000 and fails."""
    vals = {}
    tagged = []
    for no, line in enumerate(text.splitlines(), 1):
        if line.startswith("[ERROR") or line.startswith("Error:") or line.startswith("Error "):
            raise RunError(f"the session reported an error: {line.strip()}")
        if not line.startswith("flow_sta "):
            continue
        parts = line.split()
        name = parts[1] if len(parts) > 1 else ""
        if name not in STA_LINES:
            raise RunError(f"session line {no} not parsed: {line!r}")
        if name in vals:
            raise RunError(f"the session printed {name} twice")
        if len(parts) - 2 != STA_LINES[name]:
            raise RunError(f"session line {no}: {name} needs {STA_LINES[name]} values: {line!r}")
        vals[name] = [_number(p, name) for p in parts[2:]]
        tagged.append(name)
    missing = [n for n in STA_LINES if n not in vals]
    if missing:
        raise RunError(f"the session printed no {', '.join(missing)}")
    if tagged[-1] != "done" or vals["done"] != [1.0]:
        raise RunError("the session's last tagged line is not its end")
    unit = vals["time_unit_s"][0]
    if not 1e-16 < unit < 1e-8:
        raise RunError(f"the libraries' time unit {unit} s is out of range")
    out = {"time_unit_s": unit}
    for name in TIME_LINES:
        ns, ui, si = vals[name]
        if not _agree(ns, ui * unit / 1e-9):
            raise RunError(f"{name} = {ns} is not {ui} library units of {unit} s in ns")
        if not _agree(ns, si * 1e9):
            raise RunError(f"{name} = {ns} is not {si} s in ns")
        out[name] = ns
    for tag in ("late", "early"):
        derated, none = vals["derate_" + tag]
        if not (derated > 0 and none > 0):
            raise RunError(f"the {tag} path's data delays {derated}, {none} are not both positive")
        out["derate_" + tag] = (derated, none)
    cells = vals["cells"][0]
    if cells != int(cells) or cells < 1:
        raise RunError(f"cells = {cells}: not a positive count")
    out["cells"] = int(cells)
    if not vals["area_um2"][0] > 0:
        raise RunError(f"area_um2 = {vals['area_um2'][0]}: not positive")
    out["area_um2"] = vals["area_um2"][0]
    if out["period_ns"] <= 0:
        raise RunError(f"period_ns = {out['period_ns']}: not positive")
    out["comments"] = [line[len("# flow_sta:"):].strip() for line in text.splitlines()
                       if line.startswith("# flow_sta:")]
    return out


def run_sta(libs, sdc, clock, log, odb=None, spef=None, verilog=None, lefs=None, top=None):
    """One flow_sta.tcl session (one thread) on a routed database (odb + spef) or a gate netlist (verilog, lefs,
    top); its parsed figures. The session's output goes to LOG."""
    exe = shutil.which("openroad")
    if exe is None:
        raise RunError("openroad is not on PATH")
    if not os.path.isfile(STA_TCL):
        raise RunError(f"no {STA_TCL}")
    # the session runs in LOG's folder: every path made absolute first
    def fix(path):
        return None if path is None else os.path.abspath(path)
    libs, sdc, odb, spef, verilog = [fix(f) for f in libs], fix(sdc), fix(odb), fix(spef), fix(verilog)
    lefs = [fix(f) for f in lefs or []]
    env = dict(os.environ)
    for key in list(env):
        if key.startswith("FLOW_STA_"):
            del env[key]
    # Tcl lists: each file a word of its own (braced, so that a path with a space stays one word)
    env.update({"FLOW_STA_LIBS": " ".join("{%s}" % f for f in libs), "FLOW_STA_SDC": sdc, "FLOW_STA_CLOCK": clock})
    if odb is not None:
        env.update({"FLOW_STA_ODB": odb, "FLOW_STA_SPEF": spef or ""})
    else:
        env.update({"FLOW_STA_VERILOG": verilog or "", "FLOW_STA_LEFS": " ".join("{%s}" % f for f in lefs),
                    "FLOW_STA_TOP": top or "", "FLOW_STA_SPEF": spef or ""})
    cmd = [exe, "-exit", "-no_init", "-threads", "1", STA_TCL]
    try:
        r = subprocess.run(cmd, cwd=os.path.dirname(os.path.abspath(log)), env=env, capture_output=True,
                           text=True, timeout=STA_GUARD_S)
    except subprocess.TimeoutExpired as exc:
        raise RunError(f"the OpenROAD session did not end within the {STA_GUARD_S} s guard") from exc
    text = r.stdout + r.stderr
    with open(log, "w", encoding="utf-8") as fh:
        fh.write(text)
    if r.returncode != 0:
        tail = [line for line in text.splitlines() if "rror" in line][-3:]
        raise RunError(f"the OpenROAD session failed (exit {r.returncode}; {log}): {' / '.join(tail)}")
    return parse_sta_output(text)


# ---- the figures -----------------------------------------------------------------------------------------------
def derate_pct(late, early):
    """The derate of one session in %: the smaller of (late / none - 1) and (1 - early / none), each pair the
    worst path's data delay with the SDC's derate and with it unset."""
    (late_d, late_n), (early_d, early_n) = late, early
    return 100.0 * min(late_d / late_n - 1.0, 1.0 - early_d / early_n)


def combine(drc, sessions):
    """The bench's figures from the DRC count and the sessions {corner: parse_sta_output(...)}. The period, the
    cells and their area are the same block's in every session and must agree; the derate is the smaller of the
    corners'."""
    for corner, _ in CORNERS:
        if corner not in sessions:
            raise RunError(f"no {corner} session")
    slow, fast = sessions["slow"], sessions["fast"]
    if not _agree(slow["period_ns"], fast["period_ns"]):
        raise RunError(f"the period differs between corners: {slow['period_ns']} and {fast['period_ns']} ns")
    if slow["cells"] != fast["cells"] or not _agree(slow["area_um2"], fast["area_um2"]):
        raise RunError("the cells or their area differ between the corners' sessions of one block")
    return {"drc_violations": drc,
            "setup_slack_slow_ns": slow["setup_slack_ns"], "hold_slack_slow_ns": slow["hold_slack_ns"],
            "setup_slack_fast_ns": fast["setup_slack_ns"], "hold_slack_fast_ns": fast["hold_slack_ns"],
            "derate_pct": min(derate_pct(s["derate_late"], s["derate_early"]) for s in (slow, fast)),
            "period_ns": slow["period_ns"], "area_um2": slow["area_um2"], "cells": slow["cells"]}


FORMATS = {"drc_violations": "{:d}", "cells": "{:d}", "derate_pct": "{:.3f}", "area_um2": "{:.3f}"}


def format_figures(figs):
    """`name = value` lines in FIGURES' order, each once (slacks and the period in ns to 0.1 ps; the derate to
    0.001 %, about the float precision of OpenSTA's delays on a path of some tens of arcs)."""
    if sorted(figs) != sorted(FIGURES):
        raise RunError(f"figures {sorted(figs)} are not the bench's")
    return [f"{k} = " + FORMATS.get(k, "{:.4f}").format(figs[k]) for k in FIGURES]


def measure(work, out, design=DESIGN, config=CONFIG, clock=CLOCK):
    """The figures of the flow run in WORK (only read); the sessions' logs go to OUT."""
    files = flow_files(work, design)
    check_files(files)
    drc = drc_violations(files["drc"], files["route_log"])
    say(f"detailed routing: {drc} violations in {os.path.relpath(files['drc'], work)}, the same count as the "
        f"router's last in {os.path.relpath(files['route_log'], work)}")
    libs = corner_libs(config, os.path.join(out, "make_print"))
    sessions = {}
    for corner, var in CORNERS:
        say(f"{corner} corner: {var} of {os.path.relpath(config, ROOT) if config.startswith(ROOT) else config}: "
            + " ".join(os.path.basename(f) for f in libs[corner]))
        s = run_sta(libs[corner], files["sdc"], clock, os.path.join(out, f"sta_{corner}.log"), odb=files["odb"],
                    spef=files["spef"])
        sessions[corner] = s
        (ld, ln), (ed, en) = s["derate_late"], s["derate_early"]
        say(f"{corner} corner: worst late path's data delay {ld:.4f} with the derate, {ln:.4f} without "
            f"(x{ld / ln:.5f}); worst early path's {ed:.4f} and {en:.4f} (x{ed / en:.5f}), in library units of "
            f"{s['time_unit_s']:.3g} s")
    for line in sessions["slow"]["comments"]:
        say(line)
    return combine(drc, sessions)


def main(argv=None):
    ap = argparse.ArgumentParser(description="bench flow (see the module text)")
    ap.add_argument("--from", dest="from_work", metavar="WORK", help="measure this existing flow run; no flow run")
    ap.add_argument("--work", help="the flow's folder (default $SIGNOFF_DIR/flow, else build/flow)")
    ap.add_argument("--out", help="the sessions' folder (default $SIGNOFF_DIR, else build/flow_bench)")
    ap.add_argument("--design", default=DESIGN, help=f"the design's name in the flow (default {DESIGN})")
    ap.add_argument("--config", default=CONFIG, help="the design's config.mk (default flow/config.mk)")
    ap.add_argument("--clock", default=CLOCK, help=f"the clock whose period is reported (default {CLOCK})")
    args = ap.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    out = os.path.abspath(args.out or signoff_dir or os.path.join(ROOT, "build", "flow_bench"))
    os.makedirs(out, exist_ok=True)
    if args.from_work:
        if args.work:
            raise RunError("--from and --work exclude each other")
        work = os.path.abspath(args.from_work)
        if not os.path.isdir(work):
            raise RunError(f"no flow run at {work}")
        say(f"measuring the existing flow run {work} (no flow run)")
    else:
        work = os.path.abspath(args.work or (os.path.join(signoff_dir, "flow") if signoff_dir
                                             else os.path.join(ROOT, "build", "flow")))
        run_flow(work, out)
    figs = measure(work, out, args.design, os.path.abspath(args.config), args.clock)
    for line in format_figures(figs):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # every failure to run exits non-zero with its reason, never with figures
        print(f"error: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(2)
