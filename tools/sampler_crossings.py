#!/usr/bin/env python3
"""Where the four tap samplers decide, against the loop's own phase error, in a closed-loop run of the loop bench.

The control logic's lock test rests on where the tap-4 and tap-8 samplers change value against the PFD's zero, so
this reads it from the transistor loop itself (a loop run folder of `signoff sim signoff/patap.toml loop --corner C`:
loop.txt and loop.params, the same inputs as benches/loop_post.py, read by meas/loop.py's functions). Per cycle
k (an fb edge paired with its nearest phb0 edge) it takes the error e_k = t_fb - t_phb0 (positive: the line too
long, as meas/loop.py) and the samplers' logic levels (t2, t4, t6, t8) = (smp0 .. smp3) at the phb0 edge one
period later (each q then holds the value sampled at the reference's edge after the fb edge). It prints:
  lock_t2 .. lock_t8    the levels at the last cycle (the lock pattern, t2 t4 t6 t8)
  lock_pattern_cycles   how many of the last window_cycles cycles read that pattern (all of them: constant)
  first_error_ps        e of the first cycle read (where a sampler never changed, its threshold lies beyond the
                        run's span of e on the side away from its level at lock)
  tK_flips              the number of changes of sampler K's level over the run's cycles
  tK_flip_error_ps      e of the first cycle after sampler K's last change (the decision lies between it and the
                        cycle before, printed as tK_flip_error_before_ps); absent where K never changed
Each figure is from the schematic run named by the folder; nothing is judged here.

    python3 tools/sampler_crossings.py RUN_FOLDER
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.edges import crossings  # noqa: E402
from meas.io import MeasError, read_params, read_waves  # noqa: E402
from meas.loop import HYST_FRAC, SAMPLERS, SIGNALS, phase_errors, sampler_bits  # noqa: E402

TAPS = (2, 4, 6, 8)


def sampler_crossings(waves, params):
    """{name: value} of the module text. Raises MeasError for anything that can't be read."""
    for n in ("time",) + SIGNALS:
        if n not in waves:
            raise MeasError(f"no waveform {n}")
    for n in ("vdd", "period", "window_cycles"):
        if n not in params or not params[n] > 0:
            raise MeasError(f"loop.params has no positive {n}")
    vdd, period, window = float(params["vdd"]), float(params["period"]), int(params["window_cycles"])
    t = np.asarray(waves["time"], dtype=float)
    level, hyst = vdd / 2, HYST_FRAC * vdd
    r = crossings(t, waves["phb0"], level, rising=True, hyst=hyst)
    f = crossings(t, waves["fb"], level, rising=True, hyst=hyst)
    if "t_start" in params:
        r = r[r >= float(params["t_start"]) - 2 * period]
        f = f[f >= float(params["t_start"]) - period / 2]
    pe = phase_errors(r, f, period, t_end=float(t[-1]))
    when = pe.t_ref + period
    keep = when <= t[-1]
    if np.count_nonzero(keep) < window:
        raise MeasError(f"{np.count_nonzero(keep)} cycles with their samplers read: need window_cycles = {window}")
    e = pe.e[keep]
    bits = sampler_bits(t, [waves[s] for s in SAMPLERS], when[keep], vdd)
    last = bits[-1]
    out = {f"lock_t{k}": int(last[j]) for j, k in enumerate(TAPS)}
    out["lock_pattern_cycles"] = int(np.count_nonzero(np.all(bits[-window:] == last, axis=1)))
    out["first_error_ps"] = float(e[0] * 1e12)
    for j, k in enumerate(TAPS):
        change = np.nonzero(np.diff(bits[:, j]) != 0)[0]
        out[f"t{k}_flips"] = int(change.size)
        if change.size:
            c = int(change[-1])
            out[f"t{k}_flip_error_ps"] = float(e[c + 1] * 1e12)
            out[f"t{k}_flip_error_before_ps"] = float(e[c] * 1e12)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="where the tap samplers decide in a loop run")
    ap.add_argument("run_dir")
    args = ap.parse_args(argv)
    try:
        params = read_params(os.path.join(args.run_dir, "loop.params"))
        waves = read_waves(os.path.join(args.run_dir, "loop.txt"), SIGNALS)
        res = sampler_crossings(waves, params)
    except MeasError as exc:
        print(f"sampler_crossings: {exc}", file=sys.stderr)
        return 1
    pattern = "".join(str(res[f"lock_t{k}"]) for k in TAPS)
    print(f"# {args.run_dir}: lock pattern (t2 t4 t6 t8) {pattern}")
    for k, v in res.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
