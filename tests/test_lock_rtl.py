"""The lock detection and the sequence of patap_ctrl in Icarus: directed sampler streams (tests/logic/tb_lock.sv),
one run per test, and the parameter relations at elaboration. Each test here is a repair of the lock detection's
second cut; it needs Icarus (iverilog, vvp) and fails without it (a check that can't run is no pass).

run_tb(rtl_root, test) also runs a test on another copy of the RTL (a folder holding rtl/): the bench, built with
OLD_PORTS (the register port on clk, as the earlier cuts have it), fails every test on the first cut (commit
769fe15), each with its own reason, and passes every test on the lock detection's own cut (commit 7170b3b, the
register port still on clk), so that the first cut's failures are those of its lock detection and sequence, not of
the bench's port."""
import glob
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "tests", "logic", "tb_lock.sv")
FIRST_CUT = "769fe15"     # the first cut: the lock test on t8's toggle, registers on clk
LOCK_CUT = "7170b3b"      # the lock detection's second cut, registers still on clk
TESTS = ("restart_bias", "search_t8", "pair_wait_long", "pair_wait_short", "pair_locked_long",
         "pair_locked_short", "sf_locked_0010", "sf_search_1000", "retry_limit", "retry_hold", "retry_nohold",
         "end_code_fault_no_side")


def have_icarus():
    return shutil.which("iverilog") is not None and shutil.which("vvp") is not None


def compile_tb(rtl_root, out, params=(), top="tb_lock", tb=TB, defines=()):
    """iverilog of the bench (or, tb=None, patap_ctrl alone) with rtl_root/rtl/*.sv; returns the CompletedProcess."""
    srcs = sorted(glob.glob(os.path.join(rtl_root, "rtl", "*.sv")))
    if not srcs:
        raise FileNotFoundError(f"no rtl/*.sv under {rtl_root}")
    cmd = ["iverilog", "-g2012", *[f"-D{d}" for d in defines], "-o", out, "-s", top]
    cmd += [f"-P{top}.{p}" for p in params]
    cmd += ([tb] if tb else []) + srcs
    return subprocess.run(cmd, capture_output=True, text=True, cwd=rtl_root)


def run_tb(rtl_root, test, vvp_file):
    """One test of tb_lock on a compiled bench: 'PASS', or 'FAIL why' (a crash or no RESULT line is a FAIL)."""
    r = subprocess.run(["vvp", "-n", vvp_file, f"+test={test}"], capture_output=True, text=True, cwd=rtl_root)
    lines = [x for x in r.stdout.splitlines() if x.startswith(f"RESULT {test} ")]
    if r.returncode != 0 or len(lines) != 1:
        return f"FAIL no result (rc {r.returncode}): {r.stdout[-500:]} {r.stderr[-500:]}"
    return lines[0].split(" ", 2)[2]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert have_icarus(), "Icarus (iverilog, vvp) is missing"
    out = str(tmp_path_factory.mktemp("tb_lock") / "tb_lock.vvp")
    r = compile_tb(ROOT, out)
    assert r.returncode == 0, r.stderr[-3000:]
    return out


@pytest.mark.parametrize("test", TESTS)
def test_tb_lock(bench, test):
    assert run_tb(ROOT, test, bench) == "PASS"


def test_tb_lock_unknown_test_fails(bench):
    assert run_tb(ROOT, "nosuch", bench).startswith("FAIL")


def rtl_of(commit, dest):
    """A commit's rtl/ written under dest (which then holds rtl/, as run_tb needs)."""
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH")
    names = subprocess.run(["git", "ls-tree", "--name-only", commit, "rtl/"], cwd=ROOT, capture_output=True,
                           text=True)
    assert names.returncode == 0 and names.stdout.strip(), f"commit {commit} is not in this repository"
    (dest / "rtl").mkdir()
    for name in names.stdout.split():
        text = subprocess.run(["git", "show", f"{commit}:{name}"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout
        (dest / name).write_text(text)


def old_results(tmp_path, commit):
    assert have_icarus(), "Icarus (iverilog, vvp) is missing"
    rtl_of(commit, tmp_path)
    out = str(tmp_path / "tb_lock.vvp")
    r = compile_tb(str(tmp_path), out, defines=("OLD_PORTS",))
    assert r.returncode == 0, r.stderr[-3000:]
    return {t: run_tb(str(tmp_path), t, out) for t in TESTS}


def test_tb_lock_fails_on_the_first_cut(tmp_path):
    """Each test is a repair: on the first cut each one ends in a FAIL line of its own (a run that crashed or
    printed no RESULT line would not show the bug)."""
    res = old_results(tmp_path, FIRST_CUT)
    for test, got in res.items():
        assert got.startswith("FAIL ") and not got.startswith("FAIL no result"), (test, got)


def test_tb_lock_passes_on_the_lock_cut(tmp_path):
    """The same bench with OLD_PORTS on the lock detection's cut (its port on clk): every test passes, so the
    port's driving under OLD_PORTS is sound and the first cut's failures are its own."""
    res = old_results(tmp_path, LOCK_CUT)
    assert all(got == "PASS" for got in res.values()), res


# ---- the parameter relations, at elaboration --------------------------------------------------------------------
@pytest.mark.parametrize("params", [("N_LOL=1",), ("N_FALSE=1",), ("N_BIAS=1",),
                                    ("N_BIAS=1", "N_SETTLE=1", "N_READ=1", "N_LOCK=2", "N_BAL=1", "N_FALSE=1",
                                     "N_LOL=1", "N_ACQ=3", "N_SF=1", "K_RETRY=1", "N_HOLD=1")])
def test_counts_of_one_elaborate(tmp_path, params):
    assert have_icarus(), "Icarus (iverilog, vvp) is missing"
    r = compile_tb(ROOT, str(tmp_path / "c.vvp"), params, top="patap_ctrl", tb=None)
    assert r.returncode == 0, r.stderr[-3000:]


@pytest.mark.parametrize("params, why", [
    (("N_LOCK=96",), "N_ACQ must exceed N_LOCK"),
    (("N_LOCK=32",), "N_LOCK must exceed N_BAL"),
    (("N_ACQ=200", "N_LOCK=100", "N_BAL=100"), "N_LOCK must exceed N_BAL"),
    (("N_SF=0",), "every N_* must be at least 1"),
    (("K_RETRY=8",), "K_RETRY must lie in 1..7"),
    (("K_RETRY=0",), "K_RETRY must lie in 1..7"),
    (("N_HOLD=0",), "N_BIAS and N_HOLD must be at least 1"),
])
def test_broken_relations_fail_elaboration(tmp_path, params, why):
    assert have_icarus(), "Icarus (iverilog, vvp) is missing"
    r = compile_tb(ROOT, str(tmp_path / "c.vvp"), params, top="patap_ctrl", tb=None)
    assert r.returncode != 0 and why in (r.stdout + r.stderr), r.stdout + r.stderr
