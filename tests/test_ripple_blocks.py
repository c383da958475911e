"""The arithmetic of benches/ripple_blocks.py (vctl_points, tags, middle_three, slopes, rho), without the kit."""
import importlib.util
import os

import pytest

from meas.io import MeasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("ripple_blocks", os.path.join(ROOT, "benches", "ripple_blocks.py"))
rb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rb)


def test_points_are_centred_and_spaced():
    assert rb.vctl_points(0.367, 0.02, 5) == pytest.approx([0.327, 0.347, 0.367, 0.387, 0.407])
    assert rb.vctl_points(0.46, 0.01, 3) == pytest.approx([0.45, 0.46, 0.47])


def test_point_names_are_whole_millivolts():
    assert rb.tags([0.327, 0.4375, 0.46]) == ["327", "438", "460"]


@pytest.mark.parametrize("args", [(0.367, 0.02, 4), (0.367, 0.02, 1), (0.367, 0.0, 5), (0.367, -0.02, 5),
                                  (0.03, 0.02, 5), (0.98, 0.02, 5), ("x", 0.02, 5), (0.367, float("nan"), 5),
                                  (0.367, 0.02, 4.5)])
def test_bad_point_lists_fail(args):
    with pytest.raises(MeasError):
        rb.vctl_points(*args)


def test_names_that_clash_fail():
    with pytest.raises(MeasError):
        rb.tags(rb.vctl_points(0.367, 0.0002, 5))


def test_slopes_pick_the_middle_three_and_all():
    x = [0.327, 0.347, 0.367, 0.387, 0.407]
    # middle three on a slope of +100 ps/V, the outer two bent away: all five give another slope
    y = [-9e-12, -2e-12, 0.0, 2e-12, 9e-12]
    s3, s_all = rb.slopes(x, y)
    assert s3 == pytest.approx(100e-12, rel=1e-9)
    # least squares through all: sum(xm*y)/sum(xm^2) = (0.04*18 + 0.02*4) ps / (2*0.0016 + 2*0.0004) = 200 ps/V
    assert s_all == pytest.approx(200e-12, rel=1e-9)
    s3n, _ = rb.slopes(x, [-v for v in y])
    assert s3n == pytest.approx(-100e-12, rel=1e-9)


def test_middle_three_of_three_is_all():
    assert rb.middle_three([1, 2, 3], [4, 5, 6]) == ([1, 2, 3], [4, 5, 6])
    assert rb.middle_three([1, 2, 3, 4, 5], [6, 7, 8, 9, 10]) == ([2, 3, 4], [7, 8, 9])


@pytest.mark.parametrize("xs,ys", [([1, 2, 3, 4], [1, 2, 3, 4]), ([1, 2], [1, 2]), ([1, 2, 3], [1, 2])])
def test_middle_three_refuses_bad_tables(xs, ys):
    with pytest.raises(MeasError):
        rb.middle_three(xs, ys)


def test_slopes_refuse_a_missing_value():
    with pytest.raises(MeasError):
        rb.slopes([0.3, 0.32, 0.34], [1e-12, float("nan"), 2e-12])


def test_rho_is_head_over_line():
    assert rb.rho(-60e-12, -300e-12) == pytest.approx(0.2)
    assert rb.rho(60e-12, -300e-12) == pytest.approx(-0.2)


@pytest.mark.parametrize("h,l_", [(1e-12, 0.0), (float("nan"), -3e-10), (1e-12, float("inf")), ("x", 1.0)])
def test_rho_refuses_bad_slopes(h, l_):
    with pytest.raises((MeasError, ValueError)):
        rb.rho(h, l_)


def test_bench_without_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasError):
        rb.main(["--band", "6", "--code", "8", "--vctl", "0.367"])
