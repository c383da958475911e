"""Tests of tools/sampler_crossings.py on synthetic loop runs with known answers.

A run is built here: phb0 a 250 ps square wave, fb one period behind it plus a known error e_k per cycle, and the
samplers' outputs steps that change half a period after the phb0 edge of a chosen cycle, so the cycle whose error
the tool must report for each change is known.
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError  # noqa: E402
from tools.sampler_crossings import sampler_crossings  # noqa: E402

VDD, T, PS, N = 0.7, 250e-12, 1e-12, 30
T0 = 100e-12


TR = 4e-12        # edge ramp: the grid's linear interpolation gives each crossing of VDD/2 exactly


def square(t, edges, width):
    """0 .. VDD, rising through VDD/2 at each edge and falling `width` later, on linear TR ramps."""
    v = np.zeros_like(t)
    for a in edges:
        up = np.clip((t - a) / TR + 0.5, 0.0, 1.0)
        down = np.clip((t - a - width) / TR + 0.5, 0.0, 1.0)
        v = np.maximum(v, VDD * (up - down))
    return v


def run(errors_ps, smp_changes):
    """errors_ps: the error of each cycle k (fb edge at phb0 edge k + 1 period + e_k); smp_changes: {sampler index:
    [(cycle, level), ...]}: the level from half a period after phb0 edge `cycle` on (level 0 before the first)."""
    t = np.arange(0, T0 + (N + 3) * T, 0.5 * PS)
    ref = T0 + T * np.arange(N + 2)
    fb = ref[:N] + T + np.asarray(errors_ps) * PS
    waves = {"time": t, "phb0": square(t, ref, T / 2), "fb": square(t, fb, T / 2),
             "vctl": np.full_like(t, 0.3)}
    for j in range(4):
        v = np.zeros_like(t)
        for cyc, lev in smp_changes.get(j, []):
            v[t >= ref[cyc] + T / 2] = lev * VDD
        waves[f"smp{j}"] = v
    return waves, {"vdd": VDD, "period": T, "window_cycles": 10}


def test_known_flip_cycle_and_pattern():
    e = list(np.linspace(20, 0, 20)) + [0.0] * (N - 20)      # 20 ps down to 0 in 20 cycles, then held
    # t6 and t4 read 1 from the start; t8 changes to 1 half a period after phb0 edge 8. The tool reads a cycle's
    # levels one period after the phb0 edge that its fb edge is paired with; the fb edge of error e[j] lands on
    # phb0 edge j + 1, so the first cycle that reads the new level is e[7] (read at edge 8 + 1 period), the one
    # before it e[6]
    waves, params = run(e, {1: [(0, 1)], 2: [(0, 1)], 3: [(8, 1)]})
    res = sampler_crossings(waves, params)
    assert (res["lock_t2"], res["lock_t4"], res["lock_t6"], res["lock_t8"]) == (0, 1, 1, 1)
    assert res["lock_pattern_cycles"] == 10
    assert res["t8_flips"] == 1 and res["t4_flips"] == 0
    assert res["t8_flip_error_ps"] == pytest.approx(e[7], abs=0.05)
    assert res["t8_flip_error_before_ps"] == pytest.approx(e[6], abs=0.05)
    assert res["t8_flip_error_before_ps"] > res["t8_flip_error_ps"]      # falling error: the earlier is larger
    assert "t4_flip_error_ps" not in res
    assert res["first_error_ps"] == pytest.approx(e[0], abs=0.05)      # the first fb edge after phb0 edge 1


def test_last_of_two_flips_is_reported():
    e = list(np.linspace(-15, 15, N))                        # rising error: the order of the two reports swaps
    waves, params = run(e, {3: [(5, 1), (20, 0)]})
    res = sampler_crossings(waves, params)
    assert res["t8_flips"] == 2
    assert res["t8_flip_error_ps"] > res["t8_flip_error_before_ps"]
    # the last change, half a period after phb0 edge 20: first read by e[19], positive errors from e[15] on, so
    # each fb edge lands after its own phb0 edge and the pairing is as above
    assert res["t8_flip_error_ps"] == pytest.approx(e[19], abs=0.05)
    assert res["t8_flip_error_before_ps"] == pytest.approx(e[18], abs=0.05)


def test_missing_or_garbled_input_fails():
    waves, params = run([0.0] * N, {})
    with pytest.raises(MeasError):
        sampler_crossings({k: v for k, v in waves.items() if k != "smp3"}, params)
    with pytest.raises(MeasError):
        sampler_crossings(waves, dict(params, window_cycles=0))
    with pytest.raises(MeasError):
        sampler_crossings(waves, dict(params, window_cycles=400))   # more cycles wanted than the run holds


# ---- tools/sampler_thresholds.py: the two runs' figures into the straddle of one corner ----------------------
from tools.sampler_thresholds import thresholds  # noqa: E402


def crossing_figures(lock=(0, 1, 1, 1), **kw):
    res = {"lock_t2": lock[0], "lock_t4": lock[1], "lock_t6": lock[2], "lock_t8": lock[3],
           "lock_pattern_cycles": 40, "first_error_ps": kw.pop("first", 40.0)}
    res.update(kw)
    return res


def test_thresholds_known_answer_and_bound():
    long_run = crossing_figures(t8_flip_error_ps=6.9, t8_flip_error_before_ps=7.3)
    short_run = crossing_figures(first=-30.0, t4_flip_error_ps=-19.1, t4_flip_error_before_ps=-19.9)
    r = thresholds(long_run, short_run)
    assert r["t8_long_s"] == pytest.approx(6.9e-12) and r["t4_short_s"] == pytest.approx(19.1e-12)
    assert r["t4_bound"] is False
    # t4 never changed in the short run: its start is a bound, and a positive start can't bound it
    r = thresholds(long_run, crossing_figures(first=-12.9))
    assert r["t4_short_s"] == pytest.approx(12.9e-12) and r["t4_bound"] is True
    with pytest.raises(MeasError):
        thresholds(long_run, crossing_figures(first=3.0))


def test_thresholds_refuse_what_is_not_a_straddle():
    good_long = crossing_figures(t8_flip_error_ps=6.9, t8_flip_error_before_ps=7.3)
    good_short = crossing_figures(first=-30.0, t4_flip_error_ps=-19.1, t4_flip_error_before_ps=-19.9)
    with pytest.raises(MeasError):       # a run that does not end in 0111
        thresholds(crossing_figures(lock=(0, 1, 1, 0), t8_flip_error_ps=6.9, t8_flip_error_before_ps=7.3),
                   good_short)
    with pytest.raises(MeasError):       # t8 never changed
        thresholds(crossing_figures(), good_short)
    with pytest.raises(MeasError):       # the pull-in's order swapped (the earlier cycle nearer the zero)
        thresholds(crossing_figures(t8_flip_error_ps=7.3, t8_flip_error_before_ps=6.9), good_short)
    with pytest.raises(MeasError):       # t4 "short" on the long side
        thresholds(good_long, crossing_figures(first=-30.0, t4_flip_error_ps=2.0, t4_flip_error_before_ps=1.0))
