#!/usr/bin/env python3
"""The loop bench's presets: where the model's band search ends at 4 GHz, the trim table's pump code there, and
the vctl level that the run starts from.

    python3 tools/loop_presets.py PARAMS.json [PARAMS.json ...] [--table rtl/icp_trim.memh] [--rate-ghz 4.0]
    python3 tools/loop_presets.py --load CWIRE PARAMS.json ... [--load CWIRE ...] [--table T] --write FILE

benches/loop.sp starts the closed loop from the codes that patap_ctrl's band search and trim would leave (no logic
acts in that run) and from a vctl preset away from lock. For each parameter file (the model bench's block
measurements of one corner, model.params.Params) this gives model.sequencer.cold_start at the rate, its band, the
table's code for that band at the rate's rate code, the lock vctl of the model, and the preset (start_preset) with
the model's start error from it. The first form prints them. The second writes them for every set, each at the wire
load (cwire, F) that its run had, to the generated SPICE include spice/loop_presets.inc (make design-inputs): one
comment line a set ('* preset corner=... band=...', which read_presets reads for the Python benches) and three
functions of the temperature, loop_bandcode(t), loop_icpcode(t) and loop_vctl0f(t), which tell the corners apart
by cscale, t and cwire as ngspice sees them; benches/loop.sp calls them. A set's load must be the one its run
names (--at cwire=X in its source), or the corner's locked cwire (signoff/patap.limits.toml) where it names none.
A search that ends in a failed calibration, a cold start that does not lock, a preset that can't start the run
25 ps from lock (the row lock_start's minimum), or two sets that the functions can't tell apart, fails (exit 1).
"""
import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.params import Params, ParamsError  # noqa: E402
from model.sequencer import cold_start  # noqa: E402
from model.trim import TrimError, code_of, load_table, rate_code  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PRESETS = os.path.join(ROOT, "spice", "loop_presets.inc")
LIMITS = os.path.join(ROOT, "signoff", "patap.limits.toml")
TABLE = os.path.join(ROOT, "rtl", "icp_trim.memh")
RATE_HZ = 4e9
FUNCS = ("loop_bandcode", "loop_icpcode", "loop_vctl0f")

# The vctl preset. The run starts from 0.1 V, below the lock point, where that leaves the model's start error at
# MIN_START_S or more; otherwise from whichever end of the supply (0 V, below the lock point, or vdd, above it) the
# model gives the larger start error from. The model's start error is the band's delay less the period at the vctl
# where the run releases the pump: the line's start lifts vctl through the varactors by about LIFT_V from 0.1 V
# (0.100 -> 0.124 V at the release at ss 0.665 V 100 C with 0.3 fF), while from 0 V and from vdd the release level
# lies beyond the model's delay table (0.056 V and 0.538 V there), so the table's end values stand for it (they
# under-read the start, the safe side).
VCTL_LOW_V = 0.1
LIFT_V = 0.02
MIN_START_S = 26e-12      # the row lock_start's 25 ps with 10 % of margin on the transistors (27.5 ps), less the
                          # least by which the model's start fell under theirs (1.5 ps, tt at 0.3 fF; 2.4 and 3.9 ps
                          # at ss 0 C and ss 100 C). Not more: a farther start costs lock time, and at tt with
                          # 0.3 fF (loop gain 0.0245 a cycle) a start of 36.2 ps from 0 V left the error moving by
                          # 1.13 ps over the window at 44 ns (not locked), where 28.4 ps from 0.1 V locked
ROW_START_S = 25e-12      # the row lock_start's minimum: a preset whose model start lies under it fails


def presets(params, table, f_in_hz):
    """(band, pump code, final vctl) of the model's cold start at f_in_hz; ValueError when it does not lock."""
    r = cold_start(params, f_in_hz, table)
    if not r.ok or r.cal_fail:
        raise ValueError(f"{params.corner}: the cold start at {f_in_hz / 1e9:.2f} GHz did not lock "
                         f"(cal_fail {int(r.cal_fail)}, locked {int(r.locked)}, held {int(r.held)})")
    code = code_of(table, rate_code(f_in_hz), r.band)
    if code != r.icp:
        raise ValueError(f"{params.corner}: the sequence's pump code {r.icp} is not the table's {code}")
    return r.band, code, r.final_vctl


