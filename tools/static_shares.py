#!/usr/bin/env python3
"""Each seed's static error e* from the logs of several runs of the mismatch bench, and each run's spread.

    python3 tools/static_shares.py full=build/signoff/budget-full cp=build/signoff/budget-cp ... \
        [--full full] [--sum cp,pfd,...] [--markdown]

Each argument LABEL=PATH names a run: PATH is a signoff run folder (its one spec/mismatch/CORNER/command.log) or a
log file of benches/mismatch.py (its stderr and stdout). From each log: the nominal circuit's signed e* (the line
'nominal: static error ...'), each seed's signed e* and balance vctl (the lines 'seed S: static error ...'), the
seeds that failed ('seed S: static error: FAIL: ...'), and the bench's figures (static_error_ps and the rest).

Prints, for each run: the seeds decided and undecided, sigma (the sample standard deviation, n - 1, of the decided
seeds' signed e*), their mean, the worst |e*| with its seed and balance vctl, the median |e*|, the nominal's e*, the
range of the balance vctl of the three worst seeds, and the bench's own static_error_ps; then each seed's e* in
every run. With --full LABEL: the root-sum-square of the sigmas of the runs of --sum (default every other run)
against the full run's sigma, and each seed's sum of shares (the runs' e* less their nominal's, plus the full run's
nominal) against its e* in the full run, over the seeds decided in every run taken.

Fails (exit 1) on a missing file, a log with no nominal line or no seed, a seed line that can't be read, a seed
twice, a log that did not end (no 'seeds = N' figure) or whose decided and undecided seeds do not add up to it,
or a label that is not given.
"""
import argparse
import glob
import os
import re
import sys

import numpy as np


class SharesError(Exception):
    pass


NOMINAL = re.compile(r"^nominal: static error ([+-]?\d+(?:\.\d+)?) ps \(balance at vctl (\d+(?:\.\d+)?) V")
SEED = re.compile(r"^seed (\d+): static error ([+-]?\d+(?:\.\d+)?) ps \(balance at vctl (\d+(?:\.\d+)?) V")
SEED_FAIL = re.compile(r"^seed (\d+): static error: FAIL: (.*)$")
FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)$")


def log_path(path):
    """The bench's log: the file itself, or the one spec/mismatch/*/command.log of a signoff run folder."""
    if os.path.isfile(path):
        return path
    found = sorted(glob.glob(os.path.join(path, "spec", "mismatch", "*", "command.log")))
    if len(found) != 1:
        raise SharesError(f"{path}: {len(found)} logs spec/mismatch/*/command.log (need one), and not a file")
    return found[0]


def read_log(text, name="log"):
    """{nominal: e* s, seeds: {seed: (e* s, vctl V)}, failed: {seed: reason}, figures: {name: float}}."""
    nominal, seeds, failed, figures = None, {}, {}, {}
    for raw in text.splitlines():
        line = raw.strip()
        m = NOMINAL.match(line)
        if m:
            if nominal is not None:
                raise SharesError(f"{name}: two nominal lines")
            nominal = float(m.group(1)) * 1e-12
            continue
        if re.match(r"^seed \d+: static error", line):
            m, f = SEED.match(line), SEED_FAIL.match(line)
            if not m and not f:
                raise SharesError(f"{name}: a seed line that can't be read: {line[:120]!r}")
            seed = int((m or f).group(1))
            if seed in seeds or seed in failed:
                raise SharesError(f"{name}: seed {seed} appears twice")
            if m:
                seeds[seed] = (float(m.group(2)) * 1e-12, float(m.group(3)))
            else:
                failed[seed] = f.group(2)
            continue
        m = FIGURE.match(line)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SharesError(f"{name}: figure {m.group(1)} is not a number: {m.group(2)!r}") from None
    if nominal is None:
        raise SharesError(f"{name}: no line 'nominal: static error ...' (the static part did not run or failed)")
    if not seeds:
        raise SharesError(f"{name}: no seed was decided")
    if "seeds" not in figures:
        raise SharesError(f"{name}: no figure 'seeds = N': the run did not end")
    if len(seeds) + len(failed) != int(figures["seeds"]):
        raise SharesError(f"{name}: {len(seeds)} seeds decided and {len(failed)} undecided, but seeds = "
                          f"{int(figures['seeds'])}")
    return {"nominal": nominal, "seeds": seeds, "failed": failed, "figures": figures}


def run_stats(run):
    """sigma, mean (s) of the decided seeds' signed e*; worst (|e*| s, seed, vctl); median |e*| (s); worst3 (the
    balance vctl of the three largest |e*|, V, in that order)."""
    seeds = sorted(run["seeds"])
    e = np.array([run["seeds"][s][0] for s in seeds])
    if e.size < 2:
        raise SharesError("a spread needs at least two decided seeds")
    order = np.argsort(-np.abs(e), kind="stable")
    k = int(order[0])
    return {"sigma": float(e.std(ddof=1)), "mean": float(e.mean()),
            "worst": (float(abs(e[k])), seeds[k], run["seeds"][seeds[k]][1]),
            "median": float(np.median(np.abs(e))),
            "worst3": [run["seeds"][seeds[int(j)]][1] for j in order[:3]],
            "worst3_seeds": [seeds[int(j)] for j in order[:3]]}


