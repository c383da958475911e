"""The arithmetic of the restoring-slope bench (meas/slope.py, benches/pump_slope.py) and its decks' text, without
the kit; and a deck whose output is missing or garbled, which must fail."""
import os
import stat

import numpy as np
import pytest

from meas import slope as sl
from meas.io import MeasError
from meas.pump import detector_body

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PS = 1e-12


def test_grid_holds_both_ends_and_steps_of_at_most_the_limit():
    g = sl.vctl_grid(0.09, 0.51, 0.03)
    assert g[0] == 0.09 and g[-1] == 0.51
    assert len(g) == 15 and np.allclose(np.diff(g), 0.03)
    g = sl.vctl_grid(0.09, 0.53, 0.03)               # 0.44 V: 15 steps of 29.3 mV, not 14 of 31.4
    assert len(g) == 16 and np.max(np.diff(g)) <= 0.03 + 1e-4 and g[-1] == 0.53
    assert len(sl.vctl_grid(0.30, 0.32, 0.03)) == 3  # never fewer than three points


@pytest.mark.parametrize("args", [(0.5, 0.3, 0.03), (0.3, 0.3, 0.03), (0.0, 0.3, 0.03), (0.3, 1.2, 0.03),
                                  (0.1, 0.5, 0.0), (0.1, 0.5, -0.03), ("x", 0.5, 0.03), (0.1, float("nan"), 0.03)])
def test_bad_grids_fail(args):
    with pytest.raises(MeasError):
        sl.vctl_grid(*args)


def test_derivative_of_a_known_slope_everywhere_and_its_sign():
    v = sl.vctl_grid(0.1, 0.5, 0.03)
    assert np.allclose(sl.derivative(v, [3.0 * x - 1.0 for x in v]), 3.0)
    assert np.allclose(sl.derivative(v, [-3.0 * x for x in v]), -3.0)
    # an uneven grid: a quadratic's derivative exact inside (second-order central differences)
    x = [0.1, 0.12, 0.17, 0.25, 0.26, 0.4]
    d = sl.derivative(x, [xi ** 2 for xi in x])
    assert np.allclose(d[1:-1], [2 * xi for xi in x[1:-1]])


@pytest.mark.parametrize("x, y", [([0.1, 0.2], [1, 2]), ([0.1, 0.2, 0.2], [1, 2, 3]), ([0.3, 0.2, 0.1], [1, 2, 3]),
                                  ([0.1, 0.2, 0.3], [1, 2]), ([0.1, 0.2, 0.3], [1, float("nan"), 3])])
def test_derivative_of_a_bad_table_fails(x, y):
    with pytest.raises(MeasError):
        sl.derivative(x, y)


def test_slope_table_adds_the_line_gain_and_the_offset_slope():
    """D falls by 150 ps/V (K_DL = +150 ps/V); the offset falls by 200 ps/V: S = -50 ps/V. A swapped sign of
    either term gives +350, -350 or +50."""
    v = sl.vctl_grid(0.1, 0.5, 0.03)
    d = [300 * PS - 150 * PS * x for x in v]
    off = [2 * PS - 200 * PS * x for x in v]
    t = sl.slope_table(v, d, off)
    assert np.allclose(np.array(t["k_dl"]) / PS, 150.0)
    assert np.allclose(np.array(t["doff"]) / PS, -200.0)
    assert np.allclose(np.array(t["slope"]) / PS, -50.0)


@pytest.mark.parametrize("where", [0, 7, 13])
def test_least_finds_a_minimum_at_each_end_and_in_the_middle(where):
    v = sl.vctl_grid(0.1, 0.49, 0.03)
    s = [100.0 + abs(k - where) for k in range(len(v))]
    assert sl.least(v, s) == (100.0, v[where])


def test_least_with_unequal_values_in_both_orders():
    v = [0.1, 0.2, 0.3]
    assert sl.least(v, [5.0, 2.0, 3.0]) == (2.0, 0.2)
    assert sl.least(v, [3.0, 2.0, 5.0]) == (2.0, 0.2)
    assert sl.least(v, [-1.0, 4.0, 6.0]) == (-1.0, 0.1)
    assert sl.least(v, [6.0, 4.0, -1.0]) == (-1.0, 0.3)
    assert sl.least(v, [2.0, 7.0, 2.0]) == (2.0, 0.1)          # equal values: the lowest vctl


def test_least_of_a_bad_table_fails():
    for v, s in (([], []), ([0.1, 0.2], [1.0]), ([0.1, 0.2], [1.0, float("inf")])):
        with pytest.raises(MeasError):
            sl.least(v, s)


