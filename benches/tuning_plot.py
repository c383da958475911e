"""Plot of the delay line's tuning: line delay against vctl, every band, at tt and the slowest- and fastest-tuning
corners, from the run folders of bench tuning (each holds the tuning.csv that benches/tuning.py writes).

The bench measures each band at the two ends of the pump's compliance only (what its rows need: each band's range
and the overlap of adjacent bands), so the plot draws those two points a band, joined by a dotted straight line
that is no measurement (the fine tune is not linear: its slope falls about 1.4x within a band, which the model
bench's five-point delay table holds). Each band's range is the span of its two markers on the delay axis.

    python3 benches/tuning_plot.py --out doc/plots/tuning.png RUN_FOLDER [RUN_FOLDER ...]

A run folder is build/signoff/<configuration>/spec/tuning/<corner> (signoff run) or the --out folder of
`signoff sim ... tuning --corner C --out F` plus spec/tuning/<corner>. The corner's name is the folder's name. Of the
folders given, the plot shows tt_0p70v_25c (when given) and the corners with the greatest and the least median line
delay (the slowest- and fastest-tuning), one panel each, with the delays that 3.2, 4.0 and 4.8 GHz need.
"""
import argparse
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.io import MeasError  # noqa: E402

TYPICAL = "tt_0p70v_25c"
COLUMNS = ("band", "vctl_v", "delay_ps")


def read_tuning_csv(path):
    """{"bands", "vctl", "delay_s"} (a meas/tuning.py table) from a tuning.csv; MeasError on a missing file, a
    missing column, a value that is not a number, or a band that lacks a vctl point."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    with open(path, newline="", encoding="utf-8") as fh:
        rows = list(csv.DictReader(fh))
    if not rows or any(c not in rows[0] for c in COLUMNS):
        raise MeasError(f"{path}: empty, or missing one of the columns {COLUMNS}")
    data = {}
    try:
        for r in rows:
            data[(int(r["band"]), float(r["vctl_v"]))] = float(r["delay_ps"]) * 1e-12
    except (TypeError, ValueError) as exc:
        raise MeasError(f"{path}: a value is not a number ({exc})") from None
    bands = sorted({b for b, _ in data})
    vctl = sorted({v for _, v in data})
    try:
        delay = [[data[(b, v)] for v in vctl] for b in bands]
    except KeyError as exc:
        raise MeasError(f"{path}: band/vctl point {exc} missing") from None
    if not np.isfinite(delay).all():
        raise MeasError(f"{path}: a delay is not finite")
    return {"bands": bands, "vctl": vctl, "delay_s": delay}


def pick_corners(tables):
    """The corners to draw: the typical one (if present), then the slowest- and fastest-tuning ones."""
    med = {c: float(np.median(t["delay_s"])) for c, t in tables.items()}
    out = [TYPICAL] if TYPICAL in tables else []
    for c in (max(med, key=med.get), min(med, key=med.get)):
        if c not in out:
            out.append(c)
    return out


def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = pick_corners(tables)
    fig, axes = plt.subplots(1, len(corners), sharey=True, figsize=(3.2 * len(corners) + 0.6, 4.2), dpi=100,
                             squeeze=False)
    cmap = plt.get_cmap("viridis")
    for ax, c in zip(axes[0], corners):
        t = tables[c]
        for i, b in enumerate(t["bands"]):
            ax.plot(t["vctl"], np.asarray(t["delay_s"][i]) * 1e12, "o:", ms=3, lw=0.7,
                    color=cmap(i / max(1, len(t["bands"]) - 1)), label=f"{b}" if i % 3 == 0 else None)
        for f, ls in ((3.2, ":"), (4.0, "--"), (4.8, ":")):
            ax.axhline(1e3 / f, color="0.4", lw=0.7, ls=ls)
        ax.set_title(c, fontsize=9)
        ax.set_xlabel("vctl (V)")
        ax.grid(True, lw=0.3)
    axes[0][0].set_ylabel("line delay phb0 -> fb (ps), schematic")
    axes[0][-1].legend(title="band", fontsize=6, title_fontsize=7, loc="upper right")
    fig.suptitle("bench tuning: line delay at the ends of the compliance, every band (markers measured, dotted "
                 "lines join them)\ngrey: the delays of 3.2 and 4.8 GHz (dotted) and 4 GHz (dashed)", fontsize=8)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("folders", nargs="+")
    a = ap.parse_args(argv)
    tables = {}
    for f in a.folders:
        name = os.path.basename(os.path.normpath(f))
        if name in tables:
            raise MeasError(f"corner {name} given twice")
        tables[name] = read_tuning_csv(os.path.join(f, "tuning.csv"))
    print(plot(tables, a.out))


if __name__ == "__main__":
    try:
        main()
    except MeasError as exc:
        print(f"tuning_plot: {exc}", file=sys.stderr)
        sys.exit(1)
