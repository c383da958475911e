#!/usr/bin/env python3
"""What a slip in the pump's wiring does to the model's and the loop bench's figures, predicted offline from clean
measurements.

The circuits' planted faults (tests/faults/cp_trim_bits_swapped.patch, tests/faults/cp_steering_up_dn_swapped.patch)
give a gate the wrong net:

  pump   a trim leg on another leg's code bit. Under such a slip code c turns on exactly the legs that the clean
         circuit's code same_code(c, bits) turns on, so every figure measured at code c on the slipped circuit is
         the clean circuit's at that other code. The model bench's parameter sets (model.params.Params, e.g.
         tests/cases/params_CORNER.json) are mapped that way: the pump's currents and compliance taken from the code
         that has the same legs on (a code whose equivalent code has no compliance of its own measured keeps the
         overlap range, Params.vctl_range), the detector's gain, measured at Params.kpd_code, scaled by that code's
         current (the model's own rule, model.loop.detector_gain); then the bandwidths after trim of model.figures
         with the trim table rtl/icp_trim.memh, as benches/model.py prints them.
  sign   the steering switches' drivers on each other's inputs (up for dn): the pump's sign reversed, so the loop's
         feedback is positive and vctl runs from the loop bench's preset away from the lock point, to an end of its
         range. The preset is tools/loop_presets' (the model's band search at 4 GHz and start_preset's vctl, as
         benches/loop.sp types them); the line then settles with the error of the band's delay at the delay
         table's end on the side that the start lies (the line slow: its lowest vctl) less one period. The pump
         takes vctl at least that far (on transistors further still, where the table ends), so the figure is a
         lower bound on |static error|.

    python3 tools/fault_predict.py pump --bits 0,1,3,2 PARAMS.json [PARAMS.json ...]
    python3 tools/fault_predict.py sign PARAMS.json [PARAMS.json ...]

--bits k0,k1,k2,k3: leg k takes code bit k_k (0,1,2,3 is the clean circuit; 0,1,3,2 the two top bits swapped).
What this leaves out: the slipped pump's detector gain against its current (held at the clean code's ratio).
"""
from __future__ import annotations

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError  # noqa: E402
from model import figures  # noqa: E402
from model.params import N_CODES, Params, ParamsError  # noqa: E402
from model.trim import load_table  # noqa: E402

TRIM_FILE = os.path.join(ROOT, "rtl", "icp_trim.memh")
LOOP_RATE_HZ = 4e9          # the loop bench's rate (benches/loop.sp)


def parse_bits(text):
    """'0,1,3,2' -> (0, 1, 3, 2): a permutation of the four code bits; ValueError otherwise."""
    try:
        bits = tuple(int(x) for x in str(text).split(","))
    except ValueError:
        raise ValueError(f"--bits: four comma-separated bit numbers expected, got {text!r}") from None
    return check_bits(bits)


def check_bits(bits):
    bits = tuple(bits)
    if sorted(bits) != [0, 1, 2, 3] or any(isinstance(b, bool) for b in bits):
        raise ValueError(f"bits: a permutation of 0, 1, 2, 3 expected (leg k takes bit bits[k]), got {bits!r}")
    return bits


def same_code(code, bits):
    """The clean circuit's code that turns on the legs that `code` turns on when leg k takes code bit bits[k]."""
    bits = check_bits(bits)
    if isinstance(code, bool) or int(code) != code or not 0 <= int(code) < N_CODES:
        raise ValueError(f"code {code!r}: 0..{N_CODES - 1} expected")
    return sum(1 << k for k in range(4) if (int(code) >> bits[k]) & 1)


def pump_slip(params, bits):
    """A new Params: the clean set `params` with the pump's figures of each code taken from same_code(code, bits)
    (currents, up/down tables, compliance where the equivalent code's own was measured) and the detector's gain
    scaled by the current at kpd_code. ParamsError when a code that is needed was not measured."""
    d = params.to_dict()
    codes = range(N_CODES)
    src = {c: same_code(c, bits) for c in codes}
    d["icp_a"] = [params.icp_a[src[c]] for c in codes]
    if params.icp_codes is not None:
        d["icp_codes"] = sorted(c for c in codes if src[c] in params.icp_codes)
    for key in ("icp_up_a", "icp_dn_a"):
        if d.get(key) is not None:
            d[key] = [params.to_dict()[key][src[c]] for c in codes]
    if params.compliance_v:
        d["compliance_v"] = {str(c): list(params.compliance_v[str(src[c])]) for c in codes
                             if str(src[c]) in params.compliance_v}
    if params.kpd_c_per_s is not None and params.kpd_code is not None:
        k = int(params.kpd_code)
        if params.icp_a[k] is None or params.icp_a[src[k]] is None:
            raise ParamsError(f"the pump current at code {k} or {src[k]} was not measured")
        d["kpd_c_per_s"] = params.kpd_c_per_s * params.icp_a[src[k]] / params.icp_a[k]
    d["source"] = dict(params.source, slip=f"tools/fault_predict.py: pump legs on code bits {list(bits)}")
    return Params(**d)


