#!/usr/bin/env python3
"""bench logic: patap_ctrl (rtl/) closed around the loop model, in cocotb on Icarus, and its reset test.

Run by signoff as a command bench with no corner of its own (the logic is RTL; the model's parameters are what
carry a corner). Steps:
  1. the typical corner's parameters: in a signoff run ($SIGNOFF_HEADER and $SIGNOFF_NETLIST set) the model
     bench's block measurements (benches/model.py's measure: ngspice on the schematic blocks, the same decks, but
     for the supply sensitivity, which no case uses: measure(..., supply=False)) at this run's corner, written to
     the run folder; outside signoff, --params-tt, else tests/cases/params_tt_0p70v_25c.json
     (said on the output). The slow and fast sets: tests/cases/params_ss_*.json and params_ff_*.json, recorded
     from the model bench's runs named in each file's source (`signoff sim signoff/patap.toml model --corner C`
     on commit 28468b0 for the sets committed now), not measured in this run: a comment line for each set says
     so and names its run, read from the file; a set that names no run fails the bench.
  2. the cases (tests/logic/checks.py, plan_cases): cold start at 3.2, 4.0 and 4.8 GHz on every parameter set, on
     the ideal plant and on the straddle plant of the set's corner, each compared with model.sequencer's twin on
     the same plant and seed. The straddle is measured, not assumed: tests/cases/sampler_thresholds.json (generated
     by tools/sampler_thresholds.py from two closed transistor loops per corner, schematic, which it names) gives
     where t8 decides long of the PFD's zero and t4 short of it at each of the five corners (at ss 0.665 V 100 C
     t4's figure is a bound, the narrower straddle, used as it is); a comment line per corner says so; a corner
     missing from the file fails its cases and a garbled file fails the bench. On the typical set loss of lock on
     rate jumps (3.2 -> 5.0 GHz out of the lock window, 3.2 -> 4.8 and 4.8 -> 3.2 GHz railed inside it), false
     lock at two periods and on a forced band that can't reach one period (with false_lock's write-1-to-clear), a
     held offset of the PFD's reference pref (the step bench's stimulus, which the samplers never see) on the
     straddle plant, its sign and size from the band's and the pair's rooms (printed), and one beyond the pair's
     room (+10 ps, past t8's threshold) that must be a loss of lock within N_BAL and the status path, since the
     pair test bounds a held offset by design, the register block with the host's reg_clk at 100, 250 and 25 MHz,
     input rates out of range below and above (and 8.7 and 8.9 GHz, the rates of the rules before), the end
     codes' release that does lock, enable = 0 and a restart mid-search, a restart 10 clk into BIAS, a forced
     band, a drift from ss 0 C to ss 100 C at 3.57 GHz, a dead pump, no input clock, a zero-period pairing, and t4
     or t8 stuck at 0. Every case sets CTRL's input-rate code as the system would (model.trim.rate_code: an edge
     rate takes the upper class, 4.0 GHz -> 2).
  3. cocotb (tests/logic/test_patap_ctrl.py) runs every case on the RTL (every rtl/*.sv, sorted; the trim table is
     the compiled ROM, checked against rtl/icp_trim.memh) against model.plant.Plant, with HOME empty
  4. the reset test (tests/logic/tb_reset.sv) in Icarus
Prints (name = number):
  failures              failed cases (each case is self-checking; a failed or crashed case counts)
  cases                 cases run (probes not counted)
  out_of_range_flagged  1 when every out-of-range case ended in a failed search reported in STATUS and BAND/TRIM
  lock_time_us          release of reset to STATUS locked, the slowest of all cold starts (every rate and
                        parameter set; a cold start that never locked counts with its whole simulated span)
  unknown_outputs       output bits unknown (X or Z) after reset in the reset test
A failure to run (no Icarus, no cocotb, a crash of the simulator, a results file missing or incomplete, a
parameter file missing) exits non-zero and prints no figure.

    python3 benches/logic.py [--params-tt FILE] [--extra FILE ...] [--out DIR]
    python3 benches/logic.py --cold-start PARAMS.json --rate GHZ [--out DIR]   one cold start: lock_time_us
Every argument is for use outside signoff: in signoff's environment (any of SIGNOFF_VARS set) the bench refuses
any argument (argparse's error, exit 2), so that no given file takes the place of the run's own typical
measurement, of the recorded slow and fast sets or of the trim table, and no single cold start stands for the cases.
"""
from __future__ import annotations

