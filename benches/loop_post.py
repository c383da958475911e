#!/usr/bin/env python3
"""Post script of the closed-loop bench (bench loop): reads what the loop deck wrote and prints its figures.

Inputs, in the run folder (--dir, else $SIGNOFF_DIR, else the current folder):
  loop.txt     wrdata table: time, v(phb0) v(fb) v(vctl) v(smp0) .. v(smp3) (columns found by name suffix; phb0 is
               the PFD's reference, as patap ties pref to it)
  loop.params  lines `name = value`: vdd (V), period (s), window_cycles, optional tstop (s)
Prints `name = number`:
  start_error_ps, static_error_ps, error_pp_ps, final_error_ps, order_ok, vctl_drift_mv, locked, settle_ns,
  gain_fit
(definitions in meas/loop.py). locked = 1 only when, over the window, the error varies by under 1 ps, vctl's
fitted drift is within 7 mV and the taps are in order (the lock rows' definition; the static error is judged by its
own row, not by locked); when it prints 0 it says on stderr which of them failed. The deck prints the power itself.
Anything that can't be computed exits 1 with a message on stderr. A run whose error never settles within the run
is a measured result, not a failed measurement: it prints the other figures (locked = 0 among them, since the
window's error then wanders by 1 ps or more), leaves settle_ns out, and says so on stderr.

    python3 benches/loop_post.py [--dir RUN_FOLDER] [--plot doc/plots/lock_tt.png] [--until NS]

--until NS reads the run as if it had stopped at NS nanoseconds (the samples after it dropped, tstop set to it):
a run is causal, so this gives the figures of a shorter run of the same deck, as used to choose the run length
(the power, which the deck measures, is not among them).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.io import MeasError, read_params, read_waves  # noqa: E402
from meas.loop import SIGNALS, analyse_loop  # noqa: E402

ORDER = ("start_error_ps", "static_error_ps", "error_pp_ps", "final_error_ps", "order_ok", "vctl_drift_mv", "locked",
         "settle_ns", "gain_fit")


def cut_run(waves, params, until):
    """The run as if it had stopped at `until` (s): samples after it dropped, tstop = until. Raises MeasError
    when `until` is not inside the run."""
    t = waves["time"]
    if not t[0] < until <= t[-1] * (1 + 1e-12):
        raise MeasError(f"--until {until * 1e9:.4f} ns lies outside the run (0 to {t[-1] * 1e9:.4f} ns)")
    keep = t <= until * (1 + 1e-12)
    return {k: v[keep] for k, v in waves.items()}, dict(params, tstop=until)


def main(argv=None):
    ap = argparse.ArgumentParser(description="figures of the patap lock run")
    ap.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    ap.add_argument("--plot", default=None, metavar="PNG", help="also write the lock plot to this file")
    ap.add_argument("--until", type=float, default=None, metavar="NS",
                    help="read the run as if it had stopped at this time (ns)")
    args = ap.parse_args(argv)
    run_dir = args.dir or os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        params = read_params(os.path.join(run_dir, "loop.params"))
        waves = read_waves(os.path.join(run_dir, "loop.txt"), SIGNALS)
        if args.until is not None:
            waves, params = cut_run(waves, params, args.until * 1e-9)
        res = analyse_loop(waves, params)
    except MeasError as exc:
        print(f"loop_post: FAIL: {exc}", file=sys.stderr)
        return 1
    figs = res.figures()
    for name in ORDER:
        if name in figs:
            val = figs[name]
            print(f"{name} = {val}" if isinstance(val, int) else f"{name} = {val:.4f}")
    if res.bad_order_times.size:
        print("loop_post: note: wrong sampler pattern at phb0 edges (ns): "
              + " ".join(f"{x * 1e9:.3f}" for x in res.bad_order_times[:10]), file=sys.stderr)
    if res.unlocked_because:
        print("loop_post: note: locked = 0: " + "; ".join(res.unlocked_because), file=sys.stderr)
    status = 0
    if res.settle is None:
        print("loop_post: note: settle_ns not printed: the error is still 1 ps or more from its final mean at the "
              "last cycle of the run", file=sys.stderr)
    if res.gain_fit is None:
        print(f"loop_post: note: gain_fit not printed: {res.gain_note}", file=sys.stderr)
    if args.plot:
        from meas.plot import plot_lock
        corner = os.environ.get("SIGNOFF_CORNER")
        plot_lock(res, waves, args.plot, title="lock run" + (f", {corner}" if corner else ""))
        print(f"loop_post: plot written to {args.plot}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
