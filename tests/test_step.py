"""Tests of meas/step.py (the step bench's measurement and deck) on synthesised runs with known answers.

A synthesised run: the buffered reference rises at T0 + n T (+ the step from cycle N_STEP on), the buffered last
tap at the reference's edge plus a known error e(n); ramped square waves on irregular, seeded sample times, so
that linear interpolation gives the edge times exactly.
"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError  # noqa: E402
from meas.step import (  # noqa: E402
    StepDeck,
    agree_pct,
    analyse_step,
    crossing_time_90_10,
    first_order_response,
    fit_gain,
    read_run,
    ref_pwl_points,
    step_cycles,
    step_deck,
    t90_10,
)

VDD = 0.7
T = 250e-12
PS = 1e-12
TR = 15e-12
T0 = 240e-12         # the buffered reference's delay after its source's edge (as seen on transistors)
N_REL = 6
N_STEP = 20
N = 90


def ln9_cycles(k):
    """The 90-10 time of (1 - K)^n, in cycles, in the continuous sense: ln 9 / -ln(1 - K)."""
    return math.log(9.0) / -math.log(1.0 - k)


def sample_times(tstop, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 2.5e-12, int(tstop / 0.5e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < tstop]
    return np.append(t, tstop)


def square(t, rises):
    """0 <-> VDD, ramps of TR centred on each rise and on rise + T/2."""
    bt, bv = [t[0] - 1e-9], [0.0]
    for r in rises:
        bt += [r - TR / 2, r + TR / 2, r + T / 2 - TR / 2, r + T / 2 + TR / 2]
        bv += [0.0, VDD, VDD, 0.0]
    bt.append(t[-1] + 1e-9)
    bv.append(0.0)
    return np.interp(t, bt, bv)


def make_run(k=0.08, step=10 * PS, offset=1.5 * PS, residual=0.0, n=N, seed=1, moved=None, n_step=N_STEP,
             late_before=0, late=0.0):
    """A run whose error follows the first-order loop: e(n) = offset + residual (1-k)^(n - N_REL) - step (1-k)^(n -
    n_step) for n >= n_step. moved: the step that the reference's edges really take (default: step). late_before,
    late: the reference's edges of the cycles before late_before come `late` later (a reference path still coming
    up: the spacing from cycle late_before - 1 to late_before is one period less `late`)."""
    moved = step if moved is None else moved
    idx = np.arange(n)
    r = T0 + T * idx + np.where(idx >= n_step, moved, 0.0) + np.where(idx < late_before, late, 0.0)
    e = offset + residual * (1 - k) ** np.clip(idx - N_REL, 0, None)
    e = e - np.where(idx >= n_step, step * (1 - k) ** np.clip(idx - n_step, 0, None), 0.0)
    tstop = n * T
    t = sample_times(tstop, seed)
    waves = {"time": t, "ref": square(t, r), "fb": square(t, r + e), "vctl": np.full(t.size, 0.3)}
    d = StepDeck(band=3, icp=7, vctl0=0.3, step_s=step, n_release=N_REL, n_step=n_step, n_cycles=n)
    params = dict(d.params(), vdd=VDD)
    return waves, params


# ---------------------------------------------------------------- crossings and fit on known responses

@pytest.mark.parametrize("k", [0.05, 0.1, 0.2])
def test_crossing_of_known_exponential(k):
    y = first_order_response(k, 200)
    k_hi, k_lo = crossing_time_90_10(y)
    assert k_lo - k_hi == pytest.approx(ln9_cycles(k), rel=0.01)
    assert k_hi == pytest.approx(math.log(1 / 0.9) / -math.log(1 - k), abs=0.05)


def test_crossing_tells_factor_two():
    a = t90_10(first_order_response(0.05, 300), T)[0]
    b = t90_10(first_order_response(0.10, 300), T)[0]
    assert a / b == pytest.approx(ln9_cycles(0.05) / ln9_cycles(0.10), rel=0.01)
    assert a / b > 1.9


def test_crossing_fails_without_step_or_end():
    with pytest.raises(MeasError, match="not above"):
        crossing_time_90_10(-first_order_response(0.1, 100))        # the wrong sign
    with pytest.raises(MeasError, match="not above"):
        crossing_time_90_10(np.zeros(100))                          # no step
    with pytest.raises(MeasError, match="never falls to 0.1"):
        crossing_time_90_10(first_order_response(0.1, 15))          # stopped short
    with pytest.raises(MeasError, match="non-finite"):
        crossing_time_90_10(np.array([1.0, np.nan, 0.5]))


@pytest.mark.parametrize("k", [0.04, 0.08, 0.16])
def test_fit_gain_known(k):
    K, a, c = fit_gain(first_order_response(k, 200))
    assert K == pytest.approx(k, rel=0.01)
    assert a == pytest.approx(1.0, rel=0.01)
    assert abs(c) < 0.005


@pytest.mark.parametrize("c0", [0.0, 0.4])
def test_fit_gain_with_uncorrected_share(c0):
    """A loop that leaves 40 % of the step: y = 0.6 (1 - K)^k + 0.4; the fit finds K and the share."""
    k = 0.05
    y = (1 - c0) * first_order_response(k, 120) + c0
    K, a, c = fit_gain(y)
    assert K == pytest.approx(k, rel=0.01)
    assert c == pytest.approx(c0, abs=0.005)
    assert a == pytest.approx(1 - c0, abs=0.005)


def test_fit_gain_fails_on_flat_or_short():
    with pytest.raises(MeasError):
        fit_gain(np.array([1.0, 0.05, 0.01]))
    with pytest.raises(MeasError):
        fit_gain(np.zeros(20))


def test_agree_pct_both_orders():
    assert agree_pct(1.0, 2.0) == pytest.approx(50.0)
    assert agree_pct(2.0, 1.0) == pytest.approx(100.0)
    assert agree_pct(1.1e-9, 1.0e-9) == pytest.approx(10.0)
    with pytest.raises(MeasError):
        agree_pct(1.0, 0.0)


# ---------------------------------------------------------------- whole runs

@pytest.mark.parametrize("step", [10 * PS, -10 * PS])
def test_single_run_known_answer(step):
    k = 0.08
    waves, params = make_run(k=k, step=step)
    res = analyse_step(waves, params)
    assert res.up.step_seen_s == pytest.approx(step, abs=0.05 * PS)
    assert res.up.baseline == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert res.y[0] == pytest.approx(1.0, abs=1e-3)
    assert res.t90_10 / T == pytest.approx(ln9_cycles(k), rel=0.01)
    assert res.gain == pytest.approx(k, rel=0.02)


def test_single_run_factor_two():
    a = analyse_step(*make_run(k=0.06)).t90_10
    b = analyse_step(*make_run(k=0.12)).t90_10
    assert a / b == pytest.approx(ln9_cycles(0.06) / ln9_cycles(0.12), rel=0.02)


def test_pair_cancels_the_residual():
    """A residual settling from the preset (2 ps at the release, decaying with the loop) biases one run's
    baseline; the pair's antisymmetric part removes it."""
    k = 0.08
    up, params = make_run(k=k, step=10 * PS, residual=2 * PS)
    dn, _ = make_run(k=k, step=-10 * PS, residual=2 * PS, seed=2)
    res = analyse_step(up, params, waves_dn=dn)
    assert res.t90_10 / T == pytest.approx(ln9_cycles(k), rel=0.01)
    assert res.gain == pytest.approx(k, rel=0.02)
    assert res.t90_10_up is not None and res.t90_10_dn is not None
    # each run alone is off by the residual that goes on decaying after its baseline was taken
    assert abs(res.t90_10_up / T - ln9_cycles(k)) > 0.02 * ln9_cycles(k)


