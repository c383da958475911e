#!/usr/bin/env python3
"""Closed-loop runs of the mismatch bench's seeds: the check of its balance-point static error (not a signoff bench).

The mismatch bench finds each seed's static error from the balance point of detector and pump with vctl held
(benches/mismatch.py). This script closes the loop instead: the whole macro flattened as the bench flattens it
(meas/mismatch.closed_macro: every transistor of the IP, pump and filter in, the PFD's reference pref tied to
phb0 as patap ties it), each transistor with the offset that the bench gives it for the seed (the same draw, in the
same order), the bench's sources and loads (meas/mismatch.drive_lines without its vctl source, the pump's code
bits from pump_lines), and a start like the
loop bench's deck: every node at 0 V but vctl and the pump's px, ny and dum, preset by .ic (uic: the kit buffers'
operating point does not solve), the pump enabled at T_START. It writes loop.txt and loop.params as the loop
bench does and prints meas/loop.analyse_loop's figures: static_error_signed_ps (mean over the window's last
WINDOW cycles of t_fb - t_phb0 - period), error_pp_ps, settle_ns, and half_drift_ps (the window's second half's
mean error less its first half's: a loop still settling shows it).

    python3 benches/mismatch_loop.py --seed 11 [--band 6 --code 8 --vctl0 0.45] --ns 44 --out build/mismatch_loop/s11
        (each of --band, --code and --vctl0 not given: the loop bench's preset at the header's corner and wire load,
        spice/loop_presets.inc)
        [--from-ns 4]   (the edges and the settling checked from 4 ns instead of from the pump's release: seed 199 at
        ff 0.735 V 0 C, from 0 V, switches first at 3.26 ns and its phb0 takes one short period, 195 ps, there)
    python3 benches/mismatch_loop.py --seed 11 --band 6 --code 8 --vctl0 0 --ns 15 --out ... \
        --from-run RUN_FOLDER:seed11 [--vctl-at 0.59]   (a start from that run's saved state, vctl freed, preset
        to the run's vctl or to --vctl-at, the bench's balance, with the line stages' followers solved there: its
        drift tells whether the loop sits at that balance; the window then is the run's last WINDOW cycles)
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
from meas.mismatch import (apply_offsets, closed_macro, deck_body, draw_offsets, drive_lines,  # noqa: E402
                           free_guess, is_follower_net, op_listing, pump_lines, state_nets)
from meas.spice import DONE_LINE, parse_values, run_deck  # noqa: E402

SIGMA_V = 0.015          # as the bench
PERIOD = 250e-12
STEP = 2e-12             # the loop bench's step
T_START = 2.3e-9         # the pump is enabled here, as in the loop bench
WINDOW = 40              # cycles of the window (the loop bench's)


def loop_deck(flat, band, code, vctl0, tstop):
    """The deck body of one closed-loop run (see the module text)."""
    drive = [ln for ln in drive_lines(band, vctl0, PERIOD) if not ln.startswith("vvctl ")]
    pump = [ln for ln in pump_lines(code) if not ln.startswith("vcpen ")]
    pump.append(f"vcpen cp_en 0 pwl(0 0 {T_START:.4g} 0 {T_START + 15e-12:.4g} {{vdd}})")
    ic = " ".join(f"v({n})={vctl0:.4f}" for n in ("xdut.vctl", "xdut.xcp.dum", "xdut.xcp.dz", "xdut.xcp.px",
                                                 "xdut.xcp.ny", "xdut.xcp.vb"))
    return "\n".join(drive + pump + flat + [
        f".ic {ic}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save v(phb0) v(xdut.fb) v(xdut.vctl) v(smp0) v(smp1) v(smp2) v(smp3) v(vdd)",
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
        "wrdata loop.txt v(phb0) v(xdut.fb) v(xdut.vctl) v(smp0) v(smp1) v(smp2) v(smp3)",
        DONE_LINE,
        ".endc",
    ]) + "\n"


def state_deck(flat, band, code, folder, tag, nets, tstop, vctl_at=None):
    """The deck body of a closed-loop run that starts from the saved state of one of the mismatch bench's held runs
    (its log in `folder`: state_K, the state at its last rising clock edge, K the index in nets; its operating
    point's free nodes as first guesses), with vctl free (the held source removed) and preset to that run's vctl,
    or to vctl_at (then the operating point also solves the line stages' followers at that vctl)."""
    log = open(os.path.join(folder, f"{tag}.log"), encoding="utf-8", errors="replace").read()
    vals = parse_values(log)
    state = {n: vals[f"state_{i}"] for i, n in enumerate(nets)}
    guess = free_guess(op_listing(log), nets)
    sp = open(os.path.join(folder, f"{tag}.sp"), encoding="utf-8").read()
    vctl = float(next(ln for ln in sp.splitlines() if ln.startswith(".param vctl_hold")).split()[-1])
    if vctl_at is not None:
        vctl = vctl_at
    extra = [f"meas tran vddm avg v(vdd) from={tstop - 5e-9:.6g} to={tstop:.6g}",
             'echo "vdd = $&vddm" > loop.params',
             f'echo "period = {PERIOD:.6g}" >> loop.params',
             f'echo "window_cycles = {WINDOW}" >> loop.params',
             'echo "t_start = 0" >> loop.params',
             f'echo "tstop = {tstop:.6g}" >> loop.params']
    body = deck_body(flat, band, vctl, "loop.txt", tstop / PERIOD, PERIOD, STEP, ic=state, guess=guess,
                     options="klu", save_only=True, drive=pump_lines(code), extra=extra, save=("v(vdd)",),
                     probes=["phb0", "xdut.fb", "xdut.vctl", "smp0", "smp1", "smp2", "smp3"],
                     solve=is_follower_net if vctl_at is not None else None)
    lines = [ln for ln in body.splitlines() if not ln.startswith("vvctl ")]
    k = next(i for i, ln in enumerate(lines) if ln.startswith(".options"))
    lines.insert(k, f".ic v(xdut.vctl)={vctl:.6f}")
    return "\n".join(lines) + "\n", vctl


def loop_preset(args):
    """Fills --band, --code and --vctl0 where not given from the loop bench's preset at $SIGNOFF_HEADER's corner
    and wire load (cscale, temperature, cwire; the generated spice/loop_presets.inc, tools/loop_presets.py), and
    says so. MeasError where the file or the corner's preset is missing."""
    if None not in (args.band, args.code, args.vctl0):
        return
    from tools.loop_presets import PresetsError, preset_at_header
    try:
        p = preset_at_header(os.environ.get("SIGNOFF_HEADER", ""))
    except PresetsError as exc:
        raise MeasError(f"the loop bench's preset: {exc}; give --band, --code and --vctl0") from None
    args.band = p.band if args.band is None else args.band
    args.code = p.code if args.code is None else args.code
    args.vctl0 = p.preset_vctl_v if args.vctl0 is None else args.vctl0
    print(f"mismatch_loop: band {args.band}, code {args.code}, vctl0 {args.vctl0:g} V (the loop bench's preset of "
          f"{p.corner} at cwire {p.cwire:g} F where not given)", file=sys.stderr)


def main(argv=None):
    ap = argparse.ArgumentParser(description="closed-loop run of one mismatch seed")
    ap.add_argument("--seed", type=int, required=True, help="the bench's seed (0: no offsets)")
    ap.add_argument("--band", type=int, help="the band (default: the loop bench's preset at the header's corner)")
    ap.add_argument("--code", type=int, help="the pump code (default: the loop bench's preset)")
    ap.add_argument("--vctl0", type=float, help="vctl preset (V) (default: the loop bench's preset)")
    ap.add_argument("--ns", type=float, default=44.0, help="run length (ns)")
    ap.add_argument("--out", required=True, help="run folder")
    ap.add_argument("--post", action="store_true", help="only read the folder's loop.txt again")
    ap.add_argument("--from-ns", type=float, default=None, metavar="NS",
                    help="check the edges and the settling from NS (ns) on instead of from the pump's release (for a "
                         "seed whose line starts switching after the release; the window is the run's end either way)")
    ap.add_argument("--from-run", default=None, metavar="FOLDER:TAG",
                    help="start from the saved state of the mismatch bench's run TAG in FOLDER (vctl0 unused)")
    ap.add_argument("--vctl-at", type=float, default=None,
                    help="with --from-run: preset vctl to this (e.g. the bench's balance) instead of the run's own")
    args = ap.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        if not args.post:
            loop_preset(args)
            flat, devices, _ = closed_macro(os.environ["SIGNOFF_NETLIST"], ROOT)
            if args.seed:
                flat = apply_offsets(flat, devices, draw_offsets(args.seed, len(devices), SIGMA_V))
            if args.from_run:
                folder, tag = args.from_run.rsplit(":", 1)
                body, v0 = state_deck(flat, args.band, args.code, folder, tag, state_nets(flat), args.ns * 1e-9,
                                      vctl_at=args.vctl_at)
                print(f"start: the state of {tag}, vctl {v0:.4f} V", file=sys.stderr)
            else:
                body = loop_deck(flat, args.band, args.code, args.vctl0, args.ns * 1e-9)
            run_deck("loop", body, folder=args.out, levels=())
        params = read_params(os.path.join(args.out, "loop.params"))
        if args.from_ns is not None:
            t_from = args.from_ns * 1e-9
            if not params.get("t_start", 0.0) <= t_from < params.get("tstop", float("inf")) - (WINDOW + 2) * PERIOD:
                raise MeasError(f"--from-ns {args.from_ns}: must lie after the pump's release and leave the window")
            print(f"mismatch_loop: note: edges and settling checked from {args.from_ns:g} ns (the pump's release at "
                  f"{params.get('t_start', 0.0) * 1e9:g} ns)", file=sys.stderr)
            params["t_start"] = t_from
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
