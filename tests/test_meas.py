"""Tests of the meas package and benches/loop_post.py on signals with known answers.

Synthesised runs: ramped square waves (20 ps linear edges) on irregular, seeded sample times, so that linear
interpolation gives the edge times exactly. Hand-written inputs are in tests/cases/; the runs that the tests
synthesise are written to pytest's tmp folders.
"""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import (  # noqa: E402
    MeasError,
    analyse_loop,
    fit_gain,
    crossings,
    phase_errors,
    read_params,
    read_waves,
    sampler_bits,
    settle_time,
    tap_errors,
)
from meas.loop import SIGNALS  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
POST = os.path.join(ROOT, "benches", "loop_post.py")
VDD = 0.7
T = 250e-12
PS = 1e-12
TR = 20e-12       # edge ramp
T0 = 100e-12      # first ref edge


# ---------------------------------------------------------------- synthesis helpers

def sample_times(tstop, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 1.7e-12, int(tstop / 0.3e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < tstop]
    return np.append(t, tstop)


def square(t, rises, falls, start_high=False):
    """Piecewise-linear wave: 0 <-> VDD with ramps of TR centred on the given edge times."""
    edges = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    bt = [t[0] - 1e-9]
    bv = [VDD if start_high else 0.0]
    for te, up in edges:
        bt += [te - TR / 2, te + TR / 2]
        bv += [0.0 if up else VDD, VDD if up else 0.0]
    bt.append(t[-1] + 1e-9)
    bv.append(bv[-1])
    return np.interp(t, bt, bv)


def vctl_ripple(t):
    """The pump's kick at every ref edge as a 10 mV sawtooth of zero mean over each period."""
    x = (t - T0) / T
    return 0.01 * (x - np.floor(x) - 0.5)


def make_run(n=50, e=7 * PS, p0=4 * PS, fb_duty=0.5, wrong=None, drop_fb=(), extra_fb=(), fb_stop=None,
             seed=1, vctl_slope=0.0):
    """A synthetic lock run. Ref rises at r_k = T0 + k T (k = 0..n-1); fb at r_k + e_k; phb0 at r_k + p0.
    wrong: {k: (b0, b1, b2, b3)} sampler levels around r_k (otherwise 0, 1, 1, 0; bits 1 and 3 are not judged).
    vctl: 0.35 V + vctl_slope (V/s) * t + vctl_ripple(t).
    Returns (waves, params, ref rise times, fb rise times)."""
    tstop = T0 + n * T
    t = sample_times(tstop, seed)
    r = T0 + T * np.arange(n)
    e = np.broadcast_to(np.asarray(e, dtype=float), (n,)).copy()
    f = r + e
    keep = np.ones(n, bool)
    for k in drop_fb:
        keep[k] = False
    if fb_stop is not None:
        keep[fb_stop:] = False
    fr, ff = list(f[keep]), list(f[keep] + fb_duty * T)
    for x in extra_fb:   # a narrow extra pulse
        fr.append(x)
        ff.append(x + 3 * TR)
    q = r + p0
    waves = {
        "time": t,
        "ref": square(t, r, r + T / 2),
        "fb": square(t, fr, ff),
        "phb0": square(t, q, q + T / 2),
        "vctl": 0.35 + vctl_slope * t + vctl_ripple(t),
    }
    base = (0, 1, 1, 0)
    wrong = wrong or {}
    for j in range(4):
        lo_rise, lo_fall = [], []
        for k, pat in sorted(wrong.items()):
            if pat[j] != base[j]:
                a, b = r[k] - T / 4, r[k] + T / 4
                lo_rise.append(a)
                lo_fall.append(b)
        if base[j]:
            waves[f"smp{j}"] = square(t, lo_fall, lo_rise, start_high=True)
        else:
            waves[f"smp{j}"] = square(t, lo_rise, lo_fall)
    params = {"vdd": VDD, "period": T, "window_cycles": 20, "tstop": tstop}
    return waves, params, r, f


def write_run(folder, waves, params, header_names=None):
    names = header_names or ["time"] + [f"v(xdut.{s})" for s in SIGNALS]
    data = np.column_stack([waves["time"]] + [waves[s] for s in SIGNALS])
    with open(os.path.join(folder, "loop.txt"), "w") as fh:
        fh.write(" " + " ".join(names) + "\n")
        np.savetxt(fh, data, fmt="%.10e")
    with open(os.path.join(folder, "loop.params"), "w") as fh:
        for k, v in params.items():
            fh.write(f"{k} = {v:.9e}\n")


def run_post(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    p = subprocess.run([sys.executable, POST, *args], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=60)
    figs = {}
    for line in p.stdout.splitlines():
        name, _, val = line.partition(" = ")
        figs[name.strip()] = float(val)
    return p, figs


# ---------------------------------------------------------------- crossings

def test_crossings_rising_and_falling_on_irregular_samples():
    t = sample_times(2e-9, seed=3)
    rises = np.array([0.1e-9, 0.6e-9, 1.1e-9, 1.6e-9]) + 0.0123e-12
    falls = rises + 0.3e-9                      # 60 % duty, so a rising/falling swap is visible
    v = square(t, rises, falls)
    up = crossings(t, v, VDD / 2, rising=True)
    down = crossings(t, v, VDD / 2, rising=False)
    np.testing.assert_allclose(up, rises, atol=1e-16)
    np.testing.assert_allclose(down, falls, atol=1e-16)


def test_crossings_interpolates_between_samples():
    t = np.array([0.0, 1e-12, 3e-12, 4e-12])
    v = np.array([0.0, 0.2, 0.5, 0.7])
    assert crossings(t, v, 0.35)[0] == pytest.approx(2.0e-12, abs=1e-18)
    # a level other than vdd/2 moves the answer: 0.2 is reached at the second sample exactly
    assert crossings(t, v, 0.2)[0] == pytest.approx(1.0e-12, abs=1e-18)


def test_crossings_hysteresis_ignores_a_glitch():
    t = np.linspace(0, 100e-12, 101)
    # rises at 10 ps, dips back under vdd/2 (to 0.32 V) and recovers: one edge with hysteresis, two without
    bt = [0, 5e-12, 15e-12, 40e-12, 45e-12, 50e-12, 100e-12]
    bv = [0, 0, VDD, VDD, 0.32, VDD, VDD]
    v = np.interp(t, bt, bv)
    assert crossings(t, v, VDD / 2).size == 2
    got = crossings(t, v, VDD / 2, hyst=0.1 * VDD)
    assert got.size == 1 and got[0] == pytest.approx(10e-12, abs=1e-18)


# ---------------------------------------------------------------- phase error pairing

@pytest.mark.parametrize("delay", [7 * PS, -7 * PS])
def test_phase_error_sign(delay):
    r = T0 + T * np.arange(30)
    pe = phase_errors(r, r + delay, T)
    np.testing.assert_allclose(pe.e / PS, delay / PS, atol=1e-9)
    assert pe.ref_index[0] == (1 if delay > 0 else 2)   # first fb edge after the first two ref edges


def test_phase_error_fb_at_half_rate_fails():
    r = T0 + T * np.arange(30)
    with pytest.raises(MeasError, match="no fb edge"):
        phase_errors(r, r[::2] + 7 * PS, T)


def test_phase_error_period_factor_two_fails():
    r = T0 + 2 * T * np.arange(30)     # ref at twice the stated period T, fb one T late
    with pytest.raises(MeasError, match="can't pair"):
        phase_errors(r, r + T, T)


def test_tap_error_pairs_one_period_back():
    r = T0 + T * np.arange(30)
    q = r + 4 * PS
    f = r[5:] + 7 * PS
    np.testing.assert_allclose(tap_errors(f, q, T) / PS, 3.0, atol=1e-9)
    np.testing.assert_allclose(tap_errors(f, r + 10 * PS, T) / PS, -3.0, atol=1e-9)


def test_tap_error_missing_phb0_fails():
    r = T0 + T * np.arange(30)
    with pytest.raises(MeasError, match="can't pair"):
        tap_errors(r[5:] + 7 * PS, r[:3] + 4 * PS, T)


def test_tap_error_two_fb_on_one_phb0_fails():
    r = T0 + T * np.arange(30)
    f = np.sort(np.append(r[5:] + 7 * PS, r[12] + 17 * PS))
    with pytest.raises(MeasError, match="one to one"):
        tap_errors(f, r + 4 * PS, T)


def test_sampler_bits_threshold_and_range():
    t = np.array([0.0, 1e-9])
    bits = sampler_bits(t, [np.array([0.36, 0.36]), np.array([0.34, 0.34])], [0.5e-9], VDD)
    assert bits.tolist() == [[1, 0]]
    with pytest.raises(MeasError, match="outside the run"):
        sampler_bits(t, [np.zeros(2)], [1.5e-9], VDD)


def test_settle_time_takes_the_last_violation_not_the_largest():
    tc = np.arange(10) * 1.0
    # a large error early, a smaller violation later: the later one sets the time
    assert settle_time(tc, np.array([9, 0, 0, 1.5, 0, 0, 0, 0, 0, 0]) * PS, 0.0) == 4.0
    # the same values in the other order: the 9 ps is now the last violation
    assert settle_time(tc, np.array([1.5, 0, 0, 9, 0, 0, 0, 0, 0, 0]) * PS, 0.0) == 4.0
    assert settle_time(tc, np.array([1.5, 0, 0, 0, 0, 0, 9, 0, 0, 0]) * PS, 0.0) == 7.0
    assert settle_time(tc, np.zeros(10), 0.0) == 0.0
    assert settle_time(tc, np.array([0] * 9 + [1.0]) * PS, 0.0) is None


# ---------------------------------------------------------------- whole-run analysis

@pytest.mark.parametrize("delay", [7 * PS, -7 * PS])
def test_locked_run_known_answers(delay):
    p0 = 4 * PS * np.sign(delay)         # static error +3 ps, then -3 ps
    waves, params, r, f = make_run(e=delay, p0=p0)
    res = analyse_loop(waves, params)
    fig = res.figures()
    assert fig["final_error_ps"] == pytest.approx(delay / PS, abs=1e-3)
    assert fig["start_error_ps"] == pytest.approx(7.0, abs=1e-3)
    assert fig["error_pp_ps"] == pytest.approx(0.0, abs=1e-3)
    assert fig["static_error_ps"] == pytest.approx(3.0, abs=1e-3)
    assert res.static_error_signed / PS == pytest.approx((delay - p0) / PS, abs=1e-3)
    assert fig["vctl_drift_mv"] == pytest.approx(0.0, abs=0.01)    # the ripple averages out
    assert fig["order_ok"] == 1 and fig["locked"] == 1 and res.unlocked_because == ()
    assert res.cycles.ref_index[0] == (1 if delay > 0 else 2)
    assert fig["settle_ns"] == pytest.approx(res.cycles.t_fb[0] * 1e9, abs=1e-9)
    # window: the last 20 cycles, ending at the last ref edge
    assert res.cycles.ref_index[res.window][-1] == len(r) - 1
    assert res.cycles.ref_index[res.window].size == 20


def test_rising_falling_swap_caught():
    # fb duty 30 %: its falling edges are 50 ps earlier relative to ref's than its rising edges
    waves, params, _, _ = make_run(e=7 * PS, fb_duty=0.3)
    assert analyse_loop(waves, params).final_error / PS == pytest.approx(7.0, abs=1e-3)
    # ref inverted (its rising edges where the real falling edges are) moves e by half a period
    swapped = dict(waves, ref=VDD - waves["ref"])
    assert analyse_loop(swapped, params).final_error / PS == pytest.approx(7.0 - 125.0, abs=1e-3)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_period_factor_two_in_params_fails(factor):
    waves, params, _, _ = make_run()
    params["period"] = T * factor
    with pytest.raises(MeasError, match="period"):
        analyse_loop(waves, params)


@pytest.mark.parametrize("rising", [True, False])
def test_static_error_is_the_window_mean(rising):
    e = np.full(50, 30.0)
    ramp = np.linspace(7.0, 7.5, 20)
    e[30:] = ramp if rising else ramp[::-1]           # mean 7.25, first and last 7.0 / 7.5 either way
    waves, params, _, _ = make_run(e=e * PS, p0=4 * PS)
    fig = analyse_loop(waves, params).figures()
    assert fig["static_error_ps"] == pytest.approx(3.25, abs=1e-3)
    assert fig["final_error_ps"] == pytest.approx(7.25, abs=1e-3)


def test_period_three_percent_off_fails():
    waves, params, _, _ = make_run()
    params["period"] = T * 1.03
    with pytest.raises(MeasError, match="mean ref period"):
        analyse_loop(waves, params)


@pytest.mark.parametrize("first,second", [(40, 30), (30, 40)])
def test_start_error_is_the_first_full_cycle(first, second):
    e = np.full(50, 7.0)
    e[0], e[1], e[2] = 60.0, first, second     # cycle 0 (fb edge before ref[1]) is not a full cycle
    waves, params, _, _ = make_run(e=e * PS)
    assert analyse_loop(waves, params).figures()["start_error_ps"] == pytest.approx(first, abs=1e-3)


def test_start_error_magnitude_when_fb_early():
    e = np.full(50, -7.0)
    e[1], e[2] = -40.0, -35.0   # fb for ref[1] comes before ref[1]: the first full cycle is ref[2]'s
    waves, params, _, _ = make_run(e=e * PS)
    assert analyse_loop(waves, params).figures()["start_error_ps"] == pytest.approx(35.0, abs=1e-3)


@pytest.mark.parametrize("pp,locked", [(1.5, 0), (0.5, 1)])
@pytest.mark.parametrize("rising", [True, False])
def test_wander_sets_lock(pp, locked, rising):
    e = np.full(50, 7.0)
    ramp = np.linspace(0.0, pp, 20)
    e[30:] = 7.0 + (ramp if rising else ramp[::-1])    # max last or max first in the window
    waves, params, _, _ = make_run(e=e * PS)
    fig = analyse_loop(waves, params).figures()
    assert fig["error_pp_ps"] == pytest.approx(pp, abs=1e-3)
    assert fig["locked"] == locked
    assert fig["order_ok"] == 1


def test_wander_before_the_window_does_not_count():
    e = np.full(50, 7.0)
    e[10:29] = 12.0
    waves, params, _, f = make_run(e=e * PS)
    res = analyse_loop(waves, params)
    assert res.figures()["locked"] == 1
    assert res.figures()["static_error_ps"] == pytest.approx(3.0, abs=1e-3)
    assert res.settle == pytest.approx(f[29], abs=1e-18)


@pytest.mark.parametrize("k", [30, 40, 49])
def test_sampler_pattern_wrong_in_one_window_cycle(k):
    waves, params, r, _ = make_run(wrong={k: (1, 0, 0, 0)})
    res = analyse_loop(waves, params)
    assert res.figures()["order_ok"] == 0 and res.figures()["locked"] == 0
    np.testing.assert_allclose(res.bad_order_times, [r[k]], atol=1e-18)
    assert res.figures()["error_pp_ps"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("pattern", [(1, 0, 1, 0), (1, 1, 1, 1), (0, 0, 0, 0), (0, 1, 0, 1)])
def test_sampler_pattern_wrong_everywhere(pattern):
    waves, params, _, _ = make_run(wrong={k: pattern for k in range(50)})
    assert analyse_loop(waves, params).figures()["locked"] == 0


@pytest.mark.parametrize("pattern", [(0, 0, 1, 1), (0, 0, 1, 0), (0, 1, 1, 1)])
def test_sampler_bang_bang_taps_are_not_judged(pattern):
    # taps 4 and 8 (smp1, smp3) sit on the sampling edge at lock: either level is a lock
    waves, params, _, _ = make_run(wrong={k: pattern for k in range(0, 50, 3)})
    assert analyse_loop(waves, params).figures()["order_ok"] == 1


def test_sampler_pattern_wrong_before_the_window_is_ignored():
    waves, params, _, _ = make_run(wrong={10: (1, 0, 1, 0)})
    assert analyse_loop(waves, params).figures()["locked"] == 1


def test_settle_from_a_decay():
    k = np.arange(50)
    e = 7.0 + 30.0 * 0.8 ** k
    waves, params, _, f = make_run(e=e * PS)
    res = analyse_loop(waves, params)
    final = e[30:].mean()
    last_bad = np.nonzero(np.abs(e[1:] - final) >= 1.0)[0][-1] + 1   # cycles start at ref[1]
    assert res.figures()["settle_ns"] == pytest.approx(f[last_bad + 1] * 1e9, abs=1e-9)
    assert res.figures()["locked"] == 1


def test_missing_fb_edge_fails():
    waves, params, _, _ = make_run(drop_fb=(25,))
    with pytest.raises(MeasError, match="no fb edge"):
        analyse_loop(waves, params)


def test_extra_fb_edge_fails():
    waves, params, r, _ = make_run(extra_fb=(T0 + 25 * T + 90 * PS,))
    with pytest.raises(MeasError, match="one to one"):
        analyse_loop(waves, params)


def test_fb_that_stops_fails():
    waves, params, _, _ = make_run(fb_stop=45)
    with pytest.raises(MeasError, match="has no fb edge"):
        analyse_loop(waves, params)


def test_too_few_edges_fails():
    waves, params, _, _ = make_run(n=21)    # window 20 needs 22 edges
    with pytest.raises(MeasError, match="window_cycles"):
        analyse_loop(waves, params)


def test_missing_param_fails():
    waves, params, _, _ = make_run()
    del params["window_cycles"]
    with pytest.raises(MeasError, match="window_cycles"):
        analyse_loop(waves, params)


def test_short_run_fails_tstop():
    waves, params, _, _ = make_run()
    params["tstop"] += 1e-9
    with pytest.raises(MeasError, match="tstop"):
        analyse_loop(waves, params)


# ---------------------------------------------------------------- readers (hand-written cases)

def test_read_waves_by_suffix():
    w = read_waves(os.path.join(CASES, "loop_tiny.txt"), SIGNALS)
    assert set(w) == {"time"} | set(SIGNALS)
    assert crossings(w["time"], w["ref"], 0.35)[0] == pytest.approx(2.0e-12, abs=1e-18)
    assert crossings(w["time"], w["fb"], 0.35, rising=False)[0] == pytest.approx(2.5e-12, abs=1e-18)
    assert crossings(w["time"], w["phb0"], 0.35)[0] == pytest.approx(4.5e-12, abs=1e-18)
    assert w["smp1"].tolist() == [0.7] * 5 and w["smp3"].tolist() == [0.0] * 5


@pytest.mark.parametrize("case,match", [
    ("loop_garbled.txt", "garbled"),
    ("loop_short_row.txt", "garbled"),
    ("loop_no_smp3.txt", "no column for smp3"),
    ("loop_two_fb.txt", "2 columns end in fb"),
    ("loop_backwards.txt", "backwards"),
    ("no_such_file.txt", "no such file"),
])
def test_read_waves_bad_inputs_fail(case, match):
    with pytest.raises(MeasError, match=match):
        read_waves(os.path.join(CASES, case), SIGNALS)


def test_read_params():
    p = read_params(os.path.join(CASES, "loop.params"))
    assert p == {"vdd": 0.7, "period": 2.5e-10, "window_cycles": 40.0, "tstop": 8e-12}
    with pytest.raises(MeasError, match="not a 'name = value' line"):
        read_params(os.path.join(CASES, "garbled.params"))
    with pytest.raises(MeasError, match="not a number"):
        read_params(os.path.join(CASES, "nonnumeric.params"))
    with pytest.raises(MeasError, match="no such file"):
        read_params(os.path.join(CASES, "missing.params"))


# ---------------------------------------------------------------- loop_post.py, end to end

def test_post_prints_figures_and_plots(tmp_path):
    waves, params, _, _ = make_run(e=-7 * PS, p0=-3 * PS)
    write_run(tmp_path, waves, params)
    png = tmp_path / "plots" / "lock.png"
    p, figs = run_post(tmp_path, "--plot", str(png))
    assert p.returncode == 0, p.stderr
    assert figs["locked"] == 1 and figs["order_ok"] == 1
    assert figs["final_error_ps"] == pytest.approx(-7.0, abs=1e-3)
    assert figs["static_error_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figs["start_error_ps"] == pytest.approx(7.0, abs=1e-3)
    assert set(figs) == {"start_error_ps", "static_error_ps", "error_pp_ps", "final_error_ps", "order_ok",
                         "vctl_drift_mv", "locked", "settle_ns"}   # a constant error: no transient, so no gain_fit
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_post_not_locked_prints_zero_lock(tmp_path):
    e = np.full(50, 7.0)
    e[40] = 8.5
    waves, params, _, _ = make_run(e=e * PS)
    write_run(tmp_path, waves, params)
    p, figs = run_post(tmp_path)
    assert p.returncode == 0, p.stderr
    assert figs["locked"] == 0 and figs["error_pp_ps"] == pytest.approx(1.5, abs=1e-3)


def test_post_not_settled_prints_unlocked_without_settle(tmp_path):
    e = np.full(50, 7.0)
    e[49] = 9.0
    waves, params, _, _ = make_run(e=e * PS)
    write_run(tmp_path, waves, params)
    p, figs = run_post(tmp_path)
    assert p.returncode == 0 and "settle_ns not printed" in p.stderr
    assert figs["locked"] == 0 and "settle_ns" not in figs


def test_post_missing_file_fails(tmp_path):
    p, figs = run_post(tmp_path)
    assert p.returncode != 0 and "no such file" in p.stderr and not figs
    waves, params, _, _ = make_run()
    write_run(tmp_path, waves, params)
    os.remove(tmp_path / "loop.txt")
    p, figs = run_post(tmp_path)
    assert p.returncode != 0 and "loop.txt: no such file" in p.stderr and not figs


def test_post_missing_column_fails(tmp_path):
    waves, params, _, _ = make_run()
    names = ["time"] + [f"v(xdut.{s})" for s in SIGNALS]
    names[3] = "v(xdut.phb1)"
    write_run(tmp_path, waves, params, header_names=names)
    p, figs = run_post(tmp_path)
    assert p.returncode != 0 and "no column for phb0" in p.stderr and not figs


def test_post_garbled_line_fails(tmp_path):
    waves, params, _, _ = make_run()
    write_run(tmp_path, waves, params)
    path = tmp_path / "loop.txt"
    lines = path.read_text().splitlines(True)
    lines[5000] = lines[5000].replace("e-", "e-x", 1)
    path.write_text("".join(lines))
    p, figs = run_post(tmp_path)
    assert p.returncode != 0 and "garbled" in p.stderr and not figs


def test_post_garbled_params_fails(tmp_path):
    waves, params, _, _ = make_run()
    write_run(tmp_path, waves, params)
    shutil.copy(os.path.join(CASES, "garbled.params"), tmp_path / "loop.params")
    p, figs = run_post(tmp_path)
    assert p.returncode != 0 and "loop.params:2" in p.stderr and not figs


def test_post_truncated_run_fails(tmp_path):
    waves, params, _, _ = make_run()
    cut = waves["time"] < 0.8 * params["tstop"]
    write_run(tmp_path, {k: v[cut] for k, v in waves.items()}, params)
    p, figs = run_post(tmp_path)
    assert p.returncode != 0 and "tstop" in p.stderr and not figs


# --- lock means lock: the static error within the specification's 5 ps and a control at rest, besides a still
# --- error and the taps in order

@pytest.mark.parametrize("static,locked", [(4.9, 1), (5.1, 0), (51.6, 0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_static_offset_sets_lock(static, locked, sign):
    # the error holds still at 7 ps and the taps are in order: only the static error decides
    waves, params, _, _ = make_run(e=7 * PS, p0=7 * PS - sign * static * PS)
    res = analyse_loop(waves, params)
    fig = res.figures()
    assert fig["static_error_ps"] == pytest.approx(static, abs=1e-3)
    assert res.static_error_signed / PS == pytest.approx(sign * static, abs=1e-3)
    assert fig["error_pp_ps"] == pytest.approx(0.0, abs=1e-3) and fig["order_ok"] == 1
    assert fig["locked"] == locked
    assert any("static error" in w for w in res.unlocked_because) == (not locked)


@pytest.mark.parametrize("drift_mv,locked", [(3.0, 1), (6.5, 1), (7.5, 0), (12.0, 0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_vctl_drift_sets_lock(drift_mv, locked, sign):
    # vctl on a straight line (plus the per-cycle ripple) while the error holds still: only the drift decides;
    # the fitted drift runs over the window's 19 cycle steps
    slope = sign * drift_mv * 1e-3 / (19 * T)
    waves, params, _, _ = make_run(e=7 * PS, vctl_slope=slope)
    res = analyse_loop(waves, params)
    fig = res.figures()
    assert fig["vctl_drift_mv"] == pytest.approx(drift_mv, abs=0.02)
    assert res.vctl_drift * 1e3 == pytest.approx(sign * drift_mv, abs=0.02)
    assert fig["error_pp_ps"] == pytest.approx(0.0, abs=1e-3) and fig["order_ok"] == 1
    assert fig["locked"] == locked
    assert any("vctl drift" in w for w in res.unlocked_because) == (not locked)


def test_vctl_drift_is_the_window_fit_not_the_run():
    # vctl falls 40 mV before the window, then holds: the drift over the window is zero
    n = 50
    waves, params, r, _ = make_run(n=n)
    t = waves["time"]
    waves["vctl"] = 0.35 + 0.04 * np.clip((r[25] - t) / (r[25] - r[0]), 0, 1) + vctl_ripple(t)
    assert analyse_loop(waves, params).figures()["vctl_drift_mv"] == pytest.approx(0.0, abs=0.01)
    # an exponential settling over the window: the fitted line's change, checked against numpy's fit
    waves["vctl"] = 0.35 - 0.02 * np.exp(-(t - r[30]) / 2e-9)
    res = analyse_loop(waves, params)
    c = res.cycles.t_ref[res.window]
    tt = np.linspace(0, 1, 2001)
    means = [np.mean(0.35 - 0.02 * np.exp(-(x - T / 2 + T * tt - r[30]) / 2e-9)) for x in c]
    want = np.polyfit(np.arange(c.size), means, 1)[0] * (c.size - 1)
    assert res.vctl_drift == pytest.approx(want, rel=1e-3)
    assert want > 0.007     # over the bound: not locked
    assert res.figures()["locked"] == 0


def test_vctl_drift_bad_input_fails():
    from meas.loop import vctl_drift
    t = np.linspace(0, 10 * T, 1001)
    v = np.full(t.size, 0.3)
    assert vctl_drift(t, v, T * np.arange(1, 9), T)[0] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasError, match="outside the run"):
        vctl_drift(t, v, T * np.arange(0, 9), T)     # the first cycle starts before the run
    with pytest.raises(MeasError, match="at least 2"):
        vctl_drift(t, v, [5 * T], T)
    bad = v.copy()
    bad[500] = np.nan
    with pytest.raises(MeasError, match="non-finite"):
        vctl_drift(t, bad, T * np.arange(1, 9), T)


@pytest.mark.parametrize("case,want", [
    ("loop_drift", {"locked": 0, "vctl_drift_mv": 12.0, "error_pp_ps": 0.6, "final_error_ps": 3.3,
                    "static_error_ps": 2.3, "order_ok": 1}),
    ("loop_offset", {"locked": 0, "vctl_drift_mv": 0.0, "error_pp_ps": 0.0, "final_error_ps": -2.0,
                     "static_error_ps": 51.6, "order_ok": 1}),
])
def test_post_written_cases_known_answers(tmp_path, case, want):
    shutil.copy(os.path.join(CASES, case + ".txt"), tmp_path / "loop.txt")
    shutil.copy(os.path.join(CASES, case + ".params"), tmp_path / "loop.params")
    p, figs = run_post(tmp_path)
    assert p.returncode == 0, p.stderr
    for name, val in want.items():
        assert figs[name] == pytest.approx(val, abs=1e-3), name
    assert "locked = 0:" in p.stderr


def test_post_until_reads_a_shorter_run(tmp_path):
    # the error steps from 3 ps to 3.8 ps at cycle 40: over the last 20 cycles of 50 the error varies by 0.8 ps;
    # cut after cycle 35 (tstop at ref[36]) the window is cycles 16..35, where it holds still at 3 ps
    e = np.full(50, 3.0)
    e[40:] = 3.8
    waves, params, r, _ = make_run(e=e * PS)
    write_run(tmp_path, waves, params)
    p, figs = run_post(tmp_path)
    assert p.returncode == 0 and figs["error_pp_ps"] == pytest.approx(0.8, abs=1e-3)
    p, figs = run_post(tmp_path, "--until", f"{r[36] * 1e9:.6f}")
    assert p.returncode == 0, p.stderr
    assert figs["error_pp_ps"] == pytest.approx(0.0, abs=1e-3) and figs["final_error_ps"] == pytest.approx(3.0, abs=1e-3)
    short, sparams, _, _ = make_run(n=36, e=e[:36] * PS)
    want = analyse_loop(short, sparams).figures()
    for name in ("static_error_ps", "final_error_ps", "start_error_ps", "locked"):
        assert figs[name] == pytest.approx(want[name], abs=1e-3), name
    p, figs = run_post(tmp_path, "--until", "1000")
    assert p.returncode != 0 and "outside the run" in p.stderr and not figs


def test_post_written_case_garbled_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "loop_offset.params"), tmp_path / "loop.params")
    lines = open(os.path.join(CASES, "loop_offset.txt")).read().splitlines(True)
    lines[100] = lines[100].replace("e-", "e-x", 1)
    (tmp_path / "loop.txt").write_text("".join(lines))
    p, figs = run_post(tmp_path)
    assert p.returncode != 0 and "garbled" in p.stderr and not figs
    (tmp_path / "loop.txt").write_text("".join(lines[:1] + lines[101:]))   # the first 100 rows missing
    p, figs = run_post(tmp_path)
    assert p.returncode != 0 and "need at least window_cycles + 2" in p.stderr and not figs


# --- the release time t_start: cycles before it (the bench's start-up) are not read ---

def test_t_start_skips_start_up_cycles_and_takes_the_release_error():
    e = np.full(50, 3.0)
    e[:6] = 200.0        # start-up: fb more than half a period from ref, which can't be paired
    e[6:10] = 31.0       # held at the preset before the release
    e[10] = 30.0         # the first cycle at the release
    e[11:] = np.linspace(20.0, 3.0, 39)
    waves, params, r, _ = make_run(e=e * PS)
    with pytest.raises(MeasError):
        analyse_loop(waves, params)
    params["t_start"] = float(r[10])
    res = analyse_loop(waves, params)
    assert res.figures()["start_error_ps"] == pytest.approx(30.0, abs=0.05)


def test_t_start_outside_the_run_fails():
    waves, params, _, _ = make_run()
    params["t_start"] = params["tstop"] * 2
    with pytest.raises(MeasError, match="t_start"):
        analyse_loop(waves, params)


# ---------------------------------------------------------------- gain fit

@pytest.mark.parametrize("k", [0.03, 0.06, 0.12])
@pytest.mark.parametrize("sign", [1, -1])
def test_fit_gain_known_decay(k, sign):
    n = np.arange(200)
    e = 1.5e-12 + sign * 30e-12 * (1 - k) ** n
    got, used = fit_gain(e, 1.5e-12)
    assert got == pytest.approx(k, rel=1e-6)
    assert used >= 5


def test_fit_gain_tells_a_factor_of_two():
    n = np.arange(200)
    e = 30e-12 * 0.95 ** n
    got, _ = fit_gain(e, 0.0)
    assert got == pytest.approx(0.05, rel=1e-6) and abs(got - 0.1) > 0.04


def test_fit_gain_nothing_to_fit_and_ringing():
    assert fit_gain(np.full(50, 2e-12), 0.0) == (None, 0)     # start deviation under 5 ps
    n = np.arange(100)
    ring = 30e-12 * (-0.9) ** n                               # crosses its final value every cycle
    with pytest.raises(MeasError):
        fit_gain(ring, 0.0)
    with pytest.raises(MeasError):
        fit_gain(np.array([]), 0.0)


def test_post_prints_gain_of_a_locking_transient(tmp_path):
    k = np.arange(150)
    e = 1.0 + 30.0 * 0.9 ** k          # settled long before the 20-cycle window at the end
    waves, params, _, _ = make_run(n=150, e=e * PS)
    write_run(tmp_path, waves, params)
    p, figs = run_post(tmp_path)
    assert p.returncode == 0, p.stderr
    assert figs["gain_fit"] == pytest.approx(0.1, rel=1e-3)


# ---- meas/linesweep.py: the line's capacitance on vctl, the sparse bands ----

def _cap_waves(c_of_v, vctl, period, leak=2e-9, ripple=5e-6, copies=1):
    """The vctl source's current of a line whose charge on vctl is Q(v) = integral of c_of_v, held at each value
    of vctl (linesweep.schedule's holds), with a switching ripple of zero mean over a period and a leakage."""
    from meas.linesweep import RAMP_S, schedule
    holds, tstop = schedule(vctl, period)
    t = np.linspace(0.0, tstop, 40001)
    v = np.interp(t, [x for a, b in holds for x in (a, b)], [x for x in vctl for _ in (0, 1)])
    vv = np.linspace(0, 1, 2001)
    q_of_v = np.concatenate([[0], np.cumsum(0.5 * (c_of_v(vv[1:]) + c_of_v(vv[:-1])) * np.diff(vv))])
    q = copies * (np.interp(v, vv, q_of_v) + leak * t) + ripple * period / (2 * np.pi) * np.sin(2 * np.pi * t / period)
    i_into = np.gradient(q, t)
    assert RAMP_S > 0
    return t, -i_into, holds


def test_line_capacitance_known_answer_and_copies():
    from meas.linesweep import line_capacitance
    vctl = [0.1, 0.2, 0.35, 0.5]
    per = 250e-12
    c = lambda v: 100e-15 + 200e-15 * v          # noqa: E731  (chord between a and b: 100f + 100f (a + b))
    t, i, holds = _cap_waves(c, vctl, per)
    out = line_capacitance(t, i, holds, vctl, per)
    for (vm, cm), a, b in zip(out, vctl, vctl[1:]):
        assert vm == pytest.approx(0.5 * (a + b))
        assert cm == pytest.approx(100e-15 + 100e-15 * (a + b), rel=0.01)
    t2, i2, _ = _cap_waves(c, vctl, per, copies=2)
    out2 = line_capacitance(t2, i2, holds, vctl, per, copies=2)
    assert [x[1] for x in out2] == pytest.approx([x[1] for x in out], rel=0.01)
    # a factor of two in the current is a factor of two in C; the leakage alone gives no capacitance
    assert line_capacitance(t, 2 * i, holds, vctl, per)[0][1] == pytest.approx(2 * out[0][1], rel=0.01)


def test_line_capacitance_descending_values_and_leakage_removed():
    from meas.linesweep import line_capacitance
    vctl = [0.5, 0.3, 0.1]
    per = 300e-12
    t, i, holds = _cap_waves(lambda v: 150e-15 + 0 * v, vctl, per, leak=20e-9)
    out = line_capacitance(t, i, holds, vctl, per)
    assert [x[1] for x in out] == pytest.approx([150e-15, 150e-15], rel=0.01)
    assert [x[0] for x in out] == pytest.approx([0.4, 0.2])


def test_line_capacitance_bad_input_fails():
    from meas.linesweep import line_capacitance
    vctl = [0.1, 0.3]
    per = 250e-12
    t, i, holds = _cap_waves(lambda v: 100e-15 + 0 * v, vctl, per)
    with pytest.raises(MeasError, match="not positive"):      # the current's sign swapped
        line_capacitance(t, -i, holds, vctl, per)
    bad = i.copy()
    bad[10] = np.nan
    with pytest.raises(MeasError, match="not finite"):
        line_capacitance(t, bad, holds, vctl, per)
    with pytest.raises(MeasError, match="equal length"):
        line_capacitance(t, i[:-1], holds, vctl, per)
    with pytest.raises(MeasError, match="one hold"):
        line_capacitance(t, i, holds[:1], vctl, per)
    with pytest.raises(MeasError, match="shorter than a period"):
        line_capacitance(t, i, holds, vctl, 10 * per)
    with pytest.raises(MeasError, match="equal"):
        line_capacitance(t, i, holds, [0.1, 0.1], per)


def test_sparse_band_rules():
    from meas.linesweep import _fill_ends, _predicted_range, _reaches
    assert _predicted_range([0, 1, 2], [None, None, None], 0) is None
    # one band before: its own range; two: scaled by their step
    assert _predicted_range([3, 4], [[120e-12, 100e-12], None], 1) == pytest.approx((100e-12, 120e-12))
    lo, hi = _predicted_range([3, 4, 5], [[110e-12, 90e-12], [121e-12, 99e-12], None], 2)
    assert (lo, hi) == pytest.approx((99e-12 * 1.1, 121e-12 * 1.1))
    # the rate range 208 .. 312.5 ps: a band 150 .. 180 ps is out by more than 15 %, one 180 .. 200 ps is not
    assert not _reaches((150e-12, 180e-12), 208e-12, 312.5e-12, 0.15)
    assert _reaches((180e-12, 200e-12), 208e-12, 312.5e-12, 0.15)
    assert not _reaches((180e-12, 200e-12), 208e-12, 312.5e-12, 0.03)
    assert _reaches((320e-12, 400e-12), 208e-12, 312.5e-12, 0.03)
    assert not _reaches((330e-12, 400e-12), 208e-12, 312.5e-12, 0.03)
    st = np.arange(8.0)
    pts = _fill_ends([0.1, 0.2, 0.4, 0.5], [(300e-12, st, np.ones(8)), (200e-12, 2 * st, 3 * np.ones(8))])
    assert [p[0] for p in pts] == pytest.approx([300e-12, 275e-12, 225e-12, 200e-12])
    assert pts[1][1] == pytest.approx(1.25 * st)
    assert pts[2][2] == pytest.approx(3 * np.ones(8))


def test_line_deck_writes_the_vctl_current_and_its_cwire():
    from meas.linesweep import deck_body
    body, holds = deck_body([3], [0.1, 0.3], 250e-12, meas=1)
    assert "let ivc = i(vctl)" in body and "ivc" in body.split("wrdata line0.txt")[1].splitlines()[0]
    assert "cwvctl vctl 0 {cwire}" in body
    body2, holds2 = deck_body([3], [0.1, 0.3], 250e-12, meas=2)
    # one measured edge a value holds each value one period shorter
    assert (holds2[1][1] - holds2[1][0]) - (holds[1][1] - holds[1][0]) == pytest.approx(250e-12)


def _fake_line(monkeypatch, ranges):
    """line_delay_table on a fake deck: band b's delay linear in vctl from ranges[b][0] (first vctl) to
    ranges[b][1] (last); returns the list of (band, vctl points) that the fake ran."""
    import meas.linesweep as ls
    ran = []

    def fake(folder, name, group, vctl, per, vdd, header, netlist, meas, capacitance, sf, st, clamp, check_drift):
        out = []
        for b in group:
            ran.append((b, len(vctl)))
            a, z = ranges[b]
            v0, v1 = 0.1, 0.5
            pts = [(a + (z - a) * (v - v0) / (v1 - v0), np.full(8, 1e-12), np.zeros(8)) for v in vctl]
            out.append((pts, {"vbn": 0.6, "vbp": 0.13, "vmid": 0.4}, None, [0.0] * len(vctl)))
        return out
    monkeypatch.setattr(ls, "_run_group", fake)
    return ran


def test_guess_margin_runs_a_band_scaled_from_two_at_its_ends(monkeypatch):
    from meas.linesweep import line_delay_table, schedule
    # the periods 208 .. 312.5 ps; bands 0, 1 lock rates; band 2 predicted (scaled by 310 / 270) 333 .. 379 ps,
    # 6.5 % outside: at its ends with a 5 % margin, at every point with the default 15 %
    ranges = {0: (300e-12, 240e-12), 1: (330e-12, 290e-12), 2: (380e-12, 335e-12)}
    vctl = [0.1, 0.2, 0.3, 0.4, 0.5]
    for margin, n2 in ((0.05, 2), (0.15, 5)):
        ran = _fake_line(monkeypatch, ranges)
        t = line_delay_table("f", [0, 1, 2], vctl, 250e-12, vdd=0.7, sparse_outside=(208e-12, 312.5e-12),
                             meas=1, guess_margin=margin)
        assert ran == [(0, 2), (0, 5), (1, 5), (2, n2)]   # band 0: no prediction, its ends, then every point
        assert (2 in t["filled"]) == (n2 == 2)
        assert t["delay_s"][2][2] == pytest.approx(357.5e-12)
        want = sum(schedule(vctl[:n] if n == 5 else [0.1, 0.5], 250e-12, 1)[1] for _, n in ran)
        assert t["simulated_s"] == pytest.approx(want)


def test_guess_margin_unscaled_prediction_keeps_the_wide_margin(monkeypatch):
    from meas.linesweep import _scaled, line_delay_table
    assert not _scaled([0, 1], [None, None], 1)
    assert not _scaled([0, 1], [[1.0, 2.0], None], 1)
    assert _scaled([0, 1, 2], [[1.0, 2.0], [1.5, 2.5], None], 2)
    # band 1 predicted from band 0 alone (150 .. 190 ps, 9 % short of 208 ps): every point even at 5 %
    ran = _fake_line(monkeypatch, {0: (190e-12, 150e-12), 1: (230e-12, 180e-12)})
    line_delay_table("f", [0, 1], [0.1, 0.3, 0.5], 250e-12, vdd=0.7, sparse_outside=(208e-12, 312.5e-12),
                     meas=1, guess_margin=0.05)
    assert ran == [(0, 2), (1, 3)]          # a 5 % margin would leave band 1 (199.5 ps) at its ends


@pytest.mark.parametrize("margin", [-0.01, 0.2, float("nan")])
def test_guess_margin_out_of_range_fails(monkeypatch, margin):
    from meas.linesweep import line_delay_table
    _fake_line(monkeypatch, {0: (280e-12, 220e-12)})
    with pytest.raises(MeasError, match="guess_margin"):
        line_delay_table("f", [0], [0.1, 0.3, 0.5], 250e-12, vdd=0.7, sparse_outside=(208e-12, 312.5e-12),
                         guess_margin=margin)
