#!/usr/bin/env python3
"""Each seed's static error e* from the logs of several runs of the mismatch bench, and each run's spread.

    python3 tools/static_shares.py full=build/signoff/budget-full cp=build/signoff/budget-cp ... \
        [--full full] [--sum cp,pfd,...] [--markdown]

Each argument LABEL=PATH names a run: PATH is a signoff run folder (its one spec/mismatch/CORNER/command.log) or a
log file (its stderr and stdout) of benches/mismatch.py or of its diagnostic benches/mismatch_diag.py, whose
selections (--only, --only-inst; `make mismatch-diag`) make the runs of the shares. From each log: the line's curve
(the line 'curve: ...'), the nominal detector's gain (the line 'grid: ...'), the nominal circuit's signed e* and
its charge at the lock point (the line 'nominal: static error ...'), each seed's signed e*, balance vctl and charge
at the lock point (the lines 'seed S: static error ...', the first of their points), the seeds that failed ('seed S:
static error: FAIL: ...'), and the bench's figures (static_error_ps and the rest).

Prints, for each run: the seeds decided and undecided, sigma (the sample standard deviation, n - 1, of the decided
seeds' signed e*), their mean, the worst |e*| with its seed and balance vctl, the median |e*|, the nominal's e*, the
balance vctl of the three worst seeds, the linear sigma (the same of each seed's linear shift, below) and the
bench's own static_error_ps; then each seed's e*, balance vctl and linear shift in every run. The linear shift is
the first-order change of the static error from the nominal's with the loop taken as linear about the lock point:
the seed's own tap error there less the nominal's (its e* moved back along the line's curve from its balance; the
curve's points are printed to 0.01 ps and 1 mV) less its charge at the lock point less the nominal's, over the
nominal detector's gain. With --full LABEL: the root-sum-square of the sigmas (and of the linear sigmas) of the runs
of --sum (default every other run) against the full run's, and each seed's sum of shares (the runs' e* less their
nominal's, plus the full run's nominal; and the sum of their linear shifts) against its figure in the full run, over
the seeds decided in every run taken.

Fails (exit 1) on a missing file, a log with no nominal line, no curve or grid line, or no seed, a seed line that
can't be read or whose first point is not at the lock point, a seed twice, a log that did not end (no 'seeds = N'
figure) or whose decided and undecided seeds do not add up to it, or a label that is not given.
"""
import argparse
import glob
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


class SharesError(Exception):
    pass


NOMINAL = re.compile(r"^nominal: static error ([+-]?\d+(?:\.\d+)?) ps \(balance at vctl (\d+(?:\.\d+)?) V")
SEED = re.compile(r"^seed (\d+): static error ([+-]?\d+(?:\.\d+)?) ps \(balance at vctl (\d+(?:\.\d+)?) V")
SEED_FAIL = re.compile(r"^seed (\d+): static error: FAIL: (.*)$")
FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)$")
FIRST_POINT = re.compile(r"; points (\d+(?:\.\d+)?) V: ([-+0-9.eE]+) C")
GAIN = re.compile(r"detector gain ([-+0-9.eE]+) C per ps at the lock point")
CURVE_POINT = re.compile(r"(\d+\.\d+) V ([+-]\d+\.\d+) ps ([+-]\d+\.\d+) ps")


def log_path(path):
    """The bench's log: the file itself, or the one spec/mismatch/*/command.log of a signoff run folder."""
    if os.path.isfile(path):
        return path
    found = sorted(glob.glob(os.path.join(path, "spec", "mismatch", "*", "command.log")))
    if len(found) != 1:
        raise SharesError(f"{path}: {len(found)} logs spec/mismatch/*/command.log (need one), and not a file")
    return found[0]


def first_point(line, name):
    """(vctl V, charge C) of the first point (the lock point) of a balance line's points."""
    m = FIRST_POINT.search(line)
    if not m:
        raise SharesError(f"{name}: no first point in {line[:120]!r}")
    try:
        return float(m.group(1)), float(m.group(2))
    except ValueError:
        raise SharesError(f"{name}: a first point that can't be read in {line[:120]!r}") from None


