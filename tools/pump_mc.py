#!/usr/bin/env python3
"""Design exploration of the detector and pump's static offset under threshold mismatch, outside signoff.

A pump cell is tried here before it replaces cells/cp: this tool takes any netlist that defines `.subckt cp` with
cells/cp's ports, puts it behind the project's pfd (cells/pfd.spice) with the project's rbias feeding vbcp, and
finds for each of a number of fixed seeds the phase error at which the net charge into vctl per cycle is zero (the
detector's offset) with vctl held by a source: a block-level stand-in for the mismatch bench's balance point, which
leaves out the line's part (the line's curve) and the closed loop. Every transistor line (N...) of the selected
cells gets its own delvtrand, drawn with a 15 mV sigma from numpy's default generator seeded with 1000 + seed, in
the order pfd, cp, rbias, every transistor drawn whether or not its cell is selected (so that selections of cells
add up against the full draw); seed 0 is the nominal circuit. ref and fb come from pulse sources with 15 ps edges
through 100 ohm into kit buffers (BUFx4_ASAP7_75t_R and its PM_ parts, taken from the netlist given by --kit-cells:
the cells.spice of any signoff run folder whose bench holds the buffer, or a file of the buffer alone), as in meas/pump.py's
detector deck; every bench net carries {cwire}. Each run starts from 0 V (uic), settles SETTLE cycles (--settle), and
the charge is integrated over MEAS cycles at two shifts of fb against ref (SHIFTS); the zero crossing of the line
through them is the offset (positive: fb late at balance), its slope the detector's gain. MEAS is even, so a pump
with a two-cycle state (a chopper toggled every cycle) is measured over whole chop periods; the alternation is the
mean of (even cycle's charge - odd cycle's charge) / 2 over the measured cycles, as phase error (over the gain), the
larger of the two shifts'. --start-cycles N: a pump whose own loops settle slowly from 0 V is first run once
nominal at zero shift for N cycles, and every run then starts with the pump's internal nets at that run's end levels
(.ic; every other net at 0 V). --compliance CODES: no seeds; the nominal pump's currents with up or dn on at each code
on a 20 mV grid (meas/pump.py's pump_currents, as the model and tuning benches measure them) and its compliance
per code (meas/pump.py's compliance_range). --op: no seeds; the nominal pump's DC operating point with up and dn
off (upb and dnb high, so the legs park into dum and the pump's own servos hold their DC state), vctl held, code as
given: each pump transistor's drain current, its current a fin and its gm/Id (the bias chain's densities).
--state-nets NETS: each seed's end levels of those pump nets at both shifts, printed on its line.

It is a tool of the design, not a sign-off bench: the figures it prints come from these block runs at the corner's
models, supply, temperature and capacitor spread (read from signoff/patap.limits.toml's corners), and say so.

    python3 tools/pump_mc.py --pump FILE --kit-cells FILE [--corner tt_0p70v_25c] [--vctl 0.38] [--code 8]
                             [--seeds 20] [--blocks pfd,cp,rbias] [--jobs 4] [--out build/pump_mc]
                             [--settle 30] [--start-cycles 0] [--compliance CODES] [--op]
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIGMA_V = 0.015
SHIFTS = (-5e-12, 5e-12)
SETTLE = 30
MEAS = 8
PERIOD = 250e-12
EDGE = 15e-12
BLOCKS = ("pfd", "cp", "rbias")
_NUM = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class McError(Exception):
    pass


def corners(limits=os.path.join(ROOT, "signoff", "patap.limits.toml")):
    """{name: (process, vdd, temp, cscale, cwire)} of the locked corners."""
    with open(limits, "rb") as fh:
        data = tomllib.load(fh)
    return {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"]), float(c["params"]["cscale"]),
                        float(c["params"]["cwire"])) for c in data["corner"]}


def subckt(text, name):
    """The lines of `.subckt name ... .ends` in text (comments dropped); McError when it is not there."""
    out, inside = [], False
    for ln in text.splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt ") and low.split()[1] == name.lower():
            inside = True
        if inside and not ln.startswith("*"):
            out.append(ln)
        if inside and low.startswith(".ends"):
            return "\n".join(out) + "\n"
    raise McError(f"no .subckt {name} in the netlist")


def kit_buffer(text, name="BUFx4_ASAP7_75t_R"):
    """The kit buffer's subcircuits in text (name and every PM_name%... part, comments dropped); McError when the
    buffer itself is not there."""
    out, inside, found = [], False, False
    for ln in text.splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt "):
            sub = low.split()[1]
            inside = sub == name.lower() or sub.startswith(f"pm_{name.lower()}%")
            found |= sub == name.lower()
        if inside and not ln.startswith("*"):
            out.append(ln)
        if low.startswith(".ends"):
            inside = False
    if not found:
        raise McError(f"no .subckt {name} in the kit cells' netlist")
    return "\n".join(out) + "\n"


def with_offsets(text, rng, use, sigma=SIGMA_V):
    """text with a delvtrand on every transistor line (N...), drawn from rng in line order; the draw is made for
    every transistor, and written only when use is true. Returns (text, [offsets applied])."""
    out, applied = [], []
    for ln in text.splitlines():
        if re.match(r"^N\S*\s", ln):
            d = float(rng.normal(0.0, sigma))
            if use:
                ln = f"{ln} delvtrand={d:.6e}"
                applied.append(d)
        out.append(ln)
    return "\n".join(out) + "\n", applied


def zero_crossing(shifts, charges):
    """(offset, gain) of the line through two (shift, charge) points: the shift at zero charge and the charge per
    second of shift. McError when the shifts are equal or the gain is not positive (no detector there)."""
    (s0, s1), (q0, q1) = shifts, charges
    if s1 == s0:
        raise McError("two equal shifts")
    g = (q1 - q0) / (s1 - s0)
    if not g > 0:
        raise McError(f"the charge does not rise with fb's delay ({q0:+.3e} C at {s0:+.3e} s, {q1:+.3e} C at "
                      f"{s1:+.3e} s)")
    return s0 - q0 / g, g


def internal_nets(text):
    """The internal nets of the pump's subcircuit text (every net of a device line that is not a port)."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    ports = {p.lower() for p in lines[0].split()[2:]}
    nets = []
    for ln in lines[1:]:
        tok = ln.split()
        kind = tok[0][0].lower()
        for n in tok[1:5] if kind == "n" else tok[1:3] if kind == "c" else []:
            n = n.lower()
            if n not in ports and n not in ("0", "vss", "vdd") and n not in nets:
                nets.append(n)
    return nets