def test_sign_of_step_swapped_fails():
    waves, params = make_run(step=10 * PS, moved=-10 * PS)
    with pytest.raises(MeasError, match="moved by"):
        analyse_step(waves, params)


def test_missing_step_fails():
    waves, params = make_run(step=10 * PS, moved=0.0)
    with pytest.raises(MeasError, match="moved by"):
        analyse_step(waves, params)


def test_reference_still_coming_up_at_the_release_fails():
    # a 234.33 ps spacing (the reference's stage still coming up) between two edges after the release is refused;
    # the same spacing before the release is not judged (the start-up is not part of the measurement)
    waves, params = make_run(late_before=N_REL + 2, late=15.67 * PS)
    with pytest.raises(MeasError, match="ref spacing of 234.33 ps"):
        analyse_step(waves, params)
    waves, params = make_run(late_before=N_REL - 2, late=15.67 * PS)
    res = analyse_step(waves, params)
    assert res.gain == pytest.approx(0.08, rel=0.02)


def test_pair_of_equal_signs_fails():
    up, params = make_run(step=10 * PS)
    with pytest.raises(MeasError, match="moved by"):
        analyse_step(up, params, waves_dn=up)


def test_run_too_short_fails():
    waves, params = make_run(k=0.02, n=60)
    with pytest.raises(MeasError, match="never falls to 0.1"):
        analyse_step(waves, params)


