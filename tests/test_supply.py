"""Tests of meas/supply.py's arithmetic: the slope against vdd and the three timings of a run.

Waveforms are synthesised trapezoids (20 ps linear edges, irregular seeded sample times), so that linear
interpolation gives the edge times exactly.
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError  # noqa: E402
from meas.supply import slope, timing  # noqa: E402

PS = 1e-12
T = 250 * PS
TR = 20 * PS


def test_slope_known_answers_sign_and_factor_two():
    v = [0.69, 0.70, 0.71]
    assert slope(v, [100 * PS, 99 * PS, 98 * PS]) == pytest.approx(-100e-12, rel=1e-9)   # -0.1 ps/mV
    assert slope(v, [98 * PS, 99 * PS, 100 * PS]) == pytest.approx(+100e-12, rel=1e-9)
    assert slope(v, [100 * PS, 98 * PS, 96 * PS]) == pytest.approx(-200e-12, rel=1e-9)
    # least squares through a bent set: the end points set it
    assert slope(v, [1.0, 0.0, 3.0]) == pytest.approx(100.0)
    assert slope([0.70, 0.69, 0.71], [99 * PS, 100 * PS, 98 * PS]) == pytest.approx(-100e-12, rel=1e-9)


def test_slope_fails_on_bad_input():
    with pytest.raises(MeasError):
        slope([0.7], [1.0])
    with pytest.raises(MeasError):
        slope([0.7, 0.7], [1.0, 2.0])
    with pytest.raises(MeasError):
        slope([0.69, 0.7], [1.0])
    with pytest.raises(MeasError):
        slope([0.69, 0.7, 0.71], [1.0, np.nan, 2.0])


def wave(t, first_rise, level_hi, periods, invert=False, fall_shift=0.0):
    """A square wave between 0 and level_hi crossing its half at first_rise + n T (rising) and half a period
    later (+ fall_shift, falling); inverted: the same with the polarity swapped."""
    v = np.zeros_like(t)
    for n in range(-1, periods + 1):
        r = first_rise + n * T
        f = r + T / 2 + fall_shift
        v += level_hi * (np.clip((t - (r - TR / 2)) / TR, 0, 1) - np.clip((t - (f - TR / 2)) / TR, 0, 1))
    return level_hi - v if invert else v


def run_waves(vdd, vclk, head, buf, spacing, periods=8):
    """ck_p; taps t_kn inverted from ck_p after head - buf + k spacing; ph_k = inverse of t_kn after buf;
    fbb after ph7 by one more spacing."""
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.uniform(0.5, 1.5, int(periods * T / PS) + 4000) * PS)
    t = t[t < periods * T]
    w = {"time": t, "ck_p": wave(t, 50 * PS, vclk, periods)}
    for k in range(8):
        # t_kn falls when ck_p rises (inverted); ph_k = buffer(t_kn) rises buf after t_kn falls
        w[f"t{k}n"] = wave(t, 50 * PS + head - buf + k * spacing, vdd, periods, invert=True)
        w[f"ph{k}"] = wave(t, 50 * PS + head + k * spacing, vdd, periods)
    w["fbb"] = wave(t, 50 * PS + head + 8 * spacing, vdd, periods)
    return w


def test_timing_known_answer():
    w = run_waves(0.70, 0.70, head=60 * PS, buf=30 * PS, spacing=31.25 * PS)
    r = timing(w, 0.70, 0.70, T, 8)
    assert r["line"] == pytest.approx(250 * PS, abs=1e-15)
    assert r["buf"] == pytest.approx(30 * PS, abs=1e-15)
    assert r["tap"] == pytest.approx(310 * PS, abs=1e-15)


def test_timing_tells_buffer_from_line_and_factor_two():
    a = timing(run_waves(0.70, 0.70, 60 * PS, 30 * PS, 31.25 * PS), 0.70, 0.70, T, 8)
    b = timing(run_waves(0.70, 0.70, 60 * PS, 60 * PS, 31.25 * PS), 0.70, 0.70, T, 8)   # buffer twice as slow
    assert b["buf"] == pytest.approx(2 * a["buf"], abs=1e-15)
    assert b["line"] == pytest.approx(a["line"], abs=1e-15)
    c = timing(run_waves(0.70, 0.70, 60 * PS, 30 * PS, 28 * PS), 0.70, 0.70, T, 8)      # a shorter line
    assert c["line"] == pytest.approx(224 * PS, abs=1e-15)
    assert c["tap"] == pytest.approx(60 * PS + 224 * PS, abs=1e-15)


def test_timing_fails_on_missing_or_dead_input():
    w = run_waves(0.70, 0.70, 60 * PS, 30 * PS, 31.25 * PS)
    del w["t3n"]
    with pytest.raises(MeasError, match="no waveform for t3n"):
        timing(w, 0.70, 0.70, T, 8)
    w = run_waves(0.70, 0.70, 60 * PS, 30 * PS, 31.25 * PS)
    w["fbb"] = np.zeros_like(w["time"])
    with pytest.raises(MeasError):
        timing(w, 0.70, 0.70, T, 8)


def test_supply_sensitivity_fails_without_its_environment(monkeypatch, tmp_path):
    from meas.supply import supply_sensitivity
    for k in list(os.environ):
        if k.startswith("SIGNOFF_"):
            monkeypatch.delenv(k)
    with pytest.raises(MeasError, match="SIGNOFF_VDD"):
        supply_sensitivity(str(tmp_path), 2, 0.3)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(MeasError, match="out of range"):
        supply_sensitivity(str(tmp_path), 16, 0.3)
    with pytest.raises(MeasError, match="SIGNOFF_NETLIST"):
        supply_sensitivity(str(tmp_path), 2, 0.3)


def _fake_supply(monkeypatch, fail):
    """supply_sensitivity with its decks faked: run_deck raises for the deck names in `fail`; every run's timing
    gives a line delay that falls 300 ps a volt of supply. Returns the list of (deck, ic given, periods) run."""
    import meas.supply as ms
    calls = []
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(ms, "env_path", lambda name: "cells.spice")
    monkeypatch.setattr(ms, "open_loop_macro", lambda path, root: (["n1 a b c d nmos_rvt"], [], {}))
    monkeypatch.setattr(ms, "state_nets", lambda flat: ["a", "b"])

    def body(flat, band, vctl, wave, periods, period, step, ic=None, snap_nets=(), probes=None, vdd_expr=""):
        return {"wave": wave, "ic": ic, "periods": periods, "vdd": vdd_expr}
    monkeypatch.setattr(ms, "deck_body", body)

    def run_deck(name, b, folder=None, levels=(), need=()):
        calls.append((name, b["ic"] is not None, b["periods"]))
        if name in fail:
            raise MeasError(f"deck {name} failed")
        return {k: 0.1 for k in need}, ""
    monkeypatch.setattr(ms, "run_deck", run_deck)
    monkeypatch.setattr(ms, "read_waves", lambda path, names: {})
    dvs = iter([0.0, -ms.DV, +ms.DV])

    def timing(waves, vdd, vdd_clock, period, periods):
        d = next(dvs)
        return {"line": 250e-12 - 300e-12 * d, "buf": 20e-12, "tap": 300e-12}
    monkeypatch.setattr(ms, "timing", timing)
    return ms, calls


def test_supply_stepped_run_that_fails_runs_again_from_0_v(monkeypatch, tmp_path):
    ms, calls = _fake_supply(monkeypatch, fail={"supply_dn"})
    r = ms.supply_sensitivity(str(tmp_path), 2, 0.3)
    assert [c[0] for c in calls] == ["supply_nom", "supply_dn", "supply_dn_cold", "supply_up"]
    assert calls[2] == ("supply_dn_cold", False, ms.COLD_PERIODS + ms.RUN_PERIODS)
    assert calls[3] == ("supply_up", True, ms.RUN_PERIODS)
    assert r["line_s_per_v"] == pytest.approx(-300e-12)


def test_supply_first_run_or_cold_retry_failing_fails(monkeypatch, tmp_path):
    ms, calls = _fake_supply(monkeypatch, fail={"supply_nom"})
    with pytest.raises(MeasError, match="supply_nom"):
        ms.supply_sensitivity(str(tmp_path), 2, 0.3)
    assert [c[0] for c in calls] == ["supply_nom"]
    ms, calls = _fake_supply(monkeypatch, fail={"supply_up", "supply_up_cold"})
    with pytest.raises(MeasError, match="from 0 V as well"):
        ms.supply_sensitivity(str(tmp_path), 2, 0.3)
