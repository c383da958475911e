"""Tests of meas/step.py (the step bench's measurement and deck) and of benches/step.py's model side, on
synthesised runs with known answers.

A synthesised run: the driven reference pref rises at T0 + n T (+ the step from cycle N_STEP on), the buffered last
tap at the reference's edge plus a known error e(n); ramped square waves on irregular, seeded sample times, so
that linear interpolation gives the edge times exactly. A twin is the same run without the step: what the loop
does besides the step (a residual settling, an offset) is the same in both.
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
    analyse_twin,
    crossing_time_90_10,
    first_order_response,
    fit_gain,
    read_run,
    ref_pwl_points,
    run_cycles,
    step_deck,
    t90_10,
    twin_response,
)

VDD = 0.7
T = 250e-12
PS = 1e-12
TR = 15e-12
T0 = 240e-12         # the driven reference's delay after its source's edge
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
             late_before=0, late=0.0, shared=None, k_res=None):
    """A run whose error follows the first-order loop: e(n) = offset + residual (1-k_res)^(n - N_REL) + shared(n)
    - step (1-k)^(n - n_step) for n >= n_step (step 0: the twin). moved: the step that the reference's edges really
    take (default: step). late_before, late: the reference's edges of the cycles before late_before come `late`
    later (a reference path still coming up). shared: an array of n more errors (s) that the run and its twin
    share; k_res: the residual's decay (default k). Returns (waves, params), params for a step of +|step| (the up run's, as the bench writes them)."""
    moved = step if moved is None else moved
    idx = np.arange(n)
    r = T0 + T * idx + np.where(idx >= n_step, moved, 0.0) + np.where(idx < late_before, late, 0.0)
    e = offset + residual * (1 - (k if k_res is None else k_res)) ** np.clip(idx - N_REL, 0, None)
    if shared is not None:
        e = e + np.asarray(shared)[:n]
    e = e - np.where(idx >= n_step, step * (1 - k) ** np.clip(idx - n_step, 0, None), 0.0)
    tstop = n * T
    t = sample_times(tstop, seed)
    waves = {"time": t, "pref": square(t, r), "fb": square(t, r + e), "vctl": np.full(t.size, 0.3)}
    d = StepDeck(band=3, icp=7, vctl0=0.3, step_s=abs(step) or 10 * PS, n_release=N_REL, n_step=n_step,
                 n_cycles=n)
    params = dict(d.params(), vdd=VDD)
    return waves, params


def make_set(k_up=0.08, k_dn=0.08, residual=8 * PS, **kw):
    """(twin, up, dn, params): three runs that share a residual settling (8 ps at the release: far from lock, a
    baseline before the step would be off and moving), steps of +10 and -10 ps decaying with k_up and k_dn."""
    twin, params = make_run(step=0.0, residual=residual, seed=3, k_res=0.08, **kw)
    up, _ = make_run(k=k_up, step=10 * PS, residual=residual, seed=1, k_res=0.08, **kw)
    dn, _ = make_run(k=k_dn, step=-10 * PS, residual=residual, seed=2, k_res=0.08, **kw)
    return twin, up, dn, params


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


# ---------------------------------------------------------------- whole runs: each sign less its twin

@pytest.mark.parametrize("k_up,k_dn", [(0.08, 0.05), (0.05, 0.08)])
def test_twin_known_answer_each_sign(k_up, k_dn):
    """The residual settling cancels against the twin; each sign's 90-10 time is its own (in both orders)."""
    twin, up, dn, params = make_set(k_up, k_dn)
    res = analyse_twin(twin, up, dn, params)
    for tag, k in (("up", k_up), ("dn", k_dn)):
        r = res.signs[tag]
        assert r.y[0] == pytest.approx(1.0, abs=1e-3)
        assert r.t90_10 / T == pytest.approx(ln9_cycles(k), rel=0.01)
        assert r.pre_max_s < 1e-15
        assert r.n_pre >= N_STEP - N_REL - 2
        assert fit_gain(r.y)[0] == pytest.approx(k, rel=0.02)
    assert res.signs["up"].step_s == pytest.approx(10 * PS) and res.signs["dn"].step_s == pytest.approx(-10 * PS)
    # the twin's error at the step: offset plus what is left of the residual
    want = 1.5 * PS + 8 * PS * (1 - 0.08) ** (N_STEP - N_REL)
    assert res.signs["up"].e_twin_at_step_s == pytest.approx(want, abs=0.01 * PS)


def test_twin_factor_two():
    a = analyse_twin(*make_set(0.06, 0.06)).signs["up"].t90_10
    b = analyse_twin(*make_set(0.12, 0.12)).signs["up"].t90_10
    assert a / b == pytest.approx(ln9_cycles(0.06) / ln9_cycles(0.12), rel=0.02)


def test_twin_removes_a_shared_ripple():
    """A pattern that the clock puts on the error (here 0.6 ps every fourth cycle) is in the twin too."""
    ripple = np.where(np.arange(N) % 4 == 0, 0.6 * PS, 0.0)
    twin, up, dn, params = make_set(shared=ripple)
    res = analyse_twin(twin, up, dn, params)
    assert res.signs["dn"].t90_10 / T == pytest.approx(ln9_cycles(0.08), rel=0.01)
    assert res.t90_10_pair / T == pytest.approx(ln9_cycles(0.08), rel=0.01)
    assert res.fit_pair[0] == pytest.approx(0.08, rel=0.02)


