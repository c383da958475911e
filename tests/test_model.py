"""Tests of the loop model's equations, its parameter file and its trim table (model.loop, model.params, model.trim)."""
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from model_synth import VCTL, c_total, kdl_analytic, synthetic  # noqa: E402

from model import figures  # noqa: E402
from model.loop import (K_NO_3DB, bandwidth_hz, bandwidth_numeric_hz, closed_loop, detector_gain,  # noqa: E402
                        e_of, error_transfer, gain_per_cycle, h_mag, jitter_peaking, jitter_transfer, loop_k,
                        offset_slope, pump_charge, ripple_jitter_pp, vctl_capacitance)
from model.params import Params, ParamsError  # noqa: E402
from model.trim import BW_MID_HZ, TrimError, generate, load_table, table_text  # noqa: E402

T4 = 250e-12


# ---- the loop's equations ----------------------------------------------------------------------------------
def test_gain_per_cycle_known_value():
    # 40 uA x 150 ps/V / 250 fF = 0.024
    assert gain_per_cycle(40e-6, 150e-12, 250e-15) == pytest.approx(0.024, rel=1e-12)
    with pytest.raises(ParamsError):
        gain_per_cycle(-1e-6, 150e-12, 250e-15)
    with pytest.raises(ParamsError):
        gain_per_cycle(40e-6, 150e-12, 0.0)


def test_loop_k_ideal_is_icp_kdl_over_c1():
    # no detector gain, one offset, no c_vctl: the thesis' I_CP K_DL / C1; code 7 = 40 uA (5 uA units), 100 fF
    p = synthetic(icp_unit=5e-6, c1=100e-15)
    want = 40e-6 * kdl_analytic() / 100e-15
    assert loop_k(p, 6, 0.3, 7) == pytest.approx(want, rel=1e-3)
    assert detector_gain(p, 7, 0.3) == pytest.approx(40e-6)
    assert vctl_capacitance(p, 0.3) == pytest.approx(100e-15)
    assert offset_slope(p, 0.3) == 0.0


def test_loop_k_measured_detector_gain_scales_per_code():
    # kpd measured at code 15 (80 uA static) as 100 uC/s, i.e. 1.25 x I_CP: at code 7 (40 uA) K_PD = 50 uC/s
    p = synthetic(icp_unit=5e-6, c1=100e-15, kpd_c_per_s=100e-6, kpd_code=15)
    assert detector_gain(p, 7, 0.3) == pytest.approx(50e-6, rel=1e-9)
    assert detector_gain(p, 15, 0.3) == pytest.approx(100e-6, rel=1e-9)
    ideal = loop_k(synthetic(icp_unit=5e-6, c1=100e-15), 6, 0.3, 7)
    assert loop_k(p, 6, 0.3, 7) == pytest.approx(1.25 * ideal, rel=1e-9)
    # the charge of one cycle: 1.25 x the static current times the error, of its sign
    assert pump_charge(p, 7, 0.3, 2e-12) == pytest.approx(1.25 * 40e-6 * 2e-12, rel=1e-9)
    assert pump_charge(p, 7, 0.3, -2e-12) == pytest.approx(-1.25 * 40e-6 * 2e-12, rel=1e-9)


def test_loop_k_takes_the_capacitance_on_vctl_where_given():
    # a parameter set that gives c_vctl(vctl) (C1 plus the line's part): K falls by C1 / c_vctl
    p = synthetic(icp_unit=5e-6, c1=100e-15)
    ideal = loop_k(p, 6, 0.3, 7)
    p.c_vctl = lambda v: 100e-15 + 100e-15 * v       # 130 fF at 0.3 V, 150 fF at 0.5 V
    assert vctl_capacitance(p, 0.3) == pytest.approx(130e-15)
    assert loop_k(p, 6, 0.3, 7) == pytest.approx(ideal * 100 / 130, rel=1e-9)
    p.c_vctl = lambda v: -1e-15
    with pytest.raises(ParamsError, match="positive"):
        loop_k(p, 6, 0.3, 7)


