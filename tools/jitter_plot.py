"""Bar chart of the random-jitter estimate's sources, from the model bench's jitter_sources.json.

    python3 tools/jitter_plot.py --json build/signoff/model-tt/jitter_sources.json --out doc/plots/jitter_sources.png

Each bar is one source's share of the variance at the last tap (rms_ps^2 / rj_ps^2), labelled with its rms; the
title names the corner and says that rj_ps is an estimate (from simulated sensitivities and .noise, not a noise
transient). The file is read through meas.jitter.load_json, so a missing or garbled file fails (exit 1).
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError  # noqa: E402
from meas.jitter import load_json  # noqa: E402


def draw(doc, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    src = doc["sources"]
    total = sum(s["rms_ps"] ** 2 for s in src)
    if not total > 0:
        raise MeasError("jitter file: every source is zero, no share to draw")
    share = [100.0 * s["rms_ps"] ** 2 / total for s in src]
    colours = {("line", "white"): "#4477aa", ("line", "flicker"): "#88ccee",
               ("buffer", "white"): "#cc6677", ("buffer", "flicker"): "#ddaa99"}
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    y = range(len(src))
    ax.barh(list(y), share, color=[colours[(s["block"], s["kind"])] for s in src])
    ax.set_yticks(list(y))
    ax.set_yticklabels([s["name"] for s in src], fontsize=7)
    ax.invert_yaxis()
    for i, (s, p) in enumerate(zip(src, share)):
        ax.text(p + 0.5, i, f"{s['rms_ps'] * 1e3:.0f} fs", va="center", fontsize=6)
    ax.set_xlim(0, max(share) * 1.25 + 1)
    ax.set_xlabel("share of the variance at the last tap (%)", fontsize=8)
    ax.tick_params(axis="x", labelsize=7)
    ax.set_title(f"random jitter at the last tap, {doc['corner']}: rj_ps = {doc['rj_ps']:.3f} ps rms\n"
                 "an estimate from simulated impulse sensitivities and .noise, not a noise transient", fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)
    return png


def main(argv=None):
    ap = argparse.ArgumentParser(description="bar chart of jitter_sources.json (see the module text)")
    ap.add_argument("--json", required=True, help="the model bench's jitter_sources.json")
    ap.add_argument("--out", required=True, help="the PNG to write")
    args = ap.parse_args(argv)
    draw(load_json(args.json), args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