def start_preset(params, band, f_in_hz):
    """(vctl preset in V, the model's start error in s, signed: positive = the line slow) of the loop run on `band`
    at f_in_hz (the rule above); ValueError when no preset starts the run ROW_START_S from lock."""
    period = 1.0 / f_in_hz
    lo, hi = params.vctl_v[0], params.vctl_v[-1]
    e_low = params.delay(band, min(max(VCTL_LOW_V + LIFT_V, lo), hi)) - period
    if e_low >= MIN_START_S:
        return VCTL_LOW_V, e_low
    e_zero = params.delay(band, lo) - period
    e_top = params.delay(band, hi) - period
    v, e = (0.0, e_zero) if e_zero >= -e_top else (params.vdd, e_top)
    if abs(e) < ROW_START_S:
        raise ValueError(f"{params.corner}: no vctl preset starts band {band} {ROW_START_S * 1e12:.0f} ps from lock "
                         f"in the model (0.1 V {e_low * 1e12:+.1f} ps, 0 V {e_zero * 1e12:+.1f} ps, vdd "
                         f"{e_top * 1e12:+.1f} ps)")
    return v, e


class PresetsError(ValueError):
    pass


@dataclass(frozen=True)
class Preset:
    """One set's preset: its corner (name, cscale, temperature, vdd) and wire load (cwire, F), the band and pump
    code, the model's lock vctl, the vctl preset (V; at_vdd: the supply end, written as vdd in the deck) and the
    model's start error from it (ps)."""
    corner: str
    cwire: float
    cscale: float
    temp: float
    vdd: float
    band: int
    code: int
    lock_vctl_v: float
    preset_vctl_v: float
    at_vdd: bool
    model_start_ps: float
    set_path: str = ""


def preset_of(params, table, cwire, f_in_hz=RATE_HZ, path=""):
    """The Preset of one parameter set at its wire load."""
    band, code, vctl = presets(params, table, f_in_hz)
    v0, e0 = start_preset(params, band, f_in_hz)
    return Preset(params.corner, cwire, params.cscale, params.temp, params.vdd, band, code, vctl, v0,
                  v0 == params.vdd, e0 * 1e12, path)


def locked_cwire(corner, limits=LIMITS):
    """The corner's wire load in the locked limits (its [[corner]] params' cwire)."""
    with open(limits, "rb") as fh:
        corners = tomllib.load(fh).get("corner", [])
    for c in corners:
        if c.get("name") == corner:
            return float(c["params"]["cwire"])
    raise PresetsError(f"{limits}: no corner {corner!r}")


def check_load(params, path, cwire, limits=LIMITS):
    """PresetsError unless cwire is the load of the set's run: the --at cwire=X that its source names, or the
    corner's locked cwire where it names none."""
    bench = (params.source or {}).get("bench", "")
    m = re.search(r"--at \S*cwire=([0-9.eE+-]+)", bench)
    want = float(m.group(1)) if m else locked_cwire(params.corner, limits)
    if not math.isclose(cwire, want, rel_tol=1e-6):
        raise PresetsError(f"{path}: given at cwire {cwire:g} F, but its run was at {want:g} F")


def _num(v):
    return f"{v:.6g}"


def _tree(entries, value, levels=(("cwire", "cwire"), ("cscale", "cscale"), ("temp", "t"))):
    """A nested ternary of ngspice's .func syntax that gives value(e) for each entry's (cwire, cscale, temp): at each
    level the entries above the midpoint of the two largest values of that quantity go one level on, the rest stay
    (so a level with three values splits twice). PresetsError where entries that no level tells apart differ."""
    def node(group, level):
        vals = {value(e) for e in group}
        if len(vals) == 1:
            return vals.pop()
        if level == len(levels):
            raise PresetsError("presets of the sets " + ", ".join(f"{e.corner} at {e.cwire:g} F" for e in group)
                               + " differ, and cwire, cscale and the temperature do not tell them apart")
        attr, name = levels[level]
        distinct = sorted({getattr(e, attr) for e in group})
        if len(distinct) == 1:
            return node(group, level + 1)
        thr = (distinct[-2] + distinct[-1]) / 2
        hi = [e for e in group if getattr(e, attr) > thr]
        lo = [e for e in group if getattr(e, attr) <= thr]
        return f"({name} > {_num(thr)} ? {node(hi, level + 1)} : {node(lo, level)})"
    text = node(list(entries), 0)
    return text[1:-1] if text.startswith("(") else text


def _vctl0_text(e):
    return "vdd" if e.at_vdd else _num(e.preset_vctl_v)


