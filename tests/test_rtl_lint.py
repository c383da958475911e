"""Lint of the control logic (rtl/*.sv, top patap_ctrl): Verilator's -Wall lint and Yosys's slang front end with
synthesis and `check -assert` must both be clean. A missing tool fails the test (never a skip).
A planted problem (a copy of rtl/ with a signal that nothing reads, tests/logic/patches/lint_unread_signal.patch)
must give a Verilator warning, so that a clean run is not an empty one. The patch is applied with no fuzz: a hunk
whose context moved fails to apply instead of landing in another place (a generate block that does not elaborate,
or a lint_off block, would hide the planted signal).
"""
import glob
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def verilator_lint(files):
    return subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "patap_ctrl"] + files,
                          capture_output=True, text=True)


def test_verilator_wall_clean():
    r = verilator_lint(sorted(glob.glob(os.path.join(RTL, "*.sv"))))
    assert r.returncode == 0 and "%Warning" not in r.stderr and "%Error" not in r.stderr, r.stderr


def test_verilator_sees_a_planted_warning(tmp_path):
    tool("patch")
    shutil.copytree(RTL, tmp_path / "rtl")
    r = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", os.path.join(ROOT, "tests", "logic", "patches",
                                                                       "lint_unread_signal.patch")],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = verilator_lint(sorted(str(p) for p in (tmp_path / "rtl").glob("*.sv")))
    assert r.returncode != 0 and "UNUSEDSIGNAL" in r.stderr and "lint_probe" in r.stderr


def test_yosys_slang_synth_check():
    files = " ".join(sorted(glob.glob(os.path.join(RTL, "*.sv"))))
    r = subprocess.run([tool("yosys"), "-q", "-p",
                        f"read_slang -D SYNTHESIS {files} --top patap_ctrl; synth -top patap_ctrl; check -assert"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr   # check -assert exits non-zero on any problem


@pytest.mark.parametrize("param", ["N_ACQ=64", "N_BAL=64", "N_DEAD=0"])
def test_parameter_relations_fail_to_elaborate(tmp_path, param):
    """N_ACQ > N_LOCK, N_LOCK > N_BAL, every N >= 1: a breach fails in each of the three tools."""
    files = sorted(glob.glob(os.path.join(RTL, "*.sv")))
    r = subprocess.run([tool("verilator"), "--lint-only", "--top-module", "patap_ctrl", f"-G{param}"] + files,
                       capture_output=True, text=True)
    assert r.returncode != 0
    name, val = param.split("=")
    r = subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "x.vvp"), "-s", "patap_ctrl",
                        f"-Ppatap_ctrl.{name}={val}"] + files, capture_output=True, text=True)
    assert r.returncode != 0
    r = subprocess.run([tool("yosys"), "-q", "-p", f"read_slang -D SYNTHESIS {' '.join(files)} --top patap_ctrl "
                        f"-G {param}"], capture_output=True, text=True)
    assert r.returncode != 0
