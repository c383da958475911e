"""Tests of the model's block measurements and the model bench's own logic (model.measure, benches/model.py),
on small files (no kit needed)."""
import importlib.util
import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from model_synth import synthetic  # noqa: E402

from meas.io import MeasError  # noqa: E402
from model.measure import c1_from_netlist, spice_number  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LF = """* cells
.subckt cp up vctl vdd vss
C1 vctl vss {30e-12*cscale} m=1
.ends
.subckt lf vctl rst vmid vdd vss
*.PININFO vctl:B
C1 vctl vss {%s*cscale} m=1
Cw2 vctl vss {cwire} m=1
.ends
"""


def _bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("text, val", [("250e-15", 250e-15), ("250f", 250e-15), ("0.25p", 250e-15), ("1e-12", 1e-12),
                                       (".5n", 0.5e-9)])
def test_spice_number(text, val):
    assert spice_number(text) == pytest.approx(val)


@pytest.mark.parametrize("text", ["250ff", "abc", "", "2.5.1"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasError):
        spice_number(text)


def test_c1_from_netlist_known_answer(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LF % "250e-15")
    # lf's C1, not the pump's, times cscale
    assert c1_from_netlist(str(path), 1.2) == pytest.approx(300e-15)
    assert c1_from_netlist(str(path), 0.8) == pytest.approx(200e-15)
    path.write_text(LF % "125f")
    assert c1_from_netlist(str(path), 1.0) == pytest.approx(125e-15)


@pytest.mark.parametrize("text, match", [
    (".subckt cp a b\nC1 a b {1p*cscale}\n.ends\n", "no subcircuit lf"),
    (".subckt lf vctl rst vmid vdd vss\nCw2 vctl vss {cwire}\n.ends\n", "no capacitor C1"),
    (".subckt lf vctl rst vmid vdd vss\nC1 vctl vss 250f\n.ends\n", "not {VALUE"),
    (".subckt lf vctl rst vmid vdd vss\nC1 vctl vss {big*cscale}\n.ends\n", "not a SPICE number"),
])
def test_c1_from_netlist_garbled(tmp_path, text, match):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(MeasError, match=match):
        c1_from_netlist(str(path), 1.0)


def test_c1_from_netlist_missing(tmp_path):
    with pytest.raises(MeasError, match="no such"):
        c1_from_netlist(str(tmp_path / "none.spice"), 1.0)


# The synthetic line of these two tests reaches 10.1 ps beyond its delay at vmid on the long side, under its band
# step of 14.2 ps plus the samplers' aperture: a search that reads the right band long within the aperture ends one
# band fast, on a band that can't reach the period. Since the search's in-window verdict reads t8 (5 ps of line
# delay in the model, where t4 had 10 ps), seed 1 does so at 3.6 GHz: one cold start of five fails on the narrow set.
# That case stays in as a listed miss; the wide set (c_fine 15 fF: 25 ps of long reach, over a band step plus the
# aperture, as the macro's bands have: band_overlap 35 to 72 %) holds the same checks.
NARROW = pytest.param(6e-15, marks=pytest.mark.xfail(strict=False, reason=(
    "listed miss: the narrow synthetic line's bands leave a search that errs by one band within the samplers' "
    "aperture short of the period (one cold start of five at seed 1)")), id="narrow")
WIDE = pytest.param(15e-15, id="wide")


@pytest.mark.parametrize("c_fine", [NARROW, WIDE])
def test_bench_model_alone_prints_every_row(tmp_path, capsys, c_fine):
    bench = _bench()
    p = synthetic(icp_unit=10e-6, c1=100e-15, c_fine=c_fine, supply_table=[
        {"band": 3.0, "vctl_v": 0.3, "line_s_per_v": -150e-12, "buf_s_per_v": -15e-12}])
    path = tmp_path / "params_synthetic.json"
    p.save(str(path))
    table = [7] * 16
    bench.run_model(Params.load(str(path)), table, "test table")
    out = capsys.readouterr().out
    vals = {}
    for line in out.splitlines():
        if " = " in line and not line.startswith("#"):
            k, v = line.split(" = ")
            vals[k.strip()] = float(v)
    for name in ("bw_min_mhz", "bw_max_mhz", "dj_ripple_ps", "lock_time_us"):
        assert name in vals and vals[name] > 0
    assert vals["bw_min_mhz"] <= vals["bw_max_mhz"]
    assert vals["uncovered_rates"] == 0 and vals["cold_start_failures"] == 0


def test_bench_has_no_given_offset_and_refuses_a_set_with_one(tmp_path):
    # the bench measures the detector's offset every time: no switch gives it one, and a parameter set whose source
    # says that its offset was given (as the removed switch wrote) fails the model-alone run with that reason
    bench = _bench()
    with pytest.raises(SystemExit) as exc:
        bench.main(["--offset-ps", "1.0"])
    assert exc.value.code == 2                       # argparse: an unknown argument
    p = synthetic(icp_unit=10e-6, c1=100e-15)
    p.source = dict(p.source, offset="NOT MEASURED: given on the command line (--offset-ps 1)")
    path = tmp_path / "params_given.json"
    p.save(str(path))
    with pytest.raises(ParamsError, match="its detector offset was not measured"):
        bench.main(["--params", str(path)])


def test_bench_copy_names_the_run(tmp_path):
    bench = _bench()
    run = tmp_path / "run"
    run.mkdir()
    synthetic().save(str(run / "params_synthetic.json"))
    dest = tmp_path / "params_out.json"
    bench.copy_params(str(run), str(dest))
    data = json.loads(dest.read_text())
    assert "benches/model.py --copy" in data["source"]["params"] and "synthetic" in data["source"]["params"]
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(ParamsError, match="one params_"):
        bench.copy_params(str(empty), str(dest))


def test_bench_copy_records_the_runs_command_and_commit(tmp_path):
    bench = _bench()
    run = tmp_path / "run"
    run.mkdir()
    p = synthetic()
    p.source = {"bench": "python3 benches/model.py at synthetic, run folder build/x/spec/model/synthetic"}
    p.save(str(run / "params_synthetic.json"))
    dest = tmp_path / "params_out.json"
    cmd = "signoff sim signoff/patap.toml model --corner synthetic --out build/x"
    bench.main(["--copy", str(run), "--to", str(dest), "--run", cmd, "--commit", "28468b0"])
    src = json.loads(dest.read_text())["source"]
    assert src["bench"] == (f"python3 benches/model.py at synthetic, `{cmd}` on commit 28468b0, "
                            "run folder build/x/spec/model/synthetic")
    assert f"--run '{cmd}' --commit 28468b0" in src["params"] and f"`{cmd}` on commit 28468b0" in src["params"]
    for run_arg, commit in ((cmd, None), (None, "28468b0"), (cmd, "not-a-sha"), ("a `b`", "28468b0"), (" ", "abc1234")):
        with pytest.raises(ParamsError):
            bench.copy_params(str(run), str(dest), run_arg, commit)


# ---- the compliance's two passes, the subset arguments ----

def test_compliance_grid():
    bench = _bench()
    g = bench.compliance_grid()
    assert g == sorted(g) and g[0] == pytest.approx(0.05) and g[-1] == pytest.approx(0.65)
    assert g == pytest.approx([0.05 + 0.04 * k for k in range(16)])


def _fake_pump(monkeypatch, edges):
    """meas.pump.pump_currents replaced by plateaus: code c flat (40 uA) on edges[c] (both ends inclusive), falling
    as 1 / (1 + d / 20 mV)^2 at a distance d outside; the decks it was asked for are recorded."""
    import meas.pump as mp
    calls = []

    def fake(folder, codes, pts, name="pump_currents", **kw):
        calls.append((name, list(codes), list(pts)))
        out = {"vctl": list(pts), "codes": list(codes), "i_up": [], "i_dn": []}
        for c in codes:
            lo, hi = edges[c]
            row = [40e-6 / (1 + max(lo - v, v - hi, 0.0) / 0.02) ** 2 for v in pts]
            out["i_up"].append(row)
            out["i_dn"].append(row)
        return out
    monkeypatch.setattr(mp, "pump_currents", fake)
    return calls


@pytest.mark.parametrize("codes", [[12, 15], [15, 12]])
def test_compliance_search_gives_the_fine_edges(monkeypatch, codes):
    bench = _bench()
    edges = {12: (0.13, 0.53), 15: (0.09, 0.55), 7: (0.29, 0.53)}
    codes = codes + [7]
    calls = _fake_pump(monkeypatch, edges)
    comp = bench.compliance("/nonexistent", codes)
    assert comp == {12: pytest.approx((0.13, 0.53)), 15: pytest.approx((0.09, 0.55)), 7: pytest.approx((0.29, 0.53))}
    assert list(comp) == codes
    # the first deck: the middle code (12) alone on the first pass's grid, which stops at COMPLIANCE_FIRST_TOP_V
    assert calls[0][1] == [12]
    assert calls[0][2] == pytest.approx([v for v in bench.compliance_grid() if v <= 0.57 + 1e-9])
    # then its 20 mV points next to the edges
    assert calls[1][1] == [12] and calls[1][2] == pytest.approx([0.11, 0.55])
    # the others start from code 12's edges and the middle's first-pass points, together
    assert sorted(calls[2][1]) == [7, 15] and calls[2][2] == pytest.approx([0.11, 0.13, 0.33, 0.53, 0.55])
    # no deck runs the other codes inside their ranges but at the middle and next to the edges
    asked = {c: set() for c in (7, 15)}
    for _, cs, pts in calls[2:]:
        for c in cs:
            asked[c] |= {round(p, 4) for p in pts}
    assert asked[15] == {0.07, 0.09, 0.11, 0.13, 0.29, 0.33, 0.53, 0.55, 0.57}
    assert 0.41 in asked[7] and not asked[7] & {0.37, 0.49}
    # fewer pump runs than the two full passes (14 + 2 points a code)
    assert sum(len(c[1]) * len(c[2]) for c in calls) < 3 * 16
    # the worst over the codes, whichever order they come in
    assert bench._overlap(comp) == pytest.approx((0.29, 0.53))
    assert bench._overlap({c: comp[c] for c in (12, 15)}) == pytest.approx((0.13, 0.53))


def test_compliance_reaching_the_first_pass_top_walks_upward(monkeypatch):
    # code 3's range reaches 0.57 V, the first pass's top: the search runs 0.59, then 0.61 (which fails)
    bench = _bench()
    calls = _fake_pump(monkeypatch, {3: (0.13, 0.59), 12: (0.13, 0.53)})
    comp = bench.compliance("/nonexistent", [12, 3])
    assert comp == {3: pytest.approx((0.13, 0.59)), 12: pytest.approx((0.13, 0.53))}
    ran3 = sorted({round(p, 4) for _, cs, pts in calls if 3 in cs for p in pts})
    assert 0.59 in ran3 and 0.61 in ran3 and 0.63 not in ran3


def test_compliance_needs_and_mid_bracket_known_answers():
    bench = _bench()
    assert bench.mid_bracket(0.09, 0.53) == pytest.approx([0.29, 0.33])
    assert bench.mid_bracket(0.09, 0.57) == pytest.approx([0.33])
    assert bench.mid_bracket(0.13, 0.55) == pytest.approx([0.33, 0.37])
    with pytest.raises(MeasError, match="off the first-pass grid"):
        bench.mid_bracket(0.01, 0.03)
    flat = lambda vs, lo, hi: {round(v, 4): ((40e-6, 40e-6) if lo - 1e-9 <= v <= hi + 1e-9 else (30e-6, 30e-6))
                               for v in vs}  # noqa: E731
    # edges known to 20 mV and the middle's points there: nothing more
    assert bench.compliance_needs(flat([0.07, 0.09, 0.29, 0.33, 0.53, 0.55], 0.09, 0.53)) == []
    # the upper point passes: one step outward; the lower edge 40 mV from its failing point: the step inside it
    assert bench.compliance_needs(flat([0.05, 0.09, 0.29, 0.33, 0.53, 0.55], 0.09, 0.55)) == \
        pytest.approx([0.07, 0.57])
    # a lower edge far from its failing point: first the step inside that point (and the middle of 0.29 .. 0.53 V,
    # a first-pass point), then, once two steps have been walked inward, halfway
    assert bench.compliance_needs(flat([0.05, 0.29, 0.33, 0.53, 0.55], 0.21, 0.53)) == pytest.approx([0.07, 0.41])
    assert bench.compliance_needs(flat([0.05, 0.07, 0.09, 0.29, 0.33, 0.41, 0.53, 0.55], 0.21, 0.53)) == \
        pytest.approx([0.19])
    with pytest.raises(MeasError, match="end of the grid"):
        bench.compliance_needs(flat([0.61, 0.65, 0.29, 0.33], 0.29, 0.65))
    with pytest.raises(MeasError, match="no two neighbouring"):
        bench.compliance_needs({0.29: (40e-6, 30e-6), 0.33: (30e-6, 40e-6)})   # up and dn 30 % apart


def test_compliance_range_at_the_whole_grid_top_fails(monkeypatch):
    bench = _bench()
    _fake_pump(monkeypatch, {3: (0.13, 0.65)})
    with pytest.raises(MeasError, match="end of the grid"):
        bench.compliance("/nonexistent", [3])


def test_compliance_edge_on_the_coarse_grid(monkeypatch):
    bench = _bench()
    _fake_pump(monkeypatch, {7: (0.17, 0.47)})      # both edges coarse points: the fine points outside fail
    assert bench.compliance("/nonexistent", [7]) == {7: pytest.approx((0.17, 0.47))}


def test_overlap_both_orders_and_disjoint():
    bench = _bench()
    a = {1: (0.10, 0.50), 2: (0.20, 0.60)}
    b = {2: (0.20, 0.60), 1: (0.10, 0.50)}
    assert bench._overlap(a) == bench._overlap(b) == pytest.approx((0.20, 0.50))
    with pytest.raises(MeasError, match="do not overlap"):
        bench._overlap({1: (0.1, 0.2), 2: (0.3, 0.4)})


@pytest.mark.parametrize("val", [[], [3, 3], [16], [-1], ["a"], [1.5], 7, [True]])
def test_subset_lists_garbled_fail(val):
    bench = _bench()
    with pytest.raises(MeasError):
        bench._check_list("bands", val, 16)


def test_subset_lists():
    bench = _bench()
    assert bench._check_list("bands", None, 16) is None
    assert bench._check_list("bands", [5, 2], 16) == [5, 2]
    import inspect
    sig = inspect.signature(bench.measure)
    assert list(sig.parameters) == ["folder", "bands", "codes", "supply"]     # no given offset: always measured
    assert sig.parameters["bands"].default is None and sig.parameters["codes"].default is None
    assert sig.parameters["supply"].default is True


def _line(c_by_band, filled=()):
    return {"bands": list(c_by_band), "filled": {b: [1, 2, 3] for b in filled},
            "c_vctl": [c_by_band[b] for b in c_by_band]}


def test_line_capacitance_table_known_answer_both_orders():
    bench = _bench()
    steps = lambda cs: [(v, c) for v, c in zip([0.165, 0.275, 0.385, 0.495], cs)]  # noqa: E731
    a = {2: steps([100e-15, 90e-15, 80e-15, 70e-15]), 3: steps([110e-15, 90e-15, 80e-15, 60e-15]),
         11: [(0.33, 999e-15)]}
    for order in (a, dict(reversed(list(a.items())))):
        c_v, tab, spread, used = bench.line_capacitance_table(_line(order, filled=(11,)), 5)
        assert c_v == pytest.approx([0.165, 0.275, 0.385, 0.495])
        # the mean of the two bands, times 12 / 10 stages; the filled band left out
        assert tab == pytest.approx([126e-15, 108e-15, 96e-15, 78e-15])
        assert sorted(used) == [2, 3]
        assert spread == pytest.approx(10e-15 / 65e-15)


def test_line_capacitance_table_missing_or_garbled_fails():
    bench = _bench()
    steps = [(0.165, 1e-13), (0.275, 1e-13)]
    with pytest.raises(MeasError, match="no band"):
        bench.line_capacitance_table(_line({1: [(0.3, 1e-13)]}, filled=(1,)), 3)
    with pytest.raises(MeasError, match="steps"):
        bench.line_capacitance_table(_line({1: steps[:1]}), 3)
    with pytest.raises(MeasError, match="different vctl"):
        bench.line_capacitance_table(_line({1: steps, 2: [(0.17, 1e-13), (0.275, 1e-13)]}), 3)


def test_supply_point_of_a_band_subset():
    bench = _bench()
    full = synthetic()
    # the synthetic line: band 3 spans 223 .. 244 ps over the compliance, band 9 308 .. 329 ps, band 0 180 .. 201 ps
    for bands in ([3, 9], [9, 3]):
        rows = [r if b in bands else None for b, r in enumerate(full.delay_s)]
        p = synthetic(delay_s=rows, delay_bands=bands)
        pts = bench.supply_points(p, [7] * 16)
        # the longest delay among the lock points: band 9 at 3.2 GHz (312.5 ps)
        assert len(pts) == 1 and pts[0].band == 9 and pts[0].f_in_hz == pytest.approx(3.2e9)
        assert p.delay(9, pts[0].vctl) == pytest.approx(312.5e-12, rel=0.01)
    lone = synthetic(delay_s=[r if b == 0 else None for b, r in enumerate(full.delay_s)], delay_bands=[0])
    with pytest.raises(MeasError, match="no band locks"):
        bench.supply_points(lone, [7] * 16)


def test_compliance_codes_that_need_the_same_points_share_one_deck(monkeypatch):
    bench = _bench()
    calls = _fake_pump(monkeypatch, {12: (0.13, 0.53), 13: (0.13, 0.53), 14: (0.09, 0.53)})
    comp = bench.compliance("/nonexistent", [12, 13, 14])
    assert comp == {12: pytest.approx((0.13, 0.53)), 13: pytest.approx((0.13, 0.53)), 14: pytest.approx((0.09, 0.53))}
    # 13 first (two decks), then 12 and 14 in one deck, then 14 alone walks down to its edge
    assert [tuple(c[1]) for c in calls] == [(13,), (13,), (12, 14), (14,), (14,)]


def _table_pump(monkeypatch, tab):
    """meas.pump.pump_currents replaced by a lookup in a measured 20 mV-grid table (MeasError off the grid)."""
    import meas.pump as mp

    def fake(folder, codes, pts, name="pump_currents", **kw):
        out = {"vctl": list(pts), "codes": list(codes), "i_up": [], "i_dn": []}
        for c in codes:
            k = tab["codes"].index(c)
            idx = []
            for p in pts:
                j = int(np.argmin(np.abs(np.asarray(tab["vctl"]) - p)))
                if abs(tab["vctl"][j] - p) > 1e-6:
                    raise MeasError(f"{p} V is not on the table's grid")
                idx.append(j)
            out["i_up"].append([tab["i_up"][k][j] for j in idx])
            out["i_dn"].append([tab["i_dn"][k][j] for j in idx])
        return out
    monkeypatch.setattr(mp, "pump_currents", fake)


@pytest.mark.parametrize("which", [0, 1])
def test_compliance_two_passes_equal_the_20mv_grid_on_measured_currents(monkeypatch, which):
    from meas.pump import compliance_range
    bench = _bench()
    with open(os.path.join(ROOT, "tests", "cases", "pump_currents_20mv.json"), encoding="utf-8") as fh:
        tab = json.load(fh)["sets"][which]
    _table_pump(monkeypatch, tab)
    comp = bench.compliance("/nonexistent", tab["codes"])
    for k, c in enumerate(tab["codes"]):
        full = compliance_range(tab["vctl"], tab["i_up"][k], tab["i_dn"][k])
        assert comp[c] == pytest.approx(full, abs=1e-9), (tab["corner"], c)
        # on the whole 20 mV grid the interpolated reference gives the former definition's range
        assert compliance_range(tab["vctl"], tab["i_up"][k], tab["i_dn"][k], ref="interp") == pytest.approx(full)
    # the known answers: ss 0 C codes 6, 7 0.13 .. 0.49 V, codes 8, 9 0.11 .. 0.49 V; tt 0.13 .. 0.53 V
    want = {6: (0.13, 0.49), 7: (0.13, 0.49), 8: (0.11, 0.49), 9: (0.11, 0.49)} if which == 0 else \
        {c: (0.13, 0.53) for c in (12, 13, 14, 15)}
    assert comp == {c: pytest.approx(r, abs=1e-9) for c, r in want.items()}


def test_compliance_nearest_reference_on_a_sparse_grid_differs(monkeypatch):
    # the reason for ref="interp": on the points that the two passes pick with the reference at the nearest point
    # (40 mV, then 0.07 and 0.47 V), ss 0 C code 9 comes out 0.09 .. 0.45 V, where the 20 mV grid gives 0.11 .. 0.49 V
    from meas.pump import compliance_range
    with open(os.path.join(ROOT, "tests", "cases", "pump_currents_20mv.json"), encoding="utf-8") as fh:
        tab = json.load(fh)["sets"][0]
    k = tab["codes"].index(9)
    pts = [0.05 + 0.04 * i for i in range(16)] + [0.07, 0.47]
    idx = sorted(int(round((p - 0.05) / 0.02)) for p in pts)
    v = [tab["vctl"][i] for i in idx]
    up = [tab["i_up"][k][i] for i in idx]
    dn = [tab["i_dn"][k][i] for i in idx]
    assert compliance_range(v, up, dn) == pytest.approx((0.09, 0.45))
    assert compliance_range(tab["vctl"], tab["i_up"][k], tab["i_dn"][k]) == pytest.approx((0.11, 0.49))


@pytest.mark.parametrize("c_fine", [NARROW, WIDE])
def test_bench_prints_no_lock_as_locked_0_and_the_simulated_span(tmp_path, capsys, monkeypatch, c_fine):
    # a cold start that did not lock: locked = 0 and lock_time_us = the span that the model simulated (its
    # run_clk x 8 periods), said to be a lower bound; a locking one: locked = 1 and its lock time
    from model import figures
    from model.sequencer import ColdStart
    bench = _bench()
    p = synthetic(icp_unit=10e-6, c1=100e-15, c_fine=c_fine, supply_table=[
        {"band": 3.0, "vctl_v": 0.3, "line_s_per_v": -150e-12, "buf_s_per_v": -15e-12}])

    def fake(params, table):
        r = ColdStart(f_in_hz=4e9, locked=False, cal_fail=True, false_lock=False, lock_clk=None, lock_time_s=None,
                      settle_time_s=None, band=0, icp=7, final_error_s=1e-11, final_vctl=0.3, run_clk=1500,
                      max_clk=2000)
        return [r], r
    monkeypatch.setattr(figures, "cold_starts", fake)
    bench.run_model(p, [7] * 16, "test table")
    out = capsys.readouterr().out
    vals = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    assert vals["locked"] == "0"
    assert float(vals["lock_time_us"]) == pytest.approx(1500 * 8 / 4e9 * 1e6)
    assert "lower bound" in out and "did not lock" in out
    monkeypatch.undo()
    bench.run_model(p, [7] * 16, "test table")
    vals = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                if " = " in line and not line.startswith("#"))
    assert vals["locked"] == "1" and 0 < float(vals["lock_time_us"]) < 2


