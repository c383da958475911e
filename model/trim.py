"""The pump-current trim: one pump code per input-rate class and band (rtl/icp_trim.memh), its reader and generator.

Why the trim needs the input rate as well as the band: at lock T = 8 ln2 R_eff C_total(band) and K_DL = 8 ln2 R_eff
dC/dvctl, so K / (2 pi T) = I_CP (dC/dvctl) / (2 pi C1 C_total(band)) does not depend on R_eff (process, supply,
temperature) and, for small K, this is the bandwidth of the sampled loop of 'A 4-GHz SiGe HBT DLL, Configurable for
Skew Cancellation, Multiphase Clocking and Frequency Synthesizing Applications', section 3.2. But dC/dvctl is the
varactors' slope at the lock vctl, which moves with the rate within a band (a band locks its lowest rates at the
low end of vctl and its highest at the top), and the varactors' C-V and the capacitors' cscale move with the
corner, so that one band's bandwidth moves strongly with the rate, and differently at each corner (on the three
parameter sets of the logic bench, model, at one pump code: about as f^-1 to f^-2 over the rates a band locks, with
model.loop.loop_k as it stood on 2026-12-19). A band-indexed table can't hold 15 .. 45 MHz over the corners (the
same sets, the same rule applied per band over 3.2 .. 4.8 GHz: 13.1 .. 52.7 MHz; with rate classes 16.1 .. 39.2
MHz, `python3 benches/model.py --params` on each set, model). The logic is therefore told the input rate's class
(CTRL's rate code, set by the system that knows its rate):
  rate code 0: 3.2 .. 3.6 GHz, 1: 3.6 .. 4.0 GHz, 2: 4.0 .. 4.4 GHz, 3: 4.4 .. 4.8 GHz
A rate on a class edge (3.6, 4.0, 4.4 GHz) may be given either code: the generator holds each edge rate in both of
its classes, and the model's figures judge an edge rate with both codes. Where one code must be chosen (the cold
starts of the model and of the logic bench), an edge rate takes the upper class (rate_code(); 4.0 GHz -> 2), and
4.8 GHz code 3; rates outside 3.2 .. 4.8 GHz take the nearer end class.

Generator (one corner, or several: then the worst over all of them): per (rate class, band), over the input rates
of that class (3.2 .. 4.8 GHz in 50 MHz steps, the class's edges included) that the band locks (its fine-tune range
within the pump's compliance reaches T at some pump code), the pump code whose worst bandwidth (K from
model.loop.loop_k) lies nearest the middle of 15 .. 45 MHz in the log sense (minimises max |ln(f_3dB / sqrt(15 x 45
MHz))|), each code judged at the rates that it locks within its own compliance, as the model's figures take their
lock points (model.figures.lock_points). (Judged within the overlap of the compliance over the codes in use
instead, the generator left out the slow corner's band 5 at 3.6 GHz, which locks only within the wider range of
codes 9 .. 15 at ss 0 C, and gave it code 9: 15.0 MHz there.) A band that locks no
rate of the class gets the code computed over every rate 3.2 .. 4.8 GHz that it locks (it is used there only when
the rate code given is wrong); a band that locks none, the code computed over its own range (its delay at three
points of the usable vctl range).

    python3 -m model.trim --params PARAMS.json [--params ...] --write rtl/icp_trim.memh

The table: 64 lines, one hex pump code per {rate code, band}: line 16 x rate code + band (rate code 0, bands 0..15
first); lines starting with // are comments. patap_icp_trim reads the same file with $readmemh.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys

import numpy as np

from model.loop import bandwidth_hz, lock_point, loop_k
from model.params import N_BANDS, N_CODES, Params, ParamsError

BW_LO_HZ = 15e6
BW_HI_HZ = 45e6
BW_MID_HZ = math.sqrt(BW_LO_HZ * BW_HI_HZ)
RATES_HZ = tuple(np.round(np.arange(3.2e9, 4.8e9 + 1.0, 0.05e9), 3))
# the input-rate classes of CTRL's rate code (Hz), code 0 first
RATE_CLASSES_HZ = ((3.2e9, 3.6e9), (3.6e9, 4.0e9), (4.0e9, 4.4e9), (4.4e9, 4.8e9))
N_RATE_CODES = len(RATE_CLASSES_HZ)
TABLE_LEN = N_RATE_CODES * N_BANDS
_EDGE_TOL_HZ = 1e3


class TrimError(ValueError):
    """A trim table that is missing or garbled."""


def rate_code(f_hz):
    """The rate code that the system gives for an input rate (and that the model's and the logic bench's cold
    starts use): the class that holds the rate, the upper one on an edge (3.6 -> 1, 4.0 -> 2, 4.4 -> 3), 3 at
    4.8 GHz, the nearer end class outside 3.2 .. 4.8 GHz."""
    if not (isinstance(f_hz, (int, float, np.floating)) and math.isfinite(f_hz) and f_hz > 0):
        raise ParamsError(f"input rate {f_hz!r} must be a positive number")
    for code in range(N_RATE_CODES - 1, -1, -1):
        if f_hz >= RATE_CLASSES_HZ[code][0] - _EDGE_TOL_HZ:
            return code
    return 0


def rate_codes(f_hz):
    """Every rate code that a rate may be given: its class, both classes on an edge."""
    first = rate_code(f_hz)
    out = [first]
    if first > 0 and abs(f_hz - RATE_CLASSES_HZ[first][0]) <= _EDGE_TOL_HZ:
        out.insert(0, first - 1)
    return out


def class_rates(code, rates_hz=RATES_HZ):
    """The rates of a class, its edges included."""
    lo, hi = RATE_CLASSES_HZ[code]
    return tuple(f for f in rates_hz if lo - _EDGE_TOL_HZ <= f <= hi + _EDGE_TOL_HZ)


def index(code, band):
    """The table's line for a rate code and band: 16 x code + band (the RTL's {rate, band})."""
    return N_BANDS * int(code) + int(band)


def expand_table(table):
    """A table as its 64 codes. 64 codes: as given. 16 codes: a band-only table (the same code for a band in every
    rate class), which the model's callers and tests may still pass. ValueError on any other length or a code
    outside 0..15."""
    codes = [int(c) for c in table]
    if any(not 0 <= c < N_CODES for c in codes):
        raise ValueError(f"trim table: pump codes 0..{N_CODES - 1} expected")
    if len(codes) == TABLE_LEN:
        return codes
    if len(codes) == N_BANDS:
        return codes * N_RATE_CODES
    raise ValueError(f"trim table: {len(codes)} codes, {TABLE_LEN} expected (16 per rate code), or 16 (band only)")


def code_of(table, code, band):
    """The pump code of a (64- or 16-code) table for a rate code and band."""
    return expand_table(table)[index(code, band)]


def load_table(path):
    """The 64 pump codes of rtl/icp_trim.memh (line 16 x rate code + band). TrimError on a missing file, a line that
    is not one hex code (0..f) or a comment, or a count other than 64."""
    if not os.path.isfile(path):
        raise TrimError(f"{path}: no such trim table")
    codes = []
    with open(path, encoding="utf-8", errors="replace") as fh:
        for num, line in enumerate(fh, 1):
            text = line.strip()
            if not text or text.startswith("//"):
                continue
            if not re.fullmatch(r"[0-9a-fA-F]{1,2}", text):
                raise TrimError(f"{path}:{num}: not one hex pump code: {text!r}")
            val = int(text, 16)
            if val >= N_CODES:
                raise TrimError(f"{path}:{num}: pump code {val} out of 0..{N_CODES - 1}")
            codes.append(val)
    if len(codes) != TABLE_LEN:
        raise TrimError(f"{path}: {len(codes)} codes, {TABLE_LEN} expected (16 bands for each of "
                        f"{N_RATE_CODES} rate codes)")
    return codes


_LOCKS = None   # within generate(): {(id(params), band, rate, code): lock vctl}, the same look-up made once


def locks(params, band, rate_hz, code=None):
    """The lock vctl of a band at an input rate, or None where its usable range does not reach T: the pump's own
    compliance at `code` where it was measured (as model.figures judges a lock point), else the overlap of the
    compliance over the codes in use."""
    if _LOCKS is None:
        return lock_point(params, band, 1.0 / rate_hz, code=code)
    key = (id(params), band, rate_hz, code)
    if key not in _LOCKS:
        _LOCKS[key] = lock_point(params, band, 1.0 / rate_hz, code=code)
    return _LOCKS[key]


def band_periods(params, band, rates_hz=RATES_HZ, code=None):
    """[(T, lock vctl)] of the rates that the band locks (at `code`'s compliance, see locks), and True; ([], False)
    where it locks none."""
    out = []
    for f in rates_hz:
        v = locks(params, band, f, code)
        if v is not None:
            out.append((1.0 / f, v))
    return out, bool(out)


def any_code_periods(params, band, rates_hz=RATES_HZ):
    """band_periods over the rates that the band locks at some pump code's compliance (each code's own range where
    measured, the overlap otherwise), and True; ([], False) where it locks none at any code."""
    got = {}
    for code in [None] + list(range(N_CODES)):
        per, ok = band_periods(params, band, rates_hz, code)
        for t, v in per:
            got.setdefault(t, v)
    out = sorted(got.items(), key=lambda tv: -tv[0])
    return out, bool(out)


def own_periods(params, band):
    """[(T, vctl)] at three points of the band's usable range: the periods it would lock there."""
    lo, hi = params.vctl_range()
    return [(params.delay(band, v) - params.offset(v), v)
            for v in (lo + 0.1 * (hi - lo), 0.5 * (lo + hi), hi - 0.1 * (hi - lo))]