def bandwidths(params, table):
    """(least, greatest) lock point by bandwidth after trim (model.figures, as benches/model.py prints them)."""
    return figures.bandwidth_extremes(figures.lock_points(params, table))


def runaway_error(params, band, start_error_s, period_s):
    """The error (s, signed: positive = the line slow) at which a loop whose feedback is positive settles on `band`
    from a start with start_error_s: vctl runs to the delay table's end on the start's side (lowest vctl for a slow
    line), and the error is the band's delay there less the period. ValueError for a start error of zero (no side)
    or one that is not a number."""
    if not math.isfinite(start_error_s) or start_error_s == 0:
        raise ValueError(f"start error {start_error_s!r}: a finite non-zero error expected (its sign picks the end)")
    end = params.vctl_v[0] if start_error_s > 0 else params.vctl_v[-1]
    return params.delay(band, end) - period_s


def reversed_pump(params, table, f_in_hz=LOOP_RATE_HZ):
    """The loop bench's preset on a clean parameter set and the error that the reversed pump leaves:
    {band, code, lock_vctl, vctl0, start_error_s, end_error_s, period_s}."""
    from tools.loop_presets import presets, start_preset
    band, code, v = presets(params, table, f_in_hz)
    v0, e0 = start_preset(params, band, f_in_hz)
    t = 1.0 / f_in_hz
    return {"band": band, "code": code, "lock_vctl": v, "vctl0": v0, "start_error_s": e0,
            "end_error_s": runaway_error(params, band, e0, t), "period_s": t}


def _where(p):
    return f"band {p.band} {p.f_in_hz / 1e9:.1f} GHz code {p.code}"


def main(argv=None):
    ap = argparse.ArgumentParser(description="figures under a slip in the pump's wiring, from clean measurements")
    ap.add_argument("what", choices=("pump", "sign"))
    ap.add_argument("--bits", help="pump: k0,k1,k2,k3, leg k takes code bit k_k")
    ap.add_argument("params", nargs="+", help="the model bench's parameter sets (one a corner)")
    ap.add_argument("--table", default=TRIM_FILE, help="the trim table (default rtl/icp_trim.memh)")
    args = ap.parse_args(argv)
    if args.what == "pump" and not args.bits:
        raise ValueError("pump needs --bits")
    table = load_table(args.table)
    for path in args.params:
        p = Params.load(path)
        if args.what == "pump":
            q = pump_slip(p, parse_bits(args.bits))
            (clo, chi), (slo, shi) = bandwidths(p, table), bandwidths(q, table)
            print(f"{p.corner}: bw_min_mhz clean {clo.bw_hz / 1e6:.3f} ({_where(clo)}), slipped {slo.bw_hz / 1e6:.3f} "
                  f"({_where(slo)}); bw_max_mhz clean {chi.bw_hz / 1e6:.3f} ({_where(chi)}), slipped "
                  f"{shi.bw_hz / 1e6:.3f} ({_where(shi)})")
            used = sorted(set(table))
            print(f"  I_CP at the table's codes {used} (uA), clean / slipped: "
                  + ", ".join(f"{c}: {p.icp(c) * 1e6:.1f} / {q.icp(c) * 1e6:.1f}" for c in used))
        else:
            r = reversed_pump(p, table)
            print(f"{p.corner}: loop preset band {r['band']} code {r['code']} at {LOOP_RATE_HZ / 1e9:.1f} GHz, lock "
                  f"vctl {r['lock_vctl']:.3f} V, start from {r['vctl0']:.3f} V ({r['start_error_s'] * 1e12:+.1f} ps); "
                  f"reversed pump: vctl to the table's end, error {r['end_error_s'] * 1e12:+.1f} ps or beyond")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, ParamsError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