def render(entries, command, table_path, sources, rate_ghz):
    """The text of the generated include."""
    out = [f"* Generated by `{command}` (tools/loop_presets.py, make design-inputs); do not edit by hand.",
           f"* The loop bench's presets (benches/loop.sp) by corner and wire load, at {rate_ghz:g} GHz: the band on which "
           "the model's band",
           "* search (model.sequencer, as patap_ctrl searches) ends on the set's block measurements, that band's "
           "pump code in",
           f"* the trim table {table_path} at that rate's rate code, the model's lock vctl, and the vctl preset "
           "(start_preset, with",
           "* the model's start error from it, ps; + = the line slow). From the parameter sets:"]
    for path, src in sources:
        out.append(f"*   {path}: {src}")
    for e in entries:
        out.append(f"* preset corner={e.corner} cwire={_num(e.cwire)} cscale={_num(e.cscale)} temp={_num(e.temp)} "
                   f"vdd={_num(e.vdd)} band={e.band} code={e.code} lock_vctl_v={e.lock_vctl_v:.4f} "
                   f"preset_vctl_v={_vctl0_text(e)} model_start_ps={e.model_start_ps:+.1f} set={e.set_path}")
    out.append(f".func loop_bandcode(t) = {{{_tree(entries, lambda e: str(e.band))}}}")
    out.append(f".func loop_icpcode(t) = {{{_tree(entries, lambda e: str(e.code))}}}")
    out.append(f".func loop_vctl0f(t) = {{{_tree(entries, _vctl0_text)}}}")
    return "\n".join(out) + "\n"


_LINE = re.compile(r"^\* preset (.*)$")
_KEYS = ("corner", "cwire", "cscale", "temp", "vdd", "band", "code", "lock_vctl_v", "preset_vctl_v",
         "model_start_ps", "set")


def read_presets(path=PRESETS):
    """The Presets of the generated include. PresetsError on a missing file, one that does not say it is generated,
    a preset line with a key missing, unknown or not a number, two lines of one corner and load, no preset line, or
    a function of FUNCS missing."""
    try:
        with open(path, encoding="utf-8") as fh:
            text = fh.read()
    except OSError as exc:
        raise PresetsError(f"{path}: {exc.strerror}") from None
    if not text.startswith("* Generated by `"):
        raise PresetsError(f"{path}: does not say that it is generated (its first line)")
    out, seen = [], set()
    for n, line in enumerate(text.splitlines(), 1):
        m = _LINE.match(line)
        if not m:
            continue
        try:
            kv = dict(item.split("=", 1) for item in m.group(1).split())
        except ValueError:
            raise PresetsError(f"{path}:{n}: can't read {line!r}") from None
        if sorted(kv) != sorted(_KEYS):
            raise PresetsError(f"{path}:{n}: keys {sorted(kv)}, expected {sorted(_KEYS)}")
        try:
            vdd = float(kv["vdd"])
            at_vdd = kv["preset_vctl_v"] == "vdd"
            e = Preset(kv["corner"], float(kv["cwire"]), float(kv["cscale"]), float(kv["temp"]), vdd,
                       int(kv["band"]), int(kv["code"]), float(kv["lock_vctl_v"]),
                       vdd if at_vdd else float(kv["preset_vctl_v"]), at_vdd, float(kv["model_start_ps"]),
                       kv["set"])
        except ValueError:
            raise PresetsError(f"{path}:{n}: a value that is not a number in {line!r}") from None
        if not all(math.isfinite(x) for x in (e.cwire, e.cscale, e.temp, e.vdd, e.lock_vctl_v, e.preset_vctl_v)):
            raise PresetsError(f"{path}:{n}: a value that is not finite in {line!r}")
        key = (e.corner, e.cwire)
        if key in seen:
            raise PresetsError(f"{path}:{n}: a second preset of {e.corner} at cwire {e.cwire:g} F")
        seen.add(key)
        out.append(e)
    if not out:
        raise PresetsError(f"{path}: no preset line")
    for name in FUNCS:
        if not re.search(rf"^\.func {name}\(t\) = \{{.+\}}$", text, re.M):
            raise PresetsError(f"{path}: no .func {name}(t)")
    return out