import argparse
import glob
import importlib.util
import json
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# this script's folder holds model.py (the model bench), which must not stand for the model package
sys.path[:] = [p for p in sys.path if os.path.realpath(p or ".") != os.path.realpath(os.path.dirname(__file__))]
LOGIC = os.path.join(ROOT, "tests", "logic")
RTL = os.path.join(ROOT, "rtl")
TRIM = os.path.join(RTL, "icp_trim.memh")
TT_CASE = os.path.join(ROOT, "tests", "cases", "params_tt_0p70v_25c.json")
TOP = "patap_ctrl"
APERTURE_S = 5e-12          # the plant's sampler aperture (model.plant's default)


class RunError(RuntimeError):
    pass


def say(msg):
    print(f"# {msg}", flush=True)


def venv_python():
    """cocotb runs in build/venv: re-run there when this interpreter lacks it."""
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
        return
    except ImportError:
        pass
    py = os.path.join(ROOT, "build", "venv", "bin", "python")
    venv = os.path.join(ROOT, "build", "venv")
    # (the venv's python is a link to the base interpreter: tell them apart by sys.prefix, not by the binary)
    if os.path.realpath(sys.prefix) != os.path.realpath(venv) and os.path.isfile(py):
        os.execv(py, [py, os.path.abspath(__file__)] + sys.argv[1:])
    raise RunError("cocotb is not installed (make venv builds build/venv)")


def run_dir(args):
    d = args.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "work", "logic", "run")
    d = os.path.abspath(d)
    os.makedirs(d, exist_ok=True)
    return d


def tt_params(args, folder):
    """(path, where it came from)."""
    if args.params_tt:
        return os.path.abspath(args.params_tt), f"given: {args.params_tt}"
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        spec = importlib.util.spec_from_file_location("patap_model_bench", os.path.join(ROOT, "benches", "model.py"))
        bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(bench)
        meas_dir = os.path.join(folder, "blocks")
        os.makedirs(meas_dir, exist_ok=True)
        # every block measurement that the plant uses (the model bench's, the same decks); the supply
        # sensitivity is left out: no case of this bench uses it
        params = bench.measure(meas_dir, supply=False)
        path = os.path.join(meas_dir, f"params_{params.corner}.json")
        if not os.path.isfile(path):
            raise RunError(f"the block measurements wrote no {path}")
        return path, f"block measurements of this run (benches/model.py's measure) at {params.corner}, in {meas_dir}"
    if os.path.isfile(TT_CASE):
        return TT_CASE, (f"tests/cases/params_tt_0p70v_25c.json, recorded from an earlier run, not measured in this "
                         f"run: {recorded_from(TT_CASE)}")
    raise RunError(f"no typical parameters: not in a signoff run, no --params-tt, no {TT_CASE}")


def recorded_from(path):
    """The run that made a recorded parameter set, from its own source (model.params.Params.source: the bench
    field names the command, corner and commit of the model bench's run; a copy says so in its params field).
    RunError where the file names no run: a set whose origin is not recorded is not used."""
    from model.params import Params
    src = Params.load(path).source or {}
    bench = src.get("bench")
    if not isinstance(bench, str) or not bench.strip():
        raise RunError(f"{path}: the parameter set names no run that made it (no source.bench)")
    return bench.strip()


def extra_params(args):
    if args.extra is not None:
        paths = [os.path.abspath(p) for p in args.extra]
    else:
        paths = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "params_ss_*.json"))) + \
            sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "params_ff_*.json")))
    for p in paths:
        if not os.path.isfile(p):
            raise RunError(f"{p}: no such parameter file")
    return paths


