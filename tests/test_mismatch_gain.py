"""Tests of the mismatch bench's detector gain, loop constant and bandwidth under mismatch, and of the settle rule
of its detector-and-pump points (meas/mismatch.pump_settle, pair_gain, curve_slope; benches/mismatch.py's loop_of,
gain_verdict, corner_params, model_loop_lines; the bench end to end on the synthetic circuit of test_mismatch).

Known answers: a first-order approach of known time constant settles at a cycle found here in closed form; a gain
of half gives the model's bandwidth for half the loop constant, from the model's own formula written out here.
"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))

from meas.io import MeasError  # noqa: E402
from meas.mismatch import curve_slope, pair_gain, pump_settle  # noqa: E402
from model.params import Params  # noqa: E402
from test_mismatch import G, PARAMS_TT, PS, T, _bench, _bench_module, _main  # noqa: E402

FC_PER_PS = 1e-3        # C/s per fC/ps


def block_mean(q, a, r, s, block=4):
    """The mean of cycles s .. s + block - 1 of c_n = q (1 - a r^n), in closed form."""
    return q * (1.0 - a * r ** s * (1.0 - r ** block) / (block * (1.0 - r)))


def first_settle(q, a, tau, tol_abs, tol_rel, first=1, block=4, blocks=3):
    """(read, settle figure) of c_n = q (1 - a r^n) by the rule of pump_settle, from the closed form of its block
    means (the blocks of a first-order approach draw nearer as r^n)."""
    r = math.exp(-1.0 / tau)
    n = first + block * blocks - 1
    while True:
        means = [block_mean(q, a, r, n - (i + 1) * block + 1, block) for i in range(blocks)]
        if max(means) - min(means) <= max(tol_abs, tol_rel * abs(means[0])):
            return means[0], n + 1
        n += 1


# ---- the settle rule ----

@pytest.mark.parametrize("q", [5e-16, -3e-16])
def test_pump_settle_first_order_approach_known_cycle(q):
    # a first-order approach from 0.8 of its settled value, time constant 3 cycles, its first cycle (the start's
    # ramp) far off: the rule settles at the cycle of the closed form, with its block mean, whatever the sign
    tau, a, tol = 3.0, 0.2, 0.5e-17
    r = math.exp(-1.0 / tau)
    c = q * (1.0 - a * r ** np.arange(40))
    c[0] = 10 * q
    want, n = first_settle(q, a, tau, tol, 0.0)
    assert 13 < n < 40           # settles after the earliest cycle that the rule can judge, inside the run
    got = pump_settle(c, tol, 0.0)
    assert got[1] == n and got[0] == pytest.approx(want, rel=1e-12)
    # one cycle fewer in the run, and it is still moving at its end: undecided, never taken
    assert pump_settle(c[:n - 1], tol, 0.0) is None
    # a longer time constant settles later; a looser tolerance earlier
    assert pump_settle(q * (1.0 - a * math.exp(-1 / 5.0) ** np.arange(60)), tol, 0.0)[1] > n
    assert pump_settle(c, 4 * tol, 0.0)[1] < n
    # the relative tolerance: 1 % of the charge where that is more than the absolute
    want, n_rel = first_settle(q, a, tau, 1e-30, 0.01)
    assert pump_settle(c, 1e-30, 0.01) == (pytest.approx(want, rel=1e-12), n_rel)


def test_pump_settle_reads_through_the_four_cycle_pattern_and_not_on_a_ring():
    # a settled charge with a four-cycle pattern of 30 % of it: read at the earliest cycle, the mean exactly
    q = 4e-16
    c = q * (1.0 + 0.3 * np.tile([1.0, -0.5, 0.2, -0.7], 10))
    c[0] = 0.0
    got = pump_settle(c, 0.01 * q, 0.0)
    assert got[1] == 13 and got[0] == pytest.approx(q * (1 + 0.3 * np.mean([1.0, -0.5, 0.2, -0.7])))
    # a ring of 22 cycles that does not decay, 3 tolerances high: never settled (two blocks at its crest agree)
    ring = q * (1.0 + 0.03 * np.sin(2 * np.pi * np.arange(80) / 22.0))
    assert pump_settle(ring, 0.01 * q, 0.0) is None
    # a ramp is never settled
    assert pump_settle(np.linspace(0.0, 1e-15, 60), 1e-18, 0.0) is None


def test_pump_settle_fails_on_garbled_or_short_input():
    good = np.full(20, 1e-16)
    for bad in ([1e-16] * 12, np.r_[good[:5], np.nan, good[6:]], [[1e-16] * 20], []):
        with pytest.raises(MeasError):
            pump_settle(bad, 1e-18, 0.1)
    for tol_abs, tol_rel in ((0.0, 0.1), (-1e-18, 0.1), (np.nan, 0.1), (1e-18, -0.1)):
        with pytest.raises(MeasError):
            pump_settle(good, tol_abs, tol_rel)
    assert pump_settle(good, 1e-18, 0.1) == (pytest.approx(1e-16), 13)


# ---- the gain, the line's slope, the loop constant and the bandwidth ----

def test_pair_gain_known_answer_sign_and_bad_input():
    # fb 2 ps early: -1.3e-16 C; 2 ps late: +1.3e-16 C -> 6.5e-17 C per ps (not twice, not half)
    assert pair_gain(-1.3e-16, 1.3e-16, 2 * PS) == pytest.approx(6.5e-17 / PS)
    assert pair_gain(1.0e-16, 1.26e-16, 2 * PS) == pytest.approx(6.5e-18 / PS)
    for args in ((1.3e-16, -1.3e-16, 2 * PS), (1e-16, 1e-16, 2 * PS), (np.nan, 1e-16, 2 * PS),
                 (-1e-16, 1e-16, 0.0), (-1e-16, 1e-16, -PS), (-1e-16, np.inf, PS)):
        with pytest.raises(MeasError):
            pair_gain(*args)


def test_curve_slope_known_answer():
    vs = np.linspace(0.0, 0.7, 8)
    line = (vs, 30 * PS - 100 * PS * vs)              # -100 ps per V, the synthetic line's
    assert curve_slope(line, 0.31) == pytest.approx(-100 * PS, rel=1e-9)
    assert curve_slope(line, 0.0) == pytest.approx(-100 * PS, rel=1e-9)    # along the end segment beyond it
    quad = (vs, 200 * PS * vs ** 2)
    assert curve_slope(quad, 0.35) == pytest.approx(400 * PS * 0.35, rel=0.02)
    with pytest.raises(MeasError):
        curve_slope(line, 0.3, h=0.0)


def bandwidth_closed_form(k, period):
    """The model's -3 dB frequency of H(z) = K / (z - 1 + K), written out: |H|^2 = 1/2 at
    cos theta = (1 + (1 - K)^2 - 2 K^2) / (2 (1 - K))."""
    return math.acos((1 + (1 - k) ** 2 - 2 * k * k) / (2 * (1 - k))) / (2 * math.pi * period)


def test_loop_of_half_the_gain_gives_the_bandwidth_of_half_the_k():
    bench = _bench_module()
    from model.loop import bandwidth_numeric_hz
    kpd, line, c_f = 0.065 * FC_PER_PS, 100 * PS, 290e-15          # C/s, s/V, F
    k, bw = bench.loop_of(kpd, line, c_f, T)
    assert k == pytest.approx(kpd * line / c_f, rel=1e-12) and k == pytest.approx(0.0224138, rel=1e-5)
    assert bw == pytest.approx(bandwidth_closed_form(k, T), rel=1e-12)
    assert bw == pytest.approx(bandwidth_numeric_hz(k, T), rel=1e-3)
    k2, bw2 = bench.loop_of(kpd / 2, line, c_f, T)
    assert k2 == pytest.approx(k / 2, rel=1e-12)
    assert bw2 == pytest.approx(bandwidth_closed_form(k / 2, T), rel=1e-12)
    assert 0.49 < bw2 / bw < 0.51                      # about half: a factor of two in the gain shows
    assert bw == pytest.approx(14.432e6, rel=1e-4)
    assert bw == pytest.approx(k / (2 * math.pi * T), rel=0.02)    # the small-K form, K / (2 pi T)
    # no -3 dB point at K >= 0.828 (printed 1e9, as the model bench); an unstable K or a factor not positive fails
    k3, bw3 = bench.loop_of(kpd, line * 40, c_f, T)
    assert 0.828 < k3 < 2 and math.isinf(bw3) and bench.mhz_text(bw3) == "1e9"
    assert bench.mhz_text(14.3712345e6) == "14.371"
    for args in ((kpd, line * 100, c_f), (0.0, line, c_f), (kpd, -line, c_f), (kpd, line, 0.0), (np.nan, line, c_f)):
        with pytest.raises(MeasError):
            bench.loop_of(*args, T)


def test_gain_verdict_picks_the_least_and_the_most_in_either_order():
    bench = _bench_module()
    # (seed, K_PD, K, f_3dB): the least bandwidth is not at the least gain (seed 37's line is slower)
    a = (11, 0.065 * FC_PER_PS, 0.030, 19e6)
    b = (23, 0.031 * FC_PER_PS, 0.012, 8e6)
    c = (37, 0.030 * FC_PER_PS, 0.009, 6e6)
    d = (41, 0.120 * FC_PER_PS, 0.060, 40e6)
    for order in ([a, b, c, d], [d, c, b, a], [b, d, a, c]):
        out = bench.gain_verdict(order, [])
        assert "kpd_min_fc_per_ps = 0.03000" in out and "kpd_min_seed = 37" in out
        assert "kpd_max_fc_per_ps = 0.12000" in out and "kpd_max_seed = 41" in out
        assert "bw_mismatch_min_mhz = 6.000" in out and "bw_mismatch_min_seed = 37" in out
        assert "bw_mismatch_max_mhz = 40.000" in out and "bw_mismatch_max_seed = 41" in out
        assert "k_mismatch_min = 0.00900" in out and "k_mismatch_max = 0.06000" in out
        assert "bw_mismatch_undecided = 0" in out and "bw_mismatch_bound = 0" in out
        assert not any(ln.startswith("#") for ln in out)
    # the least gain and the least bandwidth at two seeds
    e = (53, 0.020 * FC_PER_PS, 0.015, 9e6)
    for order in ([a, c, e], [e, c, a]):
        out = bench.gain_verdict(order, [])
        assert "kpd_min_seed = 53" in out and "bw_mismatch_min_seed = 37" in out and "kpd_max_seed = 11" in out
        assert "bw_at_kpd_min_mhz = 9.000" in out and "bw_at_kpd_max_mhz = 19.000" in out
    # an undecided seed: the decided seeds' figures, as bounds, flagged; never a pass by leaving it out
    out = bench.gain_verdict([a, d], [(79, "x")])
    assert "bw_mismatch_min_mhz = 19.000" in out and "bw_mismatch_max_mhz = 40.000" in out
    assert "bw_mismatch_undecided = 1" in out and "bw_mismatch_bound = 1" in out and "gain_decided_seeds = 2" in out
    assert out[-1].startswith("# bw_mismatch_min_mhz is an upper bound on the least") and "(79)" in out[-1]
    # an infinite bandwidth (no -3 dB point) is printed as 1e9, a figure over any maximum
    assert "bw_mismatch_max_mhz = 1e9" in bench.gain_verdict([a, (43, 0.9 * FC_PER_PS, 0.9, math.inf)], [])
    out = bench.gain_verdict([], [(11, "x"), (23, "y")])
    assert out == ["bw_mismatch_undecided = 2", "# bw_mismatch_min_mhz and bw_mismatch_max_mhz not printed: 2 of 2 "
                   "seeds' gains undecided (11, 23), none decided"]
    assert bench.gain_verdict([], []) == ["# bw_mismatch_min_mhz: no seed was run"]


def test_corner_params_reads_the_presets_set_and_fails_on_a_missing_or_garbled_one(monkeypatch, tmp_path):
    bench = _bench_module()
    import tools.loop_presets as lp
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param cscale = 1\n.param cwire = 0.15e-15\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    params, path = bench.corner_params(1.0, 25.0)
    assert path == PARAMS_TT and params.corner == "tt_0p70v_25c"
    with pytest.raises(MeasError):
        bench.corner_params(1.3, 25.0)                  # no preset of the corner
    entry = lp.find_preset(lp.read_presets(), 0.15e-15, cscale=1.0, temp=25.0)
    from dataclasses import replace
    for bad in ("tests/cases/no_such_params.json", "tests/cases/garbled.params", "tests/cases/nonnumeric.params"):
        monkeypatch.setattr(lp, "read_presets", lambda path=None, b=bad: [replace(entry, set_path=b)])
        with pytest.raises(MeasError):
            bench.corner_params(1.0, 25.0)
    monkeypatch.setattr(lp, "read_presets", lambda path=None: [entry])
    header.write_text(".param cscale = 1\n.param cwire = 0.15e-15\n")      # no temperature in the header
    with pytest.raises(MeasError):
        bench.corner_params(1.0, 25.0)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasError):
        bench.corner_params(1.0, 25.0)


def test_model_loop_lines_are_the_models_own():
    bench = _bench_module()
    from model.loop import bandwidth_hz, lock_point, loop_k
    p = Params.load(os.path.join(ROOT, PARAMS_TT))
    out = bench.model_loop_lines(p, 6, 7, 0.35)
    v = lock_point(p, 6, T, code=7)
    k = loop_k(p, 6, v, 7)
    assert f"model_lock_vctl_v = {v:.4f}" in out and f"k_model = {k:.5f}" in out
    assert f"bw_model_mhz = {bandwidth_hz(k, T) / 1e6:.3f}" in out
    assert f"kdl_model_ps_per_v = {p.kdl(6, 0.35) * 1e12:.2f}" in out


# ---- the bench end to end (the synthetic circuit of test_mismatch) ----

def figures(out):
    return {ln.split(" = ")[0]: ln.split(" = ")[1] for ln in out.splitlines() if " = " in ln and ln[0] != "#"}


def expected_loop(factor, vctl):
    """(K_PD fC/ps, K, f_3dB MHz) of a synthetic seed whose pump has `factor` times the synthetic gain G, at its
    balance vctl: its line falls 100 ps per V, to which the typical parameter set's offset slope there adds (the
    detector's offset against vctl, model.loop.offset_slope), C_vctl is the typical parameter set's there."""
    from model.loop import offset_slope
    p = Params.load(os.path.join(ROOT, PARAMS_TT))
    c_f = p.c1_f + float(np.interp(vctl, p.c_line_vctl_v, p.c_line_f_table))
    kpd = factor * G / PS
    k = kpd * (100 * PS + offset_slope(p, vctl)) / c_f
    return kpd / FC_PER_PS, k, bandwidth_closed_form(k, T) / 1e6


@pytest.mark.parametrize("f23,f37", [(0.5, 1.5), (1.5, 0.5)])
def test_bench_gain_and_bandwidth_known_answer_in_either_order(monkeypatch, tmp_path, capsys, f23, f37):
    # seeds 11, 23, 37 balance alike (2 ps early at 0.31 V); seed 23's pump has f23 times the gain and seed 37's f37:
    # the least gain and the least bandwidth are the seed with half, the greatest the seed with 1.5 times
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=lambda tag, v: -2 * PS,
                         gain_of={"seed23": f23, "seed37": f37})
    assert _main(bench, 3) == 0
    out, err = capsys.readouterr()
    fig = figures(out)
    v = float(fig["static_worst_vctl_v"])
    assert fig["static_undecided"] == "0" and fig["bw_mismatch_undecided"] == "0" and fig["bw_mismatch_bound"] == "0"
    lo, hi = ("23", "37") if f23 < f37 else ("37", "23")
    kpd_h, k_h, bw_h = expected_loop(0.5, v)
    kpd_1, k_1, bw_1 = expected_loop(1.0, v)
    kpd_x, k_x, bw_x = expected_loop(1.5, v)
    assert float(fig["kpd_min_fc_per_ps"]) == pytest.approx(kpd_h, rel=1e-4) and fig["kpd_min_seed"] == lo
    assert float(fig["kpd_max_fc_per_ps"]) == pytest.approx(kpd_x, rel=1e-4) and fig["kpd_max_seed"] == hi
    assert float(fig["bw_mismatch_min_mhz"]) == pytest.approx(bw_h, rel=1e-3) and fig["bw_mismatch_min_seed"] == lo
    assert float(fig["bw_mismatch_max_mhz"]) == pytest.approx(bw_x, rel=1e-3) and fig["bw_mismatch_max_seed"] == hi
    assert float(fig[f"k_seed{lo}"]) == pytest.approx(k_h, rel=1e-3) and float(fig["k_seed11"]) == \
        pytest.approx(k_1, rel=1e-3)
    assert float(fig["kpd_seed11_fc_per_ps"]) == pytest.approx(0.065, rel=1e-4)
    # the loop's line gain: the curve's 100 ps/V plus the typical set's offset slope at the balance
    from model.loop import offset_slope
    g_ps = 100 + offset_slope(Params.load(os.path.join(ROOT, PARAMS_TT)), v) * 1e12
    assert float(fig["k_nominal"]) == pytest.approx(k_1, rel=2e-3) and float(fig["kdl_curve_ps_per_v"]) == \
        pytest.approx(g_ps, abs=0.006)
    # each seed's gain pair ran at its balance, fb 2 ps before and after
    assert all((f"seed{s}_gain", "pump") in made for s in (11, 23, 37)) and ("nominal_gain", "pump") in made
    assert "the line's gain from the bench's own curve" in err


def test_bench_gain_pair_settles_at_the_known_cycle(monkeypatch, tmp_path, capsys):
    # seed 11's gain pair approaches its charge from 0.8 of it with a time constant of 3 cycles: read at the cycle
    # that the closed form gives (GAIN_SETTLE_REL of the pair's difference), its gain that block's; the others at
    # the earliest cycle
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=lambda tag, v: -2 * PS,
                         approach={"seed11_gain": (0.2, 3.0)})
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    fig = figures(out)
    diff = 2 * bench.GAIN_DT / PS * G                        # the pair's settled difference of charge
    want, n = first_settle(diff, 0.2, 3.0, bench.GAIN_SETTLE_REL * diff, bench.GAIN_SETTLE_REL)
    assert 13 < n <= bench.PUMP_LENGTHS[0]
    assert fig["pump_settle_cycles"] == str(n) and fig["pump_settle_seed"] == "11"
    assert fig["pump_settle_nominal_cycles"] == "13" and fig["pump_runs_on"] == "0"
    assert float(fig["kpd_seed11_fc_per_ps"]) == pytest.approx(want / (2 * bench.GAIN_DT) / FC_PER_PS, rel=1e-4)
    assert float(fig["kpd_seed11_fc_per_ps"]) < 0.065 and fig["kpd_seed23_fc_per_ps"] == "0.06500"


def test_bench_gain_undecided_makes_the_figures_bounds(monkeypatch, tmp_path, capsys):
    # seed 23's gain pair falls with fb's delay, and seed 37's still moves after the longest run: both undecided,
    # their static errors decided; the figures are seed 11's, flagged as bounds
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=lambda tag, v: -2 * PS,
                         gain_of={"seed23_gain": -1.0}, unsettled={"seed37_gain"})
    assert _main(bench, 3) == 0
    out, err = capsys.readouterr()
    fig = figures(out)
    assert fig["static_undecided"] == "0" and fig["static_error_ps"] == "2.000"
    assert fig["bw_mismatch_undecided"] == "2" and fig["bw_mismatch_bound"] == "1" and fig["gain_decided_seeds"] == "1"
    assert fig["bw_mismatch_min_seed"] == "11" and fig["bw_mismatch_max_seed"] == "11"
    assert "# bw_mismatch_min_mhz is an upper bound on the least and bw_mismatch_max_mhz a lower bound on the " \
           "greatest: 2 of 3 seeds' gains undecided (23, 37)" in out
    assert "seed 23: detector gain: FAIL: detector gain: the charge does not rise with fb's delay" in err
    last = f"seed37_gain_on{len(bench.PUMP_LENGTHS) - 1}"
    assert f"seed 37: detector gain: FAIL: {last} gain pair" in err and "not settled, can't decide" in err
    assert (last, "pump") in made and "k_seed23" not in fig and "k_seed37" not in fig


def test_bench_static_undecided_seed_leaves_its_gain_undecided(monkeypatch, tmp_path, capsys):
    # seed 11's point at the lock point never settles: no balance, so no gain (the figures are bounds)
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=lambda tag, v: -2 * PS,
                         unsettled={"seed11_p0"})
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    fig = figures(out)
    assert fig["static_undecided"] == "1" and fig["bw_mismatch_undecided"] == "1" and fig["bw_mismatch_bound"] == "1"
    assert fig["bw_mismatch_min_seed"] == "23" and ("seed11_gain", "pump") not in made


def test_bench_without_the_parameter_set_decides_no_gain(monkeypatch, tmp_path, capsys):
    # a corner whose parameter set is missing: the static error and spacing as before, every gain undecided
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=lambda tag, v: -2 * PS)

    def missing(cscale, temp):
        raise MeasError("the corner's parameter set: no such file")
    bench.SEEDS = bench.SEEDS[:2]
    bench.preset_band = lambda cscale, temp: 5

    def at_vctl(delay_of, lo, hi, *args):
        delay_of(0.3)
        return 0.3, None, None
    bench.find_lock = at_vctl
    monkeypatch.setattr(bench, "corner_params", missing)
    assert bench.main([]) == 0
    out, err = capsys.readouterr()
    fig = figures(out)
    assert fig["static_undecided"] == "0" and fig["bw_mismatch_undecided"] == "2"
    assert "bw_mismatch_min_mhz" not in fig and "kpd_nominal_fc_per_ps" not in fig
    assert "loop constants: FAIL: the corner's parameter set: no such file" in err
