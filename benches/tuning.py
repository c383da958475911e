"""Bench tuning (a command bench of signoff, run once per corner): the delay line's range and band overlap.

The line as patap_top holds it (input stage, eight stages, dummy ninth, rbias from 10 uA, every tap's two phase
buffers loaded with 20 fF and a sampler_load, the clock from kit buffers through 100 ohm), on transistors
(meas/linesweep.py). Every band 0..15 is run at VCTL_POINTS values of vctl from the low to the high end of the range
that the pump holds at this corner (the model bench's compliance(): meas/pump.py's pump currents on a 40 mV grid,
then 20 mV next to each edge, at the lowest and the highest pump code of the trim table, the narrower of the two;
with no trim table, codes 0 and 15), each band at the period of the input rate
it serves (line_delay_table's period_s = "auto").

Figures (meas/tuning.py; the specification's rows range_low, range_high, band_overlap):
  f_low_ghz, f_high_ghz, overlap_pct (with the pair that sets it: overlap_band), and for reading:
  vctl_lo, vctl_hi (the compliance, V), fine_min_ps / fine_max_ps (the bands' fine-tune ranges), step_min_ps /
  step_max_ps (band steps at the middle vctl), step_ratio_max (greatest step / smaller fine range of the pair),
  kdl_min_ps_per_v / kdl_max_ps_per_v (over every band and segment), kdl_lock_min / kdl_lock_max (K_DL at 250 ps
  over the bands that hold it), lock_vctl_lo / lock_vctl_hi (vctl at 250 ps over those bands), vbn_v / vbp_v /
  vmid_v (rbias's outputs in the line's runs, the mean over the bands' runs, and their spread in mV), runtime_s.
Files in the run folder: tuning.csv (band, vctl_v, delay_ps, period_ps, stage1_ps .. stage8_ps), tuning.json
(the whole table and the compliance), read by benches/tuning_plot.py.
`python3 benches/tuning.py --fixed-range` (design use only, never in signoff) takes vctl from 0.15 V to vdd - 0.15 V
instead of the pump's compliance and prints compliance_measured = 0.
Exit status 1 when a simulation or a measurement fails (no figure is then printed as a pass).
"""
import csv
import json
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from meas import tuning  # noqa: E402
from meas.io import MeasError  # noqa: E402
from meas.linesweep import line_delay_table  # noqa: E402
from meas.spice import run_folder  # noqa: E402

N_BANDS = 16
VCTL_POINTS = 4
LOCK_PERIOD_S = 250e-12
TRIM_TABLE = "rtl/icp_trim.memh"
FIXED_MARGIN_V = 0.15
# one measured wavefront a stage and vctl value, as the model bench's delay table (meas.linesweep's MEAS is 2): the
# bands simulated both ways moved by 0.3 .. 1.1 ps (0.1 .. 0.5 %) at tt (doc/failures/dl-sweep-direction.md)
LINE_MEAS = 1


def pump_codes():
    """The pump codes whose compliance bounds vctl: the lowest and highest of the trim table, else 0 and 15."""
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), TRIM_TABLE)
    if not os.path.isfile(path):
        return [0, 15], "no trim table"
    from model.trim import load_table
    table = load_table(path)
    return sorted({min(table), max(table)}), TRIM_TABLE


