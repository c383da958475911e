#!/usr/bin/env python3
"""The phase detector's charge through zero: pfd + cp at one corner, each phase error one transient (a bench of
the PFD's own, run through signoff by `make pfd-detector CORNER=C`; no row of the specification reads it).

Each run is meas/pump.py's detector deck (detector_body): ref and fb from pulse sources with 15 ps edges through
100 ohm into kit buffers (BUFx4_ASAP7_75t_R), the pfd, the pump cell of the tree (cells/cp.spice) at pump code CODE
with vctl held by a source at VCTL_V, iref 10 uA into rbias; fb delayed against ref by each shift (e = t_fb - t_ref;
e > 0: up wins). Every run starts from the pump's operating point at that code and vctl (meas/pump.py's
pump_currents with state_at, as the model bench does), settles SETTLE_CYCLES cycles and takes the net charge into
vctl over the next MEAS_CYCLES cycles, divided by their number; the run at zero error also gives the up/dn overlap
(both above vdd/2, at the last measured cycle).

Figures, for each period P (ps, rounded) of --periods (name = number):
  q_pP_sK          charge per cycle (C) at the K-th shift of --shifts (the shifts are printed as shift_K_ps)
  offset_pP_ps     the zero crossing of the charge (linear between the two shifts around it)
  overlap_pP_ps    the up/dn overlap at zero error
  gain0_pP_ua      the slope of the charge through zero, between the shifts nearest -1 and +1 ps (uA = C/s)
  gain10_pP_ua     the mean of the slopes between the two outermost shifts on each side (+-3 .. +-10 ps)
  gain_ratio_pP    gain0 / gain10
  monotonic_pP     1 when the charge rises at every step of the shifts, else 0
and i_up_ua, i_dn_ua: the pump's currents at the code and vctl (pump_currents). The arithmetic is detector_sweep
(tests/test_pfd_detector.py).

    python3 benches/pfd_detector.py                       through signoff ($SIGNOFF_HEADER, _NETLIST, _DIR)
    python3 benches/pfd_detector.py --periods 250,208.333 --header H --netlist N --dir D
"""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError  # noqa: E402
from meas.pump import detector_body, pump_currents  # noqa: E402
from meas.spice import run_deck  # noqa: E402

SHIFTS_PS = (-10.0, -3.0, -1.0, 0.0, 1.0, 3.0, 10.0)
CODE = 8                 # the pump code of the mismatch bench's lock band at tt (band 6 at 4 GHz's rate code)
VCTL_V = 0.35            # the mismatch bench's lock point at tt; held by a source
SETTLE_CYCLES = 8        # from the pump's operating point, as the model bench's detector runs
MEAS_CYCLES = 8
TSTEP_S = 1e-12          # largest time step


def detector_sweep(shifts_s, charge_c):
    """Zero crossing, gains and monotonicity of the charge per cycle (C) against the phase error (s).

    shifts_s must be increasing, hold at least two shifts on each side of zero and zero itself. Returns
    {"offset_s", "gain0", "gain10", "ratio", "monotonic"}: offset_s is the zero crossing by linear interpolation
    between the first pair of neighbours whose charge changes sign from negative to non-negative (None when the
    charge does not cross zero); gain0 (C/s) the slope between the negative and the positive shift nearest zero;
    gain10 the mean of the slopes between the two outermost shifts on each side; ratio = gain0 / gain10;
    monotonic is True when the charge rises at every step. MeasError for unequal or short tables, shifts not
    increasing or without zero, or a value that is not finite."""
    s = np.asarray(shifts_s, dtype=float)
    q = np.asarray(charge_c, dtype=float)
    if s.ndim != 1 or s.shape != q.shape:
        raise MeasError("detector sweep: shifts and charges must be tables of equal length")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(q))):
        raise MeasError("detector sweep: a value is not finite")
    if np.any(np.diff(s) <= 0):
        raise MeasError("detector sweep: the shifts must increase")
    neg, pos = np.nonzero(s < 0)[0], np.nonzero(s > 0)[0]
    if neg.size < 2 or pos.size < 2 or not np.any(s == 0):
        raise MeasError("detector sweep: need zero and at least two shifts on each side of it")
    off = None
    for k in range(s.size - 1):
        if q[k] < 0 <= q[k + 1]:
            off = float(s[k] + (s[k + 1] - s[k]) * (-q[k]) / (q[k + 1] - q[k]))
            break
    i_n, i_p = neg[-1], pos[0]
    gain0 = float((q[i_p] - q[i_n]) / (s[i_p] - s[i_n]))
    g_lo = (q[1] - q[0]) / (s[1] - s[0])
    g_hi = (q[-1] - q[-2]) / (s[-1] - s[-2])
    gain10 = float(0.5 * (g_lo + g_hi))
    ratio = gain0 / gain10 if gain10 != 0 else float("nan")
    return {"offset_s": off, "gain0": gain0, "gain10": gain10, "ratio": float(ratio),
            "monotonic": bool(np.all(np.diff(q) > 0))}