def test_runs_that_differ_before_the_step_are_no_twins():
    twin, params = make_run(step=0.0, residual=8 * PS, offset=1.0 * PS, seed=3)      # another offset
    up, _ = make_run(step=10 * PS, residual=8 * PS)
    dn, _ = make_run(step=-10 * PS, residual=8 * PS, seed=2)
    with pytest.raises(MeasError, match="not the same simulation"):
        analyse_twin(twin, up, dn, params)


def test_twin_with_a_step_or_run_without_one_fails():
    twin, up, dn, params = make_set()
    with pytest.raises(MeasError, match="moved by"):        # the twin has a step where there should be none
        analyse_twin(up, up, dn, params)
    with pytest.raises(MeasError, match="moved by"):        # a run without its step
        analyse_twin(twin, twin, dn, params)
    p = dict(params)
    c_up = run_cycles(up, p, 10 * PS)
    c_tw = run_cycles(twin, p, 0.0)
    with pytest.raises(MeasError, match="twin has a step"):
        twin_response(c_up, c_up, T)
    with pytest.raises(MeasError, match="no step"):
        twin_response(c_tw, c_tw, T)


def test_sign_of_step_swapped_fails():
    twin, params = make_run(step=0.0, seed=3)
    up, _ = make_run(step=10 * PS, moved=-10 * PS)
    dn, _ = make_run(step=-10 * PS, seed=2)
    with pytest.raises(MeasError, match="moved by"):
        analyse_twin(twin, up, dn, params)
    with pytest.raises(MeasError, match="moved by"):       # the two signs swapped
        analyse_twin(twin, dn, up, params)


def test_reference_still_coming_up_at_the_release_fails():
    # a 234.33 ps spacing (the reference's path still coming up) between two edges after the release is refused;
    # the same spacing before the release is not judged (the start-up is not part of the measurement)
    twin, up, dn, params = make_set(late_before=N_REL + 2, late=15.67 * PS)
    with pytest.raises(MeasError, match="pref spacing of 234.33 ps"):
        analyse_twin(twin, up, dn, params)
    twin, up, dn, params = make_set(late_before=N_REL - 2, late=15.67 * PS)
    res = analyse_twin(twin, up, dn, params)
    assert res.signs["up"].t90_10 / T == pytest.approx(ln9_cycles(0.08), rel=0.01)


def test_run_too_short_is_not_reached():
    from meas.step import NotReached
    twin, up, dn, params = make_set(0.02, 0.08, n=60)
    res = analyse_twin(twin, up, dn, params)
    assert res.signs["up"].t90_10 is None and isinstance(res.signs["up"].short, NotReached)
    assert res.signs["dn"].t90_10 / T == pytest.approx(ln9_cycles(0.08), rel=0.01)


def test_run_stopped_early_fails():
    twin, up, dn, params = make_set()
    cut = up["time"] < 0.8 * params["tstop"]
    short = {n: v[cut] for n, v in up.items()}
    with pytest.raises(MeasError, match="short of tstop"):
        analyse_twin(twin, short, dn, params)


def test_missing_signal_and_parameter_fail():
    twin, up, dn, params = make_set()
    with pytest.raises(MeasError, match="no waveform fb"):
        analyse_twin(twin, {n: v for n, v in up.items() if n != "fb"}, dn, params)
    with pytest.raises(MeasError, match="no t_step"):
        analyse_twin(twin, up, dn, {n: v for n, v in params.items() if n != "t_step"})
    with pytest.raises(MeasError, match="non-zero"):
        analyse_twin(twin, up, dn, dict(params, step_s=0.0))


def test_twin_needs_cycles_before_step():
    twin, up, dn, params = make_set()
    params = dict(params, t_release=(N_STEP - 1) * T + 0.5 * T)
    with pytest.raises(MeasError, match="twin check needs"):
        analyse_twin(twin, up, dn, params)


