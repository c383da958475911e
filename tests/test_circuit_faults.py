"""The circuits' planted faults (tests/faults/*.patch on cells/): each says that it is a deliberate test bug, applies
to a copy of the tracked tree, and leaves a netlist that equals xschem's netlist of its patched schematic (make
built-netlists on the copy: xschem is needed, and its absence fails); signoff/patap.toml runs each against its row.
The offline predictions of tools/fault_predict.py on tests/cases: the trim-leg slip takes the bandwidth after trim
2.2 MHz or more below the 15 MHz of bandwidth_low at four corners, where the clean sets keep it above (at ss 100 C
it falls by a third too, to 14.6 MHz, where the model bench on a patched copy measured 15.071, CLEAR_CORNERS' run:
a corner that the fault does not rely on); the reversed pump leaves the loop bench's start at tt_0p70v_25c running to an end of vctl's range, tens of ps
from lock. The tool's own mapping is tested on known answers, in both directions, and on garbled input.
"""
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from model.params import Params
from model.trim import load_table
from tools import fault_predict as fp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CORNERS = ("tt_0p70v_25c", "ss_0p665v_100c", "ss_0p665v_0c", "ff_0p735v_0c", "ff_0p735v_100c")
SWAP23 = (0, 1, 3, 2)
# patch name: (cells it changes, the row of its [[fault]] entry)
FAULTS = {
    "cp_trim_bits_swapped": (("cp",), "spec:bandwidth_low"),
    "cp_steering_up_dn_swapped": (("cp",), "spec:static_phase_error"),
}
BW_LOW_HZ = 15e6            # the row bandwidth_low's minimum (the specification's)
# the corners where the pump slip's least bandwidth lies 2.2 MHz or more under 15 MHz (tools/fault_predict.py pump
# --bits 0,1,3,2 on tests/cases: tt 10.5, ss 0 C 10.5, ff 0 C 12.7, ff 100 C 11.6 MHz). Not ss 100 C: predicted
# 14.6 MHz, and `signoff sim signoff/patap.toml model --corner ss_0p665v_100c` on a copy of 36308f5 with the patch
# measured 15.071 MHz (its detector gain 1.283 x I_CP against the clean 1.258 that the prediction holds); the same
# at tt and ff_0p735v_0c measured 10.548 and 13.136 MHz
CLEAR_CORNERS = ("tt_0p70v_25c", "ss_0p665v_0c", "ff_0p735v_0c", "ff_0p735v_100c")


def patch_path(name):
    return os.path.join(ROOT, "tests", "faults", f"{name}.patch")


def params(corner):
    return Params.load(os.path.join(CASES, f"params_{corner}.json"))


@pytest.fixture(scope="module")
def table():
    return load_table(os.path.join(ROOT, "rtl", "icp_trim.memh"))


