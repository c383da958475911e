"""tools/run_costs.py: each run's span of file times, by bench and corner."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tools.run_costs import CostError, costs, table  # noqa: E402

TOOL = os.path.join(ROOT, "tools", "run_costs.py")


def _run(root, bench, corner, t0, t1):
    d = root / "spec" / bench / corner
    d.mkdir(parents=True)
    for name, t in (("run.sp", t0), ("run.log", t1)):
        (d / name).write_text("x")
        os.utime(d / name, (t, t))


def test_spans_by_bench_and_corner_in_minutes(tmp_path):
    _run(tmp_path, "loop", "tt", 1000.0, 1000.0 + 600)     # 10 minutes
    _run(tmp_path, "loop", "ss", 5000.0, 5000.0 + 90)      # 1.5 minutes, started later
    _run(tmp_path, "step", "tt", 2000.0, 2000.0 + 1800)    # 30 minutes
    c = costs(str(tmp_path))
    assert c["loop"]["tt"] == pytest.approx(10.0) and c["loop"]["ss"] == pytest.approx(1.5)
    assert c["step"]["tt"] == pytest.approx(30.0) and "ss" not in c["step"]
    t = table(c)
    assert "| loop | 1.5 | 10.0 | 11.5 |" in t and "| step |  | 30.0 | 30.0 |" in t and t.endswith("| 41.5 |")


def test_file_order_does_not_matter(tmp_path):
    _run(tmp_path, "model", "tt", 9000.0, 3000.0)          # the log older than the deck: the span is still 100 min
    assert costs(str(tmp_path))["model"]["tt"] == pytest.approx(100.0)


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(CostError):
        costs(str(tmp_path / "none"))
    (tmp_path / "spec" / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(CostError, match="no files"):
        costs(str(tmp_path))
    r = subprocess.run([sys.executable, TOOL, str(tmp_path / "none")], capture_output=True, text=True)
    assert r.returncode == 1 and "error:" in r.stderr and r.stdout == ""


def test_equal_file_times_fail(tmp_path):
    # a copy made without keeping the times (cp -r) leaves every file at one time: no span, not a zero-cost run
    _run(tmp_path, "loop", "tt", 4000.0, 4000.0)
    with pytest.raises(CostError, match="same time"):
        costs(str(tmp_path))
