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


CURVE = ("curve: the line's e and fb - ref against vctl: 0.100 V +25.00 ps +24.80 ps, 0.350 V +0.00 ps -0.20 ps, "
         "0.600 V -25.00 ps -25.20 ps; the nominal's other held runs of band 6: 0.4000 V -5.10 ps (curve -5.00)")
GRID = ("grid: the nominal's charge per cycle along the line's curve: 0.0000 V: +5.761e-15 C; 0.0500 V: +2.942e-15 C"
        "; detector gain 1.000e-16 C per ps at the lock point")


def log(nominal, seeds, failed=(), count=None, end=True):
    """A bench log: its stderr lines (the line's curve, falling 100 ps a volt through 0 ps at the lock point 0.35 V;
    the nominal's grid and detector gain, 1e-16 C a ps; the nominal's balance, its charge 1e-16 C at the lock point;
    each seed's) and stdout figures; seeds [(seed, e* ps, vctl V)] or [(seed, e* ps, vctl V, charge C at the lock
    point)], the charge 1e-16 C unless given."""
    lines = ["start: band 6, vctl 0.3500 V, 8 periods from 0 V", CURVE, GRID,
             f"nominal: static error {nominal:+.2f} ps (balance at vctl 0.3658 V; points 0.3500 V: +1.000e-16 C; "
             f"0.3676 V: -2.643e-17 C)"]
    for s, e, v, *q in seeds:
        q0 = q[0] if q else 1e-16
        lines += [f"seed {s}: worst spacing error 6.33 ps, line delay 254.6 ps",
                  f"seed {s}: static error {e:+.2f} ps (balance at vctl {v:.4f} V; points 0.3500 V: {q0:+.3e} C; "
                  f"0.6335 V: -2.334e-15 C; at the lock point the deck's charge less the macro run's, +0.10 ps of "
                  f"phase error)"]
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


def test_linear_shift_known_answer():
    from tools.static_shares import linear_shift
    # seed 11 balances at +10 ps at 0.25 V, on the line's curve: its own error at the lock point is the nominal's
    # (0 ps); its charge there is 5e-16 C below the nominal's, 5 ps of detector offset: a shift of +5 ps. Seed 23
    # balances at the lock point itself, -3 ps off the curve, with the nominal's charge: a shift of -3 ps
    run = read_log(log(0.5, [(11, 10.0, 0.25, -4e-16), (23, -3.0, 0.35)]))
    assert run["gain"] == pytest.approx(1e-16 / PS) and run["nominal_q"] == (0.35, pytest.approx(1e-16))
    assert run["curve"][0] == [0.1, 0.35, 0.6] and run["q0"][11] == pytest.approx(-4e-16)
    assert linear_shift(run, 11) == pytest.approx(5 * PS, abs=1e-3 * PS)     # a sign or a factor of 2 fails
    assert linear_shift(run, 23) == pytest.approx(-3 * PS, abs=1e-3 * PS)
    assert run_stats(run)["sigma_lin"] == pytest.approx(8 / 2 ** 0.5 * PS, abs=1e-3 * PS)


def test_shares_add_up_against_the_full_run():
    # two parts whose shares (e* less their nominal) add to the full run's e* less its nominal, seed by seed
    a = read_log(log(0.5, [(11, 1.5, 0.3), (23, -1.5, 0.5), (37, 2.5, 0.2)]))
    b = read_log(log(0.5, [(11, 1.0, 0.3), (23, -2.0, 0.5), (37, 4.0, 0.2)]))
    rss, rss_lin, rows = compare({"full": read_log(FULL), "a": a, "b": b}, "full", ["a", "b"])
    assert [(s, round(t / PS, 6), round(f / PS, 6)) for s, t, f, _, _ in rows] == [(11, 2.0, 2.0), (23, -4.0, -4.0),
                                                                                     (37, 6.0, 6.0)]
    sa, sb = run_stats(a)["sigma"], run_stats(b)["sigma"]
    assert rss == pytest.approx((sa ** 2 + sb ** 2) ** 0.5)
    la, lb = run_stats(a)["sigma_lin"], run_stats(b)["sigma_lin"]
    assert rss_lin == pytest.approx((la ** 2 + lb ** 2) ** 0.5)
    with pytest.raises(SharesError, match="no run labelled c"):
        compare({"full": read_log(FULL), "a": a}, "full", ["c"])


def test_undecided_seeds_are_counted_and_left_out():
    run = read_log(log(0.5, [(11, 2.0, 0.3), (23, -4.0, 0.6)], failed=[37]))
    assert run["failed"] == {37: "no balance within 0.30 ps after 12 points"} and set(run["seeds"]) == {11, 23}
    rss, rss_lin, rows = compare({"full": read_log(FULL), "p": run}, "full", ["p"])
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
    with pytest.raises(SharesError, match="no grid line"):
        read_log(FULL.replace(GRID, ""))
    with pytest.raises(SharesError, match="no grid line"):
        read_log(FULL.replace(CURVE, ""))
    with pytest.raises(SharesError, match="curve line with 2 points"):
        read_log(FULL.replace("0.600 V -25.00 ps -25.20 ps", "0.600 V"))
    with pytest.raises(SharesError, match="not at the lock point"):
        read_log(FULL.replace("points 0.3500 V: +1.000e-16 C; 0.6335", "points 0.6335"))
    with pytest.raises(SharesError, match="no first point"):
        read_log(FULL.replace("points 0.3500 V: +1.000e-16 C; 0.6335", "points x"))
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