def compare(runs, full, parts):
    """rss (s): the root-sum-square of the parts' sigmas; and per seed (decided in every run taken) the sum of the
    parts' shares, each run's e* less its nominal's, plus the full run's nominal, against the full run's e*:
    [(seed, sum s, full s)]."""
    for lab in [full] + list(parts):
        if lab not in runs:
            raise SharesError(f"no run labelled {lab}")
    if not parts:
        raise SharesError("no part to add up")
    rss = float(np.sqrt(sum(run_stats(runs[p])["sigma"] ** 2 for p in parts)))
    common = sorted(set.intersection(*[set(runs[lab]["seeds"]) for lab in [full] + list(parts)]))
    rows = []
    for s in common:
        total = runs[full]["nominal"] + sum(runs[p]["seeds"][s][0] - runs[p]["nominal"] for p in parts)
        rows.append((s, total, runs[full]["seeds"][s][0]))
    return rss, rows


def report(runs, full=None, parts=None, markdown=False):
    """The printed tables as lines."""
    out = []
    bar = (lambda cells: "| " + " | ".join(cells) + " |") if markdown else (lambda cells: "  ".join(cells))
    head = ["run", "decided", "undecided", "sigma ps", "mean ps", "worst |e*| ps (seed, vctl V)", "median |e*| ps",
            "nominal ps", "vctl of the 3 worst (seeds)", "bench static_error_ps"]
    out.append(bar(head))
    if markdown:
        out.append(bar(["---"] * len(head)))
    for lab, run in runs.items():
        st = run_stats(run)
        fig = run["figures"].get("static_error_ps")
        out.append(bar([lab, str(len(run["seeds"])), ",".join(str(s) for s in sorted(run["failed"])) or "0",
                        f"{st['sigma'] * 1e12:.2f}", f"{st['mean'] * 1e12:+.2f}",
                        f"{st['worst'][0] * 1e12:.2f} ({st['worst'][1]}, {st['worst'][2]:.4f})",
                        f"{st['median'] * 1e12:.2f}", f"{run['nominal'] * 1e12:+.2f}",
                        ", ".join(f"{v:.3f}" for v in st["worst3"]) + " (" +
                        ", ".join(str(s) for s in st["worst3_seeds"]) + ")",
                        "none" if fig is None else f"{fig:.3f}"]))
    out.append("")
    labels = list(runs)
    seeds = sorted(set().union(*[set(r["seeds"]) | set(r["failed"]) for r in runs.values()]))
    head = ["seed"] + [f"{lab} e* ps (vctl V)" for lab in labels]
    out.append(bar(head))
    if markdown:
        out.append(bar(["---"] * len(head)))
    for s in seeds:
        cells = [str(s)]
        for lab in labels:
            r = runs[lab]
            if s in r["seeds"]:
                cells.append(f"{r['seeds'][s][0] * 1e12:+.2f} ({r['seeds'][s][1]:.3f})")
            else:
                cells.append("undecided" if s in r["failed"] else "")
        out.append(bar(cells))
    if full is not None:
        parts = list(parts) if parts else [lab for lab in labels if lab != full]
        rss, rows = compare(runs, full, parts)
        sig_full = run_stats(runs[full])["sigma"]
        out.append("")
        out.append(f"rss of the sigmas of {', '.join(parts)}: {rss * 1e12:.2f} ps; {full}'s sigma "
                   f"{sig_full * 1e12:.2f} ps (rss / full {rss / sig_full:.3f})")
        if rows:
            diff = np.array([t - f for _, t, f in rows])
            out.append(f"each seed's sum of shares less its {full} e*, over {len(rows)} seeds: rms "
                       f"{np.sqrt(np.mean(diff ** 2)) * 1e12:.2f} ps, largest {np.max(np.abs(diff)) * 1e12:.2f} ps")
            head = ["seed", "sum of shares ps", f"{full} e* ps", "difference ps"]
            out.append(bar(head))
            if markdown:
                out.append(bar(["---"] * len(head)))
            for s, t, f in rows:
                out.append(bar([str(s), f"{t * 1e12:+.2f}", f"{f * 1e12:+.2f}", f"{(t - f) * 1e12:+.2f}"]))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="each seed's static error from mismatch bench logs, and each run's "
                                 "sigma")
    ap.add_argument("runs", nargs="+", help="LABEL=PATH: a signoff run folder or a bench log")
    ap.add_argument("--full", default=None, help="the label of the run with every transistor's offset")
    ap.add_argument("--sum", default=None, help="labels of the runs to add up against --full (comma-separated; "
                    "default every other run)")
    ap.add_argument("--markdown", action="store_true", help="markdown tables")
    args = ap.parse_args(argv)
    try:
        runs = {}
        for item in args.runs:
            lab, sep, path = item.partition("=")
            if not sep or not lab or not path:
                raise SharesError(f"{item!r}: expected LABEL=PATH")
            if lab in runs:
                raise SharesError(f"label {lab} given twice")
            p = log_path(path)
            with open(p, encoding="utf-8") as fh:
                runs[lab] = read_log(fh.read(), p)
        parts = args.sum.split(",") if args.sum else None
        if parts is not None and args.full is None:
            raise SharesError("--sum needs --full")
        lines = report(runs, args.full, parts, args.markdown)
    except (SharesError, OSError) as exc:
        print(f"static_shares: FAIL: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