@pytest.mark.parametrize("slope_ps_per_v", [-10.0, 25.0])
def test_loop_k_follows_the_offset_slope(slope_ps_per_v):
    # an offset that moves with vctl adds its slope to K_DL (the detector acts on D - T - offset(vctl))
    s = slope_ps_per_v * 1e-12
    p = synthetic(icp_unit=5e-6, c1=100e-15, offset_vctl_v=[0.2, 0.4], offset_s_table=[0.0, 0.2 * s])
    assert offset_slope(p, 0.3) == pytest.approx(s, rel=1e-9)
    want = 40e-6 * (p.kdl(6, 0.3) + s) / 100e-15
    assert loop_k(p, 6, 0.3, 7) == pytest.approx(want, rel=1e-9)
    # a slope that cancels the line's gain leaves no loop
    q = synthetic(offset_vctl_v=[0.2, 0.4], offset_s_table=[0.0, -0.2 * 2 * p.kdl(6, 0.3)])
    with pytest.raises(ParamsError, match="not positive"):
        loop_k(q, 6, 0.3, 7)


@pytest.mark.parametrize("k", [0.01, 0.05, 0.3, 0.9, 1.5])
def test_h_at_dc_is_one(k):
    sys_ = closed_loop(k, T4)
    assert sys_.dt == T4
    assert float(np.real(sys_.dcgain())) == pytest.approx(1.0, abs=1e-12)
    assert float(h_mag(k, 0.0, T4)) == pytest.approx(1.0, abs=1e-12)
    # the error transfer removes a constant disturbance entirely; the jitter transfer passes DC
    assert abs(complex(e_of(k, 0.0, T4))) == pytest.approx(0.0, abs=1e-12)
    assert float(np.real(error_transfer(k, T4).dcgain())) == pytest.approx(0.0, abs=1e-12)
    assert float(np.real(jitter_transfer(k, T4).dcgain())) == pytest.approx(1.0, abs=1e-12)


def test_h_is_the_thesis_form():
    # H(z) = K z^-1 / (1 - (1 - K) z^-1) = K / (z - 1 + K): one pole at 1 - K
    k = 0.2
    sys_ = closed_loop(k, T4)
    assert np.allclose(np.sort(np.real(sys_.poles())), [1 - k])
    z = np.exp(1j * 0.3)
    assert complex(sys_(z)) == pytest.approx(k / (z - 1 + k))
    assert jitter_peaking(k) == pytest.approx((2 + k) / (2 - k))


@pytest.mark.parametrize("k", [0.005, 0.02])
def test_small_k_bandwidth_is_k_over_2pi_t(k):
    assert bandwidth_hz(k, T4) == pytest.approx(k / (2 * math.pi * T4), rel=0.02)


@pytest.mark.parametrize("k", [0.005, 0.04, 0.1, 0.3, 0.6, 0.8])
def test_bandwidth_against_control_frequency_response(k):
    assert bandwidth_hz(k, T4) == pytest.approx(bandwidth_numeric_hz(k, T4), rel=1e-3)


def test_bandwidth_known_value_and_scaling():
    # K = 0.1 at 4 GHz: cos theta = (1 + 0.81 - 0.02) / 1.8 = 0.99444, theta = 0.1055 -> 67.1 MHz
    # (the sampled loop's bandwidth lies a little above K / 2 pi T = 63.7 MHz)
    theta = math.acos((1 + 0.9 ** 2 - 2 * 0.01) / (2 * 0.9))
    assert bandwidth_hz(0.1, T4) == pytest.approx(theta / (2 * math.pi * T4), rel=1e-12)
    assert 66.5e6 < bandwidth_hz(0.1, T4) < 67.5e6
    # twice the period halves the bandwidth; twice K nearly doubles it
    assert bandwidth_hz(0.02, 2 * T4) == pytest.approx(bandwidth_hz(0.02, T4) / 2, rel=1e-12)
    assert 1.9 < bandwidth_hz(0.02, T4) / bandwidth_hz(0.01, T4) < 2.05


def test_bandwidth_no_3db_point_and_unstable_k():
    assert bandwidth_hz(K_NO_3DB + 0.01, T4) == math.inf
    assert math.isfinite(bandwidth_hz(K_NO_3DB - 0.01, T4))
    for bad in (0.0, -0.1, 2.0, 2.5, math.nan):
        with pytest.raises(ParamsError):
            bandwidth_hz(bad, T4)


# ---- parameters ----------------------------------------------------------------------------------------------
def test_params_round_trip(tmp_path):
    p = synthetic()
    path = tmp_path / "p.json"
    p.save(str(path))
    q = Params.load(str(path))
    assert q.delay(3, 0.3) == pytest.approx(p.delay(3, 0.3))
    assert q.icp(7) == pytest.approx(40e-6)


