"""tools/loop_presets.py: the loop bench's preset codes from a corner's block measurements, the generated include
spice/loop_presets.inc that benches/loop.sp and the mismatch, rbias and mismatch-loop benches read, and its reader."""
import importlib.util
import os
import re
import shlex
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.params import Params  # noqa: E402
from model.trim import load_table  # noqa: E402
from tools.loop_presets import (PRESETS, ROW_START_S, Preset, PresetsError, _tree, check_load,  # noqa: E402
                                find_preset, header_corner, preset_of, presets, read_presets, render,
                                start_preset)

TOOL = os.path.join(ROOT, "tools", "loop_presets.py")
CASES = os.path.join(ROOT, "tests", "cases")
TABLE = os.path.join(ROOT, "rtl", "icp_trim.memh")
# the locked corners' parameters that the deck's functions read (cscale, temperature, vdd)
CORNERS = {"tt_0p70v_25c": (1.0, 25, 0.70), "ss_0p665v_100c": (1.2, 100, 0.665), "ss_0p665v_0c": (1.2, 0, 0.665),
           "ff_0p735v_0c": (0.8, 0, 0.735), "ff_0p735v_100c": (0.8, 100, 0.735)}


def test_typical_set_gives_band_6_code_7():
    band, code, vctl = presets(Params.load(os.path.join(CASES, "params_tt_0p70v_25c.json")), load_table(TABLE), 4e9)
    assert (band, code) == (6, 7)
    assert 0.33 < vctl < 0.43


def test_slow_hot_set_gives_another_band_and_code():
    band, code, _ = presets(Params.load(os.path.join(CASES, "params_ss_0p665v_100c.json")), load_table(TABLE), 4e9)
    assert (band, code) == (2, 8)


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
    """A function of the loop bench's presets (bandcode, icpcode, vctl0f) evaluated for one corner: benches/loop.sp's
    .func NAME(t) calls the generated include's loop_NAME(t), whose expression this evaluates."""
    deck = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    assert re.search(rf"^\.func {name}\(t\) = \{{loop_{name}\(t\)\}}\s*$", deck, re.M), \
        f"benches/loop.sp's .func {name}(t) does not call the include's loop_{name}(t)"
    inc = open(PRESETS).read()
    m = re.search(rf"^\.func loop_{name}\(t\) = \{{(.*)\}}\s*$", inc, re.M)
    assert m, f"{PRESETS} has no .func loop_{name}(t)"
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
    """The deck's codes at the locked 0.15 fF and at the doubled run's 0.3 fF, from the generated include, are the
    model's band search on that load's block measurements (tests/cases/params_CORNER.json,
    tests/cases/wire2x/params_CORNER.json)."""
    cscale, temp, _ = CORNERS[corner]
    band, code, _ = presets(Params.load(os.path.join(folder, f"params_{corner}.json")), load_table(TABLE), 4e9)
    assert _deck_code("bandcode", cscale, temp, cwire) == band
    assert _deck_code("icpcode", cscale, temp, cwire) == code


def test_doubled_load_moves_the_lock_point():
    """Known answers at 0.3 fF: the slower line moves the search from band 4 to band 2 at ss 0 C, and at tt keeps
    band 6 with its lock point higher on the fine tune (0.37 -> 0.43 V in the model), on the parameter sets of
    make design-inputs on commit 2aeffb8 (the servoed pump with A3's zero and the bootstrap follower, the
    detector's offset table)."""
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
    """The deck's vctl preset vctl0f(t) at each corner and load (the include's loop_vctl0f) is start_preset on that
    load's block measurements, and the model starts the run at least the row's 25 ps from lock."""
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
    assert re.search(r"^\.include spice/loop_presets\.inc\s*$", deck, re.M)
    assert deck.index(".include spice/loop_presets.inc") < deck.index(".func bandcode(t)")


def test_presets_known_answers_at_doubled_loads():
    """Known answers at 0.3 fF (model, the search's in-window verdict on t8): the band, and the preset that starts
    the run at least 26 ps from lock (the rule's level; the row's 25 ps in the model). At ss 0 C band 2's lock point
    lies at 0.26 V, where 0.1 V starts too near, so the run starts from vdd, above it; elsewhere from 0.1 V, below
    it. ff 0 C ends on band 11, whose delay at vmid lies 2.6 ps over the period, beyond the t8 threshold of the
    samplers' table (6.50 ps long at ff 0 C)."""
    want = {"ss_0p665v_100c": (2, 0.1), "ss_0p665v_0c": (2, 0.665), "tt_0p70v_25c": (6, 0.1),
            "ff_0p735v_0c": (11, 0.1), "ff_0p735v_100c": (9, 0.1)}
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