def model_bench():
    """benches/model.py as a module: its compliance() is the one that the model bench measures, so that both benches
    hold vctl to the same pump range."""
    import importlib.util
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    spec = importlib.util.spec_from_file_location("patap_model_bench", os.path.join(root, "benches", "model.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def compliance(folder, vdd):
    codes, where = pump_codes()
    by_code = model_bench().compliance(folder, codes)
    comp = [by_code[c] for c in codes]
    lo, hi = max(c[0] for c in comp), min(c[1] for c in comp)
    if not lo < hi:
        raise MeasError(f"the pump's compliance at codes {codes} does not overlap: {comp}")
    print(f"# compliance {lo:.3f} .. {hi:.3f} V at pump codes {codes} ({where})")
    return lo, hi, codes


def write_files(folder, table, lo, hi, codes):
    with open(os.path.join(folder, "tuning.csv"), "w", newline="", encoding="utf-8") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vctl_v", "delay_ps", "period_ps"] + [f"stage{k}_ps" for k in range(1, 9)])
        for i, b in enumerate(table["bands"]):
            for j, v in enumerate(table["vctl"]):
                w.writerow([b, f"{v:.4f}", f"{table['delay_s'][i][j] * 1e12:.3f}",
                            f"{table['period_s'][i] * 1e12:.2f}"]
                           + [f"{x * 1e12:.3f}" for x in table["stage_s"][i][j]])
    meta = dict(table, corner=os.environ.get("SIGNOFF_CORNER", ""), vctl_lo=lo, vctl_hi=hi, pump_codes=codes)
    with open(os.path.join(folder, "tuning.json"), "w", encoding="utf-8") as fh:
        json.dump(meta, fh, indent=1)


def figures(table):
    out = {"f_low_ghz": tuning.f_low_ghz(table), "f_high_ghz": tuning.f_high_ghz(table),
           "overlap_pct": tuning.overlap_pct(table)}
    pairs = [p for p in tuning.overlaps(table) if p[4]]
    out["overlap_band"] = min(pairs, key=lambda p: p[2])[0]
    fr = tuning.fine_ranges_s(table)
    st = tuning.band_steps_s(table)
    out["fine_min_ps"] = min(fr.values()) * 1e12
    out["fine_max_ps"] = max(fr.values()) * 1e12
    out["step_min_ps"] = min(st.values()) * 1e12
    out["step_max_ps"] = max(st.values()) * 1e12
    out["step_ratio_max"] = max(st[b] / min(fr[b], fr[b - 1]) for b in st)
    kd = [k for b in table["bands"] for _, k in tuning.kdl_curve(table, b)]
    out["kdl_min_ps_per_v"] = min(kd) * 1e12
    out["kdl_max_ps_per_v"] = max(kd) * 1e12
    lock = []
    for b, row in zip(table["bands"], table["delay_s"]):
        if min(row) <= LOCK_PERIOD_S <= max(row):
            lock.append((b, tuning.vctl_at(table, b, LOCK_PERIOD_S), tuning.kdl_at(table, b, LOCK_PERIOD_S)))
    for b, v, k in lock:
        print(f"# 4 GHz: band {b} locks at vctl {v:.3f} V, K_DL {k * 1e12:.0f} ps/V")
    if lock:
        out["lock_vctl_lo"] = min(v for _, v, _ in lock)
        out["lock_vctl_hi"] = max(v for _, v, _ in lock)
        out["kdl_lock_min"] = min(k for _, _, k in lock) * 1e12
        out["kdl_lock_max"] = max(k for _, _, k in lock) * 1e12
    return out


def main(argv):
    t0 = time.monotonic()
    folder = run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if argv[1:] == ["--fixed-range"]:
        # design use only: the fine tune from 0.15 V to vdd - 0.15 V instead of the pump's measured compliance
        lo, hi, codes = FIXED_MARGIN_V, vdd - FIXED_MARGIN_V, []
        print(f"# vctl range fixed at {lo:.3f} .. {hi:.3f} V (--fixed-range), not the pump's compliance")
        print("compliance_measured = 0")
    elif argv[1:]:
        raise MeasError(f"unknown arguments {argv[1:]} (only --fixed-range)")
    else:
        lo, hi, codes = compliance(folder, vdd)
        print("compliance_measured = 1")
    vctl = [lo + (hi - lo) * k / (VCTL_POINTS - 1) for k in range(VCTL_POINTS)]
    table = line_delay_table(folder, list(range(N_BANDS)), vctl, period_s="auto", name="tuning", meas=LINE_MEAS)
    write_files(folder, table, lo, hi, codes)
    for b, row, per in zip(table["bands"], table["delay_s"], table["period_s"]):
        print(f"# band {b:2d} (period {per * 1e12:.1f} ps): " + " ".join(f"{d * 1e12:.1f}" for d in row)
              + " ps at vctl " + " ".join(f"{v:.3f}" for v in vctl))
    figs = figures(table)
    for net in ("vbn", "vbp", "vmid"):      # rbias's outputs in the line's runs (every band: the same bias)
        vals = [b[net] for b in table["bias_v"]]
        figs[f"{net}_v"] = float(np.mean(vals))
        figs[f"{net}_spread_mv"] = (max(vals) - min(vals)) * 1e3
    print(f"vctl_lo = {lo:.4f}")
    print(f"vctl_hi = {hi:.4f}")
    for k, v in figs.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"runtime_s = {time.monotonic() - t0:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasError, KeyError, ValueError) as exc:
        print(f"tuning bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
