"""tools/static_shares.py: each seed's e* from mismatch bench logs, each run's sigma, the shares against the full run."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools.static_shares import SharesError, compare, log_path, read_log, run_stats  # noqa: E402

TOOL = os.path.join(ROOT, "tools", "static_shares.py")
PS = 1e-12


def log(nominal, seeds, failed=(), count=None, end=True):
    """A bench log: its stderr lines (nominal, each seed's) and stdout figures; seeds [(seed, e* ps, vctl V)]."""
    lines = ["start: band 6, vctl 0.3500 V, 8 periods from 0 V",
             f"nominal: static error {nominal:+.2f} ps (balance at vctl 0.3658 V; points 0.3500 V: +2.300e-16 C)"]
    for s, e, v in seeds:
        lines += [f"seed {s}: worst spacing error 6.33 ps, line delay 254.6 ps",
                  f"seed {s}: static error {e:+.2f} ps (balance at vctl {v:.4f} V; points 0.3500 V: +1.9e-15 C; "
                  f"at the lock point the deck's charge less the macro run's, +0.10 ps of phase error)"]
    lines += [f"seed {s}: static error: FAIL: no balance within 0.30 ps after 12 points" for s in failed]
    if end:
        lines += ["spacing_error_ps = 11.240", f"seeds = {count if count is not None else len(seeds) + len(failed)}",
                  "static_error_ps = 6.000"]
    return "\n".join(lines) + "\n"


FULL = log(0.5, [(11, 2.0, 0.3), (23, -4.0, 0.6), (37, 6.0, 0.1)])


def test_known_answer_sigma_worst_median():
    run = read_log(FULL)
    assert run["nominal"] == pytest.approx(0.5 * PS)
    assert run["seeds"][23] == (pytest.approx(-4 * PS), 0.6)
    assert run["figures"]["seeds"] == 3 and run["figures"]["static_error_ps"] == 6.0
    st = run_stats(run)
    assert st["sigma"] == pytest.approx(5.0332 * PS, rel=1e-4)     # sample std of +2, -4, +6 ps (n - 1)
    assert st["mean"] == pytest.approx(4 / 3 * PS)
    assert st["worst"] == (pytest.approx(6 * PS), 37, 0.1)          # the largest |e*|, not the largest e*
    assert st["median"] == pytest.approx(4 * PS)
    assert st["worst3"] == [0.1, 0.6, 0.3] and st["worst3_seeds"] == [37, 23, 11]


def test_shares_add_up_against_the_full_run():
    # two parts whose shares (e* less their nominal) add to the full run's e* less its nominal, seed by seed
    a = read_log(log(0.5, [(11, 1.5, 0.3), (23, -1.5, 0.5), (37, 2.5, 0.2)]))
    b = read_log(log(0.5, [(11, 1.0, 0.3), (23, -2.0, 0.5), (37, 4.0, 0.2)]))
    rss, rows = compare({"full": read_log(FULL), "a": a, "b": b}, "full", ["a", "b"])
    assert [(s, round(t / PS, 6), round(f / PS, 6)) for s, t, f in rows] == [(11, 2.0, 2.0), (23, -4.0, -4.0),
                                                                               (37, 6.0, 6.0)]
    sa, sb = run_stats(a)["sigma"], run_stats(b)["sigma"]
    assert rss == pytest.approx((sa ** 2 + sb ** 2) ** 0.5)
    with pytest.raises(SharesError, match="no run labelled c"):
        compare({"full": read_log(FULL), "a": a}, "full", ["c"])


def test_undecided_seeds_are_counted_and_left_out():
    run = read_log(log(0.5, [(11, 2.0, 0.3), (23, -4.0, 0.6)], failed=[37]))
    assert run["failed"] == {37: "no balance within 0.30 ps after 12 points"} and set(run["seeds"]) == {11, 23}
    rss, rows = compare({"full": read_log(FULL), "p": run}, "full", ["p"])
    assert [r[0] for r in rows] == [11, 23]                          # seed 37 only where decided in every run


def test_missing_or_garbled_logs_fail(tmp_path):
    with pytest.raises(SharesError, match="no line 'nominal"):
        read_log(FULL.replace("nominal: static error", "nominal: static error: FAIL: x\n#"))
    with pytest.raises(SharesError, match="can't be read"):
        read_log(FULL.replace("seed 23: static error -4.00 ps", "seed 23: static error -4.x0 ps"))
    with pytest.raises(SharesError, match="did not end"):
        read_log(log(0.5, [(11, 2.0, 0.3), (23, -4.0, 0.6)], end=False))
    with pytest.raises(SharesError, match="but seeds = 20"):
        read_log(log(0.5, [(11, 2.0, 0.3), (23, -4.0, 0.6)], count=20))
    with pytest.raises(SharesError, match="twice"):
        read_log(FULL + "seed 11: static error +2.00 ps (balance at vctl 0.3000 V; points)\n")
    with pytest.raises(SharesError, match="no seed was decided"):
        read_log(log(0.5, [], failed=[11]))
    with pytest.raises(SharesError, match="need one"):
        log_path(str(tmp_path))
    # the command: a missing file, a bad argument fail; a good pair of logs passes
    (tmp_path / "full.log").write_text(FULL)
    run = [sys.executable, TOOL]
    bad = subprocess.run(run + [f"full={tmp_path / 'full.log'}", f"x={tmp_path / 'none.log'}"], capture_output=True,
                         text=True)
    assert bad.returncode == 1 and "FAIL" in bad.stderr
    assert subprocess.run(run + ["nolabel"], capture_output=True, text=True).returncode == 1
    good = subprocess.run(run + [f"full={tmp_path / 'full.log'}", f"same={tmp_path / 'full.log'}", "--full", "full"],
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "rss of the sigmas of same: 5.03 ps; full's sigma 5.03 ps (rss / full 1.000)" in good.stdout


def test_run_folder_of_signoff(tmp_path):
    d = tmp_path / "spec" / "mismatch" / "tt_0p70v_25c"
    d.mkdir(parents=True)
    (d / "command.log").write_text(FULL)
    assert log_path(str(tmp_path)) == str(d / "command.log")
