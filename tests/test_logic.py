"""Tests of the logic bench's measurement code (tests/logic/checks.py, benches/logic.py) on inputs with known answers.

The parameter sets are synthetic (written here to pytest's tmp folders): a line whose delay at vmid rises by a
known step per band code, so that the band the search must end on, and the rates out of range, follow from the set
as it is built.
One short cocotb run (a single cold start) checks the lock time against the sequence's clk count.
"""
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))

import checks  # noqa: E402
from model.params import Params  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "logic.py")
VENV_PY = os.path.join(ROOT, "build", "venv", "bin", "python")
PS = 1e-12
VCTL = [0.15, 0.25, 0.35, 0.45, 0.55]
VMID = 0.35


def synth(d0_ps=150.0, step_ps=25.0, fine_ps=(40.0, 20.0, 0.0, -15.0, -30.0), corner="synth", **kw):
    """D(band, vctl) = d0 + band * step + fine(vctl): at vmid (0.35 V) D = d0 + band * step exactly."""
    delay = [[(d0_ps + b * step_ps + f) * PS for f in fine_ps] for b in range(16)]
    fields = dict(corner=corner, vdd=0.7, temp=25.0, cscale=1.0, c1_f=250e-15, vctl_v=list(VCTL), delay_s=delay,
                  vctl_lo_v=0.15, vctl_hi_v=0.55, vmid_v=VMID, icp_a=[3e-6 * (1 + c) for c in range(16)],
                  offset_s=1e-12, source={"test": "tests/test_logic.py"})
    fields.update(kw)
    return Params(**fields)


# ---- STATUS ---------------------------------------------------------------------------------------------------
def test_status_fields_known_word():
    # locked, false_lock, state 6, band 3, trim 0xa
    f = checks.status_fields(0xA365)
    assert f == {"locked": 1, "loss_of_lock": 0, "false_lock": 1, "cal_fail": 0, "state": 6, "band": 3, "trim": 10}
    assert checks.status_fields(0x000A)["loss_of_lock"] == 1 and checks.status_fields(0x000A)["cal_fail"] == 1


@pytest.mark.parametrize("bad", [-1, 1 << 16, "0x1", None, 1.5])
def test_status_fields_garbled(bad):
    with pytest.raises(checks.BenchError):
        checks.status_fields(bad)


# ---- the band the search must end on ---------------------------------------------------------------------------
def test_expected_band_known_answer():
    p = synth()                                   # D(vmid) = 150, 175, 200, ... ps
    # T = 251 ps: code 4 (250 ps) is short, code 5 (275 ps) long: the search ends on 4 (5 with a swapped test)
    strict, ok = checks.expected_band(p, 1 / 251e-12, 0.0)
    assert strict == 4 and ok == {4}
    assert checks.expected_band(p, 1 / 245e-12, 0.0)[0] == 3
    assert checks.expected_band(p, 1 / 310e-12, 0.0)[0] == 6


def test_expected_band_aperture_is_t8s_own():
    p = synth()
    # D(4) = 250 ps, T = 254 ps: 4 ps short of T. t8, the in-window trial's test, is timed D - T at its sampler:
    # within a 5 ps aperture code 4 may read either way, so 3 and 4 are both ends; with a 3 ps aperture only 4.
    # (The rule before took tap 4, whose timing is half of that: a factor of 2 would move these.)
    assert checks.expected_band(p, 1 / 254e-12, 5 * PS)[1] == {3, 4}
    assert checks.expected_band(p, 1 / 254e-12, 3 * PS)[1] == {4}
    # 8 ps short of T is clear of a 5 ps aperture (tap 4's rule would have called it ambiguous)
    assert checks.expected_band(p, 1 / 258e-12, 5 * PS)[1] == {4}


@pytest.mark.parametrize("tau8, want", [(-6.9 * PS, 4), (+6.9 * PS, 3)])
def test_expected_band_follows_t8s_offset(tau8, want):
    p = synth()
    # D(4) = 250 ps, T = 247 ps: band 4 is 3 ps long of T. t8 later by 6.9 ps decides at T + 6.9 ps: band 4 reads
    # short and is kept; t8 earlier by 6.9 ps decides at T - 6.9 ps: 4 reads long, the search ends on 3
    assert checks.expected_band(p, 1 / 247e-12, 0.0, tau8_s=tau8)[0] == want
    assert checks.expected_band(p, 1 / 247e-12, 0.0)[0] == 3


def test_expected_band_out_of_range_sides():
    p = synth()
    assert checks.expected_band(p, 1 / 140e-12)[0] == "hi"      # band 0 at vmid (150 ps) longer than T
    assert checks.expected_band(p, 1 / 600e-12)[0] == "lo"      # band 15 at vmid (525 ps) shorter than T
    assert checks.expected_band(p, 1 / 160e-12)[0] == 0         # code 0 checked and short: 0


