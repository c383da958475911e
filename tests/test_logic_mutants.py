"""Mutants of the logic: each patch under tests/mutants/ is a deliberate test bug, applied here to a copy of the tree
(rtl/, tests/logic/, model/, tests/cases/, tools/trim_rom.py, benches/logic.py) in a temporary folder; the logic
bench runs on the copy, every case, and the mutant is caught where a case that passes on the clean copy fails on
the mutated one (the clean copy's own failures, design findings, are no catch), or where the reset test's count
rises. A mutant that the bench does not catch stays listed here as a miss (xfail, strict=False, with the reason),
never dropped. The logic's planted fault (tests/faults/) is run the same way. Each bench run is about 25 s of one
core (Icarus, one thread); the clean copy runs once for all of them.
"""
import json
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VENV_PY = os.path.join(ROOT, "build", "venv", "bin", "python")
COPY = ("rtl", "tests/logic", "model", "tests/cases", "tools/trim_rom.py", "benches/logic.py")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# name: why the bench does not catch it (a listed miss), or None where it must
MUTANTS = {
    "one_flop_sync": None,
    "no_false_lock_w1c": None,
    "status_band_trim_reversed": None,
    "win_ok_without_t2": None,
}
FAULTS = ("search_t8_polarity",)


def have_sim():
    return shutil.which("iverilog") and shutil.which("vvp") and os.path.isfile(VENV_PY)


def copy_tree(dst):
    for rel in COPY:
        src = os.path.join(ROOT, rel)
        out = os.path.join(dst, rel)
        os.makedirs(os.path.dirname(out), exist_ok=True)
        if os.path.isdir(src):
            shutil.copytree(src, out, ignore=shutil.ignore_patterns("__pycache__", "sim_build"))
        else:
            shutil.copy2(src, out)


def run_bench(folder, patch=None):
    """The bench on a copy (patched where given): (figures, {case name: passed}). A run that fails to run fails."""
    tree = os.path.join(folder, "tree")
    copy_tree(tree)
    if patch:
        with open(patch, encoding="utf-8") as fh:
            head = fh.read(400)
        assert "deliberate test bug" in head.lower(), f"{patch}: its first lines must say it is a deliberate test bug"
        r = subprocess.run(["patch", "-p1", "-i", patch], cwd=tree, capture_output=True, text=True)
        assert r.returncode == 0, f"{patch} does not apply: {r.stdout}{r.stderr}"
    out = os.path.join(folder, "run")
    r = subprocess.run([VENV_PY, os.path.join(tree, "benches", "logic.py"), "--params-tt",
                        os.path.join(tree, "tests", "cases", "params_tt_0p70v_25c.json"), "--out", out],
                       cwd=tree, capture_output=True, text=True)
    assert r.returncode == 0, f"the bench did not run: {r.stderr[-1500:]}"
    figs = {k: float(v) for k, v in FIGURE.findall(r.stdout)}
    assert {"failures", "cases", "unknown_outputs"} <= set(figs), r.stdout[-800:]
    with open(os.path.join(out, "logic_results.json"), encoding="utf-8") as fh:
        cases = {c["name"]: c["passed"] for c in json.load(fh)["cases"]}
    return figs, cases


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    assert have_sim(), "Icarus (iverilog, vvp) or build/venv is missing: the mutants can't run"
    return run_bench(str(tmp_path_factory.mktemp("clean")))


def caught(clean, mutated):
    """The cases that pass on the clean copy and fail on the mutated one, and the reset test's rise."""
    (cf, cc), (mf, mc) = clean, mutated
    newly = sorted(n for n, ok in mc.items() if not ok and cc.get(n) is True)
    return newly, mf["unknown_outputs"] - cf["unknown_outputs"]


def params():
    out = []
    for name, miss in MUTANTS.items():
        marks = [pytest.mark.xfail(reason=miss, strict=False)] if miss else []
        out.append(pytest.param(name, marks=marks, id=name))
    return out


@pytest.mark.parametrize("name", params())
def test_mutant_is_caught(name, clean, tmp_path):
    patch = os.path.join(ROOT, "tests", "mutants", f"{name}.patch")
    mutated = run_bench(str(tmp_path), patch)
    newly, reset_rise = caught(clean, mutated)
    print(f"{name}: newly failing {newly}, reset test +{reset_rise}")
    assert mutated[0]["failures"] > clean[0]["failures"] or reset_rise > 0, \
        f"{name}: failures {mutated[0]['failures']} (clean {clean[0]['failures']}), no case newly failed"
    assert newly or reset_rise > 0


@pytest.mark.parametrize("name", FAULTS)
def test_planted_fault_fails_the_bench(name, clean, tmp_path):
    mutated = run_bench(str(tmp_path), os.path.join(ROOT, "tests", "faults", f"{name}.patch"))
    newly, _ = caught(clean, mutated)
    print(f"{name}: newly failing {newly}")
    assert mutated[0]["failures"] > 0 and newly, f"{name}: no case that passes clean failed"


def test_every_patch_is_listed_and_says_it_is_a_bug():
    listed = {f"{n}.patch" for n in MUTANTS}
    assert set(os.listdir(os.path.join(ROOT, "tests", "mutants"))) == listed
    for d in ("mutants", "faults"):
        for f in os.listdir(os.path.join(ROOT, "tests", d)):
            with open(os.path.join(ROOT, "tests", d, f), encoding="utf-8") as fh:
                assert fh.readline().startswith("DELIBERATE TEST BUG"), f


def test_caught_compares_with_the_clean_copy():
    clean = ({"unknown_outputs": 0.0}, {"a": True, "b": False})
    assert caught(clean, ({"unknown_outputs": 0.0}, {"a": False, "b": False})) == (["a"], 0.0)
    # a case that fails clean is no catch; the reset test's rise is
    assert caught(clean, ({"unknown_outputs": 2.0}, {"a": True, "b": False})) == ([], 2.0)
