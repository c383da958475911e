"""Tests of the model's block measurements and the model bench's own logic (model.measure, benches/model.py),
on small files (no kit needed)."""
import importlib.util
import json
import os
import sys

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


def test_bench_model_alone_prints_every_row(tmp_path, capsys):
    bench = _bench()
    p = synthetic(icp_unit=10e-6, c1=100e-15, supply_table=[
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
