#!/usr/bin/env python3
"""The tap-4 and tap-8 samplers' decision points against the PFD's zero at each corner: the logic bench's plant input.

The lock test of patap_ctrl reads t4 and t8 as a pair that straddles the lock point (doc/blocks.md, Lock
detection), so the logic bench's straddle plant (model.plant.straddle_samplers) needs where each decides on the
transistors. Each corner gives two closed transistor loops (schematic): the loop bench's own run, which pulls in
from the long side and shows where t8 changes, and a `make loop-point` run from the short side, which shows where
t4 changes. tools/sampler_crossings.py reads each; this writes tests/cases/sampler_thresholds.json:
  t8_long_s    the error (fb - phb0, s) of the first cycle after t8's last change in the long run: t8 decides at
               this error or beyond it (the cycle before lies farther out), so the figure nearer the lock point
  t4_short_s   the same for t4 in the short run, as a positive distance short of the PFD's zero; where t4 never
               changed there and read 1 throughout, the run's first error, a bound (t4_bound = true: t4 decides
               at least this far short)
Both runs must end in the straddle (t4 = t8 = 1 at lock, the pattern 0111 at every window cycle), else the file
can't be made and the tool fails. The file names the runs and says that it is generated.

    python3 tools/sampler_thresholds.py --corner C LONG_FOLDER SHORT_FOLDER [--corner ...] --commit-long REV
        --commit-short REV --points "C:B,V ..." [--out tests/cases/sampler_thresholds.json]

(`make sampler-thresholds` makes the ten runs and calls it.)
"""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.io import MeasError, read_params, read_waves  # noqa: E402
from meas.loop import SIGNALS  # noqa: E402
from tools.sampler_crossings import sampler_crossings  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases",
                   "sampler_thresholds.json")
PS = 1e-12


def crossings_of(folder):
    params = read_params(os.path.join(folder, "loop.params"))
    waves = read_waves(os.path.join(folder, "loop.txt"), SIGNALS)
    return sampler_crossings(waves, params)


def thresholds(long_res, short_res):
    """{t8_long_s, t4_short_s, t4_bound} from the two runs' sampler_crossings figures. MeasError where a run does not
    end in the straddle, t8 never changed in the long run, or the figures' signs contradict the straddle."""
    for name, res in (("long", long_res), ("short", short_res)):
        if (res["lock_t2"], res["lock_t4"], res["lock_t6"], res["lock_t8"]) != (0, 1, 1, 1):
            raise MeasError(f"the {name} run does not end in the straddle 0111")
        if res["lock_pattern_cycles"] < 1:
            raise MeasError(f"the {name} run read no window cycle")
    if "t8_flip_error_ps" not in long_res:
        raise MeasError("t8 never changed in the long run: its threshold is not bracketed")
    t8 = long_res["t8_flip_error_ps"]
    if not t8 > 0 or not long_res["t8_flip_error_before_ps"] > t8:
        raise MeasError(f"t8 changed at {t8:+.3f} ps, not on the long side of the PFD's zero coming in")
    if "t4_flip_error_ps" in short_res:
        t4 = short_res["t4_flip_error_ps"]
        if not t4 < 0 or not short_res["t4_flip_error_before_ps"] < t4:
            raise MeasError(f"t4 changed at {t4:+.3f} ps, not on the short side of the PFD's zero coming in")
        bound = False
    else:
        t4 = short_res["first_error_ps"]
        if not t4 < 0:
            raise MeasError(f"the short run started at {t4:+.3f} ps, not short of the PFD's zero")
        bound = True
    return {"t8_long_s": t8 * PS, "t4_short_s": -t4 * PS, "t4_bound": bound}


def main(argv=None):
    ap = argparse.ArgumentParser(description="the samplers' thresholds at each corner (see the module text)")
    ap.add_argument("--corner", nargs=3, action="append", metavar=("CORNER", "LONG", "SHORT"), required=True)
    ap.add_argument("--commit-long", required=True, help="the commit whose tree made the loop bench's runs")
    ap.add_argument("--commit-short", required=True, help="the commit whose tree made the loop-point runs")
    ap.add_argument("--points", required=True, help="each corner's LOOP_POINT of its short run, 'C:B,V ...'")
    ap.add_argument("--out", default=OUT)
    args = ap.parse_args(argv)
    points = dict(p.split(":", 1) for p in args.points.split())
    out = {"generated": "by tools/sampler_thresholds.py (make sampler-thresholds); do not edit by hand",
           "source": "schematic: closed transistor loops",
           "corners": {}}
    try:
        for corner, long_dir, short_dir in args.corner:
            if corner not in points:
                raise MeasError(f"no LOOP_POINT given for {corner}")
            rec = thresholds(crossings_of(long_dir), crossings_of(short_dir))
            rec["long_run"] = (f"signoff sim signoff/patap.toml loop --corner {corner} on commit {args.commit_long}, "
                               f"folder {long_dir}")
            rec["short_run"] = (f"make loop-point CORNER={corner} LOOP_POINT={points[corner]} on commit "
                                f"{args.commit_short}, folder {short_dir}")
            out["corners"][corner] = rec
    except (MeasError, KeyError) as exc:
        print(f"sampler_thresholds: {exc}", file=sys.stderr)
        return 1
    with open(args.out, "w", encoding="utf-8") as fh:
        json.dump(out, fh, indent=1)
        fh.write("\n")
    for c, r in out["corners"].items():
        print(f"{c}: t8 decides {r['t8_long_s'] / PS:+.2f} ps long, t4 {r['t4_short_s'] / PS:.2f} ps short"
              f"{' (a bound)' if r['t4_bound'] else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