def bandwidth_at(params, band, code, period_s, vctl):
    """(K, f_3dB) of a band locked at vctl with pump code `code` (K from model.loop.loop_k)."""
    k = loop_k(params, band, vctl, code)
    return k, bandwidth_hz(k, period_s) if 0 < k < 2 else math.inf


def log_miss(bw):
    return abs(math.log(bw / BW_MID_HZ)) if math.isfinite(bw) and bw > 0 else math.inf


def best_code(use):
    """(code, worst log distance) over [(params, band, [(T, vctl)])]: the code whose worst bandwidth lies nearest
    the middle; the lower code among equals. Each code is judged where it locks: at each period the lock vctl
    within that code's own compliance (model.loop.lock_point with the code, as model.figures.lock_points takes a
    point), so that a point that locks only at some codes counts for those codes; a period that the code does not
    lock there is judged at the given vctl (own_periods' points, which are not rates)."""
    best = None
    for code in range(N_CODES):
        worst = 0.0
        for p, b, per in use:
            for t, v in per:
                v_code = lock_point(p, b, t, code=code)
                worst = max(worst, log_miss(bandwidth_at(p, b, code, t, v if v_code is None else v_code)[1]))
        if best is None or worst < best[1] - 1e-12:
            best = (code, worst)
    return best