def deck(corner, cells, kit_cells, vctl, code, shift, ic=None, state=(), settle=SETTLE):
    """One detector run: the corner's header, the kit buffer's text (kit_cells), the cells, pfd + cp (+ rbias for
    vbcp), vctl held, fb shifted. ic: {pump net: V}, start levels of the pump's nets (the rest start at 0 V);
    state: pump nets whose levels at the run's end are printed (st_NET = V)."""
    proc, vdd, temp, cscale, cwire = corner
    t0 = 2 * EDGE + 20e-12
    t1 = t0 + settle * PERIOD
    t2 = t1 + MEAS * PERIOD
    hi = PERIOD / 2 - EDGE
    bits = [(code >> k) & 1 for k in range(4)]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([
        "pump_mc: pfd + cp + rbias, vctl held",
        f".include {pdk}/asap7/models/ngspice/7nm_{proc.upper()}.pm", f".temp {temp:g}",
        f".param vdd={vdd:g}", f".param cscale={cscale:g}", f".param cwire={cwire:g}",
        kit_cells, cells,
        "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}",
        f"vrs ref_s 0 pulse(0 {{vdd}} {t0:.6e} {EDGE:.3e} {EDGE:.3e} {hi:.6e} {PERIOD:.6e})",
        f"vfs fb_s 0 pulse(0 {{vdd}} {t0 + shift:.6e} {EDGE:.3e} {EDGE:.3e} {hi:.6e} {PERIOD:.6e})",
        "rrs ref_s ref_r 100", "rfs fb_s fb_r 100",
        "xbr 0 vddb ref_r ref BUFx4_ASAP7_75t_R", "xbf 0 vddb fb_r fb BUFx4_ASAP7_75t_R",
        "cw1 ref 0 {cwire}", "cw2 fb 0 {cwire}", "cw3 up 0 {cwire}", "cw4 upb 0 {cwire}", "cw5 dn 0 {cwire}",
        "cw6 dnb 0 {cwire}",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "iref vddb iref dc 10u", "ven en 0 {vdd}", "xbias iref en vbn_l vbp_l vbcp vmid vdd 0 rbias",
        *[f"vi{k} icp{k} 0 {{vdd*{b}}}" for k, b in enumerate(bits)],
        f"vc vctl 0 {vctl}",
        "xcp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd 0 cp",
        *([".ic " + " ".join(f"v(xcp.{n})={v:.6g}" for n, v in ic.items())] if ic else []),
        ".options method=trap",
        ".control", "set num_threads=1", f"tran 1p {t2 + 5e-12:.6e} 0 1p uic",
        f"meas tran qint integ i(vc) from={t1:.6e} to={t2:.6e}", f"let qcyc = qint / {MEAS}", 'echo "qcyc = $&qcyc"',
        *[f"meas tran qc{k} integ i(vc) from={t1 + k * PERIOD:.6e} to={t1 + (k + 1) * PERIOD:.6e}"
          for k in range(MEAS)],
        "let qalt = (qc0 " + " ".join(f"{'+' if k % 2 == 0 else '-'} qc{k}" for k in range(1, MEAS)) + f") / {MEAS}",
        'echo "qalt = $&qalt"',
        *[f'let st = v(xcp.{n})[length(time)-1]\necho "st_{n} = $&st"' for n in state],
        'echo "deck_done = 1"', ".endc", ".end"]) + "\n"


