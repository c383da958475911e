"""The arithmetic of benches/pfd_detector.py (detector_sweep), on made-up tables."""
import importlib.util
import os

import numpy as np
import pytest

from meas.io import MeasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("pfd_detector", os.path.join(ROOT, "benches", "pfd_detector.py"))
pfd_detector = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pfd_detector)
sweep = pfd_detector.detector_sweep

PS = 1e-12
SHIFTS = [x * PS for x in (-10, -3, -1, 0, 1, 3, 10)]


def test_linear_charge():
    q = [50e-6 * (s - 0.4 * PS) for s in SHIFTS]          # 50 uA, zero at +0.4 ps
    r = sweep(SHIFTS, q)
    assert r["offset_s"] == pytest.approx(0.4 * PS)
    assert r["gain0"] == pytest.approx(50e-6)
    assert r["gain10"] == pytest.approx(50e-6)
    assert r["ratio"] == pytest.approx(1.0)
    assert r["monotonic"]


def test_dead_zone_lowers_the_ratio():
    # no charge within +-1 ps, linear beyond: gain through zero 0, outer slopes 50 uA
    def q_of(s):
        return 0.0 if abs(s) <= 1 * PS else 50e-6 * (s - np.sign(s) * 1 * PS)
    r = sweep(SHIFTS, [q_of(s) for s in SHIFTS])
    assert r["gain0"] == pytest.approx(0.0)
    assert r["ratio"] == pytest.approx(0.0)
    assert not r["monotonic"]


def test_outer_gain_is_the_mean_of_both_sides():
    q = [-9e-16, -2e-16, -0.5e-16, 0.1e-16, 0.7e-16, 2e-16, 8e-16]
    r = sweep(SHIFTS, q)
    lo = (-2e-16 + 9e-16) / (7 * PS)
    hi = (8e-16 - 2e-16) / (7 * PS)
    assert r["gain10"] == pytest.approx(0.5 * (lo + hi))
    assert r["gain0"] == pytest.approx((0.7e-16 + 0.5e-16) / (2 * PS))
    # zero crossing between -1 ps (-0.5e-16) and 0 (+0.1e-16)
    assert r["offset_s"] == pytest.approx(-1 * PS + 1 * PS * 0.5 / 0.6)


def test_no_crossing_gives_none():
    q = [1e-17 * (k + 1) for k in range(len(SHIFTS))]
    assert sweep(SHIFTS, q)["offset_s"] is None


@pytest.mark.parametrize("shifts, q", [
    (SHIFTS[:-1], [0.0] * 7),                                   # unequal tables
    ([-3 * PS, -1 * PS, 1 * PS, 3 * PS], [-2, -1, 1, 2]),       # no zero shift
    ([-1 * PS, 0.0, 1 * PS, 3 * PS], [-1, 0, 1, 2]),            # one shift below zero
    (list(reversed(SHIFTS)), list(range(7))),                   # not increasing
    (SHIFTS, [0, 1, 2, float("nan"), 4, 5, 6]),                 # not finite
])
def test_bad_tables_fail(shifts, q):
    with pytest.raises(MeasError):
        sweep(shifts, q)
