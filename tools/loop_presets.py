#!/usr/bin/env python3
"""The loop bench's presets: where the model's band search ends at 4 GHz, the trim table's pump code there, and
the vctl level that the run starts from.

    python3 tools/loop_presets.py PARAMS.json [PARAMS.json ...] [--table rtl/icp_trim.memh] [--rate-ghz 4.0]

benches/loop.sp starts the closed loop from the codes that patap_ctrl's band search and trim would leave (no logic
acts in that run), typed into its bandcode()/icpcode() functions, and from a vctl preset away from lock, typed into
its vctl0f() function. This prints them for each parameter file (the model bench's block measurements of one
corner, model.params.Params): model.sequencer.cold_start at the rate, its band, the table's code for that band at
the rate's rate code, the lock vctl of the model, and the preset (start_preset) with the model's start error from
it. A search that ends in a failed calibration, a cold start that does not lock, or a preset that can't start the
run 25 ps from lock (the row lock_start's minimum), fails (exit 1).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.params import Params, ParamsError  # noqa: E402
from model.sequencer import cold_start  # noqa: E402
from model.trim import TrimError, code_of, load_table, rate_code  # noqa: E402

# The vctl preset. The run starts from 0.1 V, below the lock point, where that leaves the model's start error at
# MIN_START_S or more; otherwise from whichever end of the supply (0 V, below the lock point, or vdd, above it) the
# model gives the larger start error from. The model's start error is the band's delay less the period at the vctl
# where the run releases the pump: the line's start lifts vctl through the varactors by about LIFT_V from 0.1 V
# (0.100 -> 0.124 V at the release at ss 0.665 V 100 C with 0.3 fF), while from 0 V and from vdd the release level
# lies beyond the model's delay table (0.056 V and 0.538 V there), so the table's end values stand for it (they
# under-read the start, the safe side).
VCTL_LOW_V = 0.1
LIFT_V = 0.02
MIN_START_S = 26e-12      # the row lock_start's 25 ps with 10 % of margin on the transistors (27.5 ps), less the
                          # least by which the model's start fell under theirs (1.5 ps, tt at 0.3 fF; 2.4 and 3.9 ps
                          # at ss 0 C and ss 100 C). Not more: a farther start costs lock time, and at tt with
                          # 0.3 fF (loop gain 0.0245 a cycle) a start of 36.2 ps from 0 V left the error moving by
                          # 1.13 ps over the window at 44 ns (not locked), where 28.4 ps from 0.1 V locked
ROW_START_S = 25e-12      # the row lock_start's minimum: a preset whose model start lies under it fails


def presets(params, table, f_in_hz):
    """(band, pump code, final vctl) of the model's cold start at f_in_hz; ValueError when it does not lock."""
    r = cold_start(params, f_in_hz, table)
    if not r.ok or r.cal_fail:
        raise ValueError(f"{params.corner}: the cold start at {f_in_hz / 1e9:.2f} GHz did not lock "
                         f"(cal_fail {int(r.cal_fail)}, locked {int(r.locked)}, held {int(r.held)})")
    code = code_of(table, rate_code(f_in_hz), r.band)
    if code != r.icp:
        raise ValueError(f"{params.corner}: the sequence's pump code {r.icp} is not the table's {code}")
    return r.band, code, r.final_vctl


def start_preset(params, band, f_in_hz):
    """(vctl preset in V, the model's start error in s, signed: positive = the line slow) of the loop run on `band`
    at f_in_hz (the rule above); ValueError when no preset starts the run ROW_START_S from lock."""
    period = 1.0 / f_in_hz
    lo, hi = params.vctl_v[0], params.vctl_v[-1]
    e_low = params.delay(band, min(max(VCTL_LOW_V + LIFT_V, lo), hi)) - period
    if e_low >= MIN_START_S:
        return VCTL_LOW_V, e_low
    e_zero = params.delay(band, lo) - period
    e_top = params.delay(band, hi) - period
    v, e = (0.0, e_zero) if e_zero >= -e_top else (params.vdd, e_top)
    if abs(e) < ROW_START_S:
        raise ValueError(f"{params.corner}: no vctl preset starts band {band} {ROW_START_S * 1e12:.0f} ps from lock "
                         f"in the model (0.1 V {e_low * 1e12:+.1f} ps, 0 V {e_zero * 1e12:+.1f} ps, vdd "
                         f"{e_top * 1e12:+.1f} ps)")
    return v, e


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", nargs="+")
    ap.add_argument("--table", default=os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                                    "rtl", "icp_trim.memh"))
    ap.add_argument("--rate-ghz", type=float, default=4.0)
    a = ap.parse_args(argv)
    try:
        table = load_table(a.table)
        for path in a.params:
            p = Params.load(path)
            band, code, vctl = presets(p, table, a.rate_ghz * 1e9)
            v0, e0 = start_preset(p, band, a.rate_ghz * 1e9)
            print(f"{p.corner}: band {band} code {code} lock_vctl_v {vctl:.3f} preset_vctl_v {v0:.3f} "
                  f"model_start_ps {e0 * 1e12:+.1f} ({path})")
    except (OSError, ParamsError, TrimError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
