#!/usr/bin/env python3
"""The loop's restoring slope over the pump's compliance at one corner, on transistors (a bench of its own, run
through signoff by `make pump-slope CORNER=C`; no row of the specification reads it).

Definitions (meas/slope.py; the signs of meas/pump.py and model/loop.py): e = t_fb - t_ref (fb late positive: the
line too slow, up wins, vctl rises); D the line's delay phb0 -> fb at the lock band; K_DL = -dD/dvctl (s/V, positive);
off(vctl) the detector's offset, the phase error at which pfd + cp deliver no net charge a cycle with vctl held;
S = K_DL + d off / d vctl. The loop acts on D - T - off(vctl), whose slope against vctl is -S: a lock point is
stable only where S > 0. A detector whose offset falls against vctl faster than the line's gain makes S negative.

Steps, at the corner of $SIGNOFF_HEADER with the cells of $SIGNOFF_NETLIST (any pump cell with cp's ports; no
internal net of it is named here):
  1. the loop bench's lock band and pump code at the run's corner and wire load, from spice/loop_presets.inc (the
     presets' one source, which benches/loop.sp includes), and its period from loop.sp (meas.slope.loop_presets)
  2. the pump's compliance at every code of the trim table rtl/icp_trim.memh: the model bench's search
     (benches/model.py's compliance(), meas.pump.compliance_range, both currents within 5 % of their middle and of
     each other, edges on the 20 mV grid)
  3. a vctl grid over the lock code's whole compliance, both ends included, steps of at most STEP_MAX_V (with
     --above, on at the same step beyond its top)
  4. at each grid point the pump's operating point at the lock code (meas.pump.pump_currents, state_at; once a
     point), then the detector's offset (meas.pump.detector_body from that state, the model bench's 8 cycles settled
     and 8 measured at a 2 ps step, the period of step 1): three shifts meas.slope.SHIFT_STEP_S apart about the offset
     predicted from the points before, one more beyond the outer shift while the charges do not cross zero; the
     zero crossing by meas.pump.detector_fit
  5. the line's delay at the lock band on the same grid (meas.linesweep.line_delay_table at the period of step 1,
     the model bench's decks and start: rbias clamped at its operating point for 2 periods, the first value read at least 1 ns
     in, each later value 2 periods after its ramp), rising and then falling through the grid (two decks), the mean
     of the two at each point (a reading leans toward the value before it: doc/failures/dl-sweep-direction.md)
  6. d off / d vctl, K_DL and S at each point (meas.slope.slope_table: central differences inside, one-sided at
     the ends), the least S and where it lies
  7. the lock points on the grid, D - T = off (meas.slope.lock_points), and at the first stable one the pump
     cell's supply power in a detector run at the lock code with the phase error at the offset there (pump state
     from pump_currents at that vctl; the pump's supply pin on a source of its own)

Figures (name = number): lock_band, lock_code, period_ps; compliance_lo_v_cC and compliance_hi_v_cC for each code C
of the trim table; grid_points; line_pass_spread_ps (the largest difference between the line's rising and falling
passes at one point); for each grid point K (00, 01, ... from the lowest vctl) pK_vctl_v, pK_offset_ps,
pK_doff_ps_per_v, pK_kdl_ps_per_v, pK_slope_ps_per_v, pK_delay_ps, pK_gain_ua (the detector's charge per second of
phase error there), pK_icp_ua (the mean of the pump's two currents there); slope_min_ps_per_v, slope_min_vctl_v;
lock_points_stable, lock_points_unstable, lock_vctl_v, pump_power_uw. Schematic figures, from the cells of the tree.

    python3 benches/pump_slope.py                    through signoff ($SIGNOFF_HEADER, _NETLIST, _DIR)
    python3 benches/pump_slope.py --step-max 0.04    a coarser grid
    python3 benches/pump_slope.py --above 0.09       the grid on beyond the compliance's top, by up to 90 mV (every
                                                     figure then over the longer grid)
"""
import argparse
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.append(os.path.join(ROOT, "benches"))     # after ROOT: benches/model.py must not hide the package model

