#!/usr/bin/env python3
"""What a slip of a trim leg's or a band capacitor's code bit does, predicted offline from clean measurements.

The circuits' planted faults (tests/faults/cp_trim_bits_swapped.patch, tests/faults/dl_band_bits_swapped.patch)
give a leg or a capacitor switch the gate of another code bit. Such a slip only changes which legs (or capacitors) a
code turns on: under it, code c turns on exactly the legs that the clean circuit's code same_code(c, bits) turns on,
so every figure measured at code c on the slipped circuit is the clean circuit's at that other code. This module
maps clean measurements that way and runs the project's own figures on them:

  pump   the model bench's parameter sets (model.params.Params, e.g. tests/cases/params_CORNER.json) with the pump's
         currents and compliance taken from the code that has the same legs on; the detector's gain, measured at
         Params.kpd_code, is scaled by that code's current (the model's own rule, model.loop.detector_gain: the
         detector's charge per second of error in proportion to the pump's current); then the bandwidths after trim
         of model.figures with the trim table rtl/icp_trim.memh, as benches/model.py prints them. A code whose
         equivalent code has no compliance of its own measured keeps the overlap range (Params.vctl_range).
  band   the loop bench's preset band at 4 GHz (tools/loop_presets.presets on the same parameter sets) and whether
         the line of the band that it becomes locks 4 GHz within its pump code's compliance (model.loop.lock_point);
         and, given the tuning bench's run folders (tuning.json, the table of meas.tuning), its band_overlap figure
         with each band's row taken from the band that has the same capacitors switched in.

    python3 tools/fault_predict.py pump --bits 0,1,3,2 PARAMS.json [PARAMS.json ...]
    python3 tools/fault_predict.py band --bits 0,1,3,2 PARAMS.json [...] [--tuning RUN/spec/tuning]

--bits k0,k1,k2,k3: leg (or capacitor) k takes code bit k_k (0,1,2,3 is the clean circuit; 0,1,3,2 the two top
bits swapped). What this leaves out: the slipped circuit's detector gain against its current (held at the clean
code's ratio), and the tuning bench's period for each band (it runs a band at the period of the rate that it
serves, chosen from the band's predicted delay), which moves a delay by well under a picosecond.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import tuning  # noqa: E402
from meas.io import MeasError  # noqa: E402
from model import figures  # noqa: E402
from model.loop import lock_point  # noqa: E402
from model.params import N_CODES, Params, ParamsError  # noqa: E402
from model.trim import code_of, load_table, rate_code  # noqa: E402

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


def loop_band(params, table, bits, f_in_hz=LOOP_RATE_HZ):
    """The loop bench's preset at f_in_hz on a clean parameter set, and what the band slip makes of it:
    {band, code, slipped_band, clean_vctl, slipped_vctl (None: no lock point), slipped_range_s (its line's
    least and greatest delay over the code's compliance), period_s}."""
    from tools.loop_presets import presets
    band, code, _ = presets(params, table, f_in_hz)
    sb = same_code(band, bits)
    t = 1.0 / f_in_hz
    return {"band": band, "code": code, "slipped_band": sb, "clean_vctl": lock_point(params, band, t, code=code),
            "slipped_vctl": lock_point(params, sb, t, code=code), "slipped_range_s": params.band_range_s(sb, code),
            "period_s": t}


def band_slip_table(table, bits):
    """A tuning table (meas.tuning's dict) with each band's delays taken from the band that has the same
    capacitors switched in under the slip. MeasError on a garbled table or one without all sixteen bands."""
    bands, _, _ = tuning.check_table(table)
    if list(bands) != list(range(N_CODES)):
        raise MeasError(f"the tuning table holds bands {list(bands)}, not all 0..{N_CODES - 1}")
    rows = {int(b): r for b, r in zip(table["bands"], table["delay_s"])}
    return {"bands": list(range(N_CODES)), "vctl": list(table["vctl"]),
            "delay_s": [list(rows[same_code(b, bits)]) for b in range(N_CODES)]}


def read_tuning(path):
    """The tuning bench's tuning.json (bands, vctl, delay_s, corner); MeasError when missing or garbled."""
    try:
        with open(path, encoding="utf-8") as fh:
            data = json.load(fh)
    except FileNotFoundError:
        raise MeasError(f"{path}: no such tuning table") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise MeasError(f"{path}: not a JSON tuning table ({exc})") from None
    if not isinstance(data, dict):
        raise MeasError(f"{path}: a JSON object expected")
    tuning.check_table(data)
    return data


def _where(p):
    return f"band {p.band} {p.f_in_hz / 1e9:.1f} GHz code {p.code}"


def main(argv=None):
    ap = argparse.ArgumentParser(description="figures under a slipped code bit, from clean measurements")
    ap.add_argument("what", choices=("pump", "band"))
    ap.add_argument("--bits", required=True, help="k0,k1,k2,k3: leg (capacitor) k takes code bit k_k")
    ap.add_argument("params", nargs="+", help="the model bench's parameter sets (one a corner)")
    ap.add_argument("--table", default=TRIM_FILE, help="the trim table (default rtl/icp_trim.memh)")
    ap.add_argument("--tuning", help="band: a run's spec/tuning folder, its CORNER/tuning.json read for each corner")
    args = ap.parse_args(argv)
    bits = parse_bits(args.bits)
    table = load_table(args.table)
    for path in args.params:
        p = Params.load(path)
        if args.what == "pump":
            q = pump_slip(p, bits)
            (clo, chi), (slo, shi) = bandwidths(p, table), bandwidths(q, table)
            print(f"{p.corner}: bw_min_mhz clean {clo.bw_hz / 1e6:.3f} ({_where(clo)}), slipped {slo.bw_hz / 1e6:.3f} "
                  f"({_where(slo)}); bw_max_mhz clean {chi.bw_hz / 1e6:.3f} ({_where(chi)}), slipped "
                  f"{shi.bw_hz / 1e6:.3f} ({_where(shi)})")
            used = sorted({c for c in table})
            print(f"  I_CP at the table's codes {used} (uA), clean / slipped: "
                  + ", ".join(f"{c}: {p.icp(c) * 1e6:.1f} / {q.icp(c) * 1e6:.1f}" for c in used))
        else:
            r = loop_band(p, table, bits)
            lo, hi = r["slipped_range_s"]
            cv = "none" if r["clean_vctl"] is None else f"{r['clean_vctl']:.3f} V"
            sv = "none" if r["slipped_vctl"] is None else f"{r['slipped_vctl']:.3f} V"
            line = (f"{p.corner}: loop preset band {r['band']} code {r['code']} at {LOOP_RATE_HZ / 1e9:.1f} GHz: lock "
                    f"vctl clean {cv}; slipped (the line of band {r['slipped_band']}, {hi * 1e12:.1f} .. "
                    f"{lo * 1e12:.1f} ps over the code's compliance against {r['period_s'] * 1e12:.1f} ps) {sv}")
            if args.tuning:
                tab = read_tuning(os.path.join(args.tuning, p.corner, "tuning.json"))
                line += (f"; overlap_pct clean {tuning.overlap_pct(tab):.2f}, slipped "
                         f"{tuning.overlap_pct(band_slip_table(tab, bits)):.2f}")
            print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, ParamsError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
