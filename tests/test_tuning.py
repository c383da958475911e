"""Tests of meas/tuning.py (figures of the line's tuning) and of the edge reading of meas/linesweep.py."""
import numpy as np
import pytest

from meas.io import MeasError
from meas.linesweep import TAPS, LostEdge, delays_from_waves, schedule, stage_pairs
from meas import tuning

PS = 1e-12


def linear_table(n=4, d0=180.0, step=30.0, fine=80.0, vlo=0.15, vhi=0.55, npts=5):
    """Band b: delay = d0 + b*step + fine*(vhi - v)/(vhi - vlo) ps, linear in vctl (known answers)."""
    vs = np.linspace(vlo, vhi, npts)
    delay = [[(d0 + b * step + fine * (vhi - v) / (vhi - vlo)) * PS for v in vs] for b in range(n)]
    return {"bands": list(range(n)), "vctl": vs.tolist(), "delay_s": delay}


def test_range_known_answers():
    t = linear_table()
    # greatest: band 3 at 0.15 V = 180 + 90 + 80 = 350 ps; least: band 0 at 0.55 V = 180 ps
    assert tuning.f_low_ghz(t) == pytest.approx(1e3 / 350.0, rel=1e-9)
    assert tuning.f_high_ghz(t) == pytest.approx(1e3 / 180.0, rel=1e-9)


def test_overlap_known_answer():
    # fine range 80 ps, step 30 ps: overlap 50 ps = 62.5 % of a band's range
    assert tuning.overlap_pct(linear_table()) == pytest.approx(62.5, abs=1e-9)
    # step 100 > range 80: a gap of 20 ps = -25 %
    assert tuning.overlap_pct(linear_table(step=100.0, d0=150.0)) == pytest.approx(-25.0, abs=1e-9)


def test_overlap_least_pair_both_orders():
    t = linear_table(n=5, d0=100.0)
    # widen the step between bands 1 and 2 (least overlap there), then between bands 3 and 4; both pairs'
    # overlaps (200..210 ps, 260..270 ps) meet the delays of 3.2 to 4.8 GHz
    for worst in (1, 3):
        d = np.array(t["delay_s"])
        d[worst + 1:] += 40 * PS                     # that pair: 80 - 70 = 10 ps = 12.5 %
        tt = dict(t, delay_s=d.tolist())
        assert tuning.overlap_pct(tt) == pytest.approx(12.5, abs=1e-9)
        # listing bands and vctl backwards gives the same answers
        rev = {"bands": tt["bands"][::-1], "vctl": tt["vctl"][::-1],
               "delay_s": [row[::-1] for row in tt["delay_s"][::-1]]}
        assert tuning.overlap_pct(rev) == pytest.approx(12.5, abs=1e-9)
        assert tuning.f_low_ghz(rev) == pytest.approx(tuning.f_low_ghz(tt))


def test_overlap_share_of_smaller_range():
    t = linear_table(n=2)
    d = np.array(t["delay_s"])
    d[1] = d[0][0] - 10 * PS + (d[1] - d[1][-1]) * 0.5   # band 1: range 40 ps, from 250 - 50 .. 250 - 10
    tt = dict(t, delay_s=d.tolist())
    lo1, hi1 = d[1].min(), d[1].max()
    ov = min(d[0].max(), hi1) - max(d[0].min(), lo1)
    assert tuning.overlap_pct(tt) == pytest.approx(100 * ov / (hi1 - lo1), abs=1e-6)


def test_overlap_only_pairs_the_input_range_needs():
    t = linear_table(n=8, d0=100.0, step=40.0)
    d = np.array(t["delay_s"])
    d[7] += 60 * PS        # a gap between bands 6 and 7, above 312.5 ps (band 6 reaches 100+240+80 = 420 ps)
    tt = dict(t, delay_s=d.tolist())
    full = tuning.overlaps(tt)
    assert full[-1][:2] == (6, 7) and full[-1][2] < 0 and full[-1][4] is False
    assert tuning.overlap_pct(tt) == pytest.approx(50.0, abs=1e-9)    # (80 - 40) / 80
    # a gap inside 208..312 ps counts
    d2 = np.array(t["delay_s"])
    d2[4:] += 60 * PS      # between bands 3 (220..300) and 4 (320.. ): gap inside the range
    assert tuning.overlap_pct(dict(t, delay_s=d2.tolist())) < 0


