#!/usr/bin/env python3
"""The two block figures that the loop model's supply-ripple estimate leaves out, at one lock point of one corner
(a bench of its own, run through signoff by `make ripple-blocks CORNER=C RB_ARGS="..."`; no row of the
specification reads it).

1. rho: how much of the reference path ck_p -> ph0 (the input stage xin and one phase buffer) moves with vctl,
   against the line ph0 -> fbb. On meas/supply.py's open-loop macro (meas.mismatch.open_loop_macro, vctl held by a
   source, the supply at the corner's vdd) at vctl = V0, V0 - DV_LINE, V0 + DV_LINE, as supply_sensitivity steps the
   supply: the first run (V0) from every net at 0 V over meas.supply.COLD_PERIODS, which also gives the state that
   the other two start from, each over meas.supply.RUN_PERIODS; meas.supply.timing on each. Slopes (least squares,
   meas.supply.slope, s/V): line = d(ph0 -> fbb)/d vctl, head = d(ck_p -> ph0)/d vctl (timing's tap less its line);
   rho = head / line. When the loop moves vctl by dv to cancel the line's ripple, the reference path moves by
   rho x the line's correction as well.
2. sigma: the static offset of pfd + cp (meas.pump.detector_offset, the phase error at which the net charge into
   vctl is zero; fb late positive) at POINTS vctl values DV apart centred on V0, each run from the pump's operating
   point at that vctl and pump code (meas.pump.pump_currents, state_at), at the given period. sigma = d offset /
   d vctl through the three middle points; sigma_wide through all of them. As vctl follows the ripple, the loop's
   equilibrium phase moves by sigma x delta-vctl.

Figures (name = number): line_ps_at_<mV>, head_ps_at_<mV> (the open-loop timings at V0 -+ DV_LINE, ps; the
cold run at V0 has not settled: its timings go to a comment line, and a least-squares line through three points
equally spaced gives the middle one no weight, as in supply_sensitivity), line_kdl_ps_per_v,
head_kdl_ps_per_v, rho; offset_ps_at_<mV> and gain_ua_at_<mV> (the detector's charge per second of phase error)
for each point, sigma_ps_per_v, sigma_wide_ps_per_v. <mV> is the vctl point in whole millivolts. The arithmetic is
vctl_points, point_tag, middle_three, slopes and rho (tests/test_ripple_blocks.py).

    python3 benches/ripple_blocks.py --band B --code C --vctl V0 [--period-ps 250] [--dv 0.02] [--points 5]
"""
import argparse
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError  # noqa: E402

DV_LINE = 0.010                  # vctl step of the open-loop runs, V (supply_sensitivity's supply step)
SHIFTS_PS = (-10.0, -5.0, -2.0, 0.0, 2.0, 5.0, 10.0)   # the detector's phase errors (the offset interpolated
                                 # between the two that bracket it; the model bench's -5, 0, 5 spread wider,
                                 # so that the outer points' offset stays inside)
DET_SETTLE_CYCLES = 8            # as the model bench's detector (its runs start from the pump's operating point)
DET_MEAS_CYCLES = 8
DET_STEP_S = 2e-12


def say(msg):
    print(f"# {msg}", flush=True)


