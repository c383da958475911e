"""tools/loop_presets.py: the loop bench's preset codes from a corner's block measurements, and the deck's copy."""
import json
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.params import Params  # noqa: E402
from model.trim import load_table  # noqa: E402
from tools.loop_presets import ROW_START_S, presets, start_preset  # noqa: E402

TOOL = os.path.join(ROOT, "tools", "loop_presets.py")
CASES = os.path.join(ROOT, "tests", "cases")
TABLE = os.path.join(ROOT, "rtl", "icp_trim.memh")
# the locked corners' parameters that the deck's functions read (cscale, temperature, vdd)
CORNERS = {"tt_0p70v_25c": (1.0, 25, 0.70), "ss_0p665v_100c": (1.2, 100, 0.665), "ss_0p665v_0c": (1.2, 0, 0.665),
           "ff_0p735v_0c": (0.8, 0, 0.735), "ff_0p735v_100c": (0.8, 100, 0.735)}


def test_typical_set_gives_band_6_code_8():
    band, code, vctl = presets(Params.load(os.path.join(CASES, "params_tt_0p70v_25c.json")), load_table(TABLE), 4e9)
    assert (band, code) == (6, 8)
    assert 0.33 < vctl < 0.43


def test_slow_hot_set_gives_another_band_and_code():
    band, code, _ = presets(Params.load(os.path.join(CASES, "params_ss_0p665v_100c.json")), load_table(TABLE), 4e9)
    assert (band, code) == (2, 10)


def test_out_of_range_rate_fails():
    with pytest.raises(ValueError, match="did not lock"):
        presets(Params.load(os.path.join(CASES, "params_tt_0p70v_25c.json")), load_table(TABLE), 12e9)