def run_cocotb(cases, folder, table):
    """Every case in one Icarus run; returns the results file's path."""
    from cocotb_tools.runner import get_runner
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RunError("Icarus (iverilog, vvp) is not on PATH")
    if not os.path.isfile(table):
        raise RunError(f"{table}: no trim table")
    results = os.path.join(folder, "logic_results.json")
    if os.path.exists(results):
        os.remove(results)
    cfg = os.path.join(folder, "logic_cases.json")
    with open(cfg, "w", encoding="utf-8") as fh:
        json.dump({"results": results, "table": table, "cases": cases}, fh, indent=1)
    home = os.path.join(folder, "home")
    shutil.rmtree(home, ignore_errors=True)
    os.makedirs(home)
    build = os.path.join(folder, "sim_build")
    runner = get_runner("icarus")
    # every file of rtl/, sorted (the logic's modules are the folder's, not a list kept here); the trim table is
    # the compiled ROM rtl/patap_icp_trim.sv, which must be the one generated from the table the cases read
    check_rom(table)
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"), always=True,
                 log_file=os.path.join(folder, "build.log"))
    env = {"PATAP_LOGIC_CONFIG": cfg, "HOME": home, "PYTHONPATH": os.pathsep.join([LOGIC, ROOT]),
           "COCOTB_RANDOM_SEED": "1", "no_proxy": "*", "http_proxy": "", "https_proxy": "",
           "PYTHONDONTWRITEBYTECODE": "1"}
    runner.test(test_module="test_patap_ctrl", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                extra_env=env, seed=1, results_xml=os.path.join(folder, "results.xml"),
                log_file=os.path.join(folder, "sim.log"))
    return results


def rtl_sources():
    files = sorted(glob.glob(os.path.join(RTL, "*.sv")))
    if not files:
        raise RunError(f"{RTL}: no RTL")
    return files


def check_rom(table):
    """RunError unless rtl/patap_icp_trim.sv is the ROM that tools/trim_rom.py generates from `table` (the logic
    and the model must read one table)."""
    spec = importlib.util.spec_from_file_location("trim_rom", os.path.join(ROOT, "tools", "trim_rom.py"))
    trim_rom = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(trim_rom)
    rom = os.path.join(RTL, "patap_icp_trim.sv")
    try:
        want = trim_rom.rom_text(trim_rom.read_table(table), os.path.relpath(os.path.abspath(table), ROOT))
    except trim_rom.RomError as exc:
        raise RunError(str(exc)) from exc
    with open(rom, encoding="utf-8") as fh:
        if fh.read() != want:
            raise RunError(f"{rom} is not the ROM generated from {table} (make trim-rom)")