def test_run_stopped_early_fails():
    waves, params = make_run()
    cut = waves["time"] < 0.8 * params["tstop"]
    short = {n: v[cut] for n, v in waves.items()}
    with pytest.raises(MeasError, match="short of tstop"):
        analyse_step(short, params)


def test_missing_signal_and_parameter_fail():
    waves, params = make_run()
    with pytest.raises(MeasError, match="no waveform fb"):
        step_cycles({n: v for n, v in waves.items() if n != "fb"}, params)
    with pytest.raises(MeasError, match="no t_step"):
        step_cycles(waves, {n: v for n, v in params.items() if n != "t_step"})


def test_baseline_needs_cycles_before_step():
    waves, params = make_run()
    params = dict(params, t_release=(N_STEP - 3) * T)
    with pytest.raises(MeasError, match="baseline"):
        step_cycles(waves, params)


def test_read_run_missing_and_garbled(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        read_run(str(tmp_path), "step_up")
    (tmp_path / "step_up.txt").write_text(" time v(xdut.ref) v(xdut.fb) v(xdut.vctl)\n0 0 0 0.3\n1e-12 0 x 0.3\n")
    with pytest.raises(MeasError, match="garbled"):
        read_run(str(tmp_path), "step_up")
    (tmp_path / "step_up.txt").write_text(" time v(xdut.ref) v(xdut.vctl)\n0 0 0.3\n1e-12 0 0.3\n")
    with pytest.raises(MeasError, match="no column for fb"):
        read_run(str(tmp_path), "step_up")


# ---------------------------------------------------------------- the deck

def test_pwl_moves_only_edges_after_the_step():
    pts = ref_pwl_points(T, 10, 4, 10 * PS)
    t = np.array([p[0] for p in pts])
    assert np.all(np.diff(t) > 0)
    rises = t[0::4]
    assert rises[:4] == pytest.approx(T * np.arange(4))
    assert rises[4:] == pytest.approx(T * np.arange(4, 10) + 10 * PS)
    pts = ref_pwl_points(T, 10, 4, -10 * PS)
    assert np.all(np.diff([p[0] for p in pts]) > 0)
    with pytest.raises(MeasError):
        ref_pwl_points(T, 10, 4, 120 * PS)


def test_deck_text():
    d = StepDeck(band=5, icp=9, vctl0=0.31, step_s=10 * PS, n_release=6, n_step=20, n_cycles=70, out="step_up.txt")
    text = step_deck(d)
    assert "vband0 band0 0 {vdd}" in text and "vband1 band1 0 0" in text and "vband2 band2 0 {vdd}" in text
    assert "vicp0 icp0 0 {vdd}" in text and "vicp3 icp3 0 {vdd}" in text and "vicp1 icp1 0 0" in text
    assert ".ic v(xdut.vctl) = 0.310000" in text
    assert "tran 2.000p 17500.000p 0 2.000p uic" in text
    assert 'echo "deck_done = 1"' in text
    assert "patap_top" in text and "BUFx4_ASAP7_75t_R" in text
    assert d.t_step == pytest.approx(19.75 * T)
    with pytest.raises(MeasError):
        step_deck(StepDeck(band=16, icp=7, vctl0=0.3, step_s=10 * PS))


# ---------------------------------------------------------------- the bench's model side

def _bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("step_bench", os.path.join(ROOT, "benches", "step.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("k", [0.03, 0.06])
def test_model_response_is_the_first_order_loop(k):
    """1 - H(z) of model.loop on a unit step: (1 - K)^n from the step's cycle, so the model's 90-10 time is
    ln 9 / -ln(1 - K) cycles; twice K, about half the time."""
    b = _bench()
    y = b.model_response(k, 300)
    assert y[:50] == pytest.approx(first_order_response(k, 50), abs=1e-9)
    assert t90_10(y, T)[0] / T == pytest.approx(ln9_cycles(k), rel=0.01)



def test_short_run_gives_a_bound_only_when_decided():
    from meas.step import NotReached, agree_lower_bound
    waves, params = make_run(k=0.02, n=60)
    res = analyse_step(waves, params, allow_short=True)
    assert res.t90_10 is None and isinstance(res.short, NotReached)
    # 40 cycles after the step, 90 % at about 5.2: the transistors take at least ~33.8 cycles
    bound, t_min = agree_lower_bound(10 * T, res.short, T)
    assert t_min / T == pytest.approx(40 - 1 - res.k_hi, abs=1e-9)
    assert bound == pytest.approx((1 - 10 * T / t_min) * 100, rel=1e-9)
    with pytest.raises(MeasError, match="no bound"):
        agree_lower_bound(50 * T, res.short, T)


def test_sign_agreement_and_worst_in_both_orders():
    from meas.step import NotReached, sign_agreement, worst_agreement
    a = sign_agreement(10 * T, 12 * T, None, T)
    b = sign_agreement(10 * T, 8 * T, None, T)
    assert a[0] == pytest.approx(100 * 2 / 12) and a[2]
    assert b[0] == pytest.approx(100 * 2 / 8) and b[2]
    assert worst_agreement([a, b], 20)[0] == pytest.approx(25.0)
    assert worst_agreement([b, a], 20)[0] == pytest.approx(25.0)
    short = NotReached(2.0, 60, 0.3, "x")                     # at least 57 cycles against the model's 10
    c = sign_agreement(10 * T, None, short, T)
    assert not c[2] and c[0] == pytest.approx((1 - 10 / 57) * 100)
    assert worst_agreement([a, c], 20)[0] == pytest.approx(c[0])
    weak = sign_agreement(50 * T, None, short, T)              # 57 against 50: a bound of 12 %, undecided
    with pytest.raises(MeasError, match="does not decide"):
        worst_agreement([a, weak], 20)
    with pytest.raises(MeasError, match="model"):
        sign_agreement(None, 10 * T, None, T)


def test_unsettled_baseline_fails():
    waves, params = make_run(residual=8 * PS)          # still 3 ps off and moving at the step
    with pytest.raises(MeasError, match="not settled"):
        analyse_step(waves, params)


# ---------------------------------------------------------------- the bench's band search and pump code

@pytest.mark.parametrize("delays_ps, want", [
    ([205 + 10 * b for b in range(16)], 4),        # 245 ps short, 255 ps long: band 4
    ([195 + 10 * b for b in range(16)], 5),        # one band later
    ([100 + 5 * b for b in range(16)], 15),        # every band short: the search ends on 15 (kept all the same)
    ([260 + 5 * b for b in range(16)], 0),         # every band long: 0, tried once more
])
def test_search_band_is_the_sequencers_search(monkeypatch, delays_ps, want):
    import meas.linesweep as ls
    asked = []

    def fake(folder, bands, vctl, period_s=250e-12, name="x", **kw):
        assert vctl == [0.42] and period_s == T
        asked.append(bands[0])
        return {"delay_s": [[delays_ps[bands[0]] * PS]]}

    monkeypatch.setattr(ls, "line_delay_table", fake)
    band, seen = _bench().search_band("folder", 0.42)
    assert band == want
    assert len(asked) == len(set(asked)) <= 5                  # a binary search: 4 trials, code 0 once more
    # its answer is the largest band whose delay at vmid is under one period (where any is)
    short = [b for b, d in enumerate(delays_ps) if d * PS < T]
    assert band == (max(short) if short else 0)
    assert set(seen) == set(asked)


def test_table_code_reads_the_rate_line():
    b = _bench()
    band_only = list(range(16))[::-1]
    assert b.table_code(band_only, 3) == 12
    from model.trim import index, rate_code
    table = [0] * 64
    table[index(rate_code(4e9), 3)] = 9
    table[index(rate_code(4e9) - 1, 3)] = 5          # the class below 4 GHz: not the one the system gives 4 GHz
    assert b.table_code(table, 3) == 9


def test_reduced_measure_needs_the_three_arguments():
    b = _bench()

    class Full:
        @staticmethod
        def measure(folder, offset_given_s=None):
            return None

    class Reduced:
        @staticmethod
        def measure(folder, offset_given_s=None, bands=None, codes=None, supply=True):
            return None

    assert not b.reduced_measure(Full)
    assert b.reduced_measure(Reduced)



# ------------------------------------------------------------------ the preset's calibration to the transistors' lock

def _converging(v0, v_lock, k, period=250e-12, n=30, ripple=2e-3, per_cycle=50):
    """vctl converging to v_lock by (1 - k) a cycle from v0 at t = 0, with a pump-like ripple within each cycle
    whose cycle mean is zero."""
    t = np.arange(n * per_cycle + 1) * (period / per_cycle)
    c = t / period
    v = v_lock + (v0 - v_lock) * (1 - k) ** c + ripple * np.sin(2 * np.pi * c)
    return {"time": t, "vctl": v}


def test_cycle_means_known_ramp():
    from meas.step import cycle_means
    t = np.linspace(0, 10e-9, 4001)
    w = {"time": t, "vctl": 0.3 + 1e6 * t}          # 1 mV a ns, 0.25 mV a 250 ps cycle
    m = cycle_means(w, 1e-9, 250e-12, 4)
    assert np.allclose(m, 0.3 + 1e-3 * (1 + 0.125 + 0.25 * np.arange(4)), atol=1e-9)


def test_cycle_means_missing_or_short_fails():
    from meas.step import cycle_means
    w = _converging(0.3, 0.3, 0.03, n=5)
    with pytest.raises(MeasError):
        cycle_means(w, 0, 250e-12, 6)
    with pytest.raises(MeasError):
        cycle_means({"time": w["time"]}, 0, 250e-12, 2)


@pytest.mark.parametrize("v_lock,k", [(0.30, 0.03), (0.42, 0.06)])
def test_lock_level_finds_a_known_lock(v_lock, k):
    from meas.step import drift_after_release, lock_level
    pts = [drift_after_release(_converging(v0, v_lock, k), 0.0, 250e-12, 4, 16) for v0 in (v_lock + 0.02,
                                                                                          v_lock - 0.03)]
    v, g = lock_level(pts)
    assert abs(v - v_lock) < 1e-3           # a 20 mV or a halved distance would be far outside
    assert 0.5 * k < g < 1.5 * k
    v2, g2 = lock_level(pts[::-1])          # either order of the decks
    assert v2 == pytest.approx(v) and g2 == pytest.approx(g)


def test_lock_level_drift_sign_matters():
    from meas.step import drift_after_release, lock_level
    # both decks above the lock, drifting down: the lock lies below them, not between
    pts = [drift_after_release(_converging(v0, 0.25, 0.04), 0.0, 250e-12, 4, 16) for v0 in (0.30, 0.28)]
    v, _ = lock_level(pts)
    assert v == pytest.approx(0.25, abs=2e-3)


def test_lock_level_fails_without_a_restoring_loop():
    from meas.step import lock_level
    with pytest.raises(MeasError):
        lock_level([(0.30, +1e-3), (0.25, -1e-3)])      # drifting away from 0.275 V: not a lock
    with pytest.raises(MeasError):
        lock_level([(0.30, -1e-3), (0.3002, -1e-3)])    # the same level twice
    with pytest.raises(MeasError):
        lock_level([(0.30, -1e-3)])
    with pytest.raises(MeasError):
        lock_level([(0.30, float("nan")), (0.25, 1e-3)])