def run_one(text, folder, state=False):
    """Runs a deck in its own folder; the charge per cycle (and with state, the printed end levels {net: V}).
    McError when ngspice fails or does not finish."""
    d = tempfile.mkdtemp(dir=folder)
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        fh.write(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    with open(os.path.join(d, "d.sp"), "w") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", "d.sp"], cwd=d, capture_output=True, text=True)
    vals = {m.group(1): float(m.group(2)) for m in map(_NUM.match, r.stdout.splitlines()) if m}
    if r.returncode != 0 or "deck_done" not in vals or "qcyc" not in vals or "qalt" not in vals:
        raise McError(f"the run in {d} failed or did not finish (exit {r.returncode})")
    if state:
        return (vals["qcyc"], vals["qalt"]), {k[3:]: v for k, v in vals.items() if k.startswith("st_")}
    return vals["qcyc"], vals["qalt"]


def seed_cells(texts, seed, blocks):
    """The cells' text for a seed: seed 0 nominal; otherwise every transistor drawn in the order of BLOCKS."""
    rng = np.random.default_rng(1000 + seed)
    parts, n = [], 0
    for name in BLOCKS:
        t, applied = with_offsets(texts[name], rng, use=seed > 0 and name in blocks)
        parts.append(t)
        n += len(applied)
    return "\n".join(parts), n


COMPLIANCE_GRID = tuple(round(0.05 + 0.02 * k, 3) for k in range(31))   # 0.05 .. 0.65 V


def compliance(a, corner, texts, kit):
    """--compliance: the nominal pump's currents and compliance per code at the corner (meas/pump.py), printed."""
    sys.path.insert(0, ROOT)
    from meas import pump as mp
    from meas.io import MeasError
    try:
        codes = [int(c) for c in a.compliance.split(",")]
    except ValueError:
        raise McError(f"--compliance {a.compliance!r}: codes 0 .. 15, comma-separated") from None
    if not codes or any(not 0 <= c <= 15 for c in codes) or len(set(codes)) != len(codes):
        raise McError(f"--compliance {a.compliance!r}: codes 0 .. 15, comma-separated, each once")
    proc, vdd, temp, cscale, cwire = corner
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(a.out, ".spiceinit"), "w") as fh:
        fh.write(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    folder = os.path.abspath(a.out)
    hdr, net = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
    with open(hdr, "w") as fh:
        fh.write(f"* {a.corner}\n.include {pdk}/asap7/models/ngspice/7nm_{proc.upper()}.pm\n.temp {temp:g}\n"
                 f".param vdd={vdd:g}\n.param cscale={cscale:g}\n.param cwire={cwire:g}\n")
    with open(net, "w") as fh:
        fh.write("\n".join([texts["cp"], texts["pfd"], texts["rbias"], kit]))
    try:
        tab = mp.pump_currents(folder, codes, COMPLIANCE_GRID, header=hdr, netlist=net, name="compliance")
    except MeasError as exc:
        raise McError(f"pump currents: {exc}") from None
    print(f"# pump_mc --compliance: {a.pump}, {a.corner}, nominal, 20 mV grid {COMPLIANCE_GRID[0]} .. "
          f"{COMPLIANCE_GRID[-1]} V, block runs (schematic)")
    mid = COMPLIANCE_GRID.index(0.37)
    for i, c in enumerate(codes):
        up, dn = tab["i_up"][i], tab["i_dn"][i]
        try:
            lo, hi = mp.compliance_range(COMPLIANCE_GRID, up, dn)
            rng = f"{lo:.2f} .. {hi:.2f} V"
        except MeasError as exc:
            rng = f"none ({exc})"
        print(f"code {c:2d}  compliance {rng}  at 0.37 V i_up {up[mid] * 1e6:.2f} uA i_dn {dn[mid] * 1e6:.2f} uA")
    return 0


def op_deck(corner, cells, vctl, code, devices):
    """The --op deck: the corner's header, the cells, rbias feeding vbcp, the pump with up and dn off (upb, dnb at
    vdd), vctl held; prints each pump device's ids and gm (op_NAME_ids = A, op_NAME_gm = S)."""
    proc, vdd, temp, cscale, cwire = corner
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    bits = [(code >> k) & 1 for k in range(4)]
    shows = []
    for d in devices:
        for q in ("ids", "gm"):
            shows += [f"let v = @n.xcp.{d.lower()}[{q}]", f'echo "op_{d}_{q} = $&v"']
    return "\n".join([
        "pump_mc --op: cp + rbias, up and dn off, vctl held",
        f".include {pdk}/asap7/models/ngspice/7nm_{proc.upper()}.pm", f".temp {temp:g}",
        f".param vdd={vdd:g}", f".param cscale={cscale:g}", f".param cwire={cwire:g}", cells,
        "vdd vdd 0 {vdd}", "vup up 0 0", "vdn dn 0 0", "vupb upb 0 {vdd}", "vdnb dnb 0 {vdd}",
        "iref vdd iref dc 10u", "ven en 0 {vdd}", "xbias iref en vbn_l vbp_l vbcp vmid vdd 0 rbias",
        *[f"vi{k} icp{k} 0 {{vdd*{b}}}" for k, b in enumerate(bits)],
        f"vc vctl 0 {vctl}",
        "xcp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd 0 cp",
        ".control", "set num_threads=1", "op", *shows, 'echo "deck_done = 1"', ".endc", ".end"]) + "\n"


def op_table(stdout, fins):
    """[(device, nfin, |ids| A, |ids| per fin A, gm/|ids| 1/V)] from an --op run's printed lines, in the order of
    fins ({device: nfin}). McError when the run did not finish or a device's figure is missing or not finite."""
    vals = {m.group(1): float(m.group(2)) for m in map(_NUM.match, stdout.splitlines()) if m}
    if "deck_done" not in vals:
        raise McError("the operating point run did not finish")
    rows = []
    for d, nf in fins.items():
        ids, gm = vals.get(f"op_{d}_ids"), vals.get(f"op_{d}_gm")
        if ids is None or gm is None or not np.isfinite(ids) or not np.isfinite(gm):
            raise McError(f"no operating point figure for {d}")
        i = abs(ids)
        rows.append((d, nf, i, i / nf, abs(gm) / i if i > 0 else float("inf")))
    return rows


def op_point(a, corner, texts):
    """--op: the nominal pump's operating point, each device's current, current a fin and gm/Id, printed."""
    fins = {}
    for ln in texts["cp"].splitlines():
        m = re.match(r"^(N\S*)\s.*\bnfin=(\d+)", ln)
        if m:
            fins[m.group(1)] = int(m.group(2))
    if not fins:
        raise McError("no transistors in the pump")
    d = tempfile.mkdtemp(dir=a.out)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    with open(os.path.join(d, "op.sp"), "w") as fh:
        fh.write(op_deck(corner, "\n".join([texts["cp"], texts["rbias"]]), a.vctl, a.code, list(fins)))
    r = subprocess.run(["ngspice", "-b", "op.sp"], cwd=d, capture_output=True, text=True)
    if r.returncode != 0:
        raise McError(f"the operating point run in {d} failed (exit {r.returncode})")
    print(f"# pump_mc --op: {a.pump}, {a.corner}, nominal, vctl {a.vctl} V held, code {a.code}, up and dn off, "
          f"block run (schematic)")
    for dv, nf, i, ipf, gmid in op_table(r.stdout, fins):
        print(f"{dv:6s} nfin {nf:3d}  id {i * 1e6:8.3f} uA  per fin {ipf * 1e6:7.3f} uA  gm/Id {gmid:6.2f} /V")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description="pump and detector offset under mismatch, by seed (design tool)")
    ap.add_argument("--pump", required=True, help="a netlist defining .subckt cp with cells/cp's ports")
    ap.add_argument("--kit-cells", required=True,
                    help="a netlist defining BUFx4_ASAP7_75t_R (the kit's cell), e.g. a signoff run folder's cells.spice")
    ap.add_argument("--corner", default="tt_0p70v_25c")
    ap.add_argument("--vctl", type=float, default=0.38)
    ap.add_argument("--code", type=int, default=8)
    ap.add_argument("--seeds", type=int, default=20)
    ap.add_argument("--blocks", default=",".join(BLOCKS))
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "pump_mc"))
    ap.add_argument("--settle", type=int, default=SETTLE, help="cycles before the charge is taken")
    ap.add_argument("--compliance", default="",
                    help="CODES (comma-separated): instead of the seeds, the nominal pump's currents with up or dn "
                         "on at each code on a 20 mV vctl grid (meas/pump.py's pump_currents) and its compliance "
                         "(meas/pump.py's compliance_range)")
    ap.add_argument("--state-nets", default="",
                    help="NETS (comma-separated pump nets): each seed's end levels of these nets at each shift, "
                         "printed beside its offset")
    ap.add_argument("--op", action="store_true",
                    help="instead of the seeds, the nominal pump's operating point (up and dn off): each "
                         "transistor's current, current a fin and gm/Id")
    ap.add_argument("--start-cycles", type=int, default=0,
                    help="first a nominal run of this many cycles at zero shift; every run then starts with the "
                         "pump's nets at its end levels (a pump whose own loops settle slowly from 0 V)")
    a = ap.parse_args(argv)
    try:
        blocks = set(a.blocks.split(","))
        if not blocks <= set(BLOCKS):
            raise McError(f"--blocks: unknown {sorted(blocks - set(BLOCKS))}")
        if not 0 <= a.code <= 15 or not a.seeds >= 1 or not 0 < a.vctl < 1:
            raise McError("code 0 .. 15, at least one seed and vctl between 0 and 1 V")
        corner = corners().get(a.corner)
        if corner is None:
            raise McError(f"no corner {a.corner}")
        with open(a.kit_cells) as fh:
            kit = kit_buffer(fh.read())
        with open(a.pump) as fh:
            texts = {"cp": subckt(fh.read(), "cp")}
        for name in ("pfd", "rbias"):
            with open(os.path.join(ROOT, "cells", f"{name}.spice")) as fh:
                texts[name] = subckt(fh.read(), name)
        os.makedirs(a.out, exist_ok=True)
        if a.compliance:
            return compliance(a, corner, texts, kit)
        if a.op:
            return op_point(a, corner, texts)
        shown = [x.strip().lower() for x in a.state_nets.split(",") if x.strip()]
        if shown and not set(shown) <= set(internal_nets(texts["cp"])):
            raise McError(f"--state-nets: not pump nets {sorted(set(shown) - set(internal_nets(texts['cp'])))}")
        jobs = [(sd, s) for sd in range(a.seeds + 1) for s in SHIFTS]
        ic = None
        if a.start_cycles > 0:
            nets = internal_nets(texts["cp"])
            _, ic = run_one(deck(corner, seed_cells(texts, 0, blocks)[0], kit, a.vctl, a.code, 0.0, state=nets,
                                 settle=a.start_cycles), a.out, state=True)
            if set(ic) != set(nets):
                raise McError("the start run did not print every pump net")

        ends = {}

        def one(job):
            cells, n = seed_cells(texts, job[0], blocks)
            text = deck(corner, cells, kit, a.vctl, a.code, job[1], ic=ic, state=shown, settle=a.settle)
            if shown:
                q, ends[job] = run_one(text, a.out, state=True)
                if set(ends[job]) != set(shown):
                    raise McError("a run did not print every net of --state-nets")
                return job, q, n
            return job, run_one(text, a.out), n

        with ThreadPoolExecutor(max(1, a.jobs)) as ex:
            res = {job: (q[0], n, q[1]) for job, q, n in ex.map(one, jobs)}
        offs, alts = [], []
        print(f"# pump_mc: {a.pump}, {a.corner}, vctl {a.vctl} V held, code {a.code}, offsets on "
              f"{','.join(b for b in BLOCKS if b in blocks)} (sigma {SIGMA_V * 1e3:g} mV), settle {a.settle} cycles, "
              f"measured {MEAS}, start {'from a nominal run of %d cycles' % a.start_cycles if ic else '0 V'}, "
              f"block runs (schematic)")
        for sd in range(a.seeds + 1):
            off, g = zero_crossing(SHIFTS, [res[(sd, s)][0] for s in SHIFTS])
            alt = max(abs(res[(sd, s)][2]) for s in SHIFTS) / g
            print(f"seed {sd:3d}  offset {off * 1e12:+8.3f} ps  gain {g * 1e-12 * 1e15:8.4f} fC/ps  "
                  f"alternation {alt * 1e12:7.3f} ps  transistors {res[(sd, SHIFTS[0])][1]}"
                  + "".join(f"  {n} {' / '.join(f'{ends[(sd, sh)][n]:.3f}' for sh in SHIFTS)} V" for n in shown))
            alts.append(alt)
            if sd:
                offs.append(off)
        o = np.array(offs) * 1e12
        print(f"nominal_ps = {zero_crossing(SHIFTS, [res[(0, s)][0] for s in SHIFTS])[0] * 1e12:.3f}")
        print(f"sigma_ps = {o.std(ddof=1) if len(o) > 1 else 0.0:.3f}")
        print(f"worst_ps = {np.abs(o).max():.3f}")
        print(f"alternation_worst_ps = {max(alts) * 1e12:.3f}")
        print(f"seeds = {len(o)}")
        return 0
    except (McError, OSError, KeyError, ValueError) as exc:
        print(f"pump_mc: FAIL: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