from meas.io import MeasError  # noqa: E402
from meas import slope as sl  # noqa: E402
from pfd_detector import run_guarded  # noqa: E402
from step import model_bench  # noqa: E402

STEP_MAX_V = 0.03            # the grid's largest step (V)
# The detector's runs and the line's decks are the model bench's (benches/model.py's DET_SETTLE_CYCLES,
# DET_MEAS_CYCLES, DET_STEP_S, LINE_CLAMP_PERIODS, LINE_FIRST_MIN, LINE_FIRST_S, LINE_SETTLE, LINE_MEAS), read from it.

def say(msg):
    print(f"# {msg}", flush=True)


def fig(name, value, fmt=".4f"):
    print(f"{name} = {value:{fmt}}", flush=True)


def trim_codes(mb):
    """The pump codes that the trim table uses, sorted (MeasError when there is no table)."""
    table, where = mb.trim_table()
    if not table:
        raise MeasError("no trim table (rtl/icp_trim.memh)")
    return sorted(set(int(c) for c in table))


def line_delays(mb, folder, band, grid, period_s):
    """The line's delay (s) at each grid point: the mean of a rising and a falling pass (step 5 of the module), in
    the model bench's (mb) decks."""
    from meas.linesweep import bias_operating_point, line_delay_table
    op = bias_operating_point(folder, name="slope_rbias_op")
    runs = []
    for tag, pts in (("up", list(grid)), ("down", list(grid)[::-1])):
        tab = line_delay_table(folder, [band], pts, period_s, name=f"slope_line_{tag}", meas=mb.LINE_MEAS,
                               clamp=(op["vbn"], op["vbp"], mb.LINE_CLAMP_PERIODS),
                               settle_first=mb.LINE_FIRST_MIN - mb.LINE_SETTLE, settle=mb.LINE_SETTLE,
                               settle_time_s=(mb.LINE_FIRST_S, 0.0))
        if tab["bands"] != [band] or len(tab["delay_s"][0]) != len(pts):
            raise MeasError(f"line {tag}: the delay table does not hold band {band} at every point")
        if abs(tab["period_s"][0] - period_s) > 1e-15:
            raise MeasError(f"line {tag}: band {band} was run at {tab['period_s'][0] * 1e12:.1f} ps, not at the "
                            f"loop's period (its pulses collapsed)")
        d = dict(zip(pts, tab["delay_s"][0]))
        runs.append([d[v] for v in grid])
    up, down = np.asarray(runs[0]), np.asarray(runs[1])
    say("line delay, rising / falling pass (ps): " + ", ".join(
        f"{v:.3f} V {a * 1e12:.2f}/{b * 1e12:.2f}" for v, a, b in zip(grid, up, down)))
    return list(0.5 * (up + down)), float(np.max(np.abs(up - down)))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--step-max", type=float, default=STEP_MAX_V, help="the grid's largest step (V)")
    ap.add_argument("--above", type=float, default=0.0,
                    help="grid points at the same step beyond the compliance's top, up to this far above it (V)")
    a = ap.parse_args(argv)
    from meas.spice import env_path, run_folder

    folder = run_folder()
    env_path("SIGNOFF_HEADER")
    env_path("SIGNOFF_NETLIST")
    t0 = time.monotonic()

    band, code, period_s = sl.loop_presets(ROOT, env_path("SIGNOFF_HEADER"))
    fig("lock_band", band, "d")
    fig("lock_code", code, "d")
    fig("period_ps", period_s * 1e12, ".3f")

    mb = model_bench()
    codes = trim_codes(mb)
    if code not in codes:
        codes = sorted(codes + [code])
    comp = mb.compliance(folder, codes)
    for c in codes:
        fig(f"compliance_lo_v_c{c}", comp[c][0], ".3f")
        fig(f"compliance_hi_v_c{c}", comp[c][1], ".3f")
    say(f"compliance at {len(codes)} codes: {time.monotonic() - t0:.0f} s")

    det_runs = (mb.DET_SETTLE_CYCLES, mb.DET_MEAS_CYCLES, mb.DET_STEP_S)
    lo, hi = comp[code]
    grid = sl.vctl_grid(lo, hi, a.step_max, a.above)
    fig("grid_points", len(grid), "d")
    offsets, gains, icp, last_ok = [], [], [], None
    for k, v in enumerate(grid):
        ps = sl.pump_state(folder, code, v, f"slope_pump_{k:02d}", fallback=last_ok)
        if ps["from"] is not None:
            say(f"pump state at {v:.4f} V solved from {ps['from']:.4f} V")
        last_ok = v
        shifts = sl.next_shifts(offsets, grid[:k], v)
        det = sl.detector_point(folder, v, code, ps["state"], period_s, shifts, f"slope_det_{k:02d}", *det_runs)
        offsets.append(det["offset_s"])
        gains.append(det["gain"])
        icp.append(0.5 * (ps["i_up"] + ps["i_dn"]))
        say(f"{v:.4f} V: offset {det['offset_s'] * 1e12:+.3f} ps from shifts "
            + " ".join(f"{s * 1e12:+.0f}" for s in sorted(det["charges"]))
            + f" ps, i_up {ps['i_up'] * 1e6:.2f} uA, i_dn {ps['i_dn'] * 1e6:.2f} uA ({time.monotonic() - t0:.0f} s)")

    delays, spread = line_delays(mb, folder, band, grid, period_s)
    fig("line_pass_spread_ps", spread * 1e12, ".3f")
    say(f"line: {time.monotonic() - t0:.0f} s")

    tab = sl.slope_table(grid, delays, offsets)
    for k, v in enumerate(grid):
        p = f"p{k:02d}"
        fig(f"{p}_vctl_v", v)
        fig(f"{p}_offset_ps", tab["offset_s"][k] * 1e12)
        fig(f"{p}_doff_ps_per_v", tab["doff"][k] * 1e12, ".2f")
        fig(f"{p}_kdl_ps_per_v", tab["k_dl"][k] * 1e12, ".2f")
        fig(f"{p}_slope_ps_per_v", tab["slope"][k] * 1e12, ".2f")
        fig(f"{p}_delay_ps", tab["delay_s"][k] * 1e12, ".3f")
        fig(f"{p}_gain_ua", gains[k] * 1e6, ".3f")
        fig(f"{p}_icp_ua", icp[k] * 1e6, ".3f")
    s_min, v_min = sl.least(grid, tab["slope"])
    fig("slope_min_ps_per_v", s_min * 1e12, ".2f")
    fig("slope_min_vctl_v", v_min)

    locks = sl.lock_points(grid, delays, offsets, period_s)
    stable = [x for x, kind in locks if kind == "stable"]
    fig("lock_points_stable", len(stable), "d")
    fig("lock_points_unstable", len(locks) - len(stable), "d")
    say("lock points: " + (", ".join(f"{x:.4f} V {kind}" for x, kind in locks) or "none on the grid"))
    if not stable:
        raise MeasError(f"no stable lock point (D - T = off, falling through zero) on the grid {lo:.3f} .. "
                        f"{hi:.3f} V: the pump's power at lock is not measured")
    v_lock = round(stable[0], 4)
    off_lock = float(np.interp(v_lock, grid, offsets))
    fig("lock_vctl_v", v_lock)
    near = grid[int(np.argmin(np.abs(np.asarray(grid) - v_lock)))]
    ps = sl.pump_state(folder, code, v_lock, "slope_pump_lock", fallback=near)
    q, p = sl.detector_charge(folder, v_lock, code, off_lock, ps["state"], period_s, "slope_det_lock", *det_runs,
                              pump_supply=True)
    fig("pump_power_uw", p * 1e6, ".3f")
    say(f"at the lock point {v_lock:.4f} V, phase error {off_lock * 1e12:+.3f} ps: charge {q:+.3e} C a cycle")
    say(f"done in {time.monotonic() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    run_guarded(main, "pump_slope")