def test_line_drifts_known_answer_both_orders():
    mod = _bench()
    ps = 1e-12
    a = {"drift_s": [[0.3 * ps, -0.9 * ps, 0.1 * ps], [-0.7 * ps, 0.2 * ps, 0.0]]}
    assert mod.line_drifts(a) == pytest.approx(0.7 * ps)       # the first value's only; sign does not matter
    assert mod.line_drifts({"drift_s": a["drift_s"][::-1]}) == pytest.approx(0.7 * ps)
    assert mod.line_drifts({"drift_s": [[0.2 * ps, 9 * ps], [-2 * ps, float("nan")]]}) == pytest.approx(2 * ps)


@pytest.mark.parametrize("line", [{}, {"drift_s": None}, {"drift_s": [None]}, {"drift_s": [[]]},
                                  {"drift_s": [[0.1e-12], [float("nan"), 0.1e-12]]}])
def test_line_drifts_missing_or_garbled_fails(line):
    with pytest.raises(MeasError, match="drift"):
        _bench().line_drifts(line)


def test_supply_point_ties_go_to_the_lowest_vctl_both_orders():
    from types import SimpleNamespace as P
    bench = _bench()
    a, b = P(band=8, vctl=0.337, d=310.757405738548e-12), P(band=7, vctl=0.191, d=310.757405762e-12)
    c = P(band=5, vctl=0.45, d=300.0e-12)
    for pts in ([a, b, c], [c, b, a], [b, a, c]):
        assert bench.pick_longest(pts, lambda p: p.d).band == 7          # equal within 1 fs: the lower vctl
    far = P(band=8, vctl=0.337, d=311.0e-12)                               # 0.24 ps longer: the longer one
    for pts in ([far, b], [b, far]):
        assert bench.pick_longest(pts, lambda p: p.d).band == 8
    with pytest.raises(MeasError, match="no lock point"):
        bench.pick_longest([], lambda p: p.d)
    with pytest.raises(MeasError, match="not a number"):
        bench.pick_longest([a, P(band=1, vctl=0.2, d=float("nan"))], lambda p: p.d)