def test_out_of_range_rates_reach_no_band():
    p = synth()
    f_lo, f_hi = checks.out_of_range_rates(p)
    assert checks.reachable_bands(p, f_lo) == [] and checks.reachable_bands(p, f_hi) == []
    # slowest band at 0.15 V: 565 ps -> below 1 / (565 ps x 1.05) = 1.69 GHz; fastest 120 ps -> above 8.75 GHz
    assert f_lo == pytest.approx(1.6e9) and f_hi == pytest.approx(8.8e9)
    assert checks.expected_band(p, f_lo)[0] == "lo" and checks.expected_band(p, f_hi)[0] == "hi"
    # a line whose fastest band reaches little beyond its delay at vmid: the samplers' ambiguity at the reach sets
    # the rate (the search releases on code 0 and the line, railed at 145 ps, must read clear of T at tap 4).
    # D(0, vmid) = 150 ps, D(0, 0.55 V) = 145 ps: reach gives T < 138.1 ps, the samplers (5 ps aperture: either
    # way within 10 ps of T; 2 ps guard) T < 145 - 10 - 2 = 133 ps -> above 7.52 GHz -> 7.6 GHz, where every
    # search end is 'hi' and band 0 does not reach ('hi' after the release too)
    q = synth(fine_ps=(40.0, 20.0, 0.0, -3.0, -5.0))
    f_hi = checks.out_of_range_rates(q, aperture_s=5 * PS)[1]
    assert f_hi == pytest.approx(7.6e9)
    assert checks.expected_band(q, f_hi, 5 * PS) == ("hi", {"hi"})
    assert checks.released_band(q, f_hi, "hi") == "hi"


def test_out_of_range_rail_is_the_widest_compliance():
    """The rail is the union of the codes' compliance: a code whose range reaches 0.53 V (band 0 faster there) moves
    the hi rate up, in either order of the codes; the codes' overlap is the rule before; a wrong rail name fails."""
    for order in ((("8", [0.15, 0.45]), ("10", [0.13, 0.53])), (("10", [0.13, 0.53]), ("8", [0.15, 0.45]))):
        p = synth(vctl_lo_v=0.15, vctl_hi_v=0.45, compliance_v=dict(order))
        assert checks.widest_vctl_range(p) == (0.15, 0.53)       # 0.13 V lies below the table: its first point
        # fastest band 0 at 0.53 V: 150 - 15 - (15 x 0.8) = 123 ps; 5 % beyond: 117.1 ps -> 8.6 GHz (rounded
        # outwards); at the overlap's 0.45 V: 135 ps / 1.05 = 128.6 ps -> 7.8 GHz
        assert checks.out_of_range_rates(p)[1] == pytest.approx(8.6e9)
        assert checks.out_of_range_rates(p, rail="overlap")[1] == pytest.approx(7.8e9)
    assert checks.widest_vctl_range(synth()) == synth().vctl_range()     # no code measured: the overlap
    with pytest.raises(ValueError):
        checks.out_of_range_rates(synth(), rail="codes")


def test_non_monotone_bands_fail():
    p = synth()
    p.delay_s[3], p.delay_s[4] = p.delay_s[4], p.delay_s[3]
    p2 = Params(**p.to_dict())
    with pytest.raises(checks.BenchError):
        checks.expected_band(p2, 1 / 250e-12)


# ---- picks of the cases ---------------------------------------------------------------------------------------
def test_pick_loss_of_lock_leaves_the_window():
    p = synth()
    f1, f2 = checks.pick_loss_of_lock(p)
    # up from 3.2 GHz (band 6, fastest 270 ps): the first 0.1 GHz step with 270 > 4/3 x 1.05 T is 5.2 GHz;
    # down from 4.8 GHz (band 2, slowest 240 ps) would need 2.6 GHz, a larger ratio
    assert (f1, f2) == (3.2e9, 5.2e9)
    b1 = checks.expected_band(p, f1)[0]
    lo, hi = p.vctl_range()
    d_min, d_max = p.delay(b1, hi), p.delay(b1, lo)
    t2 = 1 / f2
    assert d_min > 4 / 3 * t2 or d_max < 2 / 3 * t2          # the rail is outside the lock window
    assert isinstance(checks.expected_band(p, f2)[0], int)    # and the search finds a band there


def test_pick_two_period_band():
    p = synth()
    f = 4.8e9
    b = checks.pick_two_period_band(p, f)
    t = 1 / f
    assert b is not None
    assert p.delay(b, VMID) - t > checks.pfd_range_s(p, f)    # the first error exceeds the PFD's range
    assert p.lock_vctl(b, 2 * t + p.offset_s) is not None


def test_pick_stuck_band():
    p = synth()
    f = 4.8e9
    b = checks.pick_stuck_band(p, f)
    t = 1 / f
    lo, hi = p.vctl_range()
    assert p.delay(b, hi) > 4 / 3 * t and p.delay(b, lo) - t < checks.pfd_range_s(p, f)
    assert b == 0 or p.delay(b - 1, hi) <= 4 / 3 * (1 + checks.WINDOW_MARGIN) * t   # the fastest such band


# ---- traces -----------------------------------------------------------------------------------------------------
def trace(locked_at=None, n=300, err=None):
    out = []
    for k in range(1, n + 1):
        st = 0x0060 | (1 if locked_at is not None and k >= locked_at else 0)
        out.append({"clk": k, "status": st, "err_s": None if err is None else err(k)})
    return out


