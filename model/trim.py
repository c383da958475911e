"""The pump-current trim: one pump code per band (rtl/icp_trim.memh), its reader and its generator.

Why a band-indexed trim can hold the bandwidth: at lock T = 8 ln2 R_eff C_total(band) and K_DL = 8 ln2 R_eff dC/dvctl,
so K / (2 pi T) = I_CP (dC/dvctl) / (2 pi C1 C_total(band)) does not depend on R_eff (process, supply, temperature)
and, for small K, this is the bandwidth of the sampled loop of 'A 4-GHz SiGe HBT DLL, Configurable for Skew
Cancellation, Multiphase Clocking and Frequency Synthesizing Applications', section 3.2. The generator does not
assume this: it computes every band's bandwidth at every rate that band locks, from the measured tables, and the
model bench prints the spread that results at each corner.

Generator (one corner, or several: then the worst over all of them): per band, over the input rates 3.2 .. 4.8 GHz
that the band locks (its fine-tune range within the pump's
compliance reaches T), the pump code whose worst bandwidth lies nearest the middle of 15 .. 45 MHz in the log sense
(minimises max |ln(f_3dB / sqrt(15 x 45 MHz))|). A band that locks none of those rates gets the code computed over its
own range (its delay at three points of the usable vctl range).

    python3 -m model.trim --params PARAMS.json --write rtl/icp_trim.memh

The table: 16 lines, one hex pump code per band code 0..15; lines starting with // are comments.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys

import numpy as np

from model.loop import bandwidth_hz, gain_per_cycle, lock_point
from model.params import N_BANDS, N_CODES, Params, ParamsError

BW_LO_HZ = 15e6
BW_HI_HZ = 45e6
BW_MID_HZ = math.sqrt(BW_LO_HZ * BW_HI_HZ)
RATES_HZ = tuple(np.round(np.arange(3.2e9, 4.8e9 + 1.0, 0.05e9), 3))


class TrimError(ValueError):
    """A trim table that is missing or garbled."""


def load_table(path):
    """The 16 pump codes of rtl/icp_trim.memh (band code 0..15). TrimError on a missing file, a line that is not
    one hex code (0..f) or a comment, or a count other than 16."""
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
    if len(codes) != N_BANDS:
        raise TrimError(f"{path}: {len(codes)} codes, {N_BANDS} expected (one per band)")
    return codes


def locks(params, band, rate_hz):
    """The lock vctl of a band at an input rate, or None where its usable range (the overlap of the compliance over
    the codes in use) does not reach T."""
    return lock_point(params, band, 1.0 / rate_hz)


def band_periods(params, band, rates_hz=RATES_HZ):
    """[(T, lock vctl)] of the rates that the band locks; its own range where it locks none of them."""
    out = []
    for f in rates_hz:
        v = locks(params, band, f)
        if v is not None:
            out.append((1.0 / f, v))
    if out:
        return out, True
    lo, hi = params.vctl_range()
    own = []
    for v in (lo + 0.1 * (hi - lo), 0.5 * (lo + hi), hi - 0.1 * (hi - lo)):
        own.append((params.delay(band, v) - params.offset(v), v))
    return own, False


def bandwidth_at(params, band, code, period_s, vctl):
    """(K, f_3dB) of a band locked at vctl with pump code `code`."""
    k = gain_per_cycle(params.icp(code, vctl), params.kdl(band, vctl), params.c1_f)
    return k, bandwidth_hz(k, period_s) if 0 < k < 2 else math.inf


def log_miss(bw):
    return abs(math.log(bw / BW_MID_HZ)) if math.isfinite(bw) and bw > 0 else math.inf


def pick_code(params, band, rates_hz=RATES_HZ):
    """(code, worst log distance, periods used, whether the band locks any of the rates). params: one corner's
    Params, or a list of them (then the worst over every corner that locks a rate with the band; a corner where
    the band locks none of the rates counts only when no corner does)."""
    corners = params if isinstance(params, (list, tuple)) else [params]
    found = [(p, *band_periods(p, band, rates_hz)) for p in corners]
    use = [(p, per) for p, per, ok in found if ok] or [(p, per) for p, per, _ in found]
    in_range = any(ok for _, _, ok in found)
    best = None
    for code in range(N_CODES):
        worst = max(log_miss(bandwidth_at(p, band, code, t, v)[1]) for p, per in use for t, v in per)
        if best is None or worst < best[1] - 1e-12:
            best = (code, worst)
    return best[0], best[1], use, in_range


def generate(params, rates_hz=RATES_HZ):
    """The 16 codes, and per band (code, worst log distance, locks any rate in range). params: one corner's Params
    (the product table: the typical corner's) or a list of corners (see pick_code)."""
    table, notes = [], []
    for band in range(N_BANDS):
        code, worst, _, in_range = pick_code(params, band, rates_hz)
        table.append(code)
        notes.append((code, worst, in_range))
    return table, notes


def table_text(table, params_path, params, out_path="rtl/icp_trim.memh"):
    paths = params_path if isinstance(params_path, (list, tuple)) else [params_path]
    corners = params if isinstance(params, (list, tuple)) else [params]
    args = " ".join(f"--params {x}" for x in paths)
    names = ", ".join(p.corner for p in corners)
    lines = [f"// generated by `python3 -m model.trim {args} --write {out_path}` (model/trim.py) from "
             f"the block measurements of corner{'s' if len(corners) > 1 else ''} {names}: do not edit by hand",
             "// one hex pump code (icp[3:0]) per band code 0..15: the code whose loop bandwidth lies nearest "
             "sqrt(15 x 45) MHz in the log sense over the input rates 3.2..4.8 GHz that the band locks"]
    for p in corners:
        src = p.source.get("bench") or p.source.get("params")
        if src:
            lines.append(f"// parameters measured by: {src}")
    lines += [f"{c:x}" for c in table]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.trim", description=__doc__.split("\n\n")[0])
    ap.add_argument("--params", required=True, action="append",
                    help="a corner's parameter file (the typical corner's for the product table); given more than "
                         "once, every band's code is the best over all of those corners")
    ap.add_argument("--write", help="write the table here (e.g. rtl/icp_trim.memh)")
    args = ap.parse_args(argv)
    loaded = [Params.load(x) for x in args.params]
    params = loaded[0] if len(loaded) == 1 else loaded
    table, notes = generate(params)
    for band, (code, worst, in_range) in enumerate(notes):
        lo_hi = "" if in_range else " (locks no rate of 3.2..4.8 GHz: own range)"
        print(f"band {band:2d}: code {code:2d}, worst bandwidth within x{math.exp(worst):.2f} of "
              f"{BW_MID_HZ / 1e6:.1f} MHz{lo_hi}")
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