def test_kdl_known_answer_and_nonlinear():
    t = linear_table()
    # slope 80 ps / 0.4 V = 200 ps/V anywhere
    assert tuning.kdl_at(t, 1, 250 * PS) == pytest.approx(200 * PS, rel=1e-9)
    vs = np.array([0.15, 0.25, 0.35, 0.45, 0.55])
    d = 300 - 400 * (vs - 0.15) + 300 * (vs - 0.15) ** 2     # slope -400 + 600 (v - 0.15): falls with vctl
    tq = {"bands": [0], "vctl": vs.tolist(), "delay_s": [(d * PS).tolist()]}
    # between 0.15 and 0.25 V the chord slope is 400 - 30 = 370 ps/V; between 0.45 and 0.55, 400 - 210 = 190
    assert tuning.kdl_at(tq, 0, 0.5 * (d[0] + d[1]) * PS) == pytest.approx(370 * PS, rel=1e-9)
    assert tuning.kdl_at(tq, 0, 0.5 * (d[3] + d[4]) * PS) == pytest.approx(190 * PS, rel=1e-9)
    assert tuning.vctl_at(tq, 0, d[2] * PS) == pytest.approx(0.35, abs=1e-12)


def test_band_steps_and_ranges():
    t = linear_table()
    assert tuning.fine_ranges_s(t) == pytest.approx({b: 80 * PS for b in range(4)})
    assert tuning.band_steps_s(t) == pytest.approx({b: 30 * PS for b in range(1, 4)})


@pytest.mark.parametrize("bad", [
    {"vctl": [0.1, 0.2], "delay_s": [[1e-10, 2e-10]]},                        # no bands
    {"bands": [0], "vctl": [0.1, 0.2], "delay_s": [[1e-10]]},                  # ragged
    {"bands": [0], "vctl": [0.1, 0.2], "delay_s": [[1e-10, float("nan")]]},    # not finite
    {"bands": [0], "vctl": [0.1, 0.2], "delay_s": [[1e-10, -2e-10]]},          # negative
    {"bands": [0, 2], "vctl": [0.1, 0.2], "delay_s": [[1e-10, 2e-10], [3e-10, 4e-10]]},  # not consecutive
    {"bands": [0], "vctl": [0.1, 0.1], "delay_s": [[1e-10, 2e-10]]},           # vctl repeats
    {"bands": [0], "vctl": [0.1, 0.2], "delay_s": [["x", 2e-10]]},             # garbled
    "not a table",
])
def test_garbled_table_fails(bad):
    with pytest.raises(MeasError):
        tuning.f_low_ghz(bad)


def test_kdl_outside_band_fails():
    with pytest.raises(MeasError, match="outside"):
        tuning.kdl_at(linear_table(), 0, 400 * PS)
    with pytest.raises(MeasError, match="not in the table"):
        tuning.kdl_at(linear_table(), 9, 200 * PS)


def test_overlap_needs_two_bands_in_range():
    with pytest.raises(MeasError, match="no pair"):
        tuning.overlap_pct(linear_table(n=2, d0=400.0))


# ---- edge reading of the line sweep, on synthetic waveforms ----

def square_waves(stage_ps, period=250e-12, t_end=6e-9, dt=1e-12, vdd=0.7, drop=None):
    """Square waves on the nine buffered taps, tap k delayed by the sum of the first k stage delays, with
    10 ps linear edges; drop = (tap, n): that tap misses its n-th rising edge (a lost pulse)."""
    t = np.arange(0, t_end, dt)
    waves = {"time": t}
    off = np.concatenate([[0], np.cumsum(stage_ps)]) * PS
    for k, n in enumerate(TAPS):
        ph = ((t - off[k] - 50e-12) % period) / period
        v = np.clip(np.minimum(ph * period / 10e-12, (0.5 - ph) * period / 10e-12 + 1), 0, 1) * vdd
        v[t < off[k] + 50e-12] = 0
        if drop and drop[0] == k:
            t0 = off[k] + 50e-12 + drop[1] * period
            v[(t > t0 - 5e-12) & (t < t0 + 0.5 * period)] = 0
        waves[n] = v
    return waves


def test_delays_from_waves_known_answer():
    stages = [30, 31, 32, 33, 34, 35, 36, 37]        # 268 ps, longer than one 250 ps period
    holds, tstop = schedule([0.2, 0.4], 250e-12)
    w = square_waves(stages, t_end=tstop)
    pts = delays_from_waves(w, 0.7, holds, 250e-12)
    for line, st, _ in pts:
        assert line == pytest.approx(268 * PS, abs=0.05 * PS)
        assert st == pytest.approx(np.array(stages) * PS, abs=0.05 * PS)


