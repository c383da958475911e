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


def square(t, edges, width):
    """0 .. VDD, high from each edge for `width` (ideal steps on the fine grid)."""
    v = np.zeros_like(t)
    for a in edges:
        v[(t >= a) & (t < a + width)] = VDD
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
    # t6 reads 1 from the start; t4 from the start; t8 changes to 1 when cycle 8's fb edge has passed: the tool
    # pairs cycle k's error with the levels one period after its phb0 edge (edge k + 1), so the change shows at
    # cycle 7 (levels read at edge 8) -> the first cycle after the change is 7
    waves, params = run(e, {1: [(0, 1)], 2: [(0, 1)], 3: [(8, 1)]})
    res = sampler_crossings(waves, params)
    assert (res["lock_t2"], res["lock_t4"], res["lock_t6"], res["lock_t8"]) == (0, 1, 1, 1)
    assert res["lock_pattern_cycles"] == 10
    assert res["t8_flips"] == 1 and res["t4_flips"] == 0
    # the cycles are those after the second phb0 edge (meas.loop.phase_errors): cycle k of the list is error e[k+1]
    k = 7 - 1
    assert res["t8_flip_error_ps"] == pytest.approx(e[k + 1], abs=0.6)
    assert res["t8_flip_error_before_ps"] == pytest.approx(e[k], abs=0.6)
    assert res["t8_flip_error_before_ps"] > res["t8_flip_error_ps"]      # falling error: the earlier is larger
    assert "t4_flip_error_ps" not in res


def test_last_of_two_flips_is_reported():
    e = list(np.linspace(-15, 15, N))                        # rising error: the order of the two reports swaps
    waves, params = run(e, {3: [(5, 1), (20, 0)]})
    res = sampler_crossings(waves, params)
    assert res["t8_flips"] == 2
    assert res["t8_flip_error_ps"] > res["t8_flip_error_before_ps"]
    assert res["t8_flip_error_ps"] == pytest.approx(e[19], abs=0.6)


def test_missing_or_garbled_input_fails():
    waves, params = run([0.0] * N, {})
    with pytest.raises(MeasError):
        sampler_crossings({k: v for k, v in waves.items() if k != "smp3"}, params)
    with pytest.raises(MeasError):
        sampler_crossings(waves, dict(params, window_cycles=0))
    with pytest.raises(MeasError):
        sampler_crossings(waves, dict(params, window_cycles=400))   # more cycles wanted than the run holds