def test_missing_and_garbled_files_fail(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    for path in (str(tmp_path / "none.json"), str(bad)):
        r = subprocess.run([sys.executable, TOOL, path], capture_output=True, text=True)
        assert r.returncode == 1 and "error:" in r.stderr and "band" not in r.stdout


def _eval_ternary(text, names):
    """Evaluates the deck's preset expressions: numbers, names, parentheses, < and >, and right-nested a ? b : c."""
    toks = re.findall(r"\d+\.?\d*(?:e[+-]?\d+)?|[a-z_]\w*|[()?:<>]", text, re.I)
    assert "".join(toks) == re.sub(r"\s+", "", text), f"can't read {text!r}"
    pos = 0

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "(":
            v = expr()
            assert take() == ")", text
            return v
        return names[t] if t in names else float(t)

    def cmp():
        v = atom()
        if pos < len(toks) and toks[pos] in "<>":
            op, w = take(), atom()
            v = v < w if op == "<" else v > w
        return v

    def expr():
        c = cmp()
        if pos < len(toks) and toks[pos] == "?":
            take()
            a = expr()
            assert take() == ":", text
            b = expr()
            return a if c else b
        return c

    v = expr()
    assert pos == len(toks), f"can't read {text!r}"
    return v


def _deck_func(name, cscale, temp, cwire, vdd=0.7):
    """A .func NAME(t) of benches/loop.sp (bandcode, icpcode, vctl0f) evaluated for one corner."""
    deck = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    m = re.search(rf"^\.func {name}\(t\) = \{{(.*)\}}\s*$", deck, re.M)
    assert m, f"benches/loop.sp has no .func {name}(t)"
    return float(_eval_ternary(m.group(1), {"cscale": cscale, "t": temp, "cwire": cwire, "vdd": vdd}))


def _deck_code(name, cscale, temp, cwire):
    """bandcode(t) or icpcode(t) of benches/loop.sp evaluated for one corner."""
    return int(_deck_func(name, cscale, temp, cwire))


def test_ternary_reader_knows_both_branches_and_nesting():
    e = "x > 1.1 ? (t > 50 ? 2 : 3) : (x < 0.9 ? 9 : 6)"
    assert [_eval_ternary(e, {"x": x, "t": t}) for x, t in ((1.2, 60), (1.2, 0), (0.8, 0), (1.0, 0))] == [2, 3, 9, 6]
    with pytest.raises((AssertionError, ValueError)):
        _eval_ternary("x >> 2 ? 1 : 0", {"x": 1.0})


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cwire, folder", [(0.15e-15, CASES), (0.3e-15, os.path.join(CASES, "wire2x"))])
def test_deck_presets_are_the_tools(corner, cwire, folder):
    """The deck's codes at the locked 0.15 fF and at the doubled run's 0.3 fF are the model's band search on that
    load's block measurements (tests/cases/params_CORNER.json, tests/cases/wire2x/params_CORNER.json)."""
    cscale, temp, _ = CORNERS[corner]
    band, code, _ = presets(Params.load(os.path.join(folder, f"params_{corner}.json")), load_table(TABLE), 4e9)
    assert _deck_code("bandcode", cscale, temp, cwire) == band
    assert _deck_code("icpcode", cscale, temp, cwire) == code


def test_doubled_load_moves_the_lock_point():
    """Known answers at 0.3 fF: the slower line moves the search from band 4 to band 2 at ss 0 C (band 3's delay at
    vmid lies 9.0 ps over the period there, which the search's in-window verdict on t8, 5 ps of line delay in the
    model, reads long; the verdict on t4 before it, 10 ps, read it either way and seed 1 kept 3), and at tt keeps
    band 6 with its lock point higher on the fine tune (0.38 -> 0.44 V in the model)."""
    got = {}
    for folder in (CASES, os.path.join(CASES, "wire2x")):
        for corner in ("ss_0p665v_0c", "tt_0p70v_25c"):
            got[folder, corner] = presets(Params.load(os.path.join(folder, f"params_{corner}.json")),
                                          load_table(TABLE), 4e9)
    w2 = os.path.join(CASES, "wire2x")
    assert got[CASES, "ss_0p665v_0c"][0] == 4 and got[w2, "ss_0p665v_0c"][0] == 2
    assert got[CASES, "tt_0p70v_25c"][0] == got[w2, "tt_0p70v_25c"][0] == 6
    assert got[w2, "tt_0p70v_25c"][2] - got[CASES, "tt_0p70v_25c"][2] > 0.04


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cwire, folder", [(0.15e-15, CASES), (0.3e-15, os.path.join(CASES, "wire2x"))])
def test_deck_vctl_preset_is_the_tools(corner, cwire, folder):
    """The deck's vctl preset vctl0f(t) at each corner and load is start_preset on that load's block measurements,
    and the model starts the run at least the row's 25 ps from lock."""
    cscale, temp, vdd = CORNERS[corner]
    p = Params.load(os.path.join(folder, f"params_{corner}.json"))
    band, _, _ = presets(p, load_table(TABLE), 4e9)
    v0, e0 = start_preset(p, band, 4e9)
    assert _deck_func("vctl0f", cscale, temp, cwire, vdd) == pytest.approx(v0, abs=1e-9)
    assert abs(e0) >= ROW_START_S


def test_deck_sets_the_hot_preset_by_temperature():
    """A .param can't see the temperature: the deck's vctl0 is vctl0f's value at 0 C, and its control section sets
    the 100 C value (vctl0f(100), through .csparam) by alterparam and reset before the run, where it is over 50 C."""
    deck = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    assert re.search(r"^\.param vctl0 = \{vctl0f\(0\)\}\s*$", deck, re.M)
    assert re.search(r"^\.csparam vctl0_hot = \{vctl0f\(100\)\}\s*$", deck, re.M)
    ctl = deck[deck.index(".control"):]
    m = re.search(r"^if \$temp > 50\s*\n\s*alterparam vctl0 = \$&vctl0_hot\s*\n\s*reset\s*\nend\s*$", ctl, re.M)
    assert m and m.start() < ctl.index("tran "), "the hot preset must be set before the run"
    assert "{vctl0}" in deck[deck.index(".ic "):]


def test_presets_known_answers_at_doubled_loads():
    """Known answers at 0.3 fF (model, the search's in-window verdict on t8): the band, and the preset that starts
    the run at least 26 ps from lock (the rule's level; the row's 25 ps in the model). At ss 0 C band 2's lock point
    lies at 0.26 V, where 0.1 V starts too near, so the run starts from vdd, above it; elsewhere from 0.1 V, below
    it. ff 0 C ends on band 10: band 11's delay at vmid lies 2.7 ps over the period, inside the model's aperture of
    t8, and seed 1 reads it long."""
    want = {"ss_0p665v_100c": (2, 0.1), "ss_0p665v_0c": (2, 0.665), "tt_0p70v_25c": (6, 0.1),
            "ff_0p735v_0c": (10, 0.1), "ff_0p735v_100c": (9, 0.1)}
    for corner, (band_want, v_want) in want.items():
        p = Params.load(os.path.join(CASES, "wire2x", f"params_{corner}.json"))
        band, _, vctl = presets(p, load_table(TABLE), 4e9)
        v0, e0 = start_preset(p, band, 4e9)
        assert band == band_want, corner
        assert v0 == pytest.approx(v_want) and abs(e0) >= 26e-12, corner
        assert (e0 > 0) == (v0 < vctl), corner          # a start below the lock point is slow, above it fast


def test_start_preset_takes_a_supply_end_when_0p1_v_starts_too_near():
    """A known answer of the rule's other branch: the typical set with the line made 30 ps faster at every point
    starts 0.1 V under 26 ps from lock, so the run starts from whichever end of the supply gives the larger start."""
    p = Params.load(os.path.join(CASES, "params_tt_0p70v_25c.json"))
    d = p.to_dict()
    d["delay_s"] = [[x - 30e-12 for x in row] for row in p.delay_s]
    q = Params(**d)
    band = 6
    e_low = q.delay(band, 0.12) - 250e-12
    assert e_low < 26e-12
    v0, e0 = start_preset(q, band, 4e9)
    e_zero = q.delay(band, q.vctl_v[0]) - 250e-12
    e_top = q.delay(band, q.vctl_v[-1]) - 250e-12
    assert v0 in (0.0, q.vdd)
    assert abs(e0) == pytest.approx(max(e_zero, -e_top)) and abs(e0) >= 25e-12


def test_preset_fails_where_no_level_starts_far_enough():
    """A band whose whole delay table lies within 25 ps of the period has no preset: start_preset fails."""
    p = Params.load(os.path.join(CASES, "params_tt_0p70v_25c.json"))
    flat = [[250e-12 + 20e-12 - 40e-12 * k / (len(p.vctl_v) - 1) for k in range(len(p.vctl_v))]] * len(p.delay_s)
    d = p.to_dict()
    d["delay_s"] = flat
    q = Params(**d)
    with pytest.raises(ValueError, match="no vctl preset"):
        start_preset(q, 6, 4e9)
