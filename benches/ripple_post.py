#!/usr/bin/env python3
"""Post script of the supply-ripple run (make ripple): the transistors' jitter at the last tap under the
specification's 20 mVpp 5 MHz ripple, and, with --params, the model's at the same band and pump code.

    python3 benches/ripple_post.py [--dir RUN_FOLDER] [--params PARAMS.json [--table rtl/icp_trim.memh]
                                   [--point RATE_GHZ,BAND,CODE]]

Reads loop.txt and loop.params that the ripple deck (tools/ripple_deck.py: benches/loop.sp with the ripple) wrote in
the run folder (--dir, else $SIGNOFF_DIR, else the current folder) and prints `name = number` (meas/ripple.py has
the definitions), in ps, mV and mVpp: tap_pp_ps (the fitted pk-pk at the last tap, fbb against the clock input),
tap_pp_20mvpp_ps (the same scaled to 20 mVpp), beside them the raw pk-pk, max - min of the last tap's deviation
(tap_raw_pp_ps and tap_raw_pp_20mvpp_ps: the fit reads the ripple's fundamental alone, and where the response is
not linear, as at ff 100 C, the raw pk-pk stands above it), tap_resid_rms_ps, tap_resid_max_ps, vdd_pp_mv,
vctl_mean_v, vctl_min_v, vctl_max_v, vctl_pp_mv, static_error_ps (signed, the window's mean), error_pp_ps,
order_ok, order_bad_cycles.
--params: the model bench's parameter set of the same corner (model.params.Params) and the trim table: the band
and pump code that the loop deck runs (tools/loop_presets.py's presets at 4 GHz, as tests/test_loop_presets.py holds
the deck's functions to them), then model.loop.ripple_jitter_pp there, at the model's lock vctl and at the
transistors' mean vctl: model_dj_ps, model_dj_at_tr_vctl_ps, its two parts (model_line_part_ps, the line's delay
through the loop's error transfer; model_outside_part_ps, the input stage and the last tap's buffer, outside the
loop), model_e_mag (|1 - H| at 5 MHz), model_vctl_pp_mv (the vctl excursion that cancels the line's part,
|S_line H| 20 mV / K_DL), the code's compliance, and diff_pct = 100 (tap_pp_20mvpp - model_dj) / model_dj.
tap_per_mv_re_ps / _im_ps, ref_per_mv_*, loop_per_mv_*: the phasors of meas/ripple.py in ps/mV (real: in phase with
the supply), and the model's own (model_tap_per_mv_*).
--blocks: the figures of benches/ripple_blocks.py at the same corner, band and code (sigma_ps_per_v, the detector's
offset against vctl, and rho, the reference path's vctl gain over the line's): the corrected model of
model.loop.ripple_tap_per_volt too (corr_dj_ps, corr_diff_pct; its K takes sigma in as loop_k does with an offset
table).
--point: the run's rate, band and pump code where the deck was written with tools/ripple_deck.py --point; the
model's lock vctl there is model.loop.lock_point's.
Anything that can't be computed exits 1 with a message on stderr.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

from meas.io import MeasError, read_params, read_waves  # noqa: E402
from meas.ripple import SIGNALS, SPEC_VPP, analyse_ripple  # noqa: E402

RATE_HZ = 4e9        # the loop deck's input rate (--point gives another)
RIPPLE_HZ = 5e6


def transistor_lines(fig):
    ps, mv = 1e12, 1e3
    return [
        ("tap_pp_ps", fig["tap_pp"] * ps), ("tap_pp_20mvpp_ps", fig["tap_pp_20mvpp"] * ps),
        ("tap_raw_pp_ps", fig["tap_raw_pp"] * ps), ("tap_raw_pp_20mvpp_ps", fig["tap_raw_pp_20mvpp"] * ps),
        ("tap_resid_rms_ps", fig["tap_resid_rms"] * ps),
        ("tap_resid_max_ps", fig["tap_resid_max"] * ps), ("tap_edges", fig["tap_edges"]),
        ("vdd_pp_mv", fig["vdd_pp"] * mv), ("vdd_mean_v", fig["vdd_mean"]),
        ("vctl_mean_v", fig["vctl_mean"]), ("vctl_min_v", fig["vctl_min"]), ("vctl_max_v", fig["vctl_max"]),
        ("vctl_pp_mv", fig["vctl_pp"] * mv), ("static_error_ps", fig["static_error"] * ps),
        ("error_pp_ps", fig["error_pp"] * ps), ("order_ok", fig["order_ok"]),
        ("order_bad_cycles", fig["order_bad_cycles"]),
        ("tap_per_mv_re_ps", fig["tap_per_v"].real * 1e9), ("tap_per_mv_im_ps", fig["tap_per_v"].imag * 1e9),
        ("ref_per_mv_re_ps", fig["ref_per_v"].real * 1e9), ("ref_per_mv_im_ps", fig["ref_per_v"].imag * 1e9),
        ("loop_per_mv_re_ps", fig["loop_per_v"].real * 1e9), ("loop_per_mv_im_ps", fig["loop_per_v"].imag * 1e9),
    ]


def corrected_lines(p, band, code, vctl, period, blocks, fig):
    """The model with the two terms that the row's formula leaves out (model.loop.ripple_tap_per_volt), from the
    block measurements of benches/ripple_blocks.py (blocks: its `name = value` figures): sigma, the detector's
    offset against vctl, and rho, the reference path's vctl gain over the line's."""
    from model.loop import loop_k, ripple_tap_per_volt, supply_sensitivity_at
    for need in ("sigma_ps_per_v", "rho"):
        if need not in blocks:
            raise MeasError(f"the block figures have no {need}")
    sigma = blocks["sigma_ps_per_v"] * 1e-12
    kdl = p.kdl(band, vctl)
    k = loop_k(p, band, vctl, code) * (kdl + sigma) / kdl      # the detector's gain against vctl takes sigma in
    s_line, s_out = supply_sensitivity_at(p, band, vctl)
    tap = ripple_tap_per_volt(k, RIPPLE_HZ, period, s_line, s_out, kdl, sigma=sigma, kdl_in=blocks["rho"] * kdl)
    dj = SPEC_VPP * abs(tap)
    return [("corr_sigma_ps_per_v", sigma * 1e12), ("corr_rho", blocks["rho"]), ("corr_k", k),
            ("corr_tap_per_mv_re_ps", tap.real * 1e9), ("corr_tap_per_mv_im_ps", tap.imag * 1e9),
            ("corr_dj_ps", dj * 1e12), ("corr_diff_pct", 100.0 * (fig["tap_pp_20mvpp"] - dj) / dj)]


def model_lines(params_path, table_path, fig, point=None, blocks=None):
    from loop_presets import presets
    from model.loop import e_of, h_mag, lock_point, loop_k, ripple_jitter_pp, supply_sensitivity_at
    from model.params import Params
    from model.trim import load_table
    p = Params.load(params_path)
    if point is None:
        band, code, vctl = presets(p, load_table(table_path), RATE_HZ)
        period = 1.0 / RATE_HZ
    else:
        rate_ghz, band, code = point
        period = 1.0 / (rate_ghz * 1e9)
        vctl = lock_point(p, band, period, code=code)
        if vctl is None:
            raise ValueError(f"band {band} does not lock {rate_ghz} GHz within code {code}'s compliance in the model")
    k = loop_k(p, band, vctl, code)
    s_line, s_buf = supply_sensitivity_at(p, band, vctl)
    e = complex(e_of(k, RIPPLE_HZ, period))
    dj = ripple_jitter_pp(p, band, vctl, SPEC_VPP, RIPPLE_HZ, period, icp_code=code)
    v_tr = fig["vctl_mean"]
    dj_tr = ripple_jitter_pp(p, band, v_tr, SPEC_VPP, RIPPLE_HZ, period, icp_code=code)
    kdl = p.kdl(band, vctl)
    lo, hi = p.vctl_range(code)
    ps = 1e12
    lines = [
        ("model_band", band), ("model_code", code), ("model_lock_vctl_v", vctl), ("model_k", k),
        ("model_dj_ps", dj * ps), ("model_dj_at_tr_vctl_ps", dj_tr * ps),
        ("model_line_part_ps", SPEC_VPP * abs(s_line * e) * ps), ("model_outside_part_ps", SPEC_VPP * abs(s_buf) * ps),
        ("model_s_line_ps_per_mv", s_line * 1e9), ("model_s_outside_ps_per_mv", s_buf * 1e9),
        ("model_e_mag", abs(e)),
        ("model_vctl_pp_mv", SPEC_VPP * abs(s_line) * float(h_mag(k, RIPPLE_HZ, period)) / abs(kdl) * 1e3),
        ("compliance_lo_v", lo), ("compliance_hi_v", hi),
        ("diff_pct", 100.0 * (fig["tap_pp_20mvpp"] - dj) / dj),
    ]
    e_tap = s_buf + s_line * e
    lines[11:11] = [("model_tap_per_mv_re_ps", e_tap.real * 1e9), ("model_tap_per_mv_im_ps", e_tap.imag * 1e9)]
    if blocks is not None:
        lines += corrected_lines(p, band, code, vctl, period, blocks, fig)
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=None)
    ap.add_argument("--params", default=None, metavar="JSON")
    ap.add_argument("--table", default=os.path.join(ROOT, "rtl", "icp_trim.memh"))
    ap.add_argument("--point", default=None, metavar="RATE_GHZ,BAND,CODE")
    ap.add_argument("--blocks", default=None, metavar="FILE",
                    help="benches/ripple_blocks.py's figures at the corner (sigma, rho): the corrected model too")
    a = ap.parse_args(argv)
    run = a.dir or os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        params = read_params(os.path.join(run, "loop.params"))
        waves = read_waves(os.path.join(run, "loop.txt"), SIGNALS)
        fig = analyse_ripple(waves, params)
        lines = transistor_lines(fig)
        if a.params:
            point = None
            if a.point:
                r, b, c = a.point.split(",")
                point = (float(r), int(b), int(c))
            blocks = read_params(a.blocks) if a.blocks else None
            more = model_lines(a.params, a.table, fig, point, blocks)
            lines += more
    except (MeasError, OSError, ValueError) as exc:
        # ValueError holds the model's refusals too (model.params.ParamsError, model.trim.TrimError); any other
        # exception is a bug of this script and ends it with its traceback
        print(f"ripple_post: FAIL: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print(f"# ripple run {run}: transistors (schematic), window {fig['window_from'] * 1e9:.1f} .. "
          f"{fig['window_to'] * 1e9:.1f} ns" + (f"; model on {a.params}" if a.params else ""))
    for name, val in lines:
        print(f"{name} = {val}" if isinstance(val, int) else f"{name} = {val:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