def test_params_delay_and_kdl_interpolate():
    p = synthetic()
    r = 1.6e3
    for band in (0, 7, 15):
        for v in (0.12, 0.3, 0.55):
            assert p.delay(band, v) == pytest.approx(8 * math.log(2) * r * c_total(band, v), rel=1e-6)
            assert p.kdl(band, v) == pytest.approx(kdl_analytic(r), rel=1e-6)
    with pytest.raises(ParamsError):
        p.delay(3, 0.9)        # outside the table
    with pytest.raises(ParamsError):
        p.delay(16, 0.3)       # no such band


def _write(tmp_path, data, name="p.json"):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return str(path)


def test_params_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="no such"):
        Params.load(str(tmp_path / "none.json"))


def test_params_garbled_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="not a JSON"):
        Params.load(_write(tmp_path, '{"corner": "tt", "vdd": 0.7,,}'))
    with pytest.raises(ParamsError, match="JSON object"):
        Params.load(_write(tmp_path, "[1, 2, 3]"))


@pytest.mark.parametrize("change, match", [
    (lambda d: d.pop("c1_f"), "missing fields"),
    (lambda d: d.update(c1f=1.0), "unknown fields"),
    (lambda d: d.update(icp_a=d["icp_a"][:15]), "15 entries"),
    (lambda d: d.update(delay_s=d["delay_s"][:15]), "16 rows"),
    (lambda d: d["delay_s"][4].reverse(), "fall as vctl rises"),
    (lambda d: d.update(vctl_v=list(reversed(d["vctl_v"]))), "increasing"),
    (lambda d: d.update(c1_f="250f"), "not a number"),
    (lambda d: d.update(c1_f=-1e-15), "positive"),
    (lambda d: d.update(vctl_lo_v=0.6), "compliance"),
    (lambda d: d["delay_s"][2].__setitem__(3, None), "not a number"),
])
def test_params_inconsistent_file_fails(tmp_path, change, match):
    data = synthetic().to_dict()
    change(data)
    with pytest.raises(ParamsError, match=match):
        Params.load(_write(tmp_path, json.dumps(data)))


# ---- trim table ----------------------------------------------------------------------------------------------
def test_load_table(tmp_path):
    # 64 codes, {rate code, band}: rate code 0's bands first; unequal codes so that an order slip shows
    text = "// generated\n" + "\n".join(f"{c % 16:x}" for c in range(64)) + "\n"
    assert load_table(_write(tmp_path, text, "t.memh")) == [c % 16 for c in range(64)]


@pytest.mark.parametrize("text, match", [
    ("\n".join(["7"] * 15), "15 codes"),
    ("\n".join(["7"] * 17), "17 codes"),
    ("\n".join(["7"] * 15 + ["x7"]), "not one hex"),
    ("\n".join(["7"] * 15 + ["1f"]), "out of 0..15"),
    ("\n".join(["7"] * 15 + ["7 // x"]), "not one hex"),
])
def test_load_table_garbled_fails(tmp_path, text, match):
    with pytest.raises(TrimError, match=match):
        load_table(_write(tmp_path, text, "t.memh"))


def test_load_table_missing_fails(tmp_path):
    with pytest.raises(TrimError, match="no such"):
        load_table(str(tmp_path / "none.memh"))


def test_trim_property_bandwidth_independent_of_r_eff():
    # at lock T = D(band, v): K / (2 pi T) = I_CP dC/dvctl / (2 pi C1 C_total) whatever R_eff is
    for band in (0, 6, 13):
        bws = []
        for r in (1.2e3, 1.6e3, 2.4e3):
            p = synthetic(r_eff=r)
            t = p.delay(band, 0.3)
            k = gain_per_cycle(p.icp(9), p.kdl(band, 0.3), p.c1_f)
            bws.append(k / (2 * math.pi * t))
        assert max(bws) / min(bws) == pytest.approx(1.0, abs=1e-6)
        # the figure itself: I_CP (dC/dvctl) / (2 pi C1 C_total(band)), pump code 9 = 50 uA, dC/dvctl = 6 fF/V
        want = 50e-6 * 6e-15 / (2 * math.pi * 250e-15 * c_total(band, 0.3))
        assert bws[0] == pytest.approx(want, rel=1e-6)