def pick_code(params, band, rates_hz=RATES_HZ, fallback_rates_hz=None):
    """(code, worst log distance, [(params, periods)] used, how) for one band over the rates rates_hz. params: one
    corner's Params, or a list of them (then the worst over every corner that locks one of the rates with the
    band). how: 'rates' (some corner locks one of rates_hz), 'fallback' (none does; the band's codes over
    fallback_rates_hz, where given and some corner locks one of them), 'own' (over its own range)."""
    corners = params if isinstance(params, (list, tuple)) else [params]
    use = [(p, per) for p in corners for per, ok in [any_code_periods(p, band, rates_hz)] if ok]
    how = "rates"
    if not use and fallback_rates_hz is not None:
        use = [(p, per) for p in corners for per, ok in [any_code_periods(p, band, fallback_rates_hz)] if ok]
        how = "fallback"
    if not use:
        use = [(p, own_periods(p, band)) for p in corners]
        how = "own"
    code, worst = best_code([(p, band, per) for p, per in use])
    return code, worst, use, how


def generate(params, rates_hz=RATES_HZ):
    """The 64 codes (line 16 x rate code + band), and per line (rate code, band, code, worst log distance, how: see
    pick_code). params: one corner's Params or a list of corners (the worst over all of them)."""
    global _LOCKS
    table, notes = [], []
    outer, _LOCKS = _LOCKS, {}      # the parameter sets do not change during the call: each lock looked up once
    try:
        for rc in range(N_RATE_CODES):
            mine = class_rates(rc, rates_hz)
            for band in range(N_BANDS):
                code, worst, _, how = pick_code(params, band, mine, fallback_rates_hz=rates_hz)
                table.append(code)
                notes.append((rc, band, code, worst, how))
    finally:
        _LOCKS = outer
    return table, notes