def find_preset(entries, cwire, corner=None, cscale=None, temp=None):
    """The one Preset at the wire load cwire (F) whose corner name, or cscale and temperature, are the ones given;
    PresetsError where none or more than one is."""
    hits = [e for e in entries if math.isclose(e.cwire, cwire, rel_tol=1e-6)
            and (corner is None or e.corner == corner)
            and (cscale is None or math.isclose(e.cscale, cscale, rel_tol=1e-9))
            and (temp is None or abs(e.temp - temp) < 0.5)]
    if len(hits) != 1:
        raise PresetsError(f"{len(hits)} loop presets at cwire {cwire:g} F"
                           + (f", corner {corner}" if corner is not None else "")
                           + (f", cscale {cscale:g}" if cscale is not None else "")
                           + (f", {temp:g} C" if temp is not None else "") + ", one expected")
    return hits[0]


def header_corner(path):
    """(cscale, temperature in C, cwire in F) of a signoff run's header ($SIGNOFF_HEADER: its .temp and .param
    lines); PresetsError where one is missing."""
    try:
        with open(path, encoding="utf-8") as fh:
            text = fh.read()
    except OSError as exc:
        raise PresetsError(f"{path}: {exc.strerror}") from None
    got = {}
    for name, pat in (("temp", r"^\.temp\s+(\S+)\s*$"), ("cscale", r"^\.param\s+cscale\s*=\s*(\S+)\s*$"),
                      ("cwire", r"^\.param\s+cwire\s*=\s*(\S+)\s*$")):
        m = re.search(pat, text, re.M)
        try:
            got[name] = float(m.group(1))
        except (AttributeError, ValueError):
            raise PresetsError(f"{path}: no {name} in the header") from None
    return got["cscale"], got["temp"], got["cwire"]


def preset_at_header(header, corner=None, path=PRESETS):
    """The Preset of a signoff run's corner and wire load: its header's cwire, and the corner's name where given,
    else the header's cscale and temperature. PresetsError where the header, the include or the preset is missing."""
    cscale, temp, cwire = header_corner(header)
    if corner is not None:
        return find_preset(read_presets(path), cwire, corner=corner)
    return find_preset(read_presets(path), cwire, cscale=cscale, temp=temp)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", nargs="*")
    ap.add_argument("--load", nargs="+", action="append", metavar=("CWIRE", "PARAMS"),
                    help="a wire load (F) and the parameter sets measured at it")
    ap.add_argument("--write", help="write the include here (with --load)")
    ap.add_argument("--table", default=TABLE)
    ap.add_argument("--rate-ghz", type=float, default=4.0)
    a = ap.parse_args(argv)
    try:
        if bool(a.params) == bool(a.load) or (a.write and not a.load):
            raise PresetsError("give parameter files, or --load CWIRE PARAMS ... (with --write)")
        table = load_table(a.table)
        if a.params:
            for path in a.params:
                p = Params.load(path)
                band, code, vctl = presets(p, table, a.rate_ghz * 1e9)
                v0, e0 = start_preset(p, band, a.rate_ghz * 1e9)
                print(f"{p.corner}: band {band} code {code} lock_vctl_v {vctl:.3f} preset_vctl_v {v0:.3f} "
                      f"model_start_ps {e0 * 1e12:+.1f} ({path})")
            return 0
        entries, sources = [], []
        for load in a.load:
            if len(load) < 2:
                raise PresetsError(f"--load {' '.join(load)}: a wire load and at least one parameter set")
            try:
                cwire = float(load[0])
            except ValueError:
                raise PresetsError(f"--load {load[0]}: not a wire load in F") from None
            for path in load[1:]:
                p = Params.load(path)
                check_load(p, path, cwire)
                entries.append(preset_of(p, table, cwire, a.rate_ghz * 1e9, path))
                sources.append((path, (p.source or {}).get("params") or (p.source or {}).get("bench")
                                or "names no run"))
        keys = [(e.corner, e.cwire) for e in entries]
        if len(set(keys)) != len(keys):
            raise PresetsError("two sets of one corner at one wire load")
        loads = " ".join("--load " + " ".join(load) for load in a.load)
        command = f"python3 tools/loop_presets.py {loads} --table {a.table}" + (f" --write {a.write}" if a.write else "")
        text = render(entries, command, a.table, sources, a.rate_ghz)
        if a.write:
            with open(a.write, "w", encoding="utf-8") as fh:
                fh.write(text)
            print(f"wrote {a.write} ({len(entries)} presets)")
        else:
            sys.stdout.write(text)
    except (OSError, ParamsError, TrimError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
