"""Threshold crossings of sampled waveforms."""
import numpy as np


def crossings(t, v, level, rising=True, hyst=0.0):
    """Times at which v crosses `level`, by linear interpolation between the two samples around it.

    rising=True: upward crossings (v[i] < level <= v[i+1]); rising=False: downward crossings.
    hyst >= 0 (same unit as v): a crossing counts only when, since the previous counted crossing (or since
    the start), the signal has been beyond level by more than hyst on the far side (below level - hyst for a
    rising edge), so a glitch or ringing around the level gives no extra edge. The time reported is
    always the crossing of `level` itself. Returns a float array (seconds if t is in seconds)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if hyst < 0:
        raise ValueError("hyst must be >= 0")
    x = (v - level) if rising else (level - v)
    below = x < 0
    cand = np.nonzero(below[:-1] & ~below[1:])[0]
    if hyst > 0 and cand.size:
        low_idx = np.where(x < -hyst, np.arange(x.size), -1)
        last_low = np.maximum.accumulate(low_idx)
        keep = []
        prev = -1
        for c in cand:
            if last_low[c] > prev:  # far side reached after the previous counted crossing
                keep.append(c)
                prev = c
        cand = np.asarray(keep, dtype=int)
    x0 = x[cand]
    x1 = x[cand + 1]
    return t[cand] + (t[cand + 1] - t[cand]) * (-x0) / (x1 - x0)