def test_trim_generator_picks_nearest_code_and_writes_table(tmp_path):
    # pump current large enough that mid codes reach 26 MHz: I = 10 uA x (1 + code)
    p = synthetic(icp_unit=10e-6, c1=100e-15)
    table, notes = generate(p)
    pts = figures.lock_points(p, table)
    for band in range(16):
        mine = [q for q in pts if q.band == band]
        if not mine:
            continue
        worst = max(abs(math.log(q.bw_hz / BW_MID_HZ)) for q in mine)
        for code in range(16):          # no other code does better for this band
            other = figures.lock_points(p, [code] * 16)
            w = max(abs(math.log(q.bw_hz / BW_MID_HZ)) for q in other if q.band == band)
            assert worst <= w + 1e-9
    text = table_text(table, "p.json", p)
    assert text.splitlines()[0].startswith("// generated by `python3 -m model.trim")
    assert load_table(_write(tmp_path, text, "t.memh")) == table


def test_trim_judges_each_code_within_its_own_compliance():
    # a slow corner whose codes 4 .. 15 hold vctl up to 0.58 V (its overlap given: 0.55 V) locks some rates only
    # there, at a loop gain half the fast corner's: those points count for the codes that reach them, as the model's
    # figures count them. Judged the figures' way, each band's worst bandwidth after the trim lies within 0.05 (in
    # ln) of the best that one code for the whole band gives; left out, band 4 came 0.37 over it.
    wide = {str(c): [0.15, 0.58] for c in range(4, 16)}
    slow = synthetic(r_eff=1.6e3 * 1.06, icp_unit=10e-6, c1=220e-15, compliance_v=wide, corner="slow")
    fast = synthetic(icp_unit=10e-6, c1=100e-15, corner="fast")

    def worst(pts, band):
        qs = [q for q in pts if q.band == band]
        return max(abs(math.log(q.bw_hz / BW_MID_HZ)) for q in qs) if qs else None

    def points(table):
        return [q for p in (slow, fast) for q in figures.lock_points(p, table)]

    one_code = {c: points([c] * 16) for c in range(16)}      # each code for the whole band, computed once
    assert any(q.vctl > 0.55 + 1e-9 for q in figures.lock_points(slow, [8] * 16)), "no point only the wide range locks"
    for order in ([slow, fast], [fast, slow]):
        table, _ = generate(order)
        got_pts = points(table)
        for band in range(16):
            got = worst(got_pts, band)
            if got is None:
                continue
            best = min(w for w in (worst(one_code[c], band) for c in range(16)) if w is not None)
            assert got <= best + 0.05, (band, got, best)


# ---- worst-case pickers, in both orders ------------------------------------------------------------------------
def _pt(bw, band):
    return figures.LockPoint(4e9, band, 0.3, 1e-10, 7, 4e-5, 0.05, bw, bw)


def test_bandwidth_extremes_both_orders():
    a, b, c = _pt(20e6, 1), _pt(10e6, 2), _pt(40e6, 3)
    for order in ([a, b, c], [c, b, a]):
        lo, hi = figures.bandwidth_extremes(order)
        assert (lo.band, hi.band) == (2, 3)
    with pytest.raises(ValueError):
        figures.bandwidth_extremes([])


# ---- supply ripple through the error transfer -------------------------------------------------------------------
def test_ripple_jitter_formula():
    p = synthetic(line_s_per_v=-200e-12, buf_s_per_v=0.0)
    k, t, f = 0.05, 250e-12, 5e6
    theta = 2 * math.pi * f * t
    e = abs((np.exp(1j * theta) - 1) / (np.exp(1j * theta) - 1 + k))
    got = ripple_jitter_pp(p, 5, 0.3, 0.02, f, t, k=k)
    assert got == pytest.approx(2 * 0.01 * 200e-12 * e, rel=1e-9)
    assert e == pytest.approx(theta / k, rel=0.05)            # well below the bandwidth: E ~ j 2 pi f T / K
    # the buffers' part is not corrected: with no line part, jitter = 2 A |S_buf| whatever K
    q = synthetic(line_s_per_v=0.0, buf_s_per_v=30e-12)
    for kk in (0.01, 0.3):
        assert ripple_jitter_pp(q, 5, 0.3, 0.02, f, t, k=kk) == pytest.approx(0.6e-12, rel=1e-9)
    with pytest.raises(ParamsError):
        ripple_jitter_pp(synthetic(line_s_per_v=None, buf_s_per_v=None), 5, 0.3, 0.02, f, t, k=k)
    with pytest.raises(ParamsError):
        ripple_jitter_pp(p, 5, 0.3, 0.02, f, t)                # no K, code or table


