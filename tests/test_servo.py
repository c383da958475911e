"""Tests of the servo bench's measurement (meas/servo.py): margins on known loop gains, the worst picked in both
orders, the AC table's reader on garbled and missing input, the break and the offsets on netlist text, the step
figures."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import servo as sv  # noqa: E402
from meas.io import MeasError  # noqa: E402


def sweep(tf, f0=1e6, f1=20e9, per_dec=200):
    f = np.logspace(math.log10(f0), math.log10(f1), int(per_dec * math.log10(f1 / f0)) + 1)
    return f, tf(2j * np.pi * f)


def integrator_pole(k, p):
    """K / (s (1 + s/p)): crossover wc with wc^2 sqrt(1 + wc^2/p^2) ... solved numerically; PM = 90 - atan(wc/p);
    no -180 crossing (the phase tends to -180 only at infinity)."""
    return lambda s: k / (s * (1 + s / p))


def test_integrator_and_pole_pm():
    p = 2 * np.pi * 1e9
    k = 2 * np.pi * 1e9        # unity-gain frequency of the integrator at the pole: wc/p solves x^2 (1 + x^2) = 1
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    f, t = sweep(integrator_pole(k, p))
    m = sv.margins(f, t)
    assert m.fc_hz == pytest.approx(x * 1e9, rel=2e-3)
    assert m.pm_deg == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.2)   # 51.8 deg
    assert m.gm_bound and math.isnan(m.f180_hz) and m.n_fc == 1
    assert m.gm_db == pytest.approx(-20 * math.log10(abs(t[-1])), abs=1e-9)


def test_three_poles_gm_and_pm():
    # K / (1 + s/p)^3: phase -180 at w = p tan(60) = sqrt(3) p, |T| there K / 8; with K = 4, GM = 20 log10(2)
    p = 2 * np.pi * 100e6
    f, t = sweep(lambda s: 4.0 / (1 + s / p) ** 3)
    m = sv.margins(f, t)
    assert not m.gm_bound
    assert m.f180_hz == pytest.approx(math.sqrt(3) * 100e6, rel=2e-3)
    assert m.gm_db == pytest.approx(20 * math.log10(2), abs=0.02)
    wc = math.sqrt(4 ** (2 / 3) - 1)                          # |T| = 1 at (1 + x^2)^(3/2) = 4
    assert m.fc_hz == pytest.approx(wc * 100e6, rel=2e-3)
    assert m.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(wc)), abs=0.2)


def test_unstable_loop_negative_margins():
    # K = 16: past the -180 crossing |T| = 2: GM = -6 dB and a negative PM
    p = 2 * np.pi * 100e6
    m = sv.margins(*sweep(lambda s: 16.0 / (1 + s / p) ** 3))
    assert m.gm_db == pytest.approx(-20 * math.log10(2), abs=0.02)
    assert m.pm_deg < 0


def _bisect(fn, a, b, n=200):
    fa = fn(a)
    for _ in range(n):
        m = math.sqrt(a * b)
        if (fn(m) >= 0) == (fa >= 0):
            a, fa = m, fn(m)
        else:
            b = m
    return math.sqrt(a * b)


def test_three_crossings_worst_pm():
    # an integrator crossing 0 dB at 100 MHz (PM near 90 deg) with a resonant pole pair at 1 GHz, Q = 20, that
    # lifts |T| above 1 again there (the integrator's 0.1 times Q): three 0 dB crossings, the worst (near -180 deg)
    # at the resonance, found against the crossings of the analytic function by bisection
    wn, q = 2 * np.pi * 1e9, 20.0
    tf = lambda s: 2 * np.pi * 1e8 / s * wn ** 2 / (s ** 2 + s * wn / q + wn ** 2)
    f, t = sweep(tf)
    m = sv.margins(f, t)
    assert m.n_fc == 3
    mag = lambda x: 20 * math.log10(abs(tf(2j * np.pi * x)))
    edges = [8e7, 1.2e8, 9.0e8, 1.0e9, 1.2e9]
    fcs = [_bisect(mag, a, b) for a, b in zip(edges[:-1], edges[1:]) if (mag(a) >= 0) != (mag(b) >= 0)]
    assert len(fcs) == 3
    def phase(x):                                             # unwrapped along a dense path from 1 MHz
        return math.degrees(np.unwrap(np.angle(tf(2j * np.pi * np.logspace(6, math.log10(x), 4000))))[-1])

    pms = [180 + phase(x) for x in fcs]
    k = int(np.argmin(pms))
    assert k > 0                                              # the worst is not the first crossing
    assert m.fc_hz == pytest.approx(fcs[k], rel=3e-3)
    assert m.pm_deg == pytest.approx(pms[k], abs=1.0)
    assert m.pm_deg < 45 < 180 + math.degrees(np.angle(tf(2j * np.pi * fcs[0])))


def test_phase_branch_two_integrators():
    # two integrators and a zero: the phase starts near -180 (not +180) and the margin is the zero's lead
    z = 2 * np.pi * 100e6
    k = (2 * np.pi * 300e6) ** 2
    m = sv.margins(*sweep(lambda s: k * (1 + s / z) / s ** 2))
    # |T| = 1: k sqrt(1 + (w/z)^2) = w^2
    wc = math.sqrt((k ** 2 / z ** 2 + math.sqrt(k ** 4 / z ** 4 + 4 * k ** 2)) / 2)
    assert m.fc_hz == pytest.approx(wc / (2 * np.pi), rel=2e-3)
    assert m.pm_deg == pytest.approx(math.degrees(math.atan(wc / z)), abs=0.2)


def test_no_gain_and_gain_at_top():
    f, t = sweep(lambda s: 0.1 / (1 + s / 1e9))
    with pytest.raises(sv.NoGain) as exc:
        sv.margins(f, t)
    assert exc.value.max_db == pytest.approx(-20, abs=0.01)
    f, t = sweep(lambda s: 1e3 / (1 + s / 1e8))          # crosses 0 dB at about 16 GHz: cut at 1 GHz, above 0 dB there
    f2, t2 = f[f < 1e9], t[f < 1e9]
    with pytest.raises(MeasError):
        sv.margins(f2, t2)


def test_margins_bad_tables():
    f = np.array([1e6, 1e7, 1e8])
    with pytest.raises(MeasError):
        sv.margins(f, np.array([10, 1, 0.1 + np.nan * 1j]))
    with pytest.raises(MeasError):
        sv.margins(f[::-1], np.array([10, 1, 0.1]))
    with pytest.raises(MeasError):
        sv.margins(f[:2], np.array([10, 0.1]))


def test_worst_both_orders():
    a = sv.Margins(1e8, 50.0, 12.0, 1e9, False, 1, 1, -200.0)
    b = sv.Margins(2e8, 30.0, 20.0, 2e9, False, 1, 1, -200.0)
    for items in ({"x": a, "y": b}, {"y": b, "x": a}):
        (pm, pk), (gm, gk, bound) = sv.worst(items)
        assert (pm, pk) == (30.0, "y")
        assert (gm, gk, bound) == (12.0, "x", False)
    with pytest.raises(MeasError):
        sv.worst({})


def write(tmp_path, text):
    p = tmp_path / "ac.txt"
    p.write_text(text)
    return str(p)


def test_read_ac(tmp_path):
    f, t = sv.read_ac(write(tmp_path, " frequency tre tim\n 1e6 10 -1\n 1e7 1 -1\n 1e8 0.1 -0.2\n"))
    assert list(f) == [1e6, 1e7, 1e8]
    assert t[1] == 1 - 1j
    with pytest.raises(MeasError):
        sv.read_ac(str(tmp_path / "none.txt"))
    for bad in ("", "frequency tre\n1 2\n", " frequency tre tim\n 1e6 10 -1\n 1e7 x -1\n 1e8 0.1 -0.2\n",
                " frequency tre tim\n 1e6 10 -1\n 1e7 1\n 1e8 0.1 -0.2\n", " frequency tre tim\n 1e6 10 -1\n",
                " frequency tre tim\n 1e6 10 -1\n 1e5 1 -1\n 1e8 0.1 -0.2\n",
                " frequency tre tim\n 1e6 10 -1\n 1e7 nan -1\n 1e8 0.1 -0.2\n"):
        with pytest.raises(MeasError):
            sv.read_ac(write(tmp_path, bad))


CELL = """.subckt cp a b vdd vss
N1 x a vss vss nmos_rvt nfin=1 l=21n
N2 y out vss vss nmos_rvt nfin=1 l=21n
N3 out out2 vdd vdd pmos_rvt nfin=1 l=21n
N4 z out y vss nmos_rvt nfin=2 l=21n
C1 out vss 1f
.ends
.subckt other q vdd vss
N1 q out vss vss nmos_rvt nfin=1 l=21n
.ends
"""


def test_break_loop():
    out = sv.break_loop(CELL, "out")
    lines = out.splitlines()
    assert "N2 y out_brk vss vss nmos_rvt nfin=1 l=21n" in lines
    assert "N4 z out_brk y vss nmos_rvt nfin=2 l=21n" in lines
    assert "N3 out out2 vdd vdd pmos_rvt nfin=1 l=21n" in lines          # a drain on out stays
    assert "C1 out vss 1f" in lines
    assert "N1 q out vss vss nmos_rvt nfin=1 l=21n" in lines            # another cell's gate stays
    i = lines.index(".ends")
    assert lines[i - 3:i] == ["Lbrk out out_brk 1", "Cbrk out_brk out_inj 1", "Vbrk out_inj 0 dc 0 ac 1"]
    assert sv.gate_users(CELL, "cp", "out") == ["N2", "N4"]
    with pytest.raises(MeasError):
        sv.break_loop(CELL, "nothere")
    with pytest.raises(MeasError):
        sv.break_loop(out, "out")                                     # out_brk is there already
    with pytest.raises(MeasError):
        sv.break_loop(CELL, "out", cell="missing")
    with pytest.raises(MeasError):
        sv.loop_nets(CELL, loops=(("a", "out"), ("b", "b2")))
    assert sv.loop_nets(CELL, loops=(("a", "out"),)) == {"a": ("out", ["N2", "N4"])}


def test_offsets():
    devices = ["N.xdut.xin.n1", "N.xdut.xcp.n1", "N.xdut.xpfd.n7", "N.xdut.xcp.n2", "N.xdut.xbias.n3",
               "N.xdut.xcp.n3", "N.xdut.xcp.n4"]
    offs = sv.seed_offsets(devices, [1, 2, 3, 4, 5, 6, 7])
    assert offs == {"pfd": {"n7": 3.0}, "cp": {"n1": 2.0, "n2": 4.0, "n3": 6.0, "n4": 7.0}, "rbias": {"n3": 5.0}}
    out = sv.with_offsets(CELL, {"cp": offs["cp"]})
    assert "N2 y out vss vss nmos_rvt nfin=1 l=21n delvtrand=4.000000e+00" in out.splitlines()
    assert "N1 q out vss vss nmos_rvt nfin=1 l=21n" in out.splitlines()
    with pytest.raises(MeasError):
        sv.with_offsets(CELL, {"cp": {"n1": 1.0, "n2": 1.0, "n3": 1.0}})          # N4 has none
    with pytest.raises(MeasError):
        sv.with_offsets(CELL, {"cp": dict(offs["cp"], n9=1.0)})                  # n9 is no transistor
    with pytest.raises(MeasError):
        sv.with_offsets(out, {"cp": offs["cp"]})                                 # already offset
    with pytest.raises(MeasError):
        sv.seed_offsets(devices, [1, 2])
    with pytest.raises(MeasError):
        sv.seed_offsets(["N.xdut.xcp.x1.n1", "N.xdut.xpfd.n1", "N.xdut.xbias.n1"], [1, 2, 3])
    with pytest.raises(MeasError):
        sv.seed_offsets(["N.xdut.xcp.n1", "N.xdut.xpfd.n1"], [1, 2])             # no rbias transistor


def test_step_response():
    before = [1.0] * 8
    after = [5.0, 3.0, 2.5, 2.2, 2.05, 1.98] + [2.0] * 20
    st = sv.step_response(before, after, tol=0.1)
    assert st.settle == 4 and st.settled                                        # 2.2 is the last outside 0.1
    assert st.final == pytest.approx(2.0) and st.change == pytest.approx(1.0)
    assert st.excursion == pytest.approx(3.0) and st.first == 5.0
    ring = [2.0 + 0.5 * (-1) ** k for k in range(26)]
    st = sv.step_response(before, ring, tol=0.1)
    assert not st.settled and st.settle == 26
    with pytest.raises(MeasError):
        sv.step_response(before, [1.0] * 10, tol=0.1)
    with pytest.raises(MeasError):
        sv.step_response(before, after, tol=0.0)
    with pytest.raises(MeasError):
        sv.step_response(before, after[:-1] + [float("nan")], tol=0.1)


def test_pk_pk_and_charges():
    assert sv.pk_pk([1.0, -2.0, 0.5]) == 3.0
    with pytest.raises(MeasError):
        sv.pk_pk([])
    period = 250e-12
    t = np.linspace(0, 10 * period, 10001)
    i = np.where((t % period) < period / 2, 2e-6, -1e-6)                        # net +0.5 uA x 250 ps a cycle
    q = sv.cycle_charges(t, i, 0.0, 10, period)
    assert q.shape == (10,)
    assert np.allclose(q, 0.5e-6 * period, rtol=2e-3)
    with pytest.raises(MeasError):
        sv.cycle_charges(t, i, 0.0, 11, period)


def test_pwl_clock():
    pts = sv.pwl_clock(250e-12, 3, 15e-12, "{vdd}", 100e-12, shift_at=2, shift=5e-12)
    rises = [t for t, v in pts[1::4]]
    assert rises == pytest.approx([100e-12, 350e-12, 605e-12])


def test_worst_crossing_in_both_orders():
    # one magnitude with three 0 dB crossings and two phase curves: with the phase falling the last crossing is the
    # worst, with it rising the first; the same crossing frequencies either way
    x = np.linspace(6, 10.3, 4301)
    db = 41 - 20 * (x - 6) + 30 * np.exp(-((x - 8.7) / 0.2) ** 2)
    fall = -100 - 30 * (x - 6)
    rise = -170 + 30 * (x - 6)
    s = np.sign(db)
    idx = np.nonzero(s[:-1] != s[1:])[0]
    assert len(idx) == 3
    xc = [x[i] + db[i] / (db[i] - db[i + 1]) * (x[i + 1] - x[i]) for i in idx]
    for ph, k in ((fall, 2), (rise, 0)):
        t = 10 ** (db / 20) * np.exp(1j * np.radians(ph))
        m = sv.margins(10 ** x, t)
        assert m.n_fc == 3
        assert m.fc_hz == pytest.approx(10 ** xc[k], rel=1e-3)
        pm = 180 + (-100 - 30 * (xc[k] - 6) if ph is fall else -170 + 30 * (xc[k] - 6))
        assert m.pm_deg == pytest.approx(pm, abs=0.05)
    m = sv.margins(10 ** x, 10 ** (db / 20) * np.exp(1j * np.radians(fall)))
    assert not m.gm_bound and m.f180_hz == pytest.approx(10 ** (6 + 80 / 30), rel=1e-3)
    assert sv.margins(10 ** x, 10 ** (db / 20) * np.exp(1j * np.radians(rise))).gm_bound
