"""Tests of meas/ripple.py, benches/ripple_post.py and tools/ripple_deck.py: synthetic runs with a known jitter, supply
ripple and detector error (a 50 MHz ripple over 30 ns keeps them small), a garbled or short run, and the deck's
edits against the loop deck."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from meas.io import MeasError  # noqa: E402
from meas.ripple import analyse_ripple, sine_fit, tap_deviation  # noqa: E402
import ripple_deck  # noqa: E402
import ripple_post  # noqa: E402

T = 250e-12
F_RIP = 50e6
TSTOP = 30e-9
VDD = 0.7
TR = 15e-12


def square(t, rises, scale):
    """0 .. scale(t) square wave: rising ramps of TR centred on `rises`, falling ramps half a period later."""
    knots_t, knots_v = [t[0]], [0.0]
    for r in rises:
        for a, b, lo, hi in ((r, r, 0.0, 1.0), (r + T / 2, r + T / 2, 1.0, 0.0)):
            knots_t += [a - TR / 2, b + TR / 2]
            knots_v += [lo, hi]
    knots_t.append(t[-1])
    knots_v.append(0.0)
    return np.interp(t, knots_t, knots_v) * scale


def run(jitter_pp=2e-12, vdd_pp=0.020, static=1.5e-12, phase=0.3, smp=(0, 0, 1, 0), err_pp=0.0, second_pp=0.0):
    """A synthetic ripple run: the last tap's deviation jitter_pp / 2 cos(y) + second_pp / 2 cos(2 y), y the
    ripple's phase at the tap's edge less `phase` (second_pp: a second harmonic, a response that is not a sine)."""
    t = np.arange(0.0, TSTOP + 0.5e-12, 1e-12)
    vdd = VDD + vdd_pp / 2 * np.sin(2 * np.pi * F_RIP * t)
    ck_edges = np.arange(40e-12, TSTOP, T)
    delay = 280e-12
    y = 2 * np.pi * F_RIP * (ck_edges + delay) - phase
    tap_edges = ck_edges + delay + jitter_pp / 2 * np.cos(y) + second_pp / 2 * np.cos(2 * y)
    ref_edges = ck_edges + 30e-12
    fb_edges = ref_edges + T + static + err_pp / 2 * np.cos(2 * np.pi * F_RIP * (ref_edges + T))
    waves = {"time": t, "ck_p": square(t, ck_edges, VDD), "fbb": square(t, tap_edges, vdd),
             "vdd": vdd, "phb0": square(t, ref_edges, vdd), "fb": square(t, fb_edges, vdd),
             "vctl": 0.35 + 0.002 * np.sin(2 * np.pi * F_RIP * t)}
    for i, b in enumerate(smp):
        waves[f"smp{i}"] = np.full_like(t, VDD * b)
    params = {"vdd": VDD, "period": T, "tstop": TSTOP, "ripple_hz": F_RIP}
    return waves, params


def test_sine_fit_known_answer_and_phase():
    t = np.linspace(0, 1 / F_RIP, 200, endpoint=False)
    y = 0.1 + 0.5 * np.cos(2 * np.pi * F_RIP * t - 0.7)
    f = sine_fit(t, y, F_RIP)
    assert f.pp == pytest.approx(1.0, rel=1e-9)
    assert f.mean == pytest.approx(0.1, abs=1e-12)
    assert f.phase == pytest.approx(0.7, abs=1e-9)
    assert f.resid_rms < 1e-12
    # the fit at twice the frequency reads no fundamental
    assert sine_fit(t, y, 2 * F_RIP).pp < 1e-9


def test_sine_fit_fails_on_bad_input():
    t = np.linspace(0, 1 / F_RIP, 50)
    with pytest.raises(MeasError):
        sine_fit(t[:5], t[:5], F_RIP)              # too few points
    with pytest.raises(MeasError):
        sine_fit(t[:20], t[:20], F_RIP)            # under a period
    y = np.ones_like(t)
    y[3] = np.nan
    with pytest.raises(MeasError):
        sine_fit(t, y, F_RIP)
    with pytest.raises(MeasError):
        sine_fit(t, t[:-1], F_RIP)


def test_ripple_run_known_answer_factor_two_and_sign():
    w, p = run(jitter_pp=2e-12)
    f = analyse_ripple(w, p)
    assert f["tap_pp"] == pytest.approx(2e-12, rel=0.02)
    assert f["vdd_pp"] == pytest.approx(0.020, rel=0.005)
    assert f["tap_pp_20mvpp"] == pytest.approx(2e-12, rel=0.02)
    assert f["static_error"] == pytest.approx(1.5e-12, abs=0.05e-12)   # fb late: positive
    assert f["order_ok"] == 1
    assert f["tap_delay"] == pytest.approx(280e-12 - T, abs=2e-12)      # paired with the nearest input edge
    w, p = run(jitter_pp=4e-12)
    assert analyse_ripple(w, p)["tap_pp"] == pytest.approx(4e-12, rel=0.02)
    w, p = run(jitter_pp=2e-12, vdd_pp=0.010)       # half the ripple: the jitter scaled to 20 mVpp doubles
    f = analyse_ripple(w, p)
    assert f["vdd_pp"] == pytest.approx(0.010, rel=0.005)
    assert f["tap_pp_20mvpp"] == pytest.approx(4e-12, rel=0.03)
    w, p = run(static=-2e-12)
    assert analyse_ripple(w, p)["static_error"] == pytest.approx(-2e-12, abs=0.05e-12)


def test_ripple_run_raw_pk_pk_of_a_response_that_is_not_a_sine():
    # cos y + 0.5 cos 2y (ps): the fit reads the fundamental alone, 2 ps; the raw pk-pk is 1.5 (at y = 0) less
    # -0.75 (at cos y = -1/2), 2.25 ps. A pure sine has both equal; half the run's ripple doubles both at 20 mVpp
    w, p = run(jitter_pp=2e-12, second_pp=1e-12)
    f = analyse_ripple(w, p)
    assert f["tap_pp"] == pytest.approx(2e-12, rel=0.02)
    assert f["tap_raw_pp"] == pytest.approx(2.25e-12, rel=0.01)
    assert f["tap_raw_pp_20mvpp"] == pytest.approx(2.25e-12, rel=0.01)
    w, p = run(jitter_pp=2e-12)
    f = analyse_ripple(w, p)
    assert f["tap_raw_pp"] == pytest.approx(2e-12, rel=0.01) and f["tap_pp"] == pytest.approx(2e-12, rel=0.02)
    w, p = run(jitter_pp=2e-12, second_pp=1e-12, vdd_pp=0.010)
    f = analyse_ripple(w, p)
    assert f["tap_raw_pp"] == pytest.approx(2.25e-12, rel=0.01)
    assert f["tap_raw_pp_20mvpp"] == pytest.approx(4.5e-12, rel=0.015)


def test_ripple_run_error_ripple_and_wrong_order():
    w, p = run(err_pp=3e-12)
    assert analyse_ripple(w, p)["error_pp"] == pytest.approx(3e-12, rel=0.03)
    w, p = run(smp=(1, 0, 1, 0))                    # tap 2 high at the reference's edge: two periods
    f = analyse_ripple(w, p)
    assert f["order_ok"] == 0 and f["order_bad_cycles"] > 0
    w, p = run(smp=(0, 0, 0, 0))
    assert analyse_ripple(w, p)["order_ok"] == 0


def test_ripple_run_fails_on_missing_short_or_flat_input():
    w, p = run()
    del w["fbb"]
    with pytest.raises(MeasError):
        analyse_ripple(w, p)
    w, p = run()
    with pytest.raises(MeasError):
        analyse_ripple(w, dict(p, tstop=TSTOP + 5e-9))      # the run stopped early
    w, p = run()
    del p["ripple_hz"]
    with pytest.raises(MeasError):
        analyse_ripple(w, p)
    w, p = run()
    with pytest.raises(MeasError):
        analyse_ripple(w, dict(p, ripple_hz=F_RIP / 2))      # no whole ripple period in the run
    w, p = run(vdd_pp=0.0)
    with pytest.raises(MeasError):
        analyse_ripple(w, p)


def test_tap_deviation_fails_on_a_skipped_edge():
    ck = np.arange(0, 40) * T
    tap = ck + 30e-12
    d, m = tap_deviation(ck, tap, T)
    assert m == pytest.approx(30e-12) and np.max(np.abs(d)) < 1e-18
    with pytest.raises(MeasError):
        tap_deviation(ck, np.delete(tap, 10), T)
    with pytest.raises(MeasError):
        tap_deviation(ck[:1], tap, T)


def test_post_prints_figures_and_fails_on_a_garbled_run(tmp_path, capsys):
    w, p = run(jitter_pp=2e-12)
    names = ["phb0", "fb", "vctl", "smp0", "smp1", "smp2", "smp3", "ck_p", "fbb", "vdd"]
    data = np.column_stack([w["time"]] + [w[n] for n in names])
    hdr = "time " + " ".join(f"v({n})" for n in names)
    np.savetxt(tmp_path / "loop.txt", data, header=hdr, comments="")
    (tmp_path / "loop.params").write_text("".join(f"{k} = {v}\n" for k, v in p.items()))
    assert ripple_post.main(["--dir", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(out["tap_pp_ps"]) == pytest.approx(2.0, rel=0.02)
    assert float(out["tap_raw_pp_ps"]) == pytest.approx(2.0, rel=0.01)
    assert float(out["tap_raw_pp_20mvpp_ps"]) == pytest.approx(2.0, rel=0.01)
    assert float(out["vdd_pp_mv"]) == pytest.approx(20.0, rel=0.005)
    with open(tmp_path / "loop.txt", "a") as f:
        f.write("1.0 garbled\n")
    assert ripple_post.main(["--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert f"ripple_post: FAIL: MeasError: {tmp_path / 'loop.txt'}: garbled data" in err and " = " not in out
    assert ripple_post.main(["--dir", str(tmp_path / "none")]) == 1
    out, err = capsys.readouterr()
    assert f"ripple_post: FAIL: MeasError: {tmp_path / 'none' / 'loop.params'}: no such file" in err
    assert " = " not in out


def test_post_does_not_hide_a_bug_as_a_failed_run(tmp_path, monkeypatch):
    # an exception that is no failure of the run or of its inputs (here a TypeError from the analysis) is the
    # script's bug: it ends the script with its traceback, not with a FAIL line and exit 1
    (tmp_path / "loop.params").write_text("vdd = 0.7\n")
    (tmp_path / "loop.txt").write_text("time v(ck_p)\n0 0\n1e-12 0\n")
    monkeypatch.setattr(ripple_post, "read_waves", lambda *a: {})

    def broken(waves, params):
        raise TypeError("a bug")
    monkeypatch.setattr(ripple_post, "analyse_ripple", broken)
    with pytest.raises(TypeError, match="a bug"):
        ripple_post.main(["--dir", str(tmp_path)])


def test_deck_edits_match_the_loop_deck_once_each():
    with open(os.path.join(ROOT, "benches", "loop.sp")) as f:
        loop = f.read()
    deck = ripple_deck.make_deck(loop, 260)
    assert "sin({vdd} {ripple_vpp/2} {ripple_hz} 0 0 0)" in deck
    assert "tran 3p 260n 0 3p uic" in deck and "tran 3p 44n" not in deck
    assert "v(ck_p) v(xdut.xtop.fbb) v(vdd)" in deck
    assert "vddb vddb 0 {vdd}" in deck                       # the clock drivers' supply stays clean
    assert deck.splitlines()[1].startswith("* GENERATED by tools/ripple_deck.py")
    with pytest.raises(ValueError):
        ripple_deck.make_deck(loop.replace("tran 3p 44n 0 3p uic", "tran 3p 40n 0 3p uic"), 260)
    with pytest.raises(ValueError):
        ripple_deck.make_deck(loop, 200)                     # shorter than lock plus one ripple period
    assert math.isclose(ripple_deck.RIPPLE_VPP, 0.020) and math.isclose(ripple_deck.RIPPLE_HZ, 5e6)


def test_post_model_lines_on_a_recorded_parameter_set():
    w, p = run()
    f = analyse_ripple(w, p)
    lines = dict(ripple_post.model_lines(os.path.join(ROOT, "tests", "cases", "params_tt_0p70v_25c.json"),
                                         os.path.join(ROOT, "rtl", "icp_trim.memh"), f))
    from tools.loop_presets import find_preset, read_presets
    tt = find_preset(read_presets(), 0.15e-15, corner="tt_0p70v_25c")   # the loop deck's tt preset (its one source)
    assert (lines["model_band"], lines["model_code"]) == (tt.band, tt.code)
    parts = lines["model_line_part_ps"], lines["model_outside_part_ps"]
    assert lines["model_dj_ps"] <= sum(parts) + 1e-9                 # |a + b| <= |a| + |b|
    assert lines["model_dj_ps"] >= abs(parts[0] - parts[1]) - 1e-9
    assert 0 < lines["model_e_mag"] < 1


def test_deck_point_moves_rate_band_code_and_start():
    with open(os.path.join(ROOT, "benches", "loop.sp")) as f:
        loop = f.read()
    deck = ripple_deck.make_deck(loop, 260, (4.4, 2, 9, 0.468))
    assert ".param period = 2.27273e-10" in deck and 'echo "period = 2.27273e-10" >> loop.params' in deck
    assert ".func bandcode(t) = {2}" in deck and ".func icpcode(t) = {9}" in deck
    assert ".func vctl0f(t) = {0.468}" in deck
    assert "cscale > 1.1" not in deck                          # the corner functions are gone
    with pytest.raises(ValueError):
        ripple_deck.make_deck(loop, 260, (4.4, 16, 9, 0.4))    # no band 16
    with pytest.raises(ValueError):
        ripple_deck.make_deck(loop.replace(".param period = 250p\n", ""), 260, (4.4, 2, 9, 0.4))


def test_post_model_lines_at_a_given_point():
    w, p = run()
    f = analyse_ripple(w, p)
    case = os.path.join(ROOT, "tests", "cases", "params_ss_0p665v_100c.json")
    table = os.path.join(ROOT, "rtl", "icp_trim.memh")
    a = dict(ripple_post.model_lines(case, table, f, (4.3, 2, 9)))
    b = dict(ripple_post.model_lines(case, table, f, (4.0, 2, 10)))
    assert (a["model_band"], a["model_code"]) == (2, 9)
    assert a["model_lock_vctl_v"] > b["model_lock_vctl_v"]      # a faster rate locks band 2 at a higher vctl
    with pytest.raises(ValueError):
        ripple_post.model_lines(case, table, f, (3.2, 0, 9))    # band 0 does not reach 3.2 GHz
    with pytest.raises(ValueError, match="compliance"):
        ripple_post.model_lines(case, table, f, (4.4, 2, 9))    # band 2 locks 4.4 GHz above code 9's compliance


def test_phasors_sign_phase_and_parts():
    # a tap that lags the supply's rise by a quarter period, 2 ps pk-pk per 20 mVpp: -j 0.1 ps/mV; the detector's
    # error in phase with the supply's rise (+cos against the supply's sin at the same phase)
    w, p = run(jitter_pp=2e-12, phase=0.0)
    f = analyse_ripple(w, p)
    # the supply is sin(wt) = cos(wt - pi/2); the tap is cos(wt): a quarter period ahead of the supply
    assert abs(f["tap_per_v"]) == pytest.approx(1e-10, rel=0.02)
    assert f["tap_per_v"].imag == pytest.approx(1e-10, rel=0.03) and abs(f["tap_per_v"].real) < 5e-12
    w, p = run(jitter_pp=2e-12, phase=np.pi / 2)     # now in phase with the supply: real and positive
    f = analyse_ripple(w, p)
    assert f["tap_per_v"].real == pytest.approx(1e-10, rel=0.03) and abs(f["tap_per_v"].imag) < 5e-12
    assert abs(f["ref_per_v"]) < 2e-12                 # the reference path carries no ripple here
    w, p = run(err_pp=3e-12)
    assert abs(analyse_ripple(w, p)["loop_per_v"]) == pytest.approx(1.5e-10, rel=0.03)


def test_post_corrected_model_reduces_to_the_row_formula_and_needs_its_figures():
    w, p = run()
    f = analyse_ripple(w, p)
    case = os.path.join(ROOT, "tests", "cases", "params_tt_0p70v_25c.json")
    table = os.path.join(ROOT, "rtl", "icp_trim.memh")
    zero = dict(ripple_post.model_lines(case, table, f, blocks={"sigma_ps_per_v": 0.0, "rho": 0.0}))
    assert zero["corr_dj_ps"] == pytest.approx(zero["model_dj_ps"], rel=1e-9)
    assert zero["corr_tap_per_mv_re_ps"] == pytest.approx(zero["model_tap_per_mv_re_ps"], rel=1e-9)
    # the input stage's correction takes part of the line's ripple back out of the reference path: less jitter
    stage = dict(ripple_post.model_lines(case, table, f, blocks={"sigma_ps_per_v": 0.0, "rho": 0.125}))
    assert stage["corr_dj_ps"] < zero["corr_dj_ps"]
    # an offset falling with vctl (sigma < 0) leaves the line more of its ripple: more jitter
    fall = dict(ripple_post.model_lines(case, table, f, blocks={"sigma_ps_per_v": -60.0, "rho": 0.0}))
    assert fall["corr_dj_ps"] > 2 * zero["corr_dj_ps"]
    with pytest.raises(MeasError):
        ripple_post.model_lines(case, table, f, blocks={"rho": 0.125})
