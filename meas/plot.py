"""Plot of a lock run: phase error (ps) and vctl (V) against time (ns), two panels."""
import os

import numpy as np


def plot_lock(result, waves, path, title="lock run"):
    """Write a small PNG to path: top, e = t_fb - t_phb0 per cycle (ps; phb0 is the detector's reference) with the
    window shaded; bottom, vctl (V). result: a meas.loop.LoopResult; waves: the dict that read_waves gave."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = np.asarray(waves["time"], dtype=float)
    vctl = np.asarray(waves["vctl"], dtype=float)
    stride = max(1, t.size // 4000)        # a few thousand points are enough for a small plot
    pe = result.cycles
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2), dpi=100)
    ax1.plot(pe.t_fb * 1e9, pe.e * 1e12, ".-", ms=3, lw=0.8)
    w = result.window
    ax1.axvspan(pe.t_fb[w][0] * 1e9, pe.t_fb[w][-1] * 1e9, color="0.9", label="window")
    ax1.axhline(result.final_error * 1e12, color="0.5", lw=0.6)
    ax1.ticklabel_format(axis="y", useOffset=False)
    e_ps = pe.e * 1e12
    if e_ps.max() - e_ps.min() < 2.0:          # a flat trace: show +-1 ps around it, not float noise
        mid = 0.5 * (e_ps.max() + e_ps.min())
        ax1.set_ylim(mid - 1.0, mid + 1.0)
    ax1.set_ylabel("t_fb - t_phb0 (ps)")
    ax1.legend(loc="upper right", fontsize=7)
    ax1.set_title(title, fontsize=9)
    ax2.plot(t[::stride] * 1e9, vctl[::stride], lw=0.8)
    ax2.set_ylabel("vctl (V)")
    ax2.set_xlabel("time (ns)")
    for ax in (ax1, ax2):
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path
