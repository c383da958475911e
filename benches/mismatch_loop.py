#!/usr/bin/env python3
"""Closed-loop runs of the mismatch bench's seeds: the check of its balance-point static error (not a signoff bench).

The mismatch bench finds each seed's static error from the balance point of detector and pump with vctl held
(benches/mismatch.py). This script closes the loop instead: the whole macro flattened as the bench flattens it
(meas/mismatch.closed_macro: every transistor of the IP, pump and filter in), each transistor with the offset
that the bench gives it for the seed (the same draw, in the same order), the bench's sources and loads
(meas/mismatch.drive_lines without its vctl source, the pump's code bits from pump_lines), and a start like the
loop bench's deck: every node at 0 V but vctl and the pump's px, ny and dum, preset by .ic (uic: the kit buffers'
operating point does not solve), the pump enabled at T_START. It writes loop.txt and loop.params as the loop
bench does and prints meas/loop.analyse_loop's figures: static_error_signed_ps (mean over the window's last
WINDOW cycles of t_fb - t_phb0 - period), error_pp_ps, settle_ns, and half_drift_ps (the window's second half's
mean error less its first half's: a loop still settling shows it).

    python3 benches/mismatch_loop.py --seed 11 --band 6 --code 8 --vctl0 0.45 --ns 44 --out build/mismatch_loop/s11
        with SIGNOFF_HEADER, SIGNOFF_NETLIST (the bench's cells with cp and lf) and SPICE_USERINIT_DIR set
        (e.g. from a run folder of `signoff sim signoff/patap.toml mismatch`); --seed 0: no offsets.
"""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError, read_params, read_waves  # noqa: E402
from meas.edges import crossings  # noqa: E402
from meas.loop import SIGNALS, analyse_loop, tap_errors  # noqa: E402
from meas.mismatch import apply_offsets, closed_macro, draw_offsets, drive_lines, pump_lines  # noqa: E402
from meas.spice import DONE_LINE, run_deck  # noqa: E402

SIGMA_V = 0.015          # as the bench
PERIOD = 250e-12
STEP = 2e-12             # the loop bench's step
T_START = 2.3e-9         # the pump is enabled here, as in the loop bench
WINDOW = 40              # cycles of the window


def loop_deck(flat, band, code, vctl0, tstop):
    """The deck body of one closed-loop run (see the module text)."""
    drive = [ln for ln in drive_lines(band, vctl0, PERIOD) if not ln.startswith("vvctl ")]
    pump = [ln for ln in pump_lines(code) if not ln.startswith("vcpen ")]
    pump.append(f"vcpen cp_en 0 pwl(0 0 {T_START:.4g} 0 {T_START + 15e-12:.4g} {{vdd}})")
    ic = " ".join(f"v({n})={vctl0:.4f}" for n in ("xdut.vctl", "xdut.xcp.dum", "xdut.xcp.px", "xdut.xcp.ny"))
    return "\n".join(drive + pump + flat + [
        f".ic {ic}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save v(xdut.ref) v(xdut.fb) v(phb0) v(xdut.vctl) v(smp0) v(smp1) v(smp2) v(smp3) v(vdd)",
        f"tran {STEP:.3g} {tstop:.6g} 0 {STEP:.3g} uic",
        "let tend = time[length(time)-1]",
        f"if tend < {tstop - 1e-12:.6g}",
        '  echo "the run stopped early, at $&tend s"',
        "  quit 1",
        "end",
        f"meas tran vddm avg v(vdd) from={tstop - 10e-9:.6g} to={tstop:.6g}",
        'echo "vdd = $&vddm" > loop.params',
        f'echo "period = {PERIOD:.6g}" >> loop.params',
        f'echo "window_cycles = {WINDOW}" >> loop.params',
        f'echo "t_start = {T_START:.6g}" >> loop.params',
        f'echo "tstop = {tstop:.6g}" >> loop.params',
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt v(xdut.ref) v(xdut.fb) v(phb0) v(xdut.vctl) v(smp0) v(smp1) v(smp2) v(smp3)",
        DONE_LINE,
        ".endc",
    ]) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="closed-loop run of one mismatch seed")
    ap.add_argument("--seed", type=int, required=True, help="the bench's seed (0: no offsets)")
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--code", type=int, required=True, help="the pump code")
    ap.add_argument("--vctl0", type=float, required=True, help="vctl preset (V)")
    ap.add_argument("--ns", type=float, default=44.0, help="run length (ns)")
    ap.add_argument("--out", required=True, help="run folder")
    ap.add_argument("--post", action="store_true", help="only read the folder's loop.txt again")
    args = ap.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        if not args.post:
            flat, devices, _ = closed_macro(os.environ["SIGNOFF_NETLIST"], ROOT)
            if args.seed:
                flat = apply_offsets(flat, devices, draw_offsets(args.seed, len(devices), SIGMA_V))
            run_deck("loop", loop_deck(flat, args.band, args.code, args.vctl0, args.ns * 1e-9), folder=args.out,
                     levels=())
        params = read_params(os.path.join(args.out, "loop.params"))
        waves = read_waves(os.path.join(args.out, "loop.txt"), SIGNALS)
        res = analyse_loop(waves, params)
    except (MeasError, KeyError, OSError) as exc:
        print(f"mismatch_loop: FAIL: {exc}", file=sys.stderr)
        return 1
    t, vdd = waves["time"], params["vdd"]
    t_fb = crossings(t, waves["fb"], vdd / 2, rising=True, hyst=0.1 * vdd / 2)
    t_ph = crossings(t, waves["phb0"], vdd / 2, rising=True, hyst=0.1 * vdd / 2)
    t_fb = t_fb[(t_fb > t[-1] - WINDOW * PERIOD) & (t_fb < t[-1] - PERIOD / 2)]
    err = tap_errors(t_fb, t_ph, PERIOD)
    half = err.size // 2
    print(f"seed = {args.seed}")
    print(f"static_error_signed_ps = {res.static_error_signed * 1e12:.3f}")
    print(f"static_error_ps = {res.static_error * 1e12:.3f}")
    print(f"error_pp_ps = {res.error_pp * 1e12:.3f}")
    print(f"half_drift_ps = {(err[half:].mean() - err[:half].mean()) * 1e12:.3f}")
    print(f"vctl_end_v = {float(np.mean(waves['vctl'][t > t[-1] - WINDOW * PERIOD])):.4f}")
    if res.settle is not None:
        print(f"settle_ns = {res.settle * 1e9:.2f}")
    else:
        print("mismatch_loop: note: the error is still 1 ps or more from its final mean at the run's end",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