def test_delays_from_waves_lost_edge_fails():
    holds, tstop = schedule([0.2, 0.4], 250e-12)
    w = square_waves([30] * 8, t_end=tstop, drop=(5, 10))
    with pytest.raises(LostEdge):
        delays_from_waves(w, 0.7, holds, 250e-12)


def test_stage_pairs_first_edge_after():
    e_in = np.array([0.0, 250.0, 500.0]) * PS
    e_out = np.array([40.0, 290.0, 540.0]) * PS
    assert stage_pairs(e_in, e_out, 0, 1e-9, 250e-12) == pytest.approx([40 * PS] * 3)
    # swapped taps (the later tap given first) pair each edge with the next period: 210 ps, not 40 (here a
    # lost edge, since 210 > 125 ps)
    with pytest.raises(LostEdge):
        stage_pairs(e_out, e_in, 0, 1e-9, 250e-12)


def test_delays_from_waves_missing_tap_fails():
    holds, tstop = schedule([0.2], 250e-12)
    w = square_waves([30] * 8, t_end=tstop)
    del w["fb"]
    with pytest.raises(KeyError):
        delays_from_waves(w, 0.7, holds, 250e-12)


# ---- the tables that benches/tuning.py writes and benches/tuning_plot.py reads ----

def test_csv_round_trip(tmp_path, monkeypatch):
    import benches.tuning as bench
    import benches.tuning_plot as tplot
    t = linear_table()
    t.update(stage_s=[[[d / 8] * 8 for d in row] for row in t["delay_s"]], period_s=[250e-12] * 4)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_0p70v_25c")
    bench.write_files(str(tmp_path), t, 0.15, 0.55, [0, 15])
    back = tplot.read_tuning_csv(str(tmp_path / "tuning.csv"))
    assert back["bands"] == t["bands"]
    assert back["vctl"] == pytest.approx(t["vctl"])
    assert np.asarray(back["delay_s"]) == pytest.approx(np.asarray(t["delay_s"]), abs=1e-15)
    assert tuning.overlap_pct(back) == pytest.approx(62.5, abs=0.01)


@pytest.mark.parametrize("name", ["tuning_garbled.csv", "tuning_missing_point.csv", "no_such_file.csv"])
def test_csv_garbled_fails(name):
    import os
    import benches.tuning_plot as tplot
    with pytest.raises(MeasError):
        tplot.read_tuning_csv(os.path.join(os.path.dirname(__file__), "cases", name))


def test_plot_corner_choice_both_orders():
    import benches.tuning_plot as tplot
    slow, fast = linear_table(d0=250.0), linear_table(d0=120.0)
    for order in (("ss", "tt_0p70v_25c", "ff"), ("ff", "ss", "tt_0p70v_25c")):
        tabs = {c: {"ss": slow, "ff": fast, "tt_0p70v_25c": linear_table()}[c] for c in order}
        assert tplot.pick_corners(tabs) == ["tt_0p70v_25c", "ss", "ff"]


# ---- the line sweep's settling: counts from the period, the drift check, the start-up clamp ----

def drifting_waves(stage_of_n, period=250e-12, t_end=6e-9, dt=1e-12, vdd=0.7):
    """Square waves on the nine buffered taps whose n-th wavefront (the input's n-th rising edge at 50 ps + n
    periods) has the stage delays stage_of_n(n) (ps, eight values): a line whose delay moves period by period."""
    t = np.arange(0, t_end, dt)
    n_max = int(t_end / period) + 2
    rise = np.zeros((len(TAPS), n_max))
    for n in range(n_max):
        rise[:, n] = 50e-12 + n * period + np.concatenate([[0], np.cumsum(stage_of_n(n))]) * PS
    waves = {"time": t}
    for k, name in enumerate(TAPS):
        v = np.zeros_like(t)
        for r in rise[k]:
            up = np.clip((t - r) / 10e-12, 0, 1)
            down = np.clip((t - r - 0.5 * period) / 10e-12, 0, 1)
            v = np.maximum(v, up - down)
        waves[name] = v * vdd
    return waves