def test_lock_points_and_their_kind():
    """f = D - T - off: falls through zero at 0.25 V (stable); with an offset that falls steeply above 0.4 V, f rises
    through zero again at 0.35 V (unstable)."""
    v = [0.1, 0.2, 0.3, 0.4, 0.5]
    T = 250 * PS
    d = [T + 15 * PS, T + 5 * PS, T - 5 * PS, T - 15 * PS, T - 25 * PS]
    assert sl.lock_points(v, d, [0.0] * 5, T) == [pytest.approx((0.25, "stable"))]
    off = [0.0, 0.0, 0.0, -20 * PS, -40 * PS]
    got = sl.lock_points(v, d, off, T)
    assert [k for _, k in got] == ["stable", "unstable"]
    assert got[0][0] == pytest.approx(0.25) and got[1][0] == pytest.approx(0.35)
    assert sl.lock_points(v, [T + 50 * PS] * 5, [0.0] * 5, T) == []
    # a zero on a grid point counts once
    assert len(sl.lock_points(v, [T + 10 * PS, T, T - 10 * PS, T - 20 * PS, T - 30 * PS], [0.0] * 5, T)) == 1


def test_next_shifts_follow_the_points_before():
    assert sl.next_shifts([], [], 0.1) == pytest.approx([-4 * PS, 0.0, 4 * PS])
    assert sl.next_shifts([2.4 * PS], [0.1], 0.13) == pytest.approx([-2 * PS, 2 * PS, 6 * PS])
    # the line through the last two: 1 ps, then 2 ps 30 mV on -> 3 ps next
    assert sl.next_shifts([1 * PS, 2 * PS], [0.1, 0.13], 0.16) == pytest.approx([-1 * PS, 3 * PS, 7 * PS])
    with pytest.raises(MeasError):
        sl.next_shifts([1 * PS], [0.1, 0.2], 0.3)


def test_offset_from_charges_known_zero_and_the_side_to_search():
    gain = 80e-6                       # C/s: 80 uA
    q = {s: gain * (s - 1.5 * PS) for s in (-4 * PS, 0.0, 4 * PS)}
    kind, off, g = sl.offset_from_charges(q)
    assert kind == "offset" and off == pytest.approx(1.5 * PS) and g == pytest.approx(gain)
    assert sl.offset_from_charges({s: gain * (s + 9 * PS) for s in q})[0] == "below"
    assert sl.offset_from_charges({s: gain * (s - 9 * PS) for s in q})[0] == "above"
    with pytest.raises(MeasError):     # the charge falls with the shift: a swapped sign
        sl.offset_from_charges({s: -gain * (s - 1.5 * PS) for s in q})
    with pytest.raises(MeasError):
        sl.offset_from_charges({0.0: 1e-16, 4 * PS: 2e-16})


def test_detector_point_walks_to_the_zero(monkeypatch):
    """A detector whose zero lies at -11 ps: the search adds shifts below the first three until the charge
    crosses zero, and gives that zero; one whose charge never crosses fails."""
    asked = []

    def fake(folder, v, code, shift, state, period, name, *rest, **kw):
        asked.append(shift)
        return 80e-6 * (shift + 11 * PS), None

    monkeypatch.setattr(sl, "detector_charge", fake)
    r = sl.detector_point("f", 0.3, 8, {}, 250 * PS, [-4 * PS, 0.0, 4 * PS], "d", 8, 8, 2 * PS)
    assert r["offset_s"] == pytest.approx(-11 * PS)
    assert min(asked) == pytest.approx(-12 * PS) and len(asked) == 5
    monkeypatch.setattr(sl, "detector_charge", lambda *a, **k: (1e-16, None))
    with pytest.raises(MeasError):
        sl.detector_point("f", 0.3, 8, {}, 250 * PS, [-4 * PS, 0.0, 4 * PS], "d", 8, 8, 2 * PS)


def test_the_loop_decks_period_is_read_once():
    text = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    assert sl.read_period(text) == pytest.approx(250e-12)
    with pytest.raises(MeasError):
        sl.read_period(text.replace(".param period", "* .param period"))
    with pytest.raises(MeasError):
        sl.read_period(text + "\n.param period = 300p\n")
    for bad in ("250x", "2.5e-6", "abc"):
        with pytest.raises(MeasError):
            sl.read_period(".param period = " + bad + "\n")
    assert sl.read_period(".param period = 0.3n\n") == pytest.approx(300e-12)


def _header(tmp_path, cscale, temp, cwire):
    path = tmp_path / "header.spice"
    path.write_text(f".temp {temp}\n.param cscale = {cscale}\n.param cwire = {cwire}\n")
    return str(path)