def bench_paths(args):
    """(folder, header, netlist): --dir, --header, --netlist, else signoff's $SIGNOFF_DIR, _HEADER, _NETLIST."""
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasError("no run folder: run through signoff or give --dir")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasError("no netlist: run through signoff or give --netlist")
    return folder, args.header or os.environ.get("SIGNOFF_HEADER"), netlist


def run_guarded(main, name):
    """Exit with main()'s status; a MeasError is printed with the bench's name and exits 1."""
    try:
        sys.exit(main())
    except MeasError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--periods", default="250", help="periods in ps, comma-separated (default 250)")
    ap.add_argument("--shifts", default=",".join(f"{x:g}" for x in SHIFTS_PS), help="phase errors in ps")
    ap.add_argument("--code", type=int, default=CODE)
    ap.add_argument("--vctl", type=float, default=VCTL_V)
    ap.add_argument("--header"), ap.add_argument("--netlist"), ap.add_argument("--dir")
    a = ap.parse_args(argv)
    folder, header, netlist = bench_paths(a)
    periods = [float(x) * 1e-12 for x in a.periods.split(",")]
    shifts = [float(x) * 1e-12 for x in a.shifts.split(",")]
    cur = pump_currents(folder, [a.code], [a.vctl], header=header, netlist=netlist, name="pfd_det_currents",
                        state_at=(a.code, 0))
    print(f"i_up_ua = {cur['i_up'][0][0] * 1e6:.4f}")
    print(f"i_dn_ua = {cur['i_dn'][0][0] * 1e6:.4f}")
    for k, s in enumerate(shifts):
        print(f"shift_{k}_ps = {s * 1e12:g}")
    k0 = int(np.argmin(np.abs(np.asarray(shifts))))
    for per in periods:
        tag = f"p{per * 1e12:.0f}"
        q = []
        for k, s in enumerate(shifts):
            body = detector_body(a.vctl, a.code, s, period_s=per, settle_cycles=SETTLE_CYCLES,
                                 meas_cycles=MEAS_CYCLES, overlap=(k == k0), ic=cur["state"], tstep_s=TSTEP_S)
            need = ("qcyc", "t_ov") if k == k0 else ("qcyc",)
            vals, _ = run_deck(f"pfd_det_{tag}_s{k}", body, folder=folder, need=need, header=header,
                               netlist=netlist)
            q.append(vals["qcyc"])
            print(f"q_{tag}_s{k} = {vals['qcyc']:.6e}")
            if k == k0:
                print(f"overlap_{tag}_ps = {vals['t_ov'] * 1e12:.3f}")
        fit = detector_sweep(shifts, q)
        if fit["offset_s"] is not None:
            print(f"offset_{tag}_ps = {fit['offset_s'] * 1e12:.4f}")
        else:
            print(f"# {tag}: the charge does not cross zero within the shifts")
        print(f"gain0_{tag}_ua = {fit['gain0'] * 1e6:.4f}")
        print(f"gain10_{tag}_ua = {fit['gain10'] * 1e6:.4f}")
        print(f"gain_ratio_{tag} = {fit['ratio']:.4f}")
        print(f"monotonic_{tag} = {int(fit['monotonic'])}")
        sys.stdout.flush()
    return 0


if __name__ == "__main__":
    run_guarded(main, "pfd_detector")
