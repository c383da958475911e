"""Tests of meas/spice.py, the deck runner of the command benches, on plain RC decks (no kit needed)."""
import math
import os

import pytest

from meas.io import MeasError
from meas.spice import DONE_LINE, log_errors, parse_values, run_deck

RC_BODY = """
v1 in 0 pulse(0 1 10p 1p 1p 1 2)
r1 in out 1k
c1 out 0 {cval}
.control
tran 0.1p 200p
meas tran t50 when v(out)=0.5 rise=1
let delay = t50 - 10.5e-12
echo "delay_s = $&delay"
%s
.endc
"""


@pytest.fixture
def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* test header\n.param cval=20f\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return tmp_path, str(header), str(netlist)


def test_rc_delay_known_answer(files):
    folder, header, netlist = files
    vals, _ = run_deck("rc", RC_BODY % DONE_LINE, folder=str(folder), need=("delay_s",), levels=(),
                       header=header, netlist=netlist)
    # ln 2 x 1 kOhm x 20 fF = 13.86 ps (in seconds, as printed); a factor of 2 in R or C is far outside
    assert vals["delay_s"] == pytest.approx(math.log(2) * 1e3 * 20e-15, rel=0.02)


def test_missing_done_line_is_refused(files):
    folder, header, netlist = files
    with pytest.raises(MeasError, match="deck_done"):
        run_deck("rc", RC_BODY % "", folder=str(folder), levels=(), header=header, netlist=netlist)


def test_stopped_early_fails(files):
    folder, header, netlist = files
    body = (RC_BODY % ("if delay > 0\n quit 0\nend\n" + DONE_LINE))
    with pytest.raises(MeasError, match="stopped before its end"):
        run_deck("rc", body, folder=str(folder), levels=(), header=header, netlist=netlist)


def test_missing_value_fails(files):
    folder, header, netlist = files
    with pytest.raises(MeasError, match="no value printed for gain_db"):
        run_deck("rc", RC_BODY % DONE_LINE, folder=str(folder), need=("gain_db",), levels=(),
                 header=header, netlist=netlist)


def test_failed_measure_fails(files):
    folder, header, netlist = files
    body = RC_BODY.replace("v(out)=0.5", "v(out)=5") % DONE_LINE
    with pytest.raises(MeasError):
        run_deck("rc", body, folder=str(folder), levels=(), header=header, netlist=netlist)


def test_undefined_parameter_fails(files):
    folder, header, netlist = files
    body = RC_BODY.replace("{cval}", "{cnone}") % DONE_LINE
    with pytest.raises(MeasError):
        run_deck("rc", body, folder=str(folder), levels=(), header=header, netlist=netlist)


def test_missing_header_fails(files, monkeypatch):
    folder, _, netlist = files
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasError, match="SIGNOFF_HEADER"):
        run_deck("rc", RC_BODY % DONE_LINE, folder=str(folder), levels=(), netlist=netlist)


def test_missing_ngspice_fails(files):
    folder, header, netlist = files
    with pytest.raises(MeasError, match="not on PATH"):
        run_deck("rc", RC_BODY % DONE_LINE, folder=str(folder), levels=(), header=header, netlist=netlist,
                 ngspice="no-such-ngspice")


def test_parse_values_and_errors():
    text = "a = 1.5\n b=2e-12 \nnot a value\nc = nan_text\nError: no such vector\na = 3\n"
    assert parse_values(text) == {"a": 3.0, "b": 2e-12}
    assert log_errors(text) == ["Error: no such vector"]
    assert log_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9") != []
    assert log_errors("all fine\n") == []