@pytest.mark.parametrize("rate", [0.1, -0.1])
def test_settle_drift_known_answer_both_signs(rate):
    from meas.linesweep import settle_drifts
    per = 250e-12
    holds, tstop = schedule([0.2, 0.4], per, meas=1, settle_first=2, settle=2)
    # every stage moves by `rate` ps a wavefront: the line by 8 x rate a period, at every value
    w = drifting_waves(lambda n: [30 + rate * n] * 8, period=per, t_end=tstop)
    dr = settle_drifts(w, 0.7, holds, per, settle_first=2, settle=2)
    assert dr == pytest.approx([8 * rate * PS] * 2, abs=0.05 * PS)
    steady = drifting_waves(lambda n: [30, 31, 32, 33, 34, 35, 36, 37], period=per, t_end=tstop)
    assert settle_drifts(steady, 0.7, holds, per, settle_first=2, settle=2) == pytest.approx([0, 0], abs=0.05 * PS)


def test_settle_drift_needs_a_period_and_edges():
    from meas.linesweep import settle_drifts
    per = 250e-12
    holds, tstop = schedule([0.2], per, meas=1, settle_first=0, settle=0.5)
    w = drifting_waves(lambda n: [30] * 8, period=per, t_end=tstop)
    with pytest.raises(MeasError, match="a period of settling"):
        settle_drifts(w, 0.7, holds, per, settle_first=0, settle=0.5)
    # no edges at all before the measured window (a line not yet running): unknown, not zero
    holds, tstop = schedule([0.2], per, meas=1, settle_first=0, settle=1)
    w = drifting_waves(lambda n: [30] * 8, period=per, t_end=tstop)
    for name in TAPS:
        w[name][w["time"] < holds[0][0] + 1.0 * per] = 0.0
    assert np.isnan(settle_drifts(w, 0.7, holds, per, settle_first=0, settle=1)[0])


def test_settle_counts_time_and_cycles():
    from meas.linesweep import settle_counts
    # no times: the counts as given
    assert settle_counts(250e-12, 6, 1) == (6, 1)
    # 1 ns / 0.875 ns at 250 ps: 4 and 3.5 periods (exact multiples stay, no rounding up by a half)
    assert settle_counts(250e-12, 1, 2, (1.0e-9, 0.875e-9)) == (0.5, 3.5)
    # at 208.3 ps: 4.8 -> 5 and 4.2 -> 4.5; at 625 ps the least counts (3 and 2) hold
    assert settle_counts(1 / 4.8e9, 1, 2, (1.0e-9, 0.875e-9)) == (0.5, 4.5)
    assert settle_counts(625e-12, 1, 2, (1.0e-9, 0.875e-9)) == (1, 2)
    with pytest.raises(MeasError):
        settle_counts(0.0, 1, 2, (1e-9, 1e-9))
    with pytest.raises(MeasError):
        schedule([0.2, 0.4], 250e-12, settle_first=-0.5)


def test_clamp_in_the_deck_and_its_release():
    from meas.linesweep import deck_body
    body, holds = deck_body([3], [0.1, 0.3], 250e-12, meas=1, settle_first=1, settle=2,
                            clamp=(0.6113, 0.1310, 2))
    sub = body.split(".ends lsline")[0]
    assert "sclbn vbn clbn clr vss lsclamp" in sub and "sclbp vbp clbp clr vss lsclamp" in sub
    assert "vclbn clbn vss 0.611300" in sub and "vclbp clbp vss 0.131000" in sub
    assert "vclr clr vss pwl(0 1 5.000000e-10 1 5.200000e-10 0)" in sub     # opened at 2 periods
    assert ".model lsclamp sw" in body and ".ic v(x0.vbn) = 0.611300 v(x0.vbp) = 0.131000" in body
    assert holds[0][1] - holds[0][0] == pytest.approx((1 + 2 + 1 + 0.5) * 250e-12)
    plain, _ = deck_body([3], [0.1, 0.3], 250e-12, meas=1)
    assert "lsclamp" not in plain
    with pytest.raises(MeasError, match="release"):          # released after the first measured edges
        deck_body([3], [0.1, 0.3], 250e-12, meas=1, settle_first=1, settle=2, clamp=(0.6, 0.13, 4))
    with pytest.raises(MeasError):
        deck_body([3], [0.1, 0.3], 250e-12, meas=1, clamp=(float("nan"), 0.13, 2))


