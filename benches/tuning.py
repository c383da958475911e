"""Bench tuning (a command bench of signoff, run once per corner): the delay line's range and band overlap.

The line as patap_top holds it (input stage, eight stages, dummy ninth, rbias from 10 uA, every tap's two phase
buffers loaded with 20 fF and a sampler_load, the clock from kit buffers through 100 ohm), on transistors
(meas/linesweep.py). Every band 0..15 is run at the two ends of the range of vctl that the pump holds at this
corner (the model bench's compliance(): meas/pump.py's pump currents on a 40 mV grid, then 20 mV next to each
edge, at the lowest and the highest pump code of the trim table, the narrower of the two; with no trim table,
codes 0 and 15), low end first, each band at the period of the input rate it serves (line_delay_table's
period_s = "auto"). The rows need only each band's two range ends: the delay falls monotonically with vctl (every
band of the former four-point tables at tt_0p70v_25c and ss_0p665v_100c), so a band's greatest and least delays
over the compliance are those at its ends.
Settling: rbias's outputs are clamped at their operating point (meas.linesweep.bias_operating_point) for the run's
first CLAMP_PERIODS periods, against the start-up's kick of the biases (without it the low end read 5.6 ps long
at tt band 1 after 7 periods; doc/failures/dl-sweep-start-bias-kick.md). The low end is read SETTLE_FIRST_S (at
least SETTLE_FIRST_MIN periods) after the start, the high end SETTLE_S (at least SETTLE_MIN periods) after the
step, and each reading is checked against the same reading one period earlier (settle_drift): a line that moved
by more than DRIFT_TOL_S over that period fails the bench.

Figures (meas/tuning.py; the specification's rows range_low, range_high, band_overlap):
  f_low_ghz, f_high_ghz, overlap_pct (with the pair that sets it: overlap_band), and for reading:
  vctl_lo, vctl_hi (the compliance, V), fine_min_ps / fine_max_ps (the bands' fine-tune ranges), step_min_ps /
  step_max_ps (band steps at the high end of vctl), step_ratio_max (greatest step / smaller fine range of the
  pair), kdl_min_ps_per_v / kdl_max_ps_per_v (each band's chord slope over the compliance), settle_drift_max_ps
  (the largest |settle drift| of the table), line_ns (the simulated time of the line's decks, the bench's cost
  in a count), vbn_v / vbp_v / vmid_v (rbias's outputs in the line's runs, the mean
  over the bands' runs, and their spread in mV; vbn_op_v / vbp_op_v, its operating point, the clamp's levels),
  runtime_s. The K_DL at a lock point is the model bench's (its delay table has five points a band).
Files in the run folder: tuning.csv (band, vctl_v, delay_ps, period_ps, stage1_ps .. stage8_ps, drift_ps),
tuning.json (the whole table and the compliance), read by benches/tuning_plot.py (the two ends of every band).
The bench takes no arguments (one given fails it): the range is always the pump's measured compliance, every band is
run, and the settling is the bench's own (the reference runs with longer settling that doc/costs/tuning.md names were
made with a switch of the bench at commit 71b794b, since removed).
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
from meas.linesweep import RAMP_S, SLACK, bias_operating_point, line_delay_table  # noqa: E402
from meas.spice import run_folder  # noqa: E402

N_BANDS = 16
TRIM_TABLE = "rtl/icp_trim.memh"
# one measured wavefront a stage and vctl value, as the model bench's delay table (meas.linesweep's MEAS is 2): the
# bands simulated both ways moved by 0.3 .. 1.1 ps (0.1 .. 0.5 %) at tt (doc/failures/dl-sweep-direction.md)
LINE_MEAS = 1
# Settling, from 12- to 20-period holds of single bands (a band's reading against its value at the hold's end,
# clamped start): the low end, tt band 1 at 208 ps, -0.09 ps at 5 periods; ss band 0 at 250 ps, -0.30 ps at 4;
# ss bands 5 (312 ps), 14 and 15 (625 ps) within 0.15 ps from 3 periods on, but 2 to 5 ps long up to 2.5 periods
# (a settling in cycles), so that the check against the reading one period earlier needs 4. The high end after
# the step: tt band 1 +0.02 ps at 4.5 periods, ss band 0 +0.19 ps at 3.5, ss bands 5, 14, 15 within 0.15 ps at 3,
# 2, 2; in the bench, whose step comes half a period later in the clock's cycle, ss bands 13 to 15 read at 2
# periods had moved by 1.7 to 2.5 ps over the period before, so 2.5. Against reference runs settled 18 periods
# before the low end and 12 after the step the readings were within 0.1 ps at tt and 0.3 ps at ss (bands 0..6 and
# 0..3; doc/costs/tuning.md).
CLAMP_PERIODS = 2            # rbias's outputs held at their operating point from the start for this many periods
SETTLE_FIRST_S = 1.0e-9      # the low end's reading: at least this long after the start,
SETTLE_FIRST_MIN = 4         #   and at least this many periods
SETTLE_S = 0.875e-9          # the high end's reading: at least this long after the step,
SETTLE_MIN = 2.5             #   and at least this many periods
DRIFT_TOL_S = 1.0e-12        # a reading that moved by more than this over its last period of settling fails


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
        w.writerow(["band", "vctl_v", "delay_ps", "period_ps"] + [f"stage{k}_ps" for k in range(1, 9)]
                   + ["drift_ps"])
        drift = table.get("drift_s")
        for i, b in enumerate(table["bands"]):
            for j, v in enumerate(table["vctl"]):
                w.writerow([b, f"{v:.4f}", f"{table['delay_s'][i][j] * 1e12:.3f}",
                            f"{table['period_s'][i] * 1e12:.2f}"]
                           + [f"{x * 1e12:.3f}" for x in table["stage_s"][i][j]]
                           + [f"{drift[i][j] * 1e12:.3f}" if drift else ""])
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
    return out


def settle_drift_max(table, tol=DRIFT_TOL_S):
    """The largest |settle drift| of the table (s); MeasError when a drift is missing or unknown (nan) or larger
    than tol: the reading had not settled."""
    drift = table.get("drift_s")
    if not drift or any(row is None for row in drift):
        raise MeasError("no settle drift in the line's table: the settling was not checked")
    d = np.abs(np.asarray(drift, dtype=float))
    if d.shape != (len(table["bands"]), len(table["vctl"])) or not np.isfinite(d).all():
        raise MeasError(f"a settle drift is missing or unknown (the reading a period earlier had no edges): {drift}")
    worst = float(d.max())
    if worst > tol:
        i, j = np.unravel_index(int(d.argmax()), d.shape)
        raise MeasError(f"band {table['bands'][i]} at vctl {table['vctl'][j]:.3f} V moved by {worst * 1e12:.2f} ps "
                        f"over its last period of settling (at most {tol * 1e12:.2f} ps): not settled")
    return worst


def main(argv):
    if argv[1:]:
        raise MeasError(f"unknown arguments {argv[1:]}: the bench takes none")
    t0 = time.monotonic()
    folder = run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    bands = list(range(N_BANDS))
    lo, hi, codes = compliance(folder, vdd)
    op = bias_operating_point(folder)
    print(f"# rbias's operating point: vbn {op['vbn']:.4f} V, vbp {op['vbp']:.4f} V (the start-up clamp's levels, "
          f"released after {CLAMP_PERIODS} periods)")
    settle = dict(settle_first=SETTLE_FIRST_MIN - SETTLE_MIN, settle=SETTLE_MIN,
                  settle_time_s=(SETTLE_FIRST_S, SETTLE_S))
    vctl = [lo, hi]
    table = line_delay_table(folder, bands, vctl, period_s="auto", name="tuning", meas=LINE_MEAS,
                             clamp=(op["vbn"], op["vbp"], CLAMP_PERIODS), check_drift=True, **settle)
    write_files(folder, table, lo, hi, codes)
    for b, row, per, dr, sp in zip(table["bands"], table["delay_s"], table["period_s"], table["drift_s"],
                                   table["settle_periods"]):
        print(f"# band {b:2d} (period {per * 1e12:.1f} ps, read {sp[0]:g} periods after the start and {sp[1]:g} "
              f"after the step): " + " ".join(f"{d * 1e12:.1f}" for d in row) + " ps at vctl "
              + " ".join(f"{v:.3f}" for v in vctl) + ", settle drift " + " ".join(f"{x * 1e12:+.2f}" for x in dr)
              + " ps")
    drift = settle_drift_max(table)
    line_s = sum((sp[0] + sp[1] + 2 * (LINE_MEAS + SLACK)) * per + RAMP_S
                 for sp, per in zip(table["settle_periods"], table["period_s"]))
    figs = figures(table)
    figs["settle_drift_max_ps"] = drift * 1e12
    figs["line_ns"] = line_s * 1e9
    figs["vbn_op_v"] = op["vbn"]
    figs["vbp_op_v"] = op["vbp"]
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