def vctl_points(v0, dv, n):
    """The n vctl points (V) dv apart centred on v0, lowest first; n odd and at least 3, dv > 0, every point
    within 0 .. 1 V. MeasError otherwise."""
    try:
        v0, dv, n_f = float(v0), float(dv), float(n)
    except (TypeError, ValueError):
        raise MeasError(f"vctl points: {v0!r}, {dv!r}, {n!r} are not numbers") from None
    if not (np.isfinite(v0) and np.isfinite(dv) and np.isfinite(n_f)) or n_f != int(n_f):
        raise MeasError(f"vctl points: v0 {v0}, dv {dv}, points {n} not finite or not a whole count")
    n = int(n_f)
    if n < 3 or n % 2 == 0:
        raise MeasError(f"vctl points: {n} points: need an odd count of at least 3 (a middle point)")
    if not dv > 0:
        raise MeasError(f"vctl points: step {dv} V is not positive")
    pts = [round(v0 + dv * (k - (n - 1) // 2), 4) for k in range(n)]
    if not (0 < pts[0] and pts[-1] < 1.0):
        raise MeasError(f"vctl points: {pts[0]} .. {pts[-1]} V leaves 0 .. 1 V")
    return pts


def point_tag(v):
    """A vctl point's name: whole millivolts ('437' for 0.437 V)."""
    return f"{int(round(float(v) * 1000))}"


def tags(points):
    """point_tag of each point; MeasError when two share one (a step under 1 mV)."""
    t = [point_tag(v) for v in points]
    if len(set(t)) != len(t):
        raise MeasError(f"vctl points {points}: two share the name {t}: use a step of 1 mV or more")
    return t


def middle_three(xs, ys):
    """The three middle points (x, y) of an odd-length table (MeasError for fewer than 3, an even count or unequal
    lengths)."""
    if len(xs) != len(ys):
        raise MeasError(f"middle_three: {len(xs)} x values, {len(ys)} y values")
    if len(xs) < 3 or len(xs) % 2 == 0:
        raise MeasError(f"middle_three: {len(xs)} points: need an odd count of at least 3")
    m = len(xs) // 2
    return list(xs[m - 1:m + 2]), list(ys[m - 1:m + 2])


def slopes(xs, ys):
    """(slope through the three middle points, slope through all), least squares, in y's unit per x's unit."""
    from meas.supply import slope
    x3, y3 = middle_three(xs, ys)
    return slope(x3, y3), slope(xs, ys)


def rho(head_s_per_v, line_s_per_v):
    """head / line slope; MeasError when either is not finite or the line's slope is zero."""
    h, l_ = float(head_s_per_v), float(line_s_per_v)
    if not (np.isfinite(h) and np.isfinite(l_)):
        raise MeasError("rho: a slope is not finite")
    if l_ == 0:
        raise MeasError("rho: the line's slope is zero")
    return h / l_


def line_runs(folder, band, v0, period_s):
    """Open-loop macro at v0 (cold), v0 - DV_LINE, v0 + DV_LINE (from v0's state): {"vctl": [V] lowest first,
    "line": [s], "head": [s]}."""
    from meas.io import read_waves
    from meas.mismatch import deck_body, open_loop_macro, state_nets
    from meas.spice import env_path, root, run_deck
    from meas.supply import COLD_PERIODS, PROBES, PHS, RUN_PERIODS, STEP, TAPS, timing

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasError("$SIGNOFF_VDD is not set or not a number: run through signoff") from None
    if not 0 <= band <= 15 or not 0 < v0 - DV_LINE < v0 + DV_LINE < vdd:
        raise MeasError(f"line runs: band {band} or vctl {v0} V out of range")
    flat, _, _ = open_loop_macro(env_path("SIGNOFF_NETLIST"), root())
    nets = state_nets(flat)
    names = ["ck_p"] + [n.split(".")[-1] for n in TAPS] + PHS + ["fbb"]
    pts = []
    state = None
    for tag, dv in (("vctl_nom", 0.0), ("vctl_dn", -DV_LINE), ("vctl_up", +DV_LINE)):
        v = round(v0 + dv, 4)
        periods = COLD_PERIODS if state is None else RUN_PERIODS
        vals, _ = run_deck(tag, deck_body(flat, band, v, f"{tag}.txt", periods, period_s, STEP, ic=state,
                                          snap_nets=nets if state is None else (), probes=PROBES),
                           folder=folder, levels=(),
                           need=[f"state_{i}" for i in range(len(nets))] if state is None else ())
        if state is None:
            state = {n: vals[f"state_{i}"] for i, n in enumerate(nets)}
        waves = read_waves(os.path.join(folder, f"{tag}.txt"), names)
        r = timing(waves, vdd, vdd, period_s, periods)
        pts.append((v, r["line"], r["tap"] - r["line"]))
    pts.sort()
    return {"vctl": [p[0] for p in pts], "line": [p[1] for p in pts], "head": [p[2] for p in pts]}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--vctl", type=float, required=True, help="V0, the lock point's vctl (V)")
    ap.add_argument("--period-ps", type=float, default=250.0)
    ap.add_argument("--dv", type=float, default=0.02, help="the detector's vctl step (V)")
    ap.add_argument("--points", type=int, default=5, help="the detector's vctl points (odd, at least 3)")
    a = ap.parse_args(argv)
    from meas.pump import detector_offset, pump_currents
    from meas.supply import slope

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasError("no run folder: run through signoff ($SIGNOFF_DIR)")
    period_s = a.period_ps * 1e-12
    if not 100e-12 <= period_s <= 1e-9:
        raise MeasError(f"period {a.period_ps} ps outside 100 .. 1000 ps")
    pts = vctl_points(a.vctl, a.dv, a.points)
    names = tags(pts)
    t0 = time.monotonic()

    lr = line_runs(folder, a.band, a.vctl, period_s)
    for v, ln, hd in zip(lr["vctl"], lr["line"], lr["head"]):
        if v == round(a.vctl, 4):   # the cold run: its state only (not settled; no weight in the slope)
            say(f"cold run at {v:.4f} V (from 0 V, {ln * 1e12:.1f} / {hd * 1e12:.1f} ps, not settled)")
            continue
        print(f"line_ps_at_{point_tag(v)} = {ln * 1e12:.4f}")
        print(f"head_ps_at_{point_tag(v)} = {hd * 1e12:.4f}")
    k_line = slope(lr["vctl"], lr["line"])
    k_head = slope(lr["vctl"], lr["head"])
    print(f"line_kdl_ps_per_v = {k_line * 1e12:.3f}")
    print(f"head_kdl_ps_per_v = {k_head * 1e12:.3f}")
    print(f"rho = {rho(k_head, k_line):.5f}")
    say(f"open-loop runs at {lr['vctl']} V, band {a.band}: {time.monotonic() - t0:.0f} s")

    offsets = []
    last_ok = None
    for v, name in zip(pts, names):
        try:
            cur = pump_currents(folder, [a.code], [v], name=f"rb_currents_{name}", state_at=(a.code, 0))
        except MeasError as exc:
            # the pump's and bias's operating point does not always solve from nothing (at ss_0p665v_0c, code 8,
            # 0.335 V it gave NaN while 0.315 V solved): the same deck with the last point that solved before it,
            # whose solution the second point's operating point starts from
            if last_ok is None:
                raise
            say(f"pump state at {v:.4f} V: {exc}; again with {last_ok:.4f} V first")
            cur = pump_currents(folder, [a.code], [last_ok, v], name=f"rb_currents_{name}_b", state_at=(a.code, 1))
            cur = {"state": cur["state"], "i_up": [[cur["i_up"][0][1]]], "i_dn": [[cur["i_dn"][0][1]]]}
        last_ok = v
        det = detector_offset(folder, [v], a.code, period_s, shifts_s=[s * 1e-12 for s in SHIFTS_PS],
                              ic=[cur["state"]], settle_cycles=DET_SETTLE_CYCLES, meas_cycles=DET_MEAS_CYCLES,
                              tstep_s=DET_STEP_S)
        off = det["offset_s"][0]
        offsets.append(off)
        print(f"offset_ps_at_{name} = {off * 1e12:.4f}")
        print(f"gain_ua_at_{name} = {det['charge_per_s'][0] * 1e6:.4f}")
        say(f"detector at {v:.4f} V, code {a.code}: i_up {cur['i_up'][0][0] * 1e6:.2f} uA, "
            f"i_dn {cur['i_dn'][0][0] * 1e6:.2f} uA ({time.monotonic() - t0:.0f} s)")
    s3, s_all = slopes(pts, offsets)
    print(f"sigma_ps_per_v = {s3 * 1e12:.3f}")
    print(f"sigma_wide_ps_per_v = {s_all * 1e12:.3f}")
    say(f"done in {time.monotonic() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasError as exc:
        print(f"ripple_blocks: {exc}", file=sys.stderr)
        sys.exit(1)