# ---- the generated include: made from the sets it names, read back, and what fails

def _command_loads(command):
    """[(cwire, [paths])] of the --load groups of the include's generating command."""
    args = shlex.split(command)
    assert args[:2] == ["python3", "tools/loop_presets.py"], command
    groups, cur = [], None
    for a in args[2:]:
        if a.startswith("--"):
            cur = [] if a == "--load" else None
            if cur is not None:
                groups.append(cur)
        elif cur is not None:
            cur.append(a)
    return [(float(g[0]), g[1:]) for g in groups]


def test_include_is_generated_from_the_sets_it_names():
    """The committed include is, line for line, what its first line's command makes from the sets and the table it
    names: the ten sets of tests/cases at their two loads, at every locked corner."""
    text = open(PRESETS).read()
    m = re.match(r"\* Generated by `([^`]+)`", text)
    assert m, "the include does not say by what it is generated"
    command = m.group(1)
    table_path = re.search(r"--table (\S+)", command).group(1)
    assert table_path == "rtl/icp_trim.memh"
    table = load_table(os.path.join(ROOT, table_path))
    entries, sources = [], []
    for cwire, paths in _command_loads(command):
        for path in paths:
            p = Params.load(os.path.join(ROOT, path))
            check_load(p, path, cwire)
            entries.append(preset_of(p, table, cwire, 4e9, path))
            sources.append((path, p.source["params"]))
    assert sorted((e.corner, e.cwire) for e in entries) == sorted(
        (c, w) for c in CORNERS for w in (0.15e-15, 0.3e-15))
    assert render(entries, command, table_path, sources, 4.0) == text


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cwire, folder", [(0.15e-15, CASES), (0.3e-15, os.path.join(CASES, "wire2x"))])
def test_read_presets_gives_the_sets_presets(corner, cwire, folder):
    """What the Python benches read (read_presets, find_preset by corner and by cscale and temperature) is the
    model's band search, the table's code, the lock vctl and start_preset on that set."""
    cscale, temp, vdd = CORNERS[corner]
    p = Params.load(os.path.join(folder, f"params_{corner}.json"))
    band, code, vctl = presets(p, load_table(TABLE), 4e9)
    v0, e0 = start_preset(p, band, 4e9)
    entries = read_presets()
    got = find_preset(entries, cwire, corner=corner)
    assert got is find_preset(entries, cwire, cscale=cscale, temp=temp)
    assert (got.band, got.code) == (band, code)
    assert got.lock_vctl_v == pytest.approx(vctl, abs=1e-4)
    assert got.preset_vctl_v == pytest.approx(v0, abs=1e-9) and got.at_vdd == (v0 == vdd)
    assert got.model_start_ps == pytest.approx(e0 * 1e12, abs=0.05)