def test_read_run_missing_and_garbled(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        read_run(str(tmp_path), "step_up")
    (tmp_path / "step_up.txt").write_text(" time v(pref) v(xdut.fb) v(xdut.vctl)\n0 0 0 0.3\n1e-12 0 x 0.3\n")
    with pytest.raises(MeasError, match="garbled"):
        read_run(str(tmp_path), "step_up")
    (tmp_path / "step_up.txt").write_text(" time v(pref) v(xdut.vctl)\n0 0 0.3\n1e-12 0 0.3\n")
    with pytest.raises(MeasError, match="no column for fb"):
        read_run(str(tmp_path), "step_up")
    # the former internal reference is not the PFD's reference any more: a table with it and no pref fails
    (tmp_path / "step_up.txt").write_text(" time v(xdut.ref) v(xdut.fb) v(xdut.vctl)\n0 0 0 0.3\n1e-12 0 0 0.3\n")
    with pytest.raises(MeasError, match="no column for pref"):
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
    # a delay moves every edge by it, the step's too; one outside 0 .. a period is refused
    late = np.array([p[0] for p in ref_pwl_points(T, 10, 4, 10 * PS, delay=31 * PS)])
    assert late - t == pytest.approx(np.full(t.size, 31 * PS))
    for bad in (-1 * PS, T):
        with pytest.raises(MeasError, match="delay"):
            ref_pwl_points(T, 10, 4, 10 * PS, delay=bad)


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
    lines = text.splitlines()
    # the macro: the samplers' reference input on the clock, the PFD's reference on the bench's pref
    assert any(ln.startswith("xdut ck_p ck_n ck_p ck_n pref ph0 ") for ln in lines)
    # pref: source -> 100 ohm -> kit buffer on vddb -> an IP phase_buf on vdd, loaded like phb0, with {cwire}
    for want in ("rpref pref_s pref_r 100", "xdrvr 0 vddb pref_r pref_a BUFx4_ASAP7_75t_R",
                 "xbpref pref_a pref vdd 0 phase_buf", "cpref pref 0 20f", "xslpref pref vdd 0 sampler_load",
                 "cw_pref pref 0 {cwire}", "cw_pref_a pref_a 0 {cwire}"):
        assert want in lines, want
    assert not any(ln.startswith(("vrefn", "xdrvrp", "xdrvrn")) for ln in lines)    # no separate ref_p/ref_n
    assert any(ln.startswith("vpref pref_s 0 pwl(") for ln in lines)
    # the line's clock is not stepped: its pulse sources are as in the loop bench
    assert "vckp ckp_s 0 pulse(0 {vdd} 0 15.000p 15.000p 110.000p 250.000p)" in lines
    assert "wrdata step_up.txt v(pref) v(xdut.fb) v(xdut.vctl) v(phb0)" in lines
    # the reference's delay moves its source's edges and the step time, nothing else
    dd = StepDeck(band=5, icp=9, vctl0=0.31, step_s=10 * PS, n_release=6, n_step=20, n_cycles=70,
                  out="step_up.txt", ref_delay=30 * PS)
    assert dd.t_step == pytest.approx(19.75 * T + 30 * PS) and dd.params()["ref_delay"] == pytest.approx(30 * PS)
    first = next(ln for ln in step_deck(dd).splitlines() if ln.startswith("+ "))
    assert first.startswith("+ 30.000p 0 45.000p {vdd}")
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



def test_lower_bound_for_information():
    from meas.step import NotReached, agree_lower_bound
    short = NotReached(5.2, 45, 0.3, "x")                          # 90 % at 5.2, 45 cycles: at least 38.8
    bound, t_min = agree_lower_bound(10 * T, short, T)
    assert t_min / T == pytest.approx(45 - 1 - 5.2)
    assert bound == pytest.approx((1 - 10 / 38.8) * 100, rel=1e-9)
    with pytest.raises(MeasError, match="no bound"):
        agree_lower_bound(50 * T, short, T)


def test_sign_agreement_and_worst_in_both_orders():
    from meas.step import sign_agreement, worst_agreement
    a = sign_agreement(10 * T, 12 * T)
    b = sign_agreement(10 * T, 8 * T)
    assert a == pytest.approx(100 * 2 / 12)
    assert b == pytest.approx(100 * 2 / 8)
    assert worst_agreement({"up": a, "dn": b}) == ("dn", pytest.approx(25.0))
    assert worst_agreement({"up": b, "dn": a}) == ("up", pytest.approx(25.0))
    with pytest.raises(MeasError, match="undecided"):               # no transistor time: no figure at all
        sign_agreement(10 * T, None)
    with pytest.raises(MeasError, match="model"):
        sign_agreement(None, 10 * T)
    with pytest.raises(MeasError):
        worst_agreement({})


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
        def measure(folder):
            return None

    class Reduced:
        @staticmethod
        def measure(folder, bands=None, codes=None, supply=True):
            return None

    assert not b.reduced_measure(Full)
    assert b.reduced_measure(Reduced)



# ---------------------------------------------------------------- the loop's factors in the macro

def make_factors(kdl=150 * PS / 1.0, kpd=60e-6, c=300e-15, e0=1.0 * PS, drift=0.0, v_lock=0.3, seed=1):
    """A loop-factor run with known factors: vctl follows meas.step.factor_force; each cycle's error is
    e0 - kdl (v - v_lock) + drift t (v half a period before the reference's edge, as the wavefront that the
    comparison reads), the pump puts kpd x e on vctl in a 40 ps pulse from each fb edge, and the source delivers
    C dv/dt less the pump's current (ivf = i(vforce), minus what it delivers)."""
    from meas.step import FACTOR_CYCLES, factor_force
    tstop = FACTOR_CYCLES * T
    t = sample_times(tstop, seed)
    pts = factor_force(v_lock, T)
    pv_t, pv_v = [p[0] for p in pts], [p[1] for p in pts]
    v = np.interp(t, pv_t, pv_v)
    idx = np.arange(FACTOR_CYCLES)
    r = T0 + T * idx
    e = e0 - kdl * (np.interp(r - T / 2, pv_t, pv_v) - v_lock) + drift * r
    f = r + e
    i_pump = np.zeros_like(t)
    w = 40e-12                                  # a raised-cosine pulse of charge kpd x e from each fb edge on
    for fe, en in zip(f, e):
        x = (t - fe) / w
        i_pump += np.where((x >= 0) & (x < 1), kpd * en / w * (1 - np.cos(2 * np.pi * x)), 0.0)
    dvdt = np.gradient(v, t)
    i_in = c * dvdt - i_pump
    return {"time": t, "pref": square(t, r), "fb": square(t, f), "ivf": -i_in}, v_lock


@pytest.mark.parametrize("kdl,kpd,c", [(150 * PS, 60e-6, 300e-15), (300 * PS, 30e-6, 150e-15)])
def test_loop_factors_known(kdl, kpd, c):
    from meas.step import loop_factors
    waves, v = make_factors(kdl, kpd, c, drift=2e-4)       # 0.2 ps a ns of drift, linear: cancels
    f = loop_factors(waves, VDD, T, v)
    assert f["kdl_s_per_v"] == pytest.approx(kdl, rel=0.01)
    assert f["kpd_c_per_s"] == pytest.approx(kpd, rel=0.01)
    assert f["c_f"] == pytest.approx(c, rel=0.02)
    assert f["k"] == pytest.approx(kpd * kdl / c, rel=0.03)


def test_loop_factors_tell_factor_two_and_fail_on_bad_input():
    from meas.step import loop_factors
    w1, v1 = make_factors(kdl=150 * PS)
    w2, v2 = make_factors(kdl=300 * PS)
    a = loop_factors(w1, VDD, T, v1)
    b = loop_factors(w2, VDD, T, v2)
    assert b["kdl_s_per_v"] / a["kdl_s_per_v"] == pytest.approx(2.0, rel=0.02)
    waves, v = make_factors()
    with pytest.raises(MeasError, match="no waveform ivf"):
        loop_factors({n: x for n, x in waves.items() if n != "ivf"}, VDD, T, v)
    cut = waves["time"] < 0.7 * waves["time"][-1]
    with pytest.raises(MeasError, match="short of"):
        loop_factors({n: x[cut] for n, x in waves.items()}, VDD, T, v)
    # the error rising with vctl (a line whose gain has the wrong sign) gives no positive K_DL
    w3, v3 = make_factors(kdl=-150 * PS)
    with pytest.raises(MeasError, match="K_DL"):
        loop_factors(w3, VDD, T, v3)


def test_factor_deck_text():
    from meas.step import factor_deck
    d = factor_deck(5, 9, 0.3, T, 3e-12, klu=True)
    text = step_deck(d)
    assert "vforce vfrc 0 pwl(" in text and "sforce xdut.vctl vfrc swon 0 swforce" in text
    assert ".ic v(xdut.vctl) = 0.300000" in text
    assert "let ivf = i(vforce)" in text and "ivf" in text.split("wrdata")[1]
    assert ".options method=trap klu" in text
    assert "tran 3.000p" in text
    with pytest.raises(MeasError):
        factor_deck(5, 9, 0.01, T, 3e-12)


def test_factor_and_align_decks_carry_the_reference_delay():
    from meas.step import ALIGN_CYCLES, align_deck, factor_deck
    d = factor_deck(5, 9, 0.3, T, 3e-12, ref_delay=28 * PS)
    assert d.ref_delay == pytest.approx(28 * PS)
    assert "v(phb0) ivf" in step_deck(d).split("wrdata")[1].splitlines()[0]
    a = align_deck(5, 9, 0.3, T, 3e-12)
    assert a.ref_delay == 0.0 and a.n_cycles == ALIGN_CYCLES and a.n_release == 1 and a.step_s == 0.0
    text = step_deck(a)
    assert f"vforce vfrc 0 pwl(0.000p 0.300000 {(ALIGN_CYCLES + 1) * 250:.3f}p 0.300000)" in text
    assert "wrdata align.txt v(pref) v(xdut.fb) v(xdut.vctl) v(phb0) ivf" in text


def _align_waves(off, n=16, drift=0.0, seed=5):
    """pref rising at T0 + k T, phb0 off later (plus drift per cycle)."""
    t = sample_times(n * T, seed)
    r = T0 + T * np.arange(n - 1)
    return {"time": t, "pref": square(t, r), "phb0": square(t, r + off + drift * np.arange(n - 1))}


@pytest.mark.parametrize("off", [27 * PS, -5 * PS])
def test_pref_offset_and_align_delay_known_answers(off):
    from meas.step import align_delay, pref_offset
    w = _align_waves(off)
    assert pref_offset(w, VDD, T, 0.0, 16 * T) == pytest.approx(off, abs=0.01 * PS)
    delay, got = align_delay(w, VDD, T)
    assert got == pytest.approx(off, abs=0.01 * PS)
    assert delay == pytest.approx(off if off > 0 else off + T, abs=0.01 * PS)    # a period later for a lead


def test_pref_offset_bad_inputs_fail():
    from meas.step import align_delay, pref_offset
    w = _align_waves(27 * PS)
    with pytest.raises(MeasError, match="no waveform phb0"):
        pref_offset({n: v for n, v in w.items() if n != "phb0"}, VDD, T, 0.0, 16 * T)
    # phb0 inverted (its rising edges where the falling edges are): no phb0 edge within a third of a period
    with pytest.raises(MeasError, match="third of a period"):
        pref_offset(dict(w, phb0=VDD - w["phb0"]), VDD, T, 0.0, 16 * T)
    with pytest.raises(MeasError, match="too few"):
        pref_offset(w, VDD, T, 20 * T, 21 * T)
    # a deck still moving by 0.3 ps a cycle: not settled over the alignment's window
    with pytest.raises(MeasError, match="not settled"):
        align_delay(_align_waves(27 * PS, drift=0.3 * PS), VDD, T)


def test_bench_aligns_the_reference_before_the_factors(monkeypatch, tmp_path):
    # the alignment deck's phb0 comes 31 ps after pref: the factor deck runs with the reference's source 31 ps
    # late, and its plateaus' phb0 - pref (0.2 ps here) is the check
    b = _bench()
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    ran = {}

    def write(name, cols):
        names = " ".join(k for k, _ in cols)
        np.savetxt(os.path.join(str(tmp_path), f"{name}.txt"), np.column_stack([c for _, c in cols]),
                   header=names, comments="")

    def fake_run_deck(name, body, folder=None, need=()):
        ran[name] = body
        if name == "align":
            w = _align_waves(31 * PS)
            t = w["time"]
            write(name, [("time", t), ("v(pref)", w["pref"]), ("v(xdut.fb)", w["pref"]),
                         ("v(xdut.vctl)", np.full(t.size, 0.3)), ("v(phb0)", w["phb0"]), ("ivf", 0 * t)])
            return {"deck_done": 1.0}, ""
        w, _ = make_factors()
        t = w["time"]
        r = crossings_of(w["pref"], t)
        write(name, [("time", t), ("v(pref)", w["pref"]), ("v(xdut.fb)", w["fb"]),
                     ("v(xdut.vctl)", np.full(t.size, 0.3)), ("v(phb0)", square(t, r + 0.2 * PS)),
                     ("ivf", w["ivf"])])
        return {"deck_done": 1.0, "vctl_release_v": 0.29}, ""
    monkeypatch.setattr(b, "run_deck", fake_run_deck)
    fac = b.measure_factors(str(tmp_path), 5, 9, 0.3)
    assert list(ran) == ["align", "factors"]
    assert "the reference's source 0.000 ps after the clock's" in ran["align"].splitlines()[0]
    assert "the reference's source 31.000 ps after the clock's" in ran["factors"].splitlines()[0]
    assert fac["ref_delay_s"] == pytest.approx(31 * PS, abs=0.01 * PS)
    assert fac["pref_residual_s"] == pytest.approx(0.2 * PS, abs=0.01 * PS)
    assert fac["kdl_s_per_v"] == pytest.approx(150 * PS, rel=0.01) and fac["vctl_release_v"] == 0.29


def test_bench_step_decks_share_the_reference_delay(monkeypatch, tmp_path):
    b = _bench()
    bodies = {}
    monkeypatch.setattr(b, "run_deck", lambda name, body, folder=None, need=(): bodies.setdefault(name, body))
    decks = b.run_decks(str(tmp_path), 5, 9, 0.31, {"twin": 12, "up": 10, "dn": 11}, 30 * PS)
    assert list(bodies) == ["step_twin", "step_up", "step_dn"]
    for name, d in decks.items():
        assert d.ref_delay == pytest.approx(30 * PS)
        assert "the reference's source 30.000 ps after the clock's" in bodies[name].splitlines()[0]
        assert d.t_step == pytest.approx((b.N_RELEASE + b.N_SETTLE - 0.25) * T + 30 * PS)
    assert decks["step_up"].step_s == -decks["step_dn"].step_s == b.STEP_S and decks["step_twin"].step_s == 0.0


def crossings_of(v, t):
    from meas.edges import crossings
    return crossings(t, v, VDD / 2, rising=True)


def test_twin_deck_equals_the_stepped_deck_before_the_step():
    kw = dict(band=5, icp=9, vctl0=0.31, n_release=9, n_step=13, n_cycles=80, tstep=3e-12)
    twin = ref_pwl_points(T, 81, 13, 0.0)
    up = ref_pwl_points(T, 81, 13, 10 * PS)
    assert twin[:13 * 4] == up[:13 * 4] and twin[13 * 4:] != up[13 * 4:]
    a = step_deck(StepDeck(step_s=0.0, out="x.txt", **kw)).splitlines()
    b = step_deck(StepDeck(step_s=10 * PS, out="x.txt", **kw)).splitlines()
    differ = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    assert len(a) == len(b) and differ                     # only the title and the reference's PWL lines
    assert all(a[i].startswith(("* patap step", "+ ")) for i in differ)


# ---------------------------------------------------------------- the bench: the factors in the model, one preset

def test_params_at_factors_sets_the_three_factors():
    from model.loop import loop_k
    from model.params import Params
    b = _bench()
    p = Params.load(os.path.join(ROOT, "tests", "cases", "params_tt_0p70v_25c.json"))
    band, code = 5, 6
    v = 0.27
    fac = {"kdl_s_per_v": 1.2 * p.kdl(band, v), "kpd_c_per_s": 70e-6, "c_f": 320e-15, "k": None}
    q = b.params_at_factors(p, band, code, v, fac)
    assert q.kdl(band, v) == pytest.approx(fac["kdl_s_per_v"], rel=1e-6)
    assert q.delay(band, v) == pytest.approx(p.delay(band, v), rel=1e-9)     # the lock point stays
    assert q.c_vctl(v) == pytest.approx(320e-15, rel=1e-9)
    assert loop_k(q, band, v, code) == pytest.approx(70e-6 * fac["kdl_s_per_v"] / 320e-15, rel=1e-6)
    with pytest.raises(MeasError, match="no positive line part"):
        b.params_at_factors(p, band, code, v, dict(fac, c_f=0.5 * p.c1_f))


def test_preset_runs_once(monkeypatch, tmp_path):
    import model.measure as mm
    b = _bench()
    calls = []
    monkeypatch.setattr(mm, "preset", lambda folder, c1, *a, **k: calls.append((folder, c1)) or {"vmid_v": 0.4})

    class MB:
        @staticmethod
        def measure(folder, bands=None, codes=None, supply=True):
            from model.measure import preset
            return preset(folder, 2e-13)["vmid_v"], preset(folder, 1e-13)["vmid_v"], bands

    got = b.measure_once_preset(MB, str(tmp_path), 2e-13, {"vmid_v": 0.42}, bands=[5])
    assert got == (0.42, 0.4, [5])                 # the same deck's result reused; another C1 runs its own
    assert calls == [(str(tmp_path), 1e-13)]
    assert mm.preset is not None and mm.preset(str(tmp_path), 2e-13)["vmid_v"] == 0.4     # put back


def test_preset_ic_moves_by_the_shortfall():
    b = _bench()
    # 42.6 mV short at the release, C1 / C_vctl = 0.6: the .ic goes 71 mV higher; a vctl above the lock, lower
    assert b.preset_ic(0.2647, 0.2221, 334e-15, 200e-15) == pytest.approx(0.2647 + 0.0426 * 334 / 200)
    assert b.preset_ic(0.30, 0.31, 300e-15, 200e-15) == pytest.approx(0.30 - 0.015)
    with pytest.raises(MeasError):
        b.preset_ic(0.3, 0.28, 150e-15, 200e-15)


# ---------------------------------------------------------------- runs sized from the model's settling, and the bound

def test_settle_cycles_known_answers_the_later_of_the_two():
    from meas.step import settle_cycles
    y = 0.95 ** np.arange(200)          # a first-order response of K = 0.05: at 5 % at cycle 58.42 (58 .. 59)
    # K = 0.05: 3 / K = 60 cycles is the later: 60, plus 2 + 4
    assert settle_cycles(y, 0.05, 0.05, 3.0, 2, 4) == 66
    # the same response with a model K twice as large: 3 / K = 30, so its fall to 5 % (58.42 -> 59) is the later
    assert settle_cycles(y, 0.10, 0.05, 3.0, 2, 4) == 65
    # a loop twice as fast (0.9^n, K = 0.1): 3 / K = 30 against a fall to 5 % at 28.43: about half the cycles
    assert settle_cycles(0.9 ** np.arange(200), 0.10, 0.05, 3.0, 2, 4) == 36
    # a smaller fraction or more time constants run longer: 1 % at 89.78 cycles; 4 / K = 80
    assert settle_cycles(y, 0.05, 0.01, 3.0, 0, 0) == 90
    assert settle_cycles(y, 0.05, 0.05, 4.0, 0, 0) == 80


def test_settle_cycles_bad_input_fails():
    from meas.step import settle_cycles
    y = 0.95 ** np.arange(200)
    with pytest.raises(MeasError, match="never falls to 0.05"):
        settle_cycles(0.5 + 0.5 * y, 0.05, 0.05, 3.0, 2, 4)           # a model that keeps half its step
    bad = y.copy()
    bad[30] = np.nan
    with pytest.raises(MeasError, match="non-finite"):
        settle_cycles(bad, 0.05, 0.05, 3.0, 2, 4)
    with pytest.raises(MeasError, match="no step seen"):
        settle_cycles(-y, 0.05, 0.05, 3.0, 2, 4)                      # a swapped sign
    for k in (0.0, 1.2, None, float("nan")):
        with pytest.raises(MeasError, match="loop constant"):
            settle_cycles(y, k, 0.05, 3.0, 2, 4)
    for frac in (0.0, 0.1, 0.5):
        with pytest.raises(MeasError, match="settling fraction"):
            settle_cycles(y, 0.05, frac, 3.0, 2, 4)
    with pytest.raises(MeasError, match="time constants"):
        settle_cycles(y, 0.05, 0.05, 0.0, 2, 4)


def _resp(t90_10=None, short=None):
    from meas.step import TwinResponse
    return TwinResponse(y=np.ones(3), pre_max_s=0.0, n_pre=5, step_s=10 * PS, t90_10=t90_10, k_hi=4.0, k_lo=None,
                        short=short, e_twin_at_step_s=0.0, t_ref=np.zeros(3))


def test_sign_figure_exact_or_bound_whatever_its_value():
    from meas.step import NotReached, sign_figure
    val, is_bound, t = sign_figure(10 * T, _resp(t90_10=12 * T), T)
    assert (val, is_bound, t) == (pytest.approx(100 * 2 / 12), False, 12 * T)
    val, is_bound, t = sign_figure(10 * T, _resp(t90_10=8 * T), T)        # the other order: 25 %
    assert val == pytest.approx(25.0) and not is_bound
    # still above 10 % at the end of 140 cycles, 90 % at 5.2: at least 133.8 cycles against the model's 100
    short = NotReached(5.2, 140, 0.12, "x")
    val, is_bound, t = sign_figure(100 * T, _resp(short=short), T)
    assert is_bound and t / T == pytest.approx(133.8)
    assert val == pytest.approx((1 - 100 / 133.8) * 100, rel=1e-9)
    # a bound of 10.3 % is a bound too (no limit decides it here): flagged, and its value the run's end gives
    val, is_bound, t = sign_figure(120 * T, _resp(short=short), T)
    assert is_bound and val == pytest.approx((1 - 120 / 133.8) * 100, rel=1e-9)
    with pytest.raises(MeasError, match="no bound"):
        sign_figure(140 * T, _resp(short=short), T)                    # the run's end gives nothing
    with pytest.raises(MeasError, match="no time to compare"):
        sign_figure(None, _resp(t90_10=12 * T), T)
    with pytest.raises(MeasError, match="no 90-10 time and no bound"):
        sign_figure(10 * T, _resp(), T)


def test_worst_decided_in_both_orders():
    from meas.step import worst_decided
    assert worst_decided({"up": (30.0, False), "dn": (25.0, True)}) == ("up", 30.0, True)
    assert worst_decided({"up": (25.0, True), "dn": (30.0, False)}) == ("dn", 30.0, True)
    assert worst_decided({"up": (10.0, False), "dn": (12.0, False)}) == ("dn", 12.0, False)
    assert worst_decided({"up": (12.0, False), "dn": (10.0, False)}) == ("up", 12.0, False)
    assert worst_decided({"up": (10.0, False), "dn": (24.0, True)}) == ("dn", 24.0, True)
    with pytest.raises(MeasError):
        worst_decided({})


def _slow_share(step, k, n, n_step=N_STEP, c=0.15):
    """Extra error of a stepped run that leaves a share c of its step uncorrected: y = (1 - c)(1 - K)^k + c."""
    idx = np.arange(n)
    return np.where(idx >= n_step, -c * step * (1 - (1 - k) ** np.clip(idx - n_step, 0, None)), 0.0)


def test_runs_sized_from_the_model_give_a_bound_where_the_transistors_stay_up():
    """A sign whose response stays at 0.15 of the step never reaches 10 %: run until its model (K = 0.08) has
    settled, it gives the bound that its run's end sets, flagged; the other sign, a plain first-order response of
    the same K against a faster model (K = 0.1, a shorter run), gives its figure. The runs differ in length (each
    its own tstop), the twin the longest."""
    from meas.step import settle_cycles, sign_figure, worst_decided
    k = 0.08
    y_up, y_dn = first_order_response(k, 300), first_order_response(0.1, 300)
    t_up, _, _ = t90_10(y_up, T)
    t_dn, _, _ = t90_10(y_dn, T)
    n_up = settle_cycles(y_up, k, 0.05, 3.0, 2, 2)
    n_dn = settle_cycles(y_dn, 0.1, 0.05, 3.0, 2, 2)
    assert (n_up, n_dn) == (38 + 4, 30 + 4)              # 3 / K: 37.5 and 30 cycles, the later than 5 %
    nu, nd = N_STEP + n_up, N_STEP + n_dn
    twin, params = make_run(step=0.0, residual=8 * PS, seed=3, n=nu)
    up, _ = make_run(k=k, step=10 * PS, residual=8 * PS, seed=1, n=nu, shared=_slow_share(10 * PS, k, nu))
    dn, _ = make_run(k=k, step=-10 * PS, residual=8 * PS, seed=2, n=nd)
    params = dict(params, tstop=nu * T, tstop_twin=nu * T, tstop_up=nu * T, tstop_dn=nd * T)
    res = analyse_twin(twin, up, dn, params)
    r_up = res.signs["up"]
    assert r_up.t90_10 is None and r_up.y[-1] == pytest.approx(0.15 + 0.85 * (1 - k) ** (r_up.y.size - 1), abs=1e-3)
    assert res.signs["dn"].t90_10 / T == pytest.approx(ln9_cycles(k), rel=0.01)
    up_v = sign_figure(t_up, r_up, T)
    dn_v = sign_figure(t_dn, res.signs["dn"], T)
    t_min = (r_up.short.n - 1 - r_up.short.k_hi) * T
    assert up_v[1] and up_v[2] == pytest.approx(t_min) and up_v[0] == pytest.approx((1 - t_up / t_min) * 100)
    want = abs(t_dn - res.signs["dn"].t90_10) / res.signs["dn"].t90_10 * 100      # the transistors 1.25 x slower
    assert not dn_v[1] and dn_v[0] == pytest.approx(want) and dn_v[0] == pytest.approx(20.0, rel=0.05)
    assert worst_decided({"up": up_v[:2], "dn": dn_v[:2]})[2]
    # the dn run claimed to be as long as the twin, but ended at its own length: short, a failure
    with pytest.raises(MeasError, match="short of tstop"):
        analyse_twin(twin, up, dn, dict(params, tstop_dn=nu * T))


def test_bench_run_lengths_follow_the_loop_constant_and_read_no_limit():
    b = _bench()
    assert not hasattr(b, "AGREE_MAX_PCT")                    # no row's limit in the bench
    assert (b.SETTLE_FRAC, b.N_TAU) == (0.05, 3.0)
    y = first_order_response(0.025, 400)
    t, k_hi, k_lo = t90_10(y, T)
    y_fast = first_order_response(0.05, 400)
    t_f, kh_f, kl_f = t90_10(y_fast, T)
    n = b.run_lengths({"up": (y, t, k_lo, k_hi), "dn": (y_fast, t_f, kl_f, kh_f)}, 0.025)
    assert n["up"] == 120 + b.N_TAIL + b.N_LATE90            # 3 / 0.025 (the fall to 5 % comes at 118.3)
    assert n["dn"] == 120 + b.N_TAIL + b.N_LATE90            # 3 / K = 120 is later than the faster one's 58.4
    assert n["twin"] == n["up"]
    n2 = b.run_lengths({"up": (y, t, k_lo, k_hi), "dn": (y, t, k_lo, k_hi)}, 0.05)
    assert n2["up"] == 119 + b.N_TAIL + b.N_LATE90           # K twice as large: the response's own 5 % is later
    with pytest.raises(MeasError, match="no 90-10 time"):
        b.run_lengths({"up": (y, t, k_lo, k_hi), "dn": (y, None, None, None)}, 0.025)
    with pytest.raises(MeasError, match="loop constant"):
        b.run_lengths({"up": (y, t, k_lo, k_hi), "dn": (y, t, k_lo, k_hi)}, 0.0)


def test_plot_of_a_run_with_a_bound(tmp_path):
    """The plot draws a sign that did not reach 10 % (labelled with the bound that its run's end gives)."""
    from meas.step import plot_step
    twin, up, dn, params = make_set(0.02, 0.08, n=60)
    res = analyse_twin(twin, up, dn, params)
    assert res.signs["up"].t90_10 is None
    png = plot_step(res, [("model", first_order_response(0.05, 60))], str(tmp_path / "p.png"))
    assert os.path.getsize(png) > 1000


@pytest.mark.parametrize("args", [["--params", "p.json"], ["--tstep-ps", "2"]])
def test_bench_has_no_switch_that_replaces_a_measurement(args, capsys):
    # block measurements from a file and another time step were switches of the bench: both are gone (argparse
    # refuses them, exit 2), so every figure that the bench prints comes from its own run
    b = _bench()
    with pytest.raises(SystemExit) as exc:
        b.main(args)
    assert exc.value.code == 2 and "unrecognized arguments" in capsys.readouterr().err


def test_bench_plot_needs_both_the_folder_and_the_file():
    b = _bench()
    for args in (["--dir", "x"], ["--plot", "x.png"]):
        with pytest.raises(MeasError, match="--plot and --dir go together"):
            b.main(args)


# ---------------------------------------------------------------- the model of the step decks' loop, the bandwidths

def test_params_of_deck_scales_only_the_line_gain():
    """The deck's loop holds nine stages where patap's holds eight: the band's slope at the lock point is 9/8 of the
    block measurements', its delay there and every other factor the same, so K is 9/8 of the bandwidth rows' K."""
    from model.loop import loop_k
    from model.params import Params
    b = _bench()
    p = Params.load(os.path.join(ROOT, "tests", "cases", "params_tt_0p70v_25c.json"))
    band, code, v = 5, 6, 0.27
    q = b.params_of_deck(p, band, v)
    assert q.kdl(band, v) == pytest.approx(9 / 8 * p.kdl(band, v), rel=1e-6)
    assert q.delay(band, v) == pytest.approx(p.delay(band, v), rel=1e-9)
    assert q.c_vctl(v) == pytest.approx(p.c_vctl(v), rel=1e-12)
    assert q.icp(code, v) == pytest.approx(p.icp(code, v), rel=1e-12)
    assert loop_k(q, band, v, code) / loop_k(p, band, v, code) == pytest.approx(9 / 8, rel=0.02)
    # twice the stages, about twice the slope (not the same, not 9/8): a factor of two is seen
    q2 = b.params_of_deck(p, band, v, stages=16)
    assert q2.kdl(band, v) == pytest.approx(2 * p.kdl(band, v), rel=1e-6)
    with pytest.raises(MeasError, match="must be positive"):
        b.params_of_deck(p, band, v, stages=0)


@pytest.mark.parametrize("k", [0.03, 0.06])
def test_equivalent_gain_of_a_known_first_order_response(k):
    """The first-order loop (1 - K)^n falls from 90 % to 10 % in ln 9 / -ln(1 - K) cycles: equivalent_gain gives K
    back, and a time twice as long about half of it."""
    b = _bench()
    t = t90_10(first_order_response(k, 400), T)[0]
    assert b.equivalent_gain(t, T) == pytest.approx(k, rel=0.01)
    assert b.equivalent_gain(2 * t, T) == pytest.approx(k / 2, rel=0.05)
    for bad in (None, 0.0, -t, math.nan):
        with pytest.raises(MeasError, match="no loop constant"):
            b.equivalent_gain(bad, T)


def test_deck_ic_carries_the_pump_levels_and_refuses_a_non_voltage():
    """The .ic card: vctl at the preset and each given pump net at its level under the macro's instance xcp; with
    none given, vctl alone (the decks before the pump's levels); a level that is not a voltage fails."""
    from meas.step import deck_ic
    d = StepDeck(band=5, icp=9, vctl0=0.31, step_s=0.0, pump_ic={"oa": 0.352, "dum": 0.309})
    card = deck_ic(d)
    assert card == ".ic v(xdut.vctl) = 0.310000 v(xdut.xcp.dum) = 0.309000 v(xdut.xcp.oa) = 0.352000"
    assert deck_ic(StepDeck(band=5, icp=9, vctl0=0.31, step_s=0.0)) == ".ic v(xdut.vctl) = 0.310000"
    assert card in step_deck(StepDeck(band=5, icp=9, vctl0=0.31, step_s=0.0, pump_ic={"oa": 0.352, "dum": 0.309}))
    for bad in (math.nan, 3.0, "0.3"):
        with pytest.raises(MeasError, match="not a voltage"):
            deck_ic(StepDeck(band=5, icp=9, vctl0=0.31, step_s=0.0, pump_ic={"oa": bad}))


def test_params_at_factors_keeps_the_offset_at_the_lock_point_alone():
    """Where the block measurements hold an offset table, the macro's K_PD already holds its slope: the set on the
    macro's factors keeps the offset at the lock point alone, so its K is the factors' K_PD K_DL / C."""
    from model.loop import loop_k
    from model.params import Params
    b = _bench()
    p = Params.load(os.path.join(ROOT, "tests", "cases", "params_tt_0p70v_25c.json"))
    d = p.to_dict()
    d.update(offset_vctl_v=[0.2, 0.3, 0.4], offset_s_table=[0.4e-12, 0.0, -0.5e-12])
    p = Params(**d)
    band, code, v = 5, 6, 0.27
    fac = {"kdl_s_per_v": 1.2 * p.kdl(band, v), "kpd_c_per_s": 70e-6, "c_f": 320e-15, "k": None}
    q = b.params_at_factors(p, band, code, v, fac)
    assert q.offset_vctl_v is None and q.offset_s == pytest.approx(p.offset(v), abs=1e-18)
    assert loop_k(q, band, v, code) == pytest.approx(70e-6 * fac["kdl_s_per_v"] / 320e-15, rel=1e-6)