def read_log(text, name="log"):
    """{nominal: e* s, nominal_q: (vctl V, charge C) at the lock point, gain: the nominal detector's C per s,
    curve: ([vctl V], [e s]) of the line, seeds: {seed: (e* s, vctl V)}, q0: {seed: its charge C at the lock
    point}, failed: {seed: reason}, figures: {name: float}}."""
    nominal, seeds, failed, figures, q0 = None, {}, {}, {}, {}
    gain = curve = None
    for raw in text.splitlines():
        line = raw.strip()
        m = NOMINAL.match(line)
        if m:
            if nominal is not None:
                raise SharesError(f"{name}: two nominal lines")
            nominal = float(m.group(1)) * 1e-12
            nominal_q = first_point(line, name)
            continue
        if line.startswith("grid: "):
            g = GAIN.search(line)
            if not g:
                raise SharesError(f"{name}: a grid line without the detector's gain")
            gain = float(g.group(1)) * 1e12
            continue
        if line.startswith("curve: "):
            pts = CURVE_POINT.findall(line.split(";")[0])
            if len(pts) < 3:
                raise SharesError(f"{name}: a curve line with {len(pts)} points")
            curve = ([float(v) for v, _, _ in pts], [float(e) * 1e-12 for _, e, _ in pts])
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
                q0[seed] = first_point(line, name)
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
    if gain is None or not gain > 0 or curve is None:
        raise SharesError(f"{name}: no grid line with a positive detector gain, or no curve line")
    if not seeds:
        raise SharesError(f"{name}: no seed was decided")
    for seed, (v, _) in q0.items():
        if abs(v - nominal_q[0]) > 1e-4:
            raise SharesError(f"{name}: seed {seed}'s first point lies at {v:.4f} V, not at the lock point "
                              f"{nominal_q[0]:.4f} V")
    q0 = {seed: q for seed, (_, q) in q0.items()}
    if "seeds" not in figures:
        raise SharesError(f"{name}: no figure 'seeds = N': the run did not end")
    if len(seeds) + len(failed) != int(figures["seeds"]):
        raise SharesError(f"{name}: {len(seeds)} seeds decided and {len(failed)} undecided, but seeds = "
                          f"{int(figures['seeds'])}")
    return {"nominal": nominal, "nominal_q": nominal_q, "gain": gain, "curve": curve, "seeds": seeds, "q0": q0,
            "failed": failed, "figures": figures}


def linear_shift(run, seed):
    """The seed's first-order shift of the static error from the nominal's (s), the loop taken as linear about the
    lock point: its own tap error there less the nominal's (e* moved back along the line's curve from its balance
    to the lock point) less its charge at the lock point less the nominal's, over the nominal detector's gain. It
    adds over blocks to first order where e* does not (a balance far from the lock point)."""
    from meas.mismatch import curve_at
    v_lock, q_nom = run["nominal_q"]
    e_s, v_s = run["seeds"][seed]
    e_lock = e_s - curve_at(run["curve"], v_s) + curve_at(run["curve"], v_lock)
    e_nom_lock = float(curve_at(run["curve"], v_lock))
    return (e_lock - e_nom_lock) - (run["q0"][seed] - q_nom) / run["gain"]


def run_stats(run):
    """sigma, mean (s) of the decided seeds' signed e*; worst (|e*| s, seed, vctl); median |e*| (s); worst3 (the
    balance vctl of the three largest |e*|, V, in that order)."""
    seeds = sorted(run["seeds"])
    e = np.array([run["seeds"][s][0] for s in seeds])
    if e.size < 2:
        raise SharesError("a spread needs at least two decided seeds")
    order = np.argsort(-np.abs(e), kind="stable")
    k = int(order[0])
    lin = np.array([linear_shift(run, s) for s in seeds])
    return {"sigma": float(e.std(ddof=1)), "mean": float(e.mean()), "sigma_lin": float(lin.std(ddof=1)),
            "worst": (float(abs(e[k])), seeds[k], run["seeds"][seeds[k]][1]),
            "median": float(np.median(np.abs(e))),
            "worst3": [run["seeds"][seeds[int(j)]][1] for j in order[:3]],
            "worst3_seeds": [seeds[int(j)] for j in order[:3]]}


def compare(runs, full, parts):
    """rss, rss_lin (s): the root-sum-square of the parts' sigmas of e* and of the linear shift; and per seed
    (decided in every run taken) the sum of the parts' shares, each run's e* less its nominal's, plus the full run's
    nominal, against the full run's e*, and the sum of the parts' linear shifts against the full run's:
    [(seed, sum s, full s, linear sum s, linear full s)]."""
    for lab in [full] + list(parts):
        if lab not in runs:
            raise SharesError(f"no run labelled {lab}")
    if not parts:
        raise SharesError("no part to add up")
    stats = {p: run_stats(runs[p]) for p in parts}
    rss = float(np.sqrt(sum(stats[p]["sigma"] ** 2 for p in parts)))
    rss_lin = float(np.sqrt(sum(stats[p]["sigma_lin"] ** 2 for p in parts)))
    common = sorted(set.intersection(*[set(runs[lab]["seeds"]) for lab in [full] + list(parts)]))
    rows = []
    for s in common:
        total = runs[full]["nominal"] + sum(runs[p]["seeds"][s][0] - runs[p]["nominal"] for p in parts)
        lin = sum(linear_shift(runs[p], s) for p in parts)
        rows.append((s, total, runs[full]["seeds"][s][0], lin, linear_shift(runs[full], s)))
    return rss, rss_lin, rows