def _ngspice_value(cscale, temp, cwire, vdd, folder):
    deck = os.path.join(folder, f"probe_{cscale}_{temp}_{cwire}.sp")
    with open(deck, "w") as fh:
        fh.write(f"presets probe\n.param vdd={vdd}\n.param cscale={cscale}\n.param cwire={cwire}\n"
                 f".include {PRESETS}\n"
                 ".csparam b = {loop_bandcode(" + str(temp) + ")}\n.csparam c = {loop_icpcode(" + str(temp) + ")}\n"
                 ".csparam v = {loop_vctl0f(" + str(temp) + ")}\nr1 a 0 1k\nv1 a 0 1\n"
                 ".control\nop\necho \"got $&b $&c $&v\"\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder, timeout=60)
    m = re.search(r"^got (\S+) (\S+) (\S+)\s*$", r.stdout, re.M)
    assert m, r.stdout + r.stderr
    return int(float(m.group(1))), int(float(m.group(2))), float(m.group(3))


def test_ngspice_reads_the_include(tmp_path):
    """ngspice itself evaluates the include's functions to the presets at known corners: tt at 0.15 fF band 6 /
    code 7 from 0.1 V, ss 0 C at 0.15 fF band 4 / code 7, and ss 0 C at 0.3 fF band 2 / code 8 from vdd (0.665 V),
    ss 100 C at 0.3 fF band 2 / code 8 from 0.1 V, ff 0 C at 0.15 fF band 11 (the presets of make design-inputs on
    commit 2aeffb8)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert _ngspice_value(1.0, 25, 0.15e-15, 0.7, tmp_path) == (6, 7, 0.1)
    assert _ngspice_value(1.2, 0, 0.15e-15, 0.665, tmp_path) == (4, 7, 0.1)
    assert _ngspice_value(1.2, 0, 0.3e-15, 0.665, tmp_path) == (2, 8, 0.665)
    assert _ngspice_value(1.2, 100, 0.3e-15, 0.665, tmp_path) == (2, 8, 0.1)
    assert _ngspice_value(0.8, 0, 0.15e-15, 0.735, tmp_path)[0] == 11


def _entry(corner, cwire, cscale, temp, band, vdd=0.7):
    return Preset(corner, cwire, cscale, temp, vdd, band, 8, 0.4, 0.1, False, 40.0, "x.json")


def test_tree_tells_three_processes_two_temperatures_and_two_loads_apart():
    """Known answers of the generated expression, through the test's own reader: every entry gets its own band,
    with the entries given in both orders."""
    es = [_entry("s_hot", 1.5e-16, 1.2, 100, 2), _entry("s_cold", 1.5e-16, 1.2, 0, 4), _entry("t", 1.5e-16, 1.0, 25, 6),
          _entry("f_cold", 1.5e-16, 0.8, 0, 11), _entry("f_hot", 1.5e-16, 0.8, 100, 9),
          _entry("s_cold", 3e-16, 1.2, 0, 3)]
    for order in (es, es[::-1]):
        text = _tree(order, lambda e: str(e.band))
        for e in es:
            got = _eval_ternary(text, {"cwire": e.cwire, "cscale": e.cscale, "t": e.temp})
            assert float(got) == e.band, (text, e)
        # the doubled load's ss 100 C, not among the entries, takes its load's ss entry (ss 0 C's band)
        assert float(_eval_ternary(text, {"cwire": 3e-16, "cscale": 1.2, "t": 100})) == 3


def test_tree_fails_where_no_quantity_tells_two_presets_apart():
    es = [_entry("a", 1.5e-16, 1.0, 25, 6), _entry("b", 1.5e-16, 1.0, 25, 7, vdd=0.75)]
    with pytest.raises(PresetsError, match="do not tell them apart"):
        _tree(es, lambda e: str(e.band))
    assert _tree(es, lambda e: str(e.code)) == "8"      # equal values need no split


def test_a_set_given_at_the_wrong_load_fails():
    """check_load: the doubled run's set (its source names --at cwire=0.3e-15) given as 0.15 fF fails, and the
    locked run's (no --at) given as 0.3 fF fails; each at its own load passes."""
    p1 = Params.load(os.path.join(CASES, "params_ss_0p665v_0c.json"))
    p2 = Params.load(os.path.join(CASES, "wire2x", "params_ss_0p665v_0c.json"))
    check_load(p1, "p1", 0.15e-15)
    check_load(p2, "p2", 0.3e-15)
    with pytest.raises(PresetsError, match="its run was at 3e-16"):
        check_load(p2, "p2", 0.15e-15)
    with pytest.raises(PresetsError, match="its run was at 1.5e-16"):
        check_load(p1, "p1", 0.3e-15)


def _garble(tmp_path, old, new, count=1):
    text = open(PRESETS).read()
    assert old in text, old
    path = tmp_path / "presets.inc"
    path.write_text(text.replace(old, new, count))
    return str(path)


def test_missing_or_garbled_include_fails(tmp_path):
    """read_presets fails on a missing file, one that does not say that it is generated, a preset line with a value
    that is not a number, with a key missing, a second line of one corner and load, no preset line, and a function
    missing."""
    with pytest.raises(PresetsError, match="No such file"):
        read_presets(str(tmp_path / "none.inc"))
    cases = [("* Generated by `", "* Written by `", "generated"),
             (" band=6 ", " band=six ", "not a number"),
             (" code=7 ", " ", "keys"),
             ("* preset corner=ff_0p735v_100c cwire=1.5e-16", "* preset corner=tt_0p70v_25c cwire=1.5e-16",
              "second preset"),
             ("* preset ", "* preset_gone ", "no preset line"),
             (".func loop_icpcode(t)", ".func loop_icp(t)", "loop_icpcode")]
    for old, new, msg in cases:
        with pytest.raises(PresetsError, match=msg):
            read_presets(_garble(tmp_path, old, new, count=-1 if "preset_gone" in new else 1))


def test_find_preset_fails_on_none_or_two():
    es = read_presets()
    with pytest.raises(PresetsError, match="0 loop presets"):
        find_preset(es, 0.45e-15, corner="tt_0p70v_25c")
    with pytest.raises(PresetsError, match="0 loop presets"):
        find_preset(es, 0.15e-15, corner="nokit_corner")
    with pytest.raises(PresetsError, match="2 loop presets"):
        find_preset(es, 0.15e-15, cscale=1.2)            # ss 0 C and ss 100 C: the temperature not given


def test_header_corner_reads_a_run_header_and_fails_without_cwire(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text("* ss\n.include /x.pm\n.temp 100\n.param vdd=0.665\n.param cscale=1.2\n.param cwire=3e-16\n")
    assert header_corner(str(h)) == (1.2, 100.0, 3e-16)
    h.write_text("* ss\n.temp 100\n.param cscale=1.2\n")
    with pytest.raises(PresetsError, match="no cwire"):
        header_corner(str(h))
    with pytest.raises(PresetsError):
        header_corner(str(tmp_path / "none.spice"))


def _load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench_presets", os.path.join(ROOT, "benches", f"{name}.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _header(tmp_path, cscale, temp, cwire):
    h = tmp_path / f"header_{cscale}_{temp}_{cwire}.spice"
    h.write_text(f"* corner\n.temp {temp}\n.param cscale={cscale}\n.param cwire={cwire}\n")
    return str(h)


def test_mismatch_bench_starts_in_the_loop_benchs_band(tmp_path, monkeypatch):
    """benches/mismatch.py's preset_band reads the include at the header's load: ss 0 C starts in band 3 at 0.15 fF
    and band 2 at 0.3 fF; tt in 6, ff 0 C in 11 at both; no header fails."""
    bench = _load_bench("mismatch")
    for (cscale, temp, cwire), want in {(1.2, 0, 1.5e-16): 4, (1.2, 0, 3e-16): 2, (1.0, 25, 1.5e-16): 6,
                                        (0.8, 0, 1.5e-16): 11, (0.8, 0, 3e-16): 11, (1.2, 100, 1.5e-16): 2}.items():
        monkeypatch.setenv("SIGNOFF_HEADER", _header(tmp_path, cscale, temp, cwire))
        assert bench.preset_band(cscale, temp) == want
    monkeypatch.setenv("SIGNOFF_HEADER", _header(tmp_path, 1.0, 25, 4.5e-16))
    with pytest.raises(bench.MeasError, match="0 loop presets"):
        bench.preset_band(1.0, 25)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(bench.MeasError):
        bench.preset_band(1.0, 25)


def test_rbias_lock_point_is_the_presets(tmp_path):
    """benches/rbias.py's lock point: the preset band and the model's lock vctl (ff 100 C band 9 at 0.377 V in the presets
    of make design-inputs on 2aeffb8, no longer the typed band 10 at 0.50 V); an unknown corner fails."""
    bench = _load_bench("rbias")
    band, vctl = bench.lock_point("ff_0p735v_100c", _header(tmp_path, 0.8, 100, 1.5e-16))
    assert band == 9 and vctl == pytest.approx(0.3767, abs=1e-3)
    band, vctl = bench.lock_point("tt_0p70v_25c", _header(tmp_path, 1.0, 25, 3e-16))
    assert band == 6 and vctl == pytest.approx(0.4364, abs=1e-3)
    with pytest.raises(bench.MeasError, match="give --band and --vctl"):
        bench.lock_point("nokit_corner", _header(tmp_path, 1.0, 25, 1.5e-16))


def test_mismatch_loop_takes_the_preset_where_not_given(tmp_path, monkeypatch):
    """benches/mismatch_loop.py: --band, --code and --vctl0 not given come from the preset at the header's corner
    (ss 0 C at 0.3 fF: band 2, code 8, from vdd); a given one stays; no header and none given fails."""
    bench = _load_bench("mismatch_loop")
    monkeypatch.setenv("SIGNOFF_HEADER", _header(tmp_path, 1.2, 0, 3e-16))
    args = type("Args", (), {"band": None, "code": None, "vctl0": None})()
    bench.loop_preset(args)
    assert (args.band, args.code, args.vctl0) == (2, 8, pytest.approx(0.665))
    args = type("Args", (), {"band": 3, "code": None, "vctl0": 0.2})()
    bench.loop_preset(args)
    assert (args.band, args.code, args.vctl0) == (3, 8, 0.2)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(bench.MeasError, match="give --band"):
        bench.loop_preset(type("Args", (), {"band": None, "code": None, "vctl0": None})())


def test_write_fails_on_a_missing_set_and_on_no_sets(tmp_path):
    out = tmp_path / "p.inc"
    r = subprocess.run([sys.executable, TOOL, "--load", "0.15e-15", str(tmp_path / "none.json"), "--write", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "error:" in r.stderr and not out.exists()
    r = subprocess.run([sys.executable, TOOL, "--write", str(out)], capture_output=True, text=True)
    assert r.returncode == 1 and "error:" in r.stderr and not out.exists()
