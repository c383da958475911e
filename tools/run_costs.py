#!/usr/bin/env python3
"""The wall time of each bench run of a signoff run folder, as a table of benches by corner (minutes).

    python3 tools/run_costs.py build/signoff/patap [--markdown]

signoff leaves one folder a run, spec/BENCH/CORNER/, whose first file is written as the run starts (its deck or
command line) and whose last as it ends (its log). A run's time is the span of its files' modification times. In
a whole `signoff run -j N` on N cores every run has a core of its own (one ngspice thread a run), so the span is
that run's cost on one core, a little over it where the machine also ran other work. A missing or empty folder, a
run folder without files, or one whose files all bear the same time (a copy that did not keep the times, or a run
of one file), fails (exit 1): such a folder has no span to read, and a zero would pass for a free run.
"""
import argparse
import os
import sys


class CostError(Exception):
    pass


def run_span_s(folder):
    """Seconds between the first and the last modification of the files under folder."""
    times = [os.path.getmtime(os.path.join(d, f)) for d, _, files in os.walk(folder) for f in files]
    if not times:
        raise CostError(f"{folder}: no files")
    span = max(times) - min(times)
    if span <= 0:
        raise CostError(f"{folder}: every file bears the same time, so the run's span can't be read")
    return span


def costs(run_dir):
    """{bench: {corner: minutes}} from run_dir/spec/BENCH/CORNER/."""
    spec = os.path.join(run_dir, "spec")
    if not os.path.isdir(spec):
        raise CostError(f"{spec}: no such folder")
    out = {}
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for corner in sorted(os.listdir(bdir)):
            cdir = os.path.join(bdir, corner)
            if os.path.isdir(cdir):
                out.setdefault(bench, {})[corner] = run_span_s(cdir) / 60.0
    if not out:
        raise CostError(f"{spec}: no run folders")
    return out


def table(c):
    corners = sorted({k for v in c.values() for k in v})
    lines = ["| bench | " + " | ".join(corners) + " | sum |", "|---" * (len(corners) + 2) + "|"]
    for bench, per in c.items():
        cells = [f"{per[k]:.1f}" if k in per else "" for k in corners]
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {sum(per.values()):.1f} |")
    total = sum(sum(v.values()) for v in c.values())
    lines.append(f"| all | " + " | ".join("" for _ in corners) + f" | {total:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    a = ap.parse_args(argv)
    try:
        print(table(costs(a.run_dir)))
    except (CostError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