def report(runs, full=None, parts=None, markdown=False):
    """The printed tables as lines."""
    out = []
    bar = (lambda cells: "| " + " | ".join(cells) + " |") if markdown else (lambda cells: "  ".join(cells))

    def table(head, rows):
        out.append(bar(head))
        if markdown:
            out.append(bar(["---"] * len(head)))
        out.extend(bar(r) for r in rows)

    rows = []
    for lab, run in runs.items():
        st = run_stats(run)
        fig = run["figures"].get("static_error_ps")
        rows.append([lab, str(len(run["seeds"])), ",".join(str(s) for s in sorted(run["failed"])) or "0",
                     f"{st['sigma'] * 1e12:.2f}", f"{st['mean'] * 1e12:+.2f}",
                     f"{st['worst'][0] * 1e12:.2f} ({st['worst'][1]}, {st['worst'][2]:.4f})",
                     f"{st['median'] * 1e12:.2f}", f"{run['nominal'] * 1e12:+.2f}",
                     ", ".join(f"{v:.3f}" for v in st["worst3"]) + " (" +
                     ", ".join(str(s) for s in st["worst3_seeds"]) + ")",
                     f"{st['sigma_lin'] * 1e12:.2f}", "none" if fig is None else f"{fig:.3f}"])
    table(["run", "decided", "undecided", "sigma ps", "mean ps", "worst |e*| ps (seed, vctl V)", "median |e*| ps",
           "nominal ps", "vctl of the 3 worst (seeds)", "linear sigma ps", "bench static_error_ps"], rows)
    out.append("")
    labels = list(runs)
    seeds = sorted(set().union(*[set(r["seeds"]) | set(r["failed"]) for r in runs.values()]))
    rows = []
    for s in seeds:
        cells = [str(s)]
        for lab in labels:
            r = runs[lab]
            if s in r["seeds"]:
                cells.append(f"{r['seeds'][s][0] * 1e12:+.2f} ({r['seeds'][s][1]:.3f}) "
                             f"[{linear_shift(r, s) * 1e12:+.1f}]")
            else:
                cells.append("undecided" if s in r["failed"] else "")
        rows.append(cells)
    table(["seed"] + [f"{lab} e* ps (vctl V) [linear shift ps]" for lab in labels], rows)
    if full is not None:
        parts = list(parts) if parts else [lab for lab in labels if lab != full]
        rss, rss_lin, rows = compare(runs, full, parts)
        st = run_stats(runs[full])
        out.append("")
        out.append(f"rss of the sigmas of {', '.join(parts)}: {rss * 1e12:.2f} ps; {full}'s sigma "
                   f"{st['sigma'] * 1e12:.2f} ps (rss / full {rss / st['sigma']:.3f})")
        out.append(f"rss of the linear sigmas: {rss_lin * 1e12:.2f} ps; {full}'s linear sigma "
                   f"{st['sigma_lin'] * 1e12:.2f} ps (rss / full {rss_lin / st['sigma_lin']:.3f})")
        if rows:
            for k, what in ((1, "sum of shares"), (3, "sum of linear shifts")):
                diff = np.array([r[k] - r[k + 1] for r in rows])
                out.append(f"each seed's {what} less its {full} figure, over {len(rows)} seeds: rms "
                           f"{np.sqrt(np.mean(diff ** 2)) * 1e12:.2f} ps, largest {np.max(np.abs(diff)) * 1e12:.2f} ps")
            table(["seed", "sum of shares ps", f"{full} e* ps", "difference ps", "sum of linear shifts ps",
                   f"{full} linear shift ps"],
                  [[str(s), f"{t * 1e12:+.2f}", f"{f * 1e12:+.2f}", f"{(t - f) * 1e12:+.2f}", f"{lt * 1e12:+.2f}",
                    f"{lf * 1e12:+.2f}"] for s, t, f, lt, lf in rows])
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
