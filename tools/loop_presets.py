#!/usr/bin/env python3
"""The loop bench's preset codes: where the model's band search ends at 4 GHz, and the trim table's pump code there.

    python3 tools/loop_presets.py PARAMS.json [PARAMS.json ...] [--table rtl/icp_trim.memh] [--rate-ghz 4.0]

benches/loop.sp starts the closed loop from the codes that patap_ctrl's band search and trim would leave (no logic
acts in that run), typed into its bandcode()/icpcode() functions. This prints them for each parameter file (the
model bench's block measurements of one corner, model.params.Params): model.sequencer.cold_start at the rate, its
band, and the table's code for that band at the rate's rate code, with the lock vctl of the model. A search that
ends in a failed calibration, or a cold start that does not lock, fails (exit 1).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.params import Params, ParamsError  # noqa: E402
from model.sequencer import cold_start  # noqa: E402
from model.trim import TrimError, code_of, load_table, rate_code  # noqa: E402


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
            print(f"{p.corner}: band {band} code {code} lock_vctl_v {vctl:.3f} ({path})")
    except (OSError, ParamsError, TrimError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