def test_ripple_worst_both_orders():
    p = synthetic(line_s_per_v=-200e-12, buf_s_per_v=-10e-12)
    small_k = figures.LockPoint(4e9, 3, 0.3, 1e-10, 7, 4e-5, 0.02, 1, 1)   # less correction: more jitter
    big_k = figures.LockPoint(4e9, 4, 0.3, 1e-10, 7, 4e-5, 0.2, 1, 1)
    for order in ([small_k, big_k], [big_k, small_k]):
        assert figures.ripple_worst(p, order)[1].band == 3


def test_supply_rows_scale_with_the_delay():
    # a row measured at D = 300 ps with -300 ps/V (1/V of fraction): at a point of 200 ps, -200 ps/V
    rows = [{"band": 10.0, "vctl_v": 0.3, "delay_s": 300e-12, "line_s_per_v": -300e-12, "buf_s_per_v": -5e-12},
            {"band": 2.0, "vctl_v": 0.3, "delay_s": 200e-12, "line_s_per_v": -100e-12, "buf_s_per_v": -12e-12}]
    from model.loop import supply_sensitivity_at
    for order in (rows, rows[::-1]):
        p = synthetic(supply_table=[dict(r) for r in order])
        d = p.delay(4, 0.3)
        s_line, s_buf = supply_sensitivity_at(p, 4, 0.3)
        assert s_line == pytest.approx(-1.0 * d, rel=1e-9)     # the larger fraction, 1/V
        assert s_buf == pytest.approx(-12e-12)                  # the larger buffer figure