def table_text(table, params_path, params, out_path="rtl/icp_trim.memh"):
    if len(table) != TABLE_LEN:
        raise TrimError(f"table_text: {len(table)} codes, {TABLE_LEN} expected")
    paths = params_path if isinstance(params_path, (list, tuple)) else [params_path]
    corners = params if isinstance(params, (list, tuple)) else [params]
    args = " ".join(f"--params {x}" for x in paths)
    names = ", ".join(p.corner for p in corners)
    lines = [f"// generated by `python3 -m model.trim {args} --write {out_path}` (model/trim.py) from "
             f"the block measurements of corner{'s' if len(corners) > 1 else ''} {names}: do not edit by hand",
             "// one hex pump code (icp[3:0]) per {rate code, band}, line 16 x rate code + band: the code whose loop "
             "bandwidth lies nearest sqrt(15 x 45) MHz in the log sense over the input rates of the class that the "
             "band locks (edges in both classes)"]
    for p in corners:
        src = p.source.get("bench") or p.source.get("params")
        if src:
            lines.append(f"// parameters measured by: {src}")
    for rc, (lo, hi) in enumerate(RATE_CLASSES_HZ):
        lines.append(f"// rate code {rc}: {lo / 1e9:.1f} .. {hi / 1e9:.1f} GHz, bands 0..15")
        lines += [f"{c:x}" for c in table[index(rc, 0):index(rc, 0) + N_BANDS]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.trim", description=__doc__.split("\n\n")[0])
    ap.add_argument("--params", required=True, action="append",
                    help="a corner's parameter file; given more than once, every code is the best over all of "
                         "those corners")
    ap.add_argument("--write", help="write the table here (e.g. rtl/icp_trim.memh)")
    args = ap.parse_args(argv)
    loaded = [Params.load(x) for x in args.params]
    params = loaded[0] if len(loaded) == 1 else loaded
    table, notes = generate(params)
    lo, hi = RATE_CLASSES_HZ[0][0], RATE_CLASSES_HZ[-1][1]
    for rc, band, code, worst, how in notes:
        extra = {"rates": "",
                 "fallback": " (locks no rate of its class: over the rates it locks)",
                 "own": f" (locks no rate of {lo / 1e9:.1f}..{hi / 1e9:.1f} GHz: own range)"}[how]
        print(f"rate code {rc} band {band:2d}: code {code:2d}, worst bandwidth within x{math.exp(worst):.2f} of "
              f"{BW_MID_HZ / 1e6:.1f} MHz{extra}")
    if args.write:
        with open(args.write, "w", encoding="utf-8") as fh:
            fh.write(table_text(table, args.params if len(loaded) > 1 else args.params[0], params, args.write))
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ParamsError, TrimError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