def test_bench_settle_drift_check():
    import benches.tuning as bench
    t = linear_table(n=2, npts=2)
    t["drift_s"] = [[0.2 * PS, -0.6 * PS], [0.9 * PS, 0.1 * PS]]
    assert bench.settle_drift_max(t) == pytest.approx(0.9 * PS)
    # the worst in either order of sign and place
    t["drift_s"] = [[-0.95 * PS, 0.1 * PS], [0.3 * PS, 0.2 * PS]]
    assert bench.settle_drift_max(t) == pytest.approx(0.95 * PS)
    for bad, match in (([[1.5 * PS, 0.0], [0.0, 0.0]], "not settled"),
                       ([[0.0, -1.2 * PS], [0.0, 0.0]], "not settled"),
                       ([[float("nan"), 0.0], [0.0, 0.0]], "unknown"),
                       ([[0.0, 0.0]], "missing"),
                       (None, "not checked")):
        t["drift_s"] = bad
        with pytest.raises(MeasError, match=match):
            bench.settle_drift_max(t)


def test_bias_operating_point_checks_its_values(monkeypatch):
    import meas.linesweep as ls
    seen = {}

    def fake(name, body, folder=None, header=None, netlist=None, need=()):
        seen["body"], seen["need"] = body, list(need)
        return {"vbn": 0.61, "vbp": vbp, "vmid": 0.42}, ""

    monkeypatch.setattr(ls, "run_deck", fake)
    vbp = 0.13
    assert ls.bias_operating_point("f") == {"vbn": 0.61, "vbp": 0.13, "vmid": 0.42}
    assert "xbias iref vdd vbn vbp vbcp vmid vdd 0 rbias" in seen["body"] and "op" in seen["body"].splitlines()
    assert seen["need"] == ["vbn", "vbp", "vmid"]
    for vbp in (-0.1, float("nan")):
        with pytest.raises(MeasError):
            ls.bias_operating_point("f")


def test_two_value_table_settles_each_band_by_its_period(monkeypatch):
    import meas.linesweep as ls
    calls = []

    def fake(folder, name, group, vctl, per, vdd, header, netlist, meas, capacitance, settle_first, settle,
             clamp, check_drift):
        calls.append((group[0], per, settle_first, settle, clamp, check_drift))
        d0 = (150 + 40 * group[0]) * PS                 # band b: 150 + 40 b ps at the low end, 50 ps less at the high
        pts = [(d0, np.full(8, d0 / 8), np.zeros(8)), (d0 - 50 * PS, np.full(8, (d0 - 50 * PS) / 8), np.zeros(8))]
        return [(pts, {"vbn": 0.61, "vbp": 0.13, "vmid": 0.42}, None, [0.1 * PS, -0.2 * PS])]

    monkeypatch.setattr(ls, "_run_group", fake)
    t = ls.line_delay_table("f", [0, 8], [0.09, 0.53], period_s="auto", vdd=0.7, meas=1, settle_first=1.5,
                            settle=2.5, settle_time_s=(1.0e-9, 0.875e-9), clamp=(0.61, 0.13, 2), check_drift=True)
    assert t["delay_s"][1] == pytest.approx([470 * PS, 420 * PS])
    assert t["drift_s"] == [[0.1 * PS, -0.2 * PS]] * 2 and t["filled"] == {}
    # band 0 at 250 ps: 4 periods before the low end (1 ns), 3.5 after the step (0.875 ns); band 8, run again at
    # its own 445 ps: the least counts, 4 and 2.5
    assert calls[0][1:4] == (250e-12, 0.5, 3.5)
    assert t["settle_periods"][0] == (4.0, 3.5)
    assert calls[-1][1] == pytest.approx(445e-12) and calls[-1][2:4] == (1.5, 2.5)
    assert t["settle_periods"][1] == (4.0, 2.5)
    assert all(c[4] == (0.61, 0.13, 2) and c[5] is True for c in calls)
    # without check_drift the table has no drift
    t2 = ls.line_delay_table("f", [0, 1], [0.09, 0.53], period_s=250e-12, vdd=0.7)
    assert t2["drift_s"] is None and t2["settle_periods"] == [(7, 1), (7, 1)]


@pytest.mark.parametrize("args", [["--fixed-range"], ["--long-settle"], ["--bands", "0..3"], ["x"]])
def test_tuning_bench_takes_no_switch(args, monkeypatch, tmp_path):
    # the range is the pump's measured compliance and every band is run: any argument fails the bench before it
    # simulates (the switches that gave a fixed range, longer settling or some bands are gone)
    import importlib.util
    import os
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    spec = importlib.util.spec_from_file_location("tuning_bench", os.path.join(root, "benches", "tuning.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    ran = []
    monkeypatch.setattr(bench, "compliance", lambda *a: ran.append(a))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(MeasError, match="unknown arguments .*the bench takes none"):
        bench.main(["tuning.py"] + args)
    assert not ran
