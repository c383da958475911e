"""The corners' parameter files in tests/cases (written by `python3 benches/model.py --copy RUN --to FILE` from runs
of bench model) load, name the run that made them, and give the model something to lock at each corner."""
import os

import pytest

from model import figures
from model.params import Params
from model.trim import generate

CASES = os.path.join(os.path.dirname(__file__), "cases")
CORNERS = ("tt_0p70v_25c", "ss_0p665v_100c", "ff_0p735v_0c")


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_params_load_and_name_their_run(corner):
    path = os.path.join(CASES, f"params_{corner}.json")
    p = Params.load(path)                       # fails when the file is missing or garbled
    assert p.corner == corner
    assert "benches/model.py --copy" in p.source["params"] and corner in p.source["params"]
    assert "benches/model.py at " + corner in p.source["bench"]
    table, _ = generate(p)
    assert figures.lock_points(p, table), f"no band locks any rate at {corner}"


# ---- the trim table: 64 codes indexed {rate code, band} (model.trim) --------------------------------------------
import math  # noqa: E402

from model import trim  # noqa: E402
from model.sequencer import Sequencer  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PS = 1e-12
VCTL = [0.15, 0.25, 0.35, 0.45, 0.55]


def synth(c1_f=250e-15, d0_ps=150.0, step_ps=25.0, fine_ps=(40.0, 20.0, 0.0, -15.0, -30.0), corner="synth"):
    """A line whose delay at vmid (0.35 V) is d0 + band x step, with a fine tune of 70 ps over 0.15 .. 0.55 V;
    pump code c gives 3 uA x (1 + c)."""
    delay = [[(d0_ps + b * step_ps + f) * PS for f in fine_ps] for b in range(16)]
    return Params(corner=corner, vdd=0.7, temp=25.0, cscale=1.0, c1_f=c1_f, vctl_v=list(VCTL), delay_s=delay,
                  vctl_lo_v=0.15, vctl_hi_v=0.55, vmid_v=0.35, icp_a=[3e-6 * (1 + c) for c in range(16)],
                  offset_s=0.0, source={"test": "tests/test_model_cases.py"})


def test_rate_code_known_answers():
    # the classes 3.2-3.6-4.0-4.4-4.8 GHz; an edge takes the upper class, 4.8 GHz and above 3, below 3.2 GHz 0
    for f, code in ((3.2e9, 0), (3.59e9, 0), (3.6e9, 1), (3.99e9, 1), (4.0e9, 2), (4.39e9, 2), (4.4e9, 3),
                    (4.8e9, 3), (5.2e9, 3), (2.0e9, 0)):
        assert trim.rate_code(f) == code, f
    assert trim.rate_codes(4.0e9) == [1, 2] and trim.rate_codes(3.6e9) == [0, 1] and trim.rate_codes(4.4e9) == [2, 3]
    assert trim.rate_codes(3.8e9) == [1] and trim.rate_codes(3.2e9) == [0] and trim.rate_codes(4.8e9) == [3]
    assert trim.index(0, 0) == 0 and trim.index(1, 0) == 16 and trim.index(3, 15) == 63
    # every rate of the grid lies in the classes it may be given, the edges in two
    assert trim.class_rates(1)[0] == 3.6e9 and trim.class_rates(1)[-1] == 4.0e9
    assert sum(len(trim.class_rates(c)) for c in range(4)) == len(trim.RATES_HZ) + 3
    with pytest.raises(ValueError):
        trim.rate_code(float("nan"))


def test_expand_table():
    assert trim.expand_table(list(range(16))) == list(range(16)) * 4      # a band-only table, every class alike
    t = [c % 16 for c in range(64)]
    assert trim.expand_table(t) == t
    for bad in ([7] * 63, [7] * 65, [7] * 15, [7] * 63 + [16], [-1] + [7] * 63):
        with pytest.raises(ValueError):
            trim.expand_table(bad)


def _memh(tmp_path, lines, name="t.memh"):
    path = tmp_path / name
    path.write_text("// a table\n" + "\n".join(lines) + "\n")
    return str(path)


def test_load_table_64_codes(tmp_path):
    codes = [(7 * c) % 16 for c in range(64)]
    assert trim.load_table(_memh(tmp_path, [f"{c:x}" for c in codes])) == codes


@pytest.mark.parametrize("lines, match", [
    ([f"{c % 16:x}" for c in range(16)], "16 codes, 64 expected"),      # the old band-only table
    (["7"] * 63, "63 codes"),
    (["7"] * 65, "65 codes"),
    (["7"] * 63 + ["x7"], "not one hex"),
    (["7"] * 63 + ["10"], "out of 0..15"),
    (["7"] * 63 + ["7 // x"], "not one hex"),
])
def test_load_table_garbled_fails(tmp_path, lines, match):
    with pytest.raises(trim.TrimError, match=match):
        trim.load_table(_memh(tmp_path, lines))


def test_load_table_missing_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no such"):
        trim.load_table(str(tmp_path / "none.memh"))


def _worst(params, band, code, rates):
    """The worst log distance of a code over the rates that the band locks: straight from the loop's equations."""
    from model.loop import bandwidth_hz, lock_point, loop_k
    worst = 0.0
    for f in rates:
        v = lock_point(params, band, 1.0 / f)
        if v is None:
            continue
        k = loop_k(params, band, v, code)
        bw = bandwidth_hz(k, 1.0 / f) if 0 < k < 2 else math.inf
        worst = max(worst, abs(math.log(bw / trim.BW_MID_HZ)) if math.isfinite(bw) else math.inf)
    return worst