@pytest.mark.parametrize("cscale, temp", [(1.0, 25), (1.2, 100), (1.2, 0), (0.8, 0), (0.8, 100)])
def test_the_presets_come_from_the_generated_include(tmp_path, cscale, temp):
    from tools.loop_presets import find_preset, read_presets
    pre = find_preset(read_presets(), 0.15e-15, cscale=cscale, temp=temp)
    got = sl.loop_presets(ROOT, _header(tmp_path, cscale, temp, 0.15e-15))
    assert got == (pre.band, pre.code, pytest.approx(250e-12))


def test_the_presets_known_answer_from_a_written_include(tmp_path):
    """A root of its own: the include made by tools/loop_presets.py's writer from two presets of known codes."""
    from tools import loop_presets as lp
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "benches" / "loop.sp").write_text(".param period = 250p\n")
    entries = [lp.Preset("tt_0p70v_25c", 0.15e-15, 1.0, 25.0, 0.7, 5, 9, 0.4, 0.1, False, 40.0),
               lp.Preset("ss_0p665v_100c", 0.15e-15, 1.2, 100.0, 0.665, 3, 12, 0.3, 0.1, False, 35.0)]
    (root / "spice" / "loop_presets.inc").write_text(lp.render(entries, "test", "rtl/icp_trim.memh", [], 4.0))
    assert sl.loop_presets(str(root), _header(tmp_path, 1.2, 100, 0.15e-15)) == (3, 12, pytest.approx(250e-12))
    assert sl.loop_presets(str(root), _header(tmp_path, 1.0, 25, 0.15e-15)) == (5, 9, pytest.approx(250e-12))


def test_a_missing_header_or_corner_fails(tmp_path):
    with pytest.raises(MeasError):
        sl.loop_presets(ROOT, str(tmp_path / "none.spice"))
    with pytest.raises(MeasError):
        sl.loop_presets(ROOT, _header(tmp_path, 1.5, 25, 0.15e-15))


def _fake_ngspice(tmp_path, monkeypatch, text):
    """An ngspice on PATH that prints `text` and exits 0 (a deck whose output is missing or garbled)."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "\nEOF\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")


@pytest.mark.parametrize("out", ["qcyc = 1e-17", "deck_done = 1", "qcyc = nan\ndeck_done = 1"])
def test_a_missing_or_garbled_detector_deck_fails(tmp_path, monkeypatch, out):
    header, netlist = _fake_ngspice(tmp_path, monkeypatch, out)
    with pytest.raises(MeasError):
        sl.detector_charge(str(tmp_path), 0.3, 8, 0.0, None, 250 * PS, "det", 8, 8, 2 * PS, netlist=netlist,
                           header=header)


def test_a_pump_power_that_is_missing_or_not_positive_fails(tmp_path, monkeypatch):
    header, netlist = _fake_ngspice(tmp_path, monkeypatch, "qcyc = 1e-18\np_cp = -2e-5\ndeck_done = 1")
    with pytest.raises(MeasError):
        sl.detector_charge(str(tmp_path), 0.3, 8, 0.0, None, 250 * PS, "det", 8, 8, 2 * PS, pump_supply=True,
                           netlist=netlist, header=header)


def test_the_pump_supply_option_moves_only_the_pump_onto_its_own_source():
    plain = detector_body(0.3, 8, 0.0)
    own = detector_body(0.3, 8, 0.0, pump_supply=True)
    assert "xcp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd 0 cp" in plain and "vcpsup" not in plain
    assert "xcp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vddcp 0 cp" in own
    assert "vcpsup vddcp 0 {vdd}" in own and "xpfd ref fb up upb dn dnb vdd 0 pfd" in own
    assert "pcp_t = -i(vcpsup) * v(vddcp)" in own and 'echo "p_cp = $&p_cp"' in own


def test_grid_goes_on_above_the_top_at_the_same_step():
    g = sl.vctl_grid(0.09, 0.51, 0.03, above=0.09)
    assert g[:15] == sl.vctl_grid(0.09, 0.51, 0.03) and g[15:] == pytest.approx([0.54, 0.57, 0.60])
    assert sl.vctl_grid(0.09, 0.51, 0.03, above=0.02) == sl.vctl_grid(0.09, 0.51, 0.03)
    for bad in (-0.01, 0.6):
        with pytest.raises(MeasError):
            sl.vctl_grid(0.09, 0.51, 0.03, above=bad)


def test_trim_codes_are_the_tables_distinct_codes():
    import importlib.util
    from types import SimpleNamespace
    spec = importlib.util.spec_from_file_location("pump_slope", os.path.join(ROOT, "benches", "pump_slope.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    mb = SimpleNamespace(trim_table=lambda: ([8, 13, 5, 8, 13, 7], "table"))
    assert bench.trim_codes(mb) == [5, 7, 8, 13]
    with pytest.raises(MeasError):
        bench.trim_codes(SimpleNamespace(trim_table=lambda: (None, None)))