def test_lock_time_known_answer():
    tr = trace(locked_at=151)
    assert checks.first_locked_clk(tr) == 151
    assert checks.lock_time_s(tr, 3.2e9) == pytest.approx(151 * 2.5e-9)
    assert checks.lock_time_s(trace(), 3.2e9) is None


def test_settle_clk():
    tr = trace(err=lambda k: None if k < 10 else (20e-12 * 0.9 ** (k - 10)))
    # 20 ps x 0.9^n < 1 ps from n = 29 (0.9^29 = 0.047): clk 39
    assert checks.settle_clk(tr, 1e-12) == 39
    assert checks.settle_clk(trace(err=lambda k: 5e-12), 1e-12) is None
    assert checks.settle_clk(trace(), 1e-12) is None


# ---- the results file -------------------------------------------------------------------------------------------
def results(tmp_path, cases, complete=True, planned=None):
    path = tmp_path / "r.json"
    path.write_text(json.dumps({"complete": complete, "planned": len(cases) if planned is None else planned,
                                "cases": cases}))
    return str(path)


def cs(name, t, passed=True, span=1e-6):
    return {"name": name, "kind": "cold_start", "passed": passed, "lock_time_s": t, "run_time_s": span}


OOR = {"name": "oor", "kind": "out_of_range", "passed": True, "flagged": True}


@pytest.mark.parametrize("order", [(0.3e-6, 0.4e-6), (0.4e-6, 0.3e-6)])
def test_summarise_worst_lock_time_either_order(tmp_path, order):
    f = checks.summarise(results(tmp_path, [cs("a", order[0]), cs("b", order[1]), OOR]))
    assert f["lock_time_us"] == pytest.approx(0.4)
    assert f["failures"] == 0 and f["cases"] == 3 and f["out_of_range_flagged"] == 1


def test_summarise_counts_failures_and_unlocked(tmp_path):
    bad_oor = dict(OOR, passed=False, flagged=False)
    f = checks.summarise(results(tmp_path, [cs("a", 0.3e-6), cs("b", None, passed=False, span=15e-6), bad_oor]))
    assert f["failures"] == 2
    assert f["lock_time_us"] == pytest.approx(15.0)     # never locked: the span, a lower bound
    assert f["out_of_range_flagged"] == 0


def test_summarise_one_unflagged_out_of_range_is_not_flagged(tmp_path):
    for order in ([OOR, dict(OOR, flagged=False)], [dict(OOR, flagged=False), OOR]):
        assert checks.summarise(results(tmp_path, [cs("a", 1e-7)] + order))["out_of_range_flagged"] == 0


def test_summarise_probes_are_not_counted(tmp_path):
    probe = {"name": "p", "kind": "loss_of_lock", "passed": False, "probe": True}
    f = checks.summarise(results(tmp_path, [cs("a", 1e-7), probe, OOR]))
    assert f["failures"] == 0 and f["cases"] == 2
    probe_cs = dict(cs("slow", 9e-6), probe=True)                        # a probe's lock time is not the figure
    assert checks.summarise(results(tmp_path, [cs("a", 1e-7), probe_cs, OOR]))["lock_time_us"] == pytest.approx(0.1)


def test_summarise_missing_or_garbled(tmp_path):
    with pytest.raises(checks.BenchError):
        checks.summarise(str(tmp_path / "none.json"))
    g = tmp_path / "g.json"
    g.write_text("{not json")
    with pytest.raises(checks.BenchError):
        checks.summarise(str(g))
    with pytest.raises(checks.BenchError):                               # the run stopped
        checks.summarise(results(tmp_path, [cs("a", 1e-7), OOR], complete=False))
    with pytest.raises(checks.BenchError):                               # fewer ran than planned
        checks.summarise(results(tmp_path, [cs("a", 1e-7), OOR], planned=3))
    with pytest.raises(checks.BenchError):                               # a case without verdict
        checks.summarise(results(tmp_path, [{"name": "x", "kind": "cold_start"}, OOR]))
    with pytest.raises(checks.BenchError):                               # no out-of-range case
        checks.summarise(results(tmp_path, [cs("a", 1e-7)]))
    with pytest.raises(checks.BenchError):                               # no cold start
        checks.summarise(results(tmp_path, [OOR]))
    with pytest.raises(checks.BenchError):                               # neither lock time nor span
        checks.summarise(results(tmp_path, [cs("a", None, span=None), OOR]))


# ---- the reset test's output ------------------------------------------------------------------------------------
def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_parse_reset_log():
    lb = load_bench()

    def log(unknown=0, wrong=0, fired=1, false=0, done=True):
        text = (f"checks = 403\nunknown_outputs = {unknown}\nwrong_reset_values = {wrong}\n"
                f"port_check_fired = {fired}\nport_check_false_reports = {false}\n")
        return text + ("reset_test_done = 1\n" if done else "")

    assert lb.parse_reset_log(log()) == 0
    assert lb.parse_reset_log(log(unknown=3)) == 3
    assert lb.parse_reset_log(log(wrong=2)) == 2
    assert lb.parse_reset_log(log(fired=0)) == 1         # the port's check did not fire on an unknown reg_we
    assert lb.parse_reset_log(log(false=4)) == 4
    for bad in (log(done=False),                                           # never reached its end
                "reset_test_done = 1\n",                                   # no count
                log() + "unknown_outputs = 1\n",                           # a count twice
                log().replace("unknown_outputs = 0", "unknown_outputs = x"),
                log(fired=2),
                "ERROR: something\n" + log()):
        with pytest.raises(lb.RunError):
            lb.parse_reset_log(bad)