def test_generator_picks_each_class_code_over_its_rates():
    p = synth(c1_f=60e-15)
    table, notes = trim.generate(p)
    assert len(table) == 64 and len(notes) == 64
    checked = 0
    for rc, band, code, worst, how in notes:
        assert table[trim.index(rc, band)] == code
        if how != "rates":
            continue
        rates = trim.class_rates(rc)
        best = min(range(16), key=lambda c: (_worst(p, band, c, rates), c))
        assert code == best, (rc, band)
        assert worst == pytest.approx(_worst(p, band, code, rates), rel=1e-9)
        checked += 1
    assert checked >= 6
    # the rate matters: a band that locks in two classes gets a lower code where the rate is higher (the bandwidth
    # rises with the rate)
    for band in range(16):
        got = [table[trim.index(rc, band)] for rc, b, _, _, how in notes if b == band and how == "rates"]
        if len(got) >= 2:
            assert got[0] >= got[-1]
    assert any(len({table[trim.index(rc, b)] for rc in range(4)}) > 1 for b in range(16))


@pytest.mark.parametrize("c1_f, code", [(25e-12, 15), (2e-15, 0)])
def test_generator_a_class_that_cant_be_centred_takes_the_nearest_code(c1_f, code):
    # C1 100x larger: every code's bandwidth lies far below sqrt(15 x 45) MHz -> the largest current (15); C1 ~100x
    # smaller: every code's lies far above it -> the smallest (0)
    p = synth(c1_f=c1_f)
    table, notes = trim.generate(p)
    used = [(rc, b) for rc, b, _, _, how in notes if how == "rates"]
    assert used
    for rc, b in used:
        assert table[trim.index(rc, b)] == code
        assert _worst(p, b, code, trim.class_rates(rc)) > math.log(2)      # far from the middle indeed


def test_generator_worst_over_corners_either_order():
    a, b = synth(c1_f=60e-15, corner="a"), synth(c1_f=120e-15, corner="b")
    ab, _ = trim.generate([a, b])
    ba, _ = trim.generate([b, a])
    assert ab == ba
    alone_a, alone_b = trim.generate(a)[0], trim.generate(b)[0]
    assert ab != alone_a and ab != alone_b          # each corner alone would pick otherwise somewhere


def test_generator_command_writes_64_lines(tmp_path, capsys):
    p = synth(c1_f=60e-15)
    src = tmp_path / "params_synth.json"
    p.save(str(src))
    out = tmp_path / "icp_trim.memh"
    assert trim.main(["--params", str(src), "--write", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("// generated by `python3 -m model.trim --params") and "--write" in lines[0]
    assert len([x for x in lines if not x.startswith("//")]) == 64
    assert [x for x in lines if x.startswith("// rate code")] == [
        "// rate code 0: 3.2 .. 3.6 GHz, bands 0..15", "// rate code 1: 3.6 .. 4.0 GHz, bands 0..15",
        "// rate code 2: 4.0 .. 4.4 GHz, bands 0..15", "// rate code 3: 4.4 .. 4.8 GHz, bands 0..15"]
    assert trim.load_table(str(out)) == trim.generate(p)[0]
    with pytest.raises(trim.TrimError):
        trim.table_text([7] * 16, "p.json", p)


def test_figures_use_the_class_of_each_rate():
    # class 1 gives every band code 3, class 2 code 9: 3.8 GHz sees code 3 only, 4.0 GHz (an edge) both, 4.2 code 9
    p = synth(c1_f=60e-15)
    table = [0] * 16 + [3] * 16 + [9] * 16 + [15] * 16
    for f, codes in ((3.8e9, {3}), (4.0e9, {3, 9}), (4.2e9, {9})):
        pts = figures.lock_points(p, table, rates_hz=(f,))
        assert pts and {q.code for q in pts} == codes, f
        for q in pts:
            assert table[trim.index(q.rate_code, q.band)] == q.code
    # the model's sequence takes the code of its rate code
    seq = Sequencer(table, rate_code=2)
    seq.band = 5
    seq.state = "TRIM"
    seq.clock((0, 0, 1, 1))
    assert seq.icp == 9


def test_committed_table_is_the_generators():
    """rtl/icp_trim.memh is what its header's command writes from the files it names."""
    path = os.path.join(ROOT, "rtl", "icp_trim.memh")
    with open(path, encoding="utf-8") as fh:
        head = fh.readline()
    cmd = head.split("`")[1].split()
    assert cmd[:3] == ["python3", "-m", "model.trim"] and "--write" in cmd
    params = [cmd[i + 1] for i, x in enumerate(cmd) if x == "--params"]
    assert params
    loaded = [Params.load(os.path.join(ROOT, x)) for x in params]
    want, _ = trim.generate(loaded if len(loaded) > 1 else loaded[0])
    assert trim.load_table(path) == want


@pytest.mark.parametrize("corner", CORNERS)
def test_end_code_release_locks_well_within_n_acq(corner):
    """At a rate between band 15's delay at vmid and its reach below vmid, the model's cold start ends its search on
    code 15 still short, releases there and locks (model) with no retry, and reads t4 = 1 (the line past t4's
    threshold) long before the 32 clk that N_ACQ allows beyond N_LOCK, and before the pair test's N_BAL."""
    from model.sequencer import N_ACQ, N_BAL, N_LOCK, cold_start
    p = Params.load(os.path.join(CASES, f"params_{corner}.json"))
    lo, _ = p.vctl_range()
    t = 0.5 * (p.delay(15, p.vmid_v) + p.delay(15, lo))
    table, _ = trim.generate(p)
    res = cold_start(p, 1.0 / t, table)
    assert res.end_code and res.band == 15 and res.ok and not res.cal_fail
    assert res.retries == 0 and not res.no_lock and not res.fail_retry and not res.sampler_fault
    assert res.cross_clk is not None and res.cross_clk <= min((N_ACQ - N_LOCK) // 2, N_BAL // 2)