def run_reset_test(folder, table):
    """The reset test (tests/logic/tb_reset.sv) in Icarus on every file of rtl/; its figure (parse_reset_log).
    The logic holds the trim table as a constant ROM (rtl/patap_icp_trim.sv, generated by tools/trim_rom.py), so
    the table is not passed to the simulator: where the ROM is not the one generated from `table`, the logic and
    the model would use different tables, and this fails."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RunError("Icarus (iverilog, vvp) is not on PATH")
    check_rom(table)
    vvp = os.path.join(folder, "tb_reset.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp, "-s", "tb_reset",
           os.path.join(LOGIC, "tb_reset.sv")] + sorted(glob.glob(os.path.join(RTL, "*.sv")))
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=folder)
    if r.returncode != 0:
        raise RunError(f"iverilog failed on the reset test:\n{r.stdout}{r.stderr}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "reset.log"), "w", encoding="utf-8") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RunError(f"vvp failed on the reset test (exit {r.returncode})")
    return parse_reset_log(r.stdout + r.stderr)


def parse_reset_log(text):
    """The reset test's figure unknown_outputs: the output bits unknown at a check, plus the bits known but not at
    their reset value at a reset-value check (wrong_reset_values), plus 1 where the register port's check did not
    fire on its unknown reg_we (port_check_fired = 0), plus the port check's reports where the port was known
    (port_check_false_reports). RunError unless it ran to its end and printed each of the four counts once."""
    import re
    if not re.search(r"^reset_test_done = 1$", text, re.M):
        raise RunError("the reset test did not reach its end")
    counts = {}
    for name in ("unknown_outputs", "wrong_reset_values", "port_check_fired", "port_check_false_reports"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise RunError(f"the reset test printed {len(found)} counts of {name}")
        counts[name] = int(found[0])
    if counts["port_check_fired"] not in (0, 1):
        raise RunError(f"port_check_fired = {counts['port_check_fired']}: not 0 or 1")
    if re.search(r"(ERROR|Unable to open|No such file)", text):
        raise RunError("the reset test reported an error")
    return (counts["unknown_outputs"] + counts["wrong_reset_values"] + (1 - counts["port_check_fired"])
            + counts["port_check_false_reports"])


SIGNOFF_VARS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")   # set in a signoff run


def main(argv=None):
    ap = argparse.ArgumentParser(description="bench logic (see the module text)")
    ap.add_argument("--params-tt", help="the typical parameter file (default: measured in a signoff run, else "
                                        "tests/cases/params_tt_0p70v_25c.json)")
    ap.add_argument("--extra", nargs="*", help="the other parameter sets (default tests/cases/params_ss_*, _ff_*)")
    ap.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/work/logic/run)")
    ap.add_argument("--table", default=TRIM, help="the trim table (default rtl/icp_trim.memh; the logic's compiled ROM must "
                                                  "be the one generated from it)")
    ap.add_argument("--cold-start", metavar="PARAMS", help="one cold start on this parameter file")
    ap.add_argument("--rate", type=float, help="its input rate, GHz")
    args = ap.parse_args(argv)
    given = sys.argv[1:] if argv is None else list(argv)
    under = [v for v in SIGNOFF_VARS if os.environ.get(v)]
    if given and under:
        ap.error(f"in a signoff run ({', '.join(under)} set) the bench takes no argument; given: {' '.join(given)}")
    venv_python()
    sys.path[:0] = [ROOT, LOGIC]
    import checks
    folder = run_dir(args)
    table = os.path.abspath(args.table)

    if args.cold_start:
        if args.rate is None:
            raise RunError("--cold-start needs --rate")
        path = os.path.abspath(args.cold_start)
        if not os.path.isfile(path):
            raise RunError(f"{path}: no such parameter file")
        f = args.rate * 1e9
        from model.params import Params
        p = Params.load(path)
        case = {"name": f"cold_start_{p.corner}_{args.rate:.3f}GHz", "kind": "cold_start", "params": path,
                "rate_hz": f, "aperture_s": APERTURE_S, "seed": 1}
        res = checks.load_results(run_cocotb([case], folder, table))[0]
        locked = isinstance(res.get("lock_time_s"), float)
        if not res["passed"]:
            print(f"# the cold start failed a check: {res.get('reason')}", file=sys.stderr)
        t = res["lock_time_s"] if locked else res["run_time_s"]
        if not locked:
            print("# never locked: lock_time_us is the simulated span, a lower bound", file=sys.stderr)
        print(f"locked = {1 if locked else 0}")
        print(f"lock_time_us = {t * 1e6:.4f}")
        return 0

    tt, where = tt_params(args, folder)
    say(f"typical parameters: {where}")
    extra = extra_params(args)
    if not extra:
        say("other parameter sets: none")
    for p in extra:
        say(f"parameter set {os.path.relpath(p, ROOT)}: recorded from an earlier run, not measured in this run: "
            f"{recorded_from(p)}")
    cases, notes = checks.plan_cases(tt, extra, APERTURE_S)
    for line in notes:
        say(line)
    results = run_cocotb(cases, folder, table)
    figs = checks.summarise(results, min_cases=len(cases))
    for c in checks.load_results(results):
        if c.get("probe"):
            last = c.get("last") or {}
            say(f"{c['name']} (probe of a known limit, not a case): "
                f"{('passed' if c['passed'] else 'failed') if c.get('kind') == 'out_of_range' else ('loss of lock seen' if c['passed'] else 'not seen')}; at the end STATUS "
                f"{checks.status_fields(c['status_end']) if 'status_end' in c else '?'}, line at "
                f"{last.get('delay_periods', float('nan')):.3f} T, error {last.get('err_ps') or float('nan'):.1f} ps, "
                f"vctl {last.get('vctl_v', float('nan')):.3f} V")
            continue
        extra_txt = "" if c["passed"] else f": {c.get('reason', '')}"
        lt = c.get("lock_time_s")
        lt_txt = f", lock {lt * 1e6:.3f} us" if isinstance(lt, float) else ""
        band = c.get("band", c.get("after_band"))
        detail = f"; {c['detail']}" if c.get("detail") else ""
        say(f"{c['name']}: {'pass' if c['passed'] else 'FAIL'}{lt_txt}"
            f"{'' if band is None else f', band {band}'}{detail}{extra_txt}")
    unknown = run_reset_test(folder, table)
    for k in checks.FIGURES:
        v = figs[k]
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # every failure to run exits non-zero with its reason, never with figures
        print(f"error: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(2)