# ---- the bench as a command --------------------------------------------------------------------------------------
def have_sim():
    return shutil.which("iverilog") and shutil.which("vvp") and os.path.isfile(VENV_PY)


def table(tmp_path, code=6):
    t = tmp_path / "trim.memh"
    t.write_text("// test table\n" + "".join(f"{code:x}\n" for _ in range(64)))
    return str(t)


def test_bench_without_icarus_fails_and_prints_no_figure(tmp_path):
    p = synth()
    path = str(tmp_path / "p.json")
    p.save(path)
    # PATH holds the venv alone (cocotb there, no Icarus): the bench must stop at the simulator check, exit 2
    # with that reason, and print no figure (a missing cocotb, or any other crash, fails this test)
    if not os.path.isfile(VENV_PY):
        pytest.fail("build/venv is missing (make venv): this test needs its cocotb")
    env = dict(os.environ, PATH=os.path.dirname(VENV_PY))
    r = subprocess.run([VENV_PY, BENCH, "--params-tt", path, "--extra", "--table", table(tmp_path),
                        "--out", str(tmp_path / "run")], capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode == 2, r.stderr[-2000:]
    assert "error: RunError: Icarus (iverilog, vvp) is not on PATH" in r.stderr, r.stderr[-2000:]
    assert "cocotb is not installed" not in r.stderr
    assert "failures =" not in r.stdout and "lock_time_us" not in r.stdout


def test_bench_says_the_other_sets_are_recorded_and_names_their_runs(tmp_path):
    # each slow or fast set gets a comment line: recorded from an earlier run (named from the file's own source),
    # not measured in this run; a set that names no run fails the bench (exit 2, no figure). PATH without Icarus
    # stops the bench after those lines.
    if not os.path.isfile(VENV_PY):
        pytest.fail("build/venv is missing (make venv): this test needs its cocotb")
    tt = str(tmp_path / "tt.json")
    synth().save(tt)
    slow = str(tmp_path / "slow.json")
    synth(corner="ss_0p665v_0c", source={"bench": "RUN-S on commit aaaa"}).save(slow)
    fast = str(tmp_path / "fast.json")
    synth(corner="ff_0p735v_0c", source={"bench": "RUN-F on commit bbbb"}).save(fast)
    env = dict(os.environ, PATH=os.path.dirname(VENV_PY))
    cmd = [VENV_PY, BENCH, "--params-tt", tt, "--table", table(tmp_path), "--out", str(tmp_path / "run"), "--extra"]
    r = subprocess.run(cmd + [slow, fast], capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode == 2 and "Icarus (iverilog, vvp) is not on PATH" in r.stderr, r.stderr[-2000:]
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("# parameter set ")]
    assert len(lines) == 2
    assert "slow.json: recorded from an earlier run, not measured in this run: RUN-S on commit aaaa" in lines[0]
    assert "fast.json: recorded from an earlier run, not measured in this run: RUN-F on commit bbbb" in lines[1]
    bare = str(tmp_path / "bare.json")
    synth(corner="ss_0p665v_100c").save(bare)             # its source names no run
    r = subprocess.run(cmd + [slow, bare], capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode == 2
    assert f"error: RunError: {bare}: the parameter set names no run that made it" in r.stderr, r.stderr[-2000:]
    assert "failures =" not in r.stdout and "lock_time_us" not in r.stdout


def test_committed_sets_name_their_runs():
    # the slow and fast sets that the bench takes by default each name the model bench's run that made them
    spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    for corner in ("ss_0p665v_100c", "ss_0p665v_0c", "ff_0p735v_0c", "ff_0p735v_100c", "tt_0p70v_25c"):
        run = bench.recorded_from(os.path.join(ROOT, "tests", "cases", f"params_{corner}.json"))
        assert re.search(rf"`signoff sim signoff/patap\.toml model --corner {corner}( [^`]*)?` on commit [0-9a-f]{{7}}",
                         run), run


@pytest.mark.parametrize("var", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"])
@pytest.mark.parametrize("args", [["--params-tt", "P.json"], ["--extra"], ["--cold-start", "P.json", "--rate", "4"],
                                  ["--table", "T.memh"], ["--out", "D"]])
def test_bench_under_signoff_takes_no_argument(tmp_path, var, args):
    # in signoff's environment a given typical set (or any other argument) would take the place of the run's own
    # measurement: refused by argparse (exit 2) before anything runs, no figure; the same arguments outside
    # signoff are taken (the tests above and below run them)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env[var] = str(tmp_path / "x")
    r = subprocess.run([sys.executable, BENCH] + args, capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode == 2, r.stderr[-2000:]
    assert f"in a signoff run ({var} set) the bench takes no argument; given: {' '.join(args)}" in r.stderr
    assert "failures =" not in r.stdout and "lock_time_us" not in r.stdout and "typical parameters" not in r.stdout


def test_bench_missing_params_fails(tmp_path):
    # the bench must stop on the missing file, name it, exit 2 and print no figure
    missing = str(tmp_path / "none.json")
    r = subprocess.run([sys.executable, BENCH, "--params-tt", missing, "--extra",
                        "--table", table(tmp_path), "--out", str(tmp_path / "run")],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2, r.stderr[-2000:]
    assert f"error: ParamsError: {missing}: no such parameter file" in r.stderr, r.stderr[-2000:]
    assert "failures =" not in r.stdout and "lock_time_us" not in r.stdout


def test_cold_start_lock_time_is_the_sequence(tmp_path):
    """One cold start at 3.2 GHz on the synthetic line, the trim table rtl/icp_trim.memh (the compiled ROM's): the
    loop locks after the sequence's clk count, reset synchroniser 2 + OFF 1 + BIAS 16 + the search's start 1 and
    four trials of 16 + TRIM 1 + RELEASE 1 + N_LOCK 64 = 150 clk of 2.5 ns (a factor of 2 in any constant, or a lost trial, moves it by 16 clk
    or more), and STATUS says so through the crossing. It needs Icarus and build/venv, and fails without them (a
    check that can't run is no pass)."""
    assert have_sim(), "Icarus (iverilog, vvp) or build/venv is missing"
    p = synth()
    path = str(tmp_path / "p.json")
    p.save(path)
    r = subprocess.run([VENV_PY, BENCH, "--cold-start", path, "--rate", "3.2",
                        "--out", str(tmp_path / "run")], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr[-2000:]
    assert "locked = 1" in r.stdout
    t = float(r.stdout.split("lock_time_us = ")[1].split()[0])
    res = json.load(open(tmp_path / "run" / "logic_results.json"))["cases"][0]
    # the loop's LOCKED at 150 clk (the twin's count), then STATUS through the crossing: 1 to its bound (4 clk + 5
    # reg_clk of 10 ns, + 2) later
    assert res["model_sequencer"]["lock_clk"] == 150
    assert 150 + 1 <= t / 2.5e-3 + 1e-6 and t / 2.5e-3 - 1e-6 <= 150 + 4 + 20 + 2
    assert t == pytest.approx(res["lock_clk"] * 2.5e-3)
    res = json.load(open(tmp_path / "run" / "logic_results.json"))["cases"][0]
    assert res["passed"], res.get("reason")
    assert res["band"] == 6        # D(vmid): code 6 300 ps < T = 312.5 ps < code 7 325 ps


# ---- the end codes: where the search's released band leads (checks.released_band, end_code_rate) ----------------
def test_released_band_known_answer():
    p = synth()          # band 15: 525 ps at vmid, 565 ps at 0.15 V; band 0: 150 ps at vmid, 120 ps at 0.55 V
    assert checks.expected_band(p, 1 / 540e-12)[0] == "lo"
    assert checks.released_band(p, 1 / 540e-12, "lo") == 15          # reaches 540 ps below vmid
    assert checks.released_band(p, 1 / 600e-12, "lo") == "lo"        # beyond 565 ps: fails
    assert checks.expected_band(p, 1 / 135e-12)[0] == "hi"
    assert checks.released_band(p, 1 / 135e-12, "hi") == 0
    assert checks.released_band(p, 1 / 110e-12, "hi") == "hi"
    assert checks.released_band(p, 1 / 300e-12, 5) == 5


def test_end_code_rate_known_answer():
    p = synth()
    # lo: T within (525 + 2 + 2, 565 - 2 - 2) ps with a 1 ps aperture: the middle, 545 ps -> 1.83 GHz
    f = checks.end_code_rate(p, "lo", 1 * PS)
    assert f == pytest.approx(1.83e9)
    assert checks.expected_band(p, f, 1 * PS) == ("lo", {"lo"}) and checks.released_band(p, f, "lo") == 15
    # hi: (120 + 4, 150 - 4) ps: 135 ps -> 7.41 GHz
    f = checks.end_code_rate(p, "hi", 1 * PS)
    assert f == pytest.approx(7.41e9)
    assert checks.expected_band(p, f, 1 * PS) == ("hi", {"hi"}) and checks.released_band(p, f, "hi") == 0
    # a band 0 that reaches only 5 ps beyond vmid leaves no room with a 5 ps aperture
    q = synth(fine_ps=(40.0, 20.0, 0.0, -3.0, -5.0))
    assert checks.end_code_rate(q, "hi", 5 * PS) is None
    with pytest.raises(checks.BenchError):
        checks.end_code_rate(p, "mid", PS)


# ---- the loss's timing from the presented words, the directed cases' rates and bands -----------------------------
def words(seq, start=1):
    return [{"clk": start + i, "smp": w} for i, w in enumerate(seq)]


def test_first_unlocked_clk_each_rule_and_order():
    lock = 0b1110                   # t2 = 0, t4 = t6 = t8 = 1: 0111 as printed t2 first
    # four words out of the window (t6 = 0) complete N_LOL = 4 at clk 14
    tr = words([lock] * 10 + [0b1010] * 4 + [lock] * 40)
    assert checks.first_unlocked_clk(tr, 0, 4, 32) == 14
    # three out, one in, four out: the run restarts
    tr = words([lock] * 10 + [0b1010] * 3 + [lock] + [0b1010] * 4)
    assert checks.first_unlocked_clk(tr, 0, 4, 32) == 18
    # t4 = 0 in the window (0101 printed): only after N_BAL = 32 words
    tr = words([lock] * 5 + [0b1100] * 40)
    assert checks.first_unlocked_clk(tr, 0, 4, 32) == 37
    # t8 = 0 in the window: the same; the earlier of two rules wins, in both orders
    tr = words([0b0110] * 40)
    assert checks.first_unlocked_clk(tr, 0, 4, 32) == 32
    tr = words([0b0110] * 20 + [0b1010] * 4)
    assert checks.first_unlocked_clk(tr, 0, 4, 32) == 24
    tr = words([0b1010] * 4 + [0b0110] * 40)
    assert checks.first_unlocked_clk(tr, 0, 4, 32) == 4
    # since_clk excludes what came before; none complete: None
    assert checks.first_unlocked_clk(words([0b1010] * 4), 2, 4, 32) is None
    with pytest.raises(checks.BenchError):
        checks.streak_end(tr, 0, checks.out_of_window, 0)


def test_a_streak_running_at_the_stimulus_counts_whole():
    """patap_lock_det's pair counts run on through a stimulus: two t8 = 0 reads just before it and 30 after complete
    N_BAL = 32 two clk earlier than the count from the stimulus; a t4 streak and an out-of-window one likewise, in
    both orders of the rules; a streak done before the stimulus is returned as such; from_clk after since fails."""
    lock, long8, short4, out = 0b1110, 0b0110, 0b1100, 0b1010
    tr = words([lock] * 50 + [long8] * 2 + [long8] * 40)        # the stimulus at clk 52, after the two
    assert checks.first_unlocked_clk(tr, 52, 4, 32) == 52 + 32
    assert checks.first_unlocked_clk(tr, 52, 4, 32, from_clk=10) == 52 + 30
    assert checks.streak_end(tr, 52, lambda w: not (w >> 3) & 1, 32, 10) == 82
    tr = words([lock] * 50 + [short4] * 5 + [short4] * 40)
    assert checks.first_unlocked_clk(tr, 55, 4, 32, from_clk=0) == 55 + 27
    # out of the window: 3 before and 1 after complete N_LOL = 4 at once, before a t8 streak that began earlier
    tr = words([lock] * 20 + [long8] * 10 + [out] * 3 + [out] * 10)
    assert checks.first_unlocked_clk(tr, 33, 4, 32, from_clk=0) == 34
    assert checks.first_unlocked_clk(tr, 33, 4, 32) == 37
    # a streak done before the stimulus (the line unlocked already)
    tr = words([lock] * 5 + [out] * 6 + [lock] * 20)
    assert checks.first_unlocked_clk(tr, 20, 4, 32, from_clk=0) == 9
    assert checks.first_unlocked_clk(tr, 20, 4, 32) is None
    with pytest.raises(checks.BenchError, match="after the stimulus"):
        checks.first_unlocked_clk(tr, 20, 4, 32, from_clk=21)


def test_mid_gap_rate_and_zero_pairing_band():
    p = synth()
    d = [p.delay(b, p.vmid_v) for b in range(16)]
    f = checks.mid_gap_rate(p, 5 * PS)
    t = 1 / f
    b = max(i for i in range(16) if d[i] < t)
    # the period lies between two bands' delays, each more than 2 x 5 ps + 2 ps away
    assert d[b] + 12 * PS < t < d[b + 1] - 12 * PS
    assert abs((d[b] + d[b + 1]) / 2 - t) < 0.5 * PS
    # an aperture wider than every gap: no rate
    assert checks.mid_gap_rate(p, 1e-9) is None
    # zero pairing: in the window, short of T - t_reset at vmid, the slowest such band
    f = 4e9
    zb = checks.pick_zero_pairing_band(p, f)
    rng = checks.pfd_range_s(p, f)
    assert (2 / 3) / f < d[zb] < rng - 3 * PS
    assert zb == 15 or not (2 / 3) / f < d[zb + 1] < rng - 3 * PS


# ---- the straddle plant's measured thresholds, the phase step's rooms -------------------------------------------
def thresholds_file(tmp_path, corners, name="th.json"):
    path = tmp_path / name
    path.write_text(json.dumps({"generated": "by a test", "corners": corners}))
    return str(path)


def th(t8_ps, t4_ps, bound=False):
    return {"t8_long_s": t8_ps * PS, "t4_short_s": t4_ps * PS, "t4_bound": bound, "long_run": "RUN-L",
            "short_run": "RUN-S"}


def test_load_sampler_thresholds_known_answer(tmp_path):
    got = checks.load_sampler_thresholds(thresholds_file(tmp_path, {"ca": th(6.9, 19.0), "cb": th(8.5, 12.9, True)}))
    assert got["ca"]["t8_long_s"] == pytest.approx(6.9 * PS) and got["ca"]["t4_short_s"] == pytest.approx(19.0 * PS)
    assert got["ca"]["t4_bound"] is False and got["cb"]["t4_bound"] is True
    assert got["cb"]["t8_long_s"] == pytest.approx(8.5 * PS) and got["cb"]["long_run"] == "RUN-L"


def test_committed_thresholds_hold_the_five_corners():
    got = checks.load_sampler_thresholds()
    assert set(got) == {"tt_0p70v_25c", "ss_0p665v_0c", "ss_0p665v_100c", "ff_0p735v_0c", "ff_0p735v_100c"}
    # tt: 7.13 ps in make design-inputs on 2aeffb8 (the samplers' thresholds of that chain's loop runs)
    assert got["tt_0p70v_25c"]["t8_long_s"] == pytest.approx(7.13e-12, abs=0.01e-12)
    assert [c for c, v in got.items() if v["t4_bound"]] == ["ss_0p665v_100c"]


@pytest.mark.parametrize("corners", [
    {}, {"ca": "x"}, {"ca": dict(th(6.9, 19.0), t8_long_s=-1e-12)}, {"ca": dict(th(6.9, 19.0), t4_short_s=None)},
    {"ca": dict(th(6.9, 19.0), t4_short_s=float("nan"))}, {"ca": dict(th(6.9, 19.0), t8_long_s="6.9e-12")},
    {"ca": dict(th(6.9, 19.0), t8_long_s=True)}, {"ca": dict(th(6.9, 19.0), t4_short_s=2e-9)},
    {"ca": dict(th(6.9, 19.0), t4_bound="no")}, {"ca": dict(th(6.9, 19.0), long_run="")},
    {"ca": {k: v for k, v in th(6.9, 19.0).items() if k != "short_run"}},
])
def test_load_sampler_thresholds_garbled(tmp_path, corners):
    with pytest.raises(checks.BenchError):
        checks.load_sampler_thresholds(thresholds_file(tmp_path, corners))


def test_load_sampler_thresholds_missing_or_not_json(tmp_path):
    with pytest.raises(checks.BenchError, match="no samplers' thresholds file"):
        checks.load_sampler_thresholds(str(tmp_path / "none.json"))
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    with pytest.raises(checks.BenchError):
        checks.load_sampler_thresholds(str(bad))
    bad.write_text("[1, 2]")
    with pytest.raises(checks.BenchError):
        checks.load_sampler_thresholds(str(bad))


def test_pair_rooms_known_answer():
    # tt: t8 6.9 ps long, t4 19 ps short, offset -1.7 ps (the lock point 1.7 ps short), aperture 1 ps: a later
    # pref has 6.9 + 1.7 - 1 = 7.6 ps, an earlier one 19 - 1.7 - 2 x 1 = 15.3 ps (tap 4's aperture counts twice in D)
    long_s, short_s = checks.pair_rooms_s(6.9 * PS, 19.0 * PS, -1.7 * PS, 1.0 * PS)
    assert long_s == pytest.approx(7.6 * PS) and short_s == pytest.approx(15.3 * PS)
    # the figures swapped, and the offset's sign the other way, move each room
    assert checks.pair_rooms_s(19.0 * PS, 6.9 * PS, -1.7 * PS, 1.0 * PS) == \
        (pytest.approx(19.7 * PS), pytest.approx(3.2 * PS))
    assert checks.pair_rooms_s(6.9 * PS, 19.0 * PS, +1.7 * PS, 1.0 * PS) == \
        (pytest.approx(4.2 * PS), pytest.approx(18.7 * PS))


def test_choose_phase_step_both_rooms_and_orders():
    # tt, band 6: band room 47.1 up and 16.8 down; pair room 7.7 long and 15.3 short: the earlier pref has the
    # larger room (15.3 against 7.7), the size half of it, 7.65 ps, under the 10 ps asked
    assert checks.choose_phase_step(47.1, 16.8, 7.7, 15.3, 10.0) == (pytest.approx(-7.65), 7.7, 15.3)
    # the rooms the other way round: a later pref
    assert checks.choose_phase_step(16.8, 47.1, 15.3, 7.7, 10.0) == (pytest.approx(7.65), 15.3, 7.7)
    # the band's room the smaller one: it decides; a room of 30 ps is cut to the step asked
    assert checks.choose_phase_step(3.0, 40.0, 30.0, 30.0, 10.0) == (pytest.approx(-10.0), 3.0, 30.0)
    assert checks.choose_phase_step(40.0, 3.0, 30.0, 30.0, 10.0) == (pytest.approx(10.0), 30.0, 3.0)
    # a tie is a later pref
    assert checks.choose_phase_step(5.0, 5.0, 9.0, 9.0, 10.0)[0] == pytest.approx(2.5)


def test_plan_gives_each_straddle_case_its_corner(tmp_path):
    # two sets of unequal thresholds: each straddle case carries its own corner's; a corner missing from the file
    # plans its straddle cases as failing ones (never an ideal plant); a garbled file fails the plan
    paths = []
    for corner in ("ca", "cb", "cc"):
        path = str(tmp_path / f"{corner}.json")
        synth(corner=corner).save(path)
        paths.append(path)
    tf = thresholds_file(tmp_path, {"ca": th(6.9, 19.0), "cb": th(8.5, 12.9, True)})
    cases, notes = checks.plan_cases(paths[0], paths[1:], 5 * PS, drift_paths=("none",), thresholds_path=tf)
    straddle = [c for c in cases if c["name"].endswith("_straddle")]
    assert len(straddle) == 9
    for c in straddle:
        corner = c["name"].split("_")[2]
        if corner == "cc":
            assert c["kind"] == "unbuildable" and "cc has no measured thresholds" in c["reason"]
            assert "plant" not in c
        else:
            want = {"ca": th(6.9, 19.0), "cb": th(8.5, 12.9, True)}[corner]
            assert c["kind"] == "cold_start" and c["plant"] == "straddle"
            assert c["t8_long_s"] == pytest.approx(want["t8_long_s"])
            assert c["t4_short_s"] == pytest.approx(want["t4_short_s"])
            assert c["t4_bound"] is want["t4_bound"] and c["aperture_s"] == checks.STRADDLE_APERTURE_S
    held = {c["kind"]: c for c in cases if c["name"].startswith(("phase_step", "held_offset"))}
    assert set(held) == {"phase_step", "held_offset"}
    assert held["phase_step"]["t8_long_s"] == pytest.approx(6.9 * PS) and held["phase_step"]["plant"] == "straddle"
    # planned after the other cases (so that those keep their seeds): the held offset, then t4 stuck at 1
    assert held["held_offset"]["step_ps"] == 10.0 and cases[-2] is held["held_offset"]
    assert cases[-1]["kind"] == "sampler_stuck_high" and cases[-1]["stuck"] == {"1": 1}
    assert cases[-1]["rate_hz"] == pytest.approx(1 / 260e-12)
    assert any("cb" in n and "a bound" in n for n in notes) and not any("ca" in n and "a bound" in n for n in notes)
    with pytest.raises(checks.BenchError):
        checks.plan_cases(paths[0], paths[1:], 5 * PS, drift_paths=("none",),
                          thresholds_path=thresholds_file(tmp_path, {"ca": th(-6.9, 19.0)}, "bad.json"))
    # the typical corner missing: its phase step and held offset fail too
    tf = thresholds_file(tmp_path, {"cb": th(8.5, 12.9)}, "cb_only.json")
    cases, _ = checks.plan_cases(paths[0], [], 5 * PS, drift_paths=("none",), thresholds_path=tf)
    assert [c["kind"] for c in cases if c["name"].startswith(("phase_step", "held_offset"))] == ["unbuildable"] * 2


def test_rig_straddle_plant_needs_its_figures():
    # the cocotb bench's plant settings: a straddle case without its corner's figures, or with figures the plant
    # refuses, fails the case (never an ideal plant in its place); with them, t8's offset and t4's duty follow
    import test_patap_ctrl as bench
    with pytest.raises(bench.CaseFailure, match="without its corner's measured thresholds"):
        bench.plant_settings({"plant": "straddle", "t8_long_s": 6.9 * PS}, 4e9)
    with pytest.raises(bench.CaseFailure, match="refuses"):
        bench.plant_settings({"plant": "straddle", "t8_long_s": 6.9 * PS, "t4_short_s": -1 * PS}, 4e9)
    kw = bench.plant_settings({"plant": "straddle", "t8_long_s": 6.9 * PS, "t4_short_s": 19.0 * PS}, 4e9)
    assert kw["tau_s"] == (0.0, 0.0, 0.0, -6.9 * PS)
    assert kw["duty"][1] == pytest.approx(0.5 + 19.0 / (2 * 250.0))
    assert bench.plant_settings({}, 4e9) == {}


def test_pick_drift_rate_finds_a_rate_that_rails_and_none_without_a_drift():
    """On the committed ss 0 C and ss 100 C sets the picked rate is one at which every band that the search can reach
    at 0 C loses its lock point within its code's compliance at 100 C; with no drift (the same set twice) no rate
    rails, so there is none."""
    from model.loop import lock_point
    from model.params import Params
    from model.trim import code_of, load_table, rate_code
    cold = Params.load(os.path.join(ROOT, "tests", "cases", "params_ss_0p665v_0c.json"))
    hot = Params.load(os.path.join(ROOT, "tests", "cases", "params_ss_0p665v_100c.json"))
    table = load_table(checks.TRIM_TABLE)
    f = checks.pick_drift_rate(cold, hot, table, 5e-12)
    assert f is not None and 3.2e9 <= f <= 4.8e9
    ends = checks.search_outcomes(cold, f, 5e-12)
    assert ends and all(lock_point(hot, b, 1 / f, code=int(code_of(table, rate_code(f), b))) is None for b in ends)
    assert all(lock_point(cold, b, 1 / f, code=int(code_of(table, rate_code(f), b))) is not None for b in ends)
    assert checks.pick_drift_rate(cold, cold, table, 5e-12) is None