def test_trim_command_writes_the_table(tmp_path, capsys):
    from model.trim import main
    p = synthetic(icp_unit=10e-6, c1=100e-15)
    src = tmp_path / "params_tt.json"
    p.save(str(src))
    out = tmp_path / "icp_trim.memh"
    assert main(["--params", str(src), "--write", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("// generated by `python3 -m model.trim --params") and "corner synthetic" in lines[0]
    assert load_table(str(out)) == generate(p)[0]
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    with pytest.raises(ParamsError):
        main(["--params", str(bad), "--write", str(out)])


@pytest.mark.parametrize("k", [0.01, 0.1, 0.5])
def test_jitter_transfer_peaks_at_nyquist(k):
    # J(z) = ((1 + K) z - 1) / (z - (1 - K)): 1 at DC, (2 + K) / (2 - K) at half the sampling rate, above 1 between
    j = jitter_transfer(k, T4)
    assert abs(complex(j(-1.0))) == pytest.approx((2 + k) / (2 - k), rel=1e-12)
    assert abs(complex(j(1.0))) == pytest.approx(1.0, rel=1e-12)
    mid = abs(complex(j(np.exp(1j * 1.0))))
    assert 1.0 < mid < (2 + k) / (2 - k)


def test_trim_over_several_corners_takes_the_worst():
    # two corners whose loop gains differ by 2x: the joint code lies between the codes each would take alone
    slow = synthetic(icp_unit=10e-6, c1=150e-15, corner="slow")
    fast = synthetic(icp_unit=10e-6, c1=75e-15, corner="fast")
    t_slow, _ = generate(slow)
    t_fast, _ = generate(fast)
    for order in ([slow, fast], [fast, slow]):
        t_both, _ = generate(order)
        for b in range(16):
            assert min(t_slow[b], t_fast[b]) <= t_both[b] <= max(t_slow[b], t_fast[b])
    assert any(t_slow[b] != t_fast[b] for b in range(16))


# ---- Params: the line's capacitance on vctl, subsets of bands and codes, filled delay points ----

def test_params_c_vctl_known_answer_and_fallback(tmp_path):
    p = synthetic(c1=120e-15, c_line_vctl_v=[0.2, 0.4], c_line_f_table=[60e-15, 40e-15])
    assert p.c_vctl(0.3) == pytest.approx(170e-15)
    assert p.c_vctl(0.2) == pytest.approx(180e-15)
    assert p.c_vctl(0.1) == pytest.approx(180e-15)      # held at the end values outside the table
    assert p.c_vctl(0.5) == pytest.approx(160e-15)
    path = tmp_path / "p.json"
    p.save(str(path))
    assert Params.load(str(path)).c_vctl(0.25) == pytest.approx(175e-15)
    old = synthetic(c1=120e-15)                          # an older file: C1 alone
    assert old.c_vctl(0.3) == pytest.approx(120e-15) and old.c_line(0.3) == 0.0


@pytest.mark.parametrize("kw, match", [
    (dict(c_line_vctl_v=[0.2, 0.4]), "come together"),
    (dict(c_line_vctl_v=[0.2, 0.4], c_line_f_table=[60e-15]), "2 expected"),
    (dict(c_line_vctl_v=[0.4, 0.2], c_line_f_table=[60e-15, 50e-15]), "increasing"),
    (dict(c_line_vctl_v=[0.2, 0.4], c_line_f_table=[60e-15, -1e-15]), "positive"),
    (dict(c_line_vctl_v=[0.2, 0.4], c_line_f_table=[60e-15, "x"]), "not a number"),
])
def test_params_c_line_garbled_fails(kw, match):
    with pytest.raises(ParamsError, match=match):
        synthetic(**kw)


def test_params_band_and_code_subset(tmp_path):
    full = synthetic()
    rows = [r if b == 5 else None for b, r in enumerate(full.delay_s)]
    icp = [i if c == 12 else None for c, i in enumerate(full.icp_a)]
    p = synthetic(delay_s=rows, delay_bands=[5], icp_a=icp, icp_codes=[12])
    assert p.measured_bands() == [5]
    assert p.delay(5, 0.3) == pytest.approx(full.delay(5, 0.3))
    assert p.icp(12) == pytest.approx(full.icp(12))
    with pytest.raises(ParamsError, match="not measured"):
        p.delay(4, 0.3)
    with pytest.raises(ParamsError, match="not measured"):
        p.icp(11)
    path = tmp_path / "sub.json"
    p.save(str(path))
    q = Params.load(str(path))
    assert q.delay_bands == [5] and q.icp_codes == [12] and q.delay(5, 0.3) == pytest.approx(p.delay(5, 0.3))
    assert full.measured_bands() == list(range(16))


@pytest.mark.parametrize("change, match", [
    ("row_given", "must be null"),
    ("row_missing", "not a list"),
    ("band_twice", "distinct"),
    ("band_range", "distinct"),
    ("icp_given", "must be null"),
    ("icp_missing", "not a number"),
])
def test_params_subset_garbled_fails(change, match):
    full = synthetic()
    rows = [r if b == 5 else None for b, r in enumerate(full.delay_s)]
    kw = dict(delay_s=rows, delay_bands=[5])
    if change == "row_given":
        kw["delay_s"] = full.delay_s
    elif change == "row_missing":
        kw["delay_bands"] = [5, 6]
    elif change == "band_twice":
        kw["delay_bands"] = [5, 5]
    elif change == "band_range":
        kw["delay_bands"] = [16]
    elif change == "icp_given":
        kw.update(icp_a=full.icp_a, icp_codes=[12])
    elif change == "icp_missing":
        kw.update(icp_a=[None] * 16, icp_codes=[12])
    with pytest.raises(ParamsError, match=match):
        synthetic(**kw)


def test_params_delay_filled():
    p = synthetic(delay_filled={"0": [3, 1, 2]})
    assert p.delay_filled == {"0": [1, 2, 3]}
    for bad in ({"0": [0]}, {"0": [6]}, {"16": [1]}, {"0": "1"}, {"x": [1]}):
        with pytest.raises(ParamsError, match="delay_filled"):
            synthetic(delay_filled=bad)


def test_delay_one_point_equals_the_array_path_and_refuses_outside():
    # the one-value path (model loops) gives the array path's numbers exactly, for D and K_DL, and refuses a vctl
    # outside the table or not a number as the array path does
    p = synthetic()
    xs = np.linspace(p.vctl_v[0], p.vctl_v[-1], 37)
    for band in (0, 7, 15):
        arr_d, arr_k = p.delay(band, xs), p.kdl(band, xs)
        assert [p.delay(band, float(x)) for x in xs] == list(arr_d)
        assert [p.kdl(band, float(x)) for x in xs] == list(arr_k)
    assert p.delay(3, 0.3) > p.delay(3, 0.4) and p.delay(4, 0.3) > p.delay(3, 0.3)
    for bad in (p.vctl_v[0] - 0.01, p.vctl_v[-1] + 0.01, float("nan")):
        with pytest.raises(ParamsError):
            p.delay(3, bad)
        with pytest.raises(ParamsError):
            p.delay(3, np.array([bad]))


def _cold(f, band, code, vctl, ok=True):
    from model.sequencer import ColdStart
    return ColdStart(f_in_hz=f, locked=ok, cal_fail=False, false_lock=False, lock_clk=10, lock_time_s=1e-7,
                     settle_time_s=1e-7, band=band, icp=code, final_error_s=0.0, final_vctl=vctl, held=ok)


def test_compliance_room_known_answer_both_orders_and_none():
    # synthetic: compliance 0.15 .. 0.55 V, K_DL = 8 ln2 R C_fine = 53.2 ps/V, S_line -200 ps/V
    p = synthetic(line_s_per_v=-200e-12, buf_s_per_v=0.0)
    near_top = _cold(4e9, 5, 7, 0.53)        # 20 mV from the top
    middle = _cold(4e9, 5, 7, 0.35)          # 200 mV from either end
    for order in ([near_top, middle], [middle, near_top]):
        rooms, tight = figures.compliance_room(p, order)
        assert tight.vctl == 0.53 and tight.room_v == pytest.approx(0.02, abs=1e-12)
    k = loop_k(p, 5, 0.53, 7)
    from model.loop import h_mag
    want = 0.01 * 200e-12 * float(h_mag(k, 5e6, 250e-12)) / kdl_analytic()
    assert tight.ripple_v == pytest.approx(want, rel=1e-6)
    assert 0.3 * 0.01 * 200 / 53.2 < tight.ripple_v <= 0.01 * 200 / 53.2 * 1.0001   # |H| <= 1: A |S| / K_DL at most
    assert tight.after_ripple_v == pytest.approx(0.02 - tight.ripple_v)     # negative here: 28 mV of excursion
    # a lock point below the bottom end counts as negative room; one that did not hold is left out
    rooms, tight = figures.compliance_room(p, [_cold(4e9, 5, 7, 0.14), _cold(4e9, 5, 7, 0.53, ok=False)])
    assert len(rooms) == 1 and tight.room_v == pytest.approx(-0.01, abs=1e-12)
    with pytest.raises(ValueError):
        figures.compliance_room(p, [_cold(4e9, 5, 7, 0.3, ok=False)])


def test_ripple_tap_per_volt_reduces_to_the_row_formula_and_takes_sigma_and_the_input_stage():
    from model.loop import e_of, ripple_tap_per_volt
    k, f, t = 0.04, 5e6, 250e-12
    s_line, s_out, kdl = -300e-12, -50e-12, 150e-12
    e = complex(e_of(k, f, t))
    base = ripple_tap_per_volt(k, f, t, s_line, s_out, kdl)
    assert base == pytest.approx(s_out + s_line * e, rel=1e-12)
    # quasi-static (H ~ 1, E ~ 0): the line leaves S_line sigma / (kdl + sigma); the input stage takes kdl_in / kdl
    # of the line's ripple back out of the reference path
    slow = ripple_tap_per_volt(k, 1.0, t, s_line, 0.0, kdl, sigma=-50e-12)
    assert slow.real == pytest.approx(s_line * (-50e-12) / 100e-12, rel=1e-6)    # +150 ps/V: sign flips
    slow = ripple_tap_per_volt(k, 1.0, t, s_line, s_out, kdl, kdl_in=kdl / 8)
    assert slow.real == pytest.approx(s_out - s_line / 8, rel=1e-6)               # -50 + 37.5 ps/V
    # a sigma of the other sign moves it the other way
    up = ripple_tap_per_volt(k, 1.0, t, s_line, 0.0, kdl, sigma=+50e-12)
    assert up.real == pytest.approx(s_line * 50e-12 / 200e-12, rel=1e-6)
    with pytest.raises(ParamsError):
        ripple_tap_per_volt(k, f, t, s_line, s_out, kdl, sigma=-kdl)