def copy_tracked(dst):
    """The tracked files of the project (their working-tree text) copied to dst."""
    git = shutil.which("git")
    assert git, "git is needed to list the tracked tree"
    r = subprocess.run([git, "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout, f"git ls-files failed: {r.stderr}"
    for rel in r.stdout.split("\0"):
        if not rel or not os.path.isfile(os.path.join(ROOT, rel)):
            continue
        out = os.path.join(dst, rel)
        os.makedirs(os.path.dirname(out), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, rel), out)


def apply(tree, name, dry=False):
    assert shutil.which("patch"), "patch is needed"
    args = ["patch", "-p1", "--forward", "--batch", "-i", patch_path(name)] + (["--dry-run"] if dry else [])
    r = subprocess.run(args, cwd=tree, capture_output=True, text=True)
    assert r.returncode == 0 and "FAILED" not in r.stdout and "fuzz" not in r.stdout.lower(), \
        f"{name} does not apply cleanly: {r.stdout}{r.stderr}"
    return r.stdout


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_says_it_is_a_deliberate_test_bug(name):
    with open(patch_path(name), encoding="utf-8") as fh:
        head = fh.read().split("\n--- a/", 1)[0]
    assert head.startswith("DELIBERATE TEST BUG"), name
    assert "deliberate test bug" in head.lower()


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_applies_and_its_netlist_is_xschems(name, tmp_path):
    assert shutil.which("xschem"), "xschem is needed to write the patched schematic's netlist"
    assert shutil.which("make"), "make is needed"
    tree = str(tmp_path / "tree")
    copy_tracked(tree)
    apply(tree, name, dry=True)
    out = apply(tree, name)
    cells = FAULTS[name][0]
    touched = sorted(set(re.findall(r"patching file (\S+)", out)))
    assert touched == sorted(f"cells/{c}.{x}" for c in cells for x in ("sch", "spice")), touched
    r = subprocess.run(["make", "-s", "built-netlists"], cwd=tree, capture_output=True, text=True,
                       env=dict(os.environ, MAKEFLAGS=""))
    assert r.returncode == 0, f"make built-netlists failed on the patched copy: {r.stdout}{r.stderr}"
    for c in cells:
        with open(os.path.join(tree, "build", "netlists", f"{c}.spice"), encoding="utf-8") as fh:
            built = fh.read()
        with open(os.path.join(tree, "cells", f"{c}.spice"), encoding="utf-8") as fh:
            patched = fh.read()
        with open(os.path.join(ROOT, "cells", f"{c}.spice"), encoding="utf-8") as fh:
            clean = fh.read()
        assert built == patched, f"{name}: cells/{c}.spice differs from xschem's netlist of the patched cells/{c}.sch"
        assert patched != clean, f"{name}: the patch leaves cells/{c}.spice as it was"


def test_signoff_runs_each_fault_against_its_row():
    with open(os.path.join(ROOT, "signoff", "patap.toml"), "rb") as fh:
        conf = tomllib.load(fh)
    with open(os.path.join(ROOT, "signoff", "patap.limits.toml"), "rb") as fh:
        rows = {s["name"] for s in tomllib.load(fh)["spec"]}
    entries = {e["patch"]: e["fails"] for e in conf["fault"]}
    for name, (_, row) in FAULTS.items():
        assert entries.get(f"tests/faults/{name}.patch") == row, name
        assert row.split(":", 1)[1] in rows


def test_same_code_known_answers():
    # the two top bits swapped: code 8 (leg 3 alone) turns on leg 2 alone, the clean code 4, and back
    assert fp.same_code(8, SWAP23) == 4 and fp.same_code(4, SWAP23) == 8
    assert [fp.same_code(c, SWAP23) for c in (5, 6, 7, 9, 10, 11, 13, 15)] == [9, 10, 11, 5, 6, 7, 13, 15]
    assert [fp.same_code(c, (0, 1, 2, 3)) for c in range(16)] == list(range(16))
    # bits 0 and 1 swapped: code 1 turns on leg 1 (clean code 2), code 2 leg 0
    assert fp.same_code(1, (1, 0, 2, 3)) == 2 and fp.same_code(2, (1, 0, 2, 3)) == 1
    # leg 3 on bit 0 and leg 0 on bit 3 (not a swap of the other two)
    assert fp.same_code(1, (3, 1, 2, 0)) == 8 and fp.same_code(8, (3, 1, 2, 0)) == 1


@pytest.mark.parametrize("bits", [(0, 1, 2), (0, 1, 2, 2), (0, 1, 2, 4), (True, 1, 2, 3)])
def test_bits_must_be_a_permutation(bits):
    with pytest.raises(ValueError):
        fp.check_bits(bits)


@pytest.mark.parametrize("text", ["0,1,3", "a,b,c,d", "", "0,1,3,3"])
def test_garbled_bits_fail(text):
    with pytest.raises(ValueError):
        fp.parse_bits(text)


def test_same_code_refuses_a_code_out_of_range():
    for c in (-1, 16, 2.5):
        with pytest.raises(ValueError):
            fp.same_code(c, SWAP23)


def test_pump_slip_takes_each_codes_figures_from_the_same_legs():
    p = params("tt_0p70v_25c")
    q = fp.pump_slip(p, SWAP23)
    assert q.icp(8) == p.icp(4) and q.icp(4) == p.icp(8) and q.icp(13) == p.icp(13)
    assert q.icp(9) < 0.65 * p.icp(9) and q.icp(5) > 1.6 * p.icp(5)
    assert q.compliance_v["5"] == p.compliance_v["9"] and q.compliance_v["9"] == p.compliance_v["5"]
    assert "8" not in q.compliance_v            # clean code 4's own range was not measured
    k = p.kpd_code
    assert q.kpd_c_per_s == pytest.approx(p.kpd_c_per_s * p.icp(fp.same_code(k, SWAP23)) / p.icp(k), rel=1e-12)
    # the clean set is left as it was
    assert p.icp(8) == params("tt_0p70v_25c").icp(8)


def test_pump_slip_of_no_slip_keeps_the_bandwidths(table):
    p = params("tt_0p70v_25c")
    (a, b), (c, d) = fp.bandwidths(p, table), fp.bandwidths(fp.pump_slip(p, (0, 1, 2, 3)), table)
    assert a.bw_hz == pytest.approx(c.bw_hz, rel=1e-12) and b.bw_hz == pytest.approx(d.bw_hz, rel=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_pump_slip_predicts_bandwidth_low_failing(corner, table):
    p = params(corner)
    clean, _ = fp.bandwidths(p, table)
    slipped, _ = fp.bandwidths(fp.pump_slip(p, SWAP23), table)
    assert clean.bw_hz > BW_LOW_HZ, f"{corner}: the clean set already fails ({clean.bw_hz / 1e6:.2f} MHz)"
    assert slipped.bw_hz < 0.75 * clean.bw_hz, f"{corner}: {slipped.bw_hz / 1e6:.2f} MHz"
    if corner in CLEAR_CORNERS:
        assert slipped.bw_hz < BW_LOW_HZ - 2.2e6, f"{corner}: {slipped.bw_hz / 1e6:.2f} MHz"
        # the slip lowers the current at the lock point that sets the least bandwidth, by about a third or more
        assert slipped.icp_a < 0.75 * p.icp(slipped.code)


def test_reversed_pump_runs_the_tt_loop_away_from_lock(table):
    r = fp.reversed_pump(params("tt_0p70v_25c"), table)
    from tools.loop_presets import find_preset, read_presets
    tt = find_preset(read_presets(), 0.15e-15, corner="tt_0p70v_25c")   # the loop bench's preset (its one source)
    assert (r["band"], r["code"]) == (tt.band, tt.code)
    assert r["vctl0"] < r["lock_vctl"] and r["start_error_s"] > 25e-12   # the start: below lock, the line slow
    # the error grows from the start to the band's delay at the table's lowest vctl less one period
    p = params("tt_0p70v_25c")
    assert r["end_error_s"] == pytest.approx(p.delay(tt.band, p.vctl_v[0]) - 250e-12, rel=1e-12)
    assert r["end_error_s"] > r["start_error_s"] and r["end_error_s"] > 40e-12


@pytest.mark.parametrize("corner", CORNERS)
def test_reversed_pump_leaves_every_corner_far_from_lock(corner, table):
    r = fp.reversed_pump(params(corner), table)
    assert r["end_error_s"] >= r["start_error_s"] > 25e-12     # static_phase_error's 5 ps, many times over


def test_runaway_error_takes_the_end_on_the_starts_side():
    p = params("tt_0p70v_25c")
    slow = fp.runaway_error(p, 6, +1e-12, 250e-12)
    fast = fp.runaway_error(p, 6, -1e-12, 250e-12)
    assert slow == pytest.approx(p.delay(6, p.vctl_v[0]) - 250e-12, rel=1e-12) and slow > 0
    assert fast == pytest.approx(p.delay(6, p.vctl_v[-1]) - 250e-12, rel=1e-12) and fast < 0
    for bad in (0.0, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            fp.runaway_error(p, 6, bad, 250e-12)


def test_cli_refuses_a_pump_slip_without_bits(capsys):
    with pytest.raises(ValueError):
        fp.main(["pump", os.path.join(CASES, "params_tt_0p70v_25c.json")])
