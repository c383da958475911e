"""Figures of the delay line's tuning, from a table of line delay against band and vctl.

A table is the dict that meas.linesweep.line_delay_table returns (only these keys are read):
    "bands":   band codes, consecutive integers in any order (adjacent bands are codes b and b + 1)
    "vctl":    the fine-tune voltages (V), distinct, in any order (the ends are the range that the pump holds)
    "delay_s": delay_s[i][j], the line delay (s) of bands[i] at vctl[j], finite and positive

Definitions (the specification's rows range_low, range_high, band_overlap):
    f_low_ghz   = 1 / (greatest delay of the table): the slowest band at the slow end of its fine tune
    f_high_ghz  = 1 / (least delay of the table): the fastest band at the fast end of its fine tune
    fine range of a band = its greatest minus its least delay over the table's vctl
    overlap of adjacent bands a, b = min(max_a, max_b) - max(min_a, min_b) (negative: a gap between them),
        as a percentage of the smaller of the two bands' fine ranges
    overlap_pct = the least such overlap over the adjacent pairs whose overlap (or gap) interval
        [max(min_a, min_b), min(max_a, max_b)] (or [min(max_a, max_b), max(min_a, min_b)]) meets the delays that
        the input range needs, 1 / f_max .. 1 / f_min (default 3.2 to 4.8 GHz: 208.3 to 312.5 ps)
    K_DL of a band at a delay = |d(delay)/d(vctl)| (s/V) there, the slope of the piecewise-linear curve
        through the table's points at that delay (at a table point, the mean of the slopes on either side)
Every function raises MeasError on a garbled or incomplete table, or an answer it cannot give.
"""
import numpy as np

from meas.io import MeasError

F_MIN_HZ = 3.2e9
F_MAX_HZ = 4.8e9


def check_table(table):
    """(bands sorted, vctl sorted ascending, delay[band][vctl] in that order) as numpy arrays; MeasError if the
    table is missing a key, ragged, non-finite, non-positive, or its bands are not consecutive codes."""
    if not isinstance(table, dict):
        raise MeasError(f"a tuning table must be a dict, got {type(table).__name__}")
    for key in ("bands", "vctl", "delay_s"):
        if key not in table:
            raise MeasError(f"tuning table: no {key!r}")
    try:
        bands = np.asarray(table["bands"], dtype=float)
        vctl = np.asarray(table["vctl"], dtype=float)
        delay = np.asarray(table["delay_s"], dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasError(f"tuning table: not numbers, or ragged rows ({exc})") from None
    if bands.ndim != 1 or bands.size < 1 or vctl.ndim != 1 or vctl.size < 2:
        raise MeasError("tuning table: need at least one band and two vctl values")
    if delay.shape != (bands.size, vctl.size):
        raise MeasError(f"tuning table: delay_s is {delay.shape}, expected ({bands.size}, {vctl.size})")
    if not (np.isfinite(bands).all() and np.isfinite(vctl).all() and np.isfinite(delay).all()):
        raise MeasError("tuning table: a value is not finite")
    if (delay <= 0).any():
        raise MeasError("tuning table: a delay is not positive")
    if (bands != np.round(bands)).any():
        raise MeasError(f"tuning table: band codes must be integers, got {bands.tolist()}")
    bo = np.argsort(bands)
    vo = np.argsort(vctl)
    bands, vctl, delay = bands[bo].astype(int), vctl[vo], delay[bo][:, vo]
    if (np.diff(bands) != 1).any():
        raise MeasError(f"tuning table: band codes must be consecutive, got {bands.tolist()}")
    if (np.diff(vctl) <= 0).any():
        raise MeasError("tuning table: vctl values repeat")
    return bands, vctl, delay


def f_low_ghz(table):
    """1 / the greatest delay of the table, in GHz."""
    _, _, delay = check_table(table)
    return 1e-9 / delay.max()


def f_high_ghz(table):
    """1 / the least delay of the table, in GHz."""
    _, _, delay = check_table(table)
    return 1e-9 / delay.min()


def fine_ranges_s(table):
    """{band: greatest - least delay over vctl} (s)."""
    bands, _, delay = check_table(table)
    return {int(b): float(row.max() - row.min()) for b, row in zip(bands, delay)}


def band_steps_s(table, vctl=None):
    """{band b: delay(b) - delay(b - 1)} at one vctl of the table (default: its middle value)."""
    bands, vs, delay = check_table(table)
    j = vs.size // 2 if vctl is None else _index(vs, vctl)
    return {int(bands[i]): float(delay[i, j] - delay[i - 1, j]) for i in range(1, bands.size)}


def _index(vs, v):
    hits = np.nonzero(np.isclose(vs, v, rtol=0, atol=1e-9))[0]
    if hits.size != 1:
        raise MeasError(f"vctl = {v} is not one of the table's values {vs.tolist()}")
    return int(hits[0])


def overlaps(table, f_min_hz=F_MIN_HZ, f_max_hz=F_MAX_HZ):
    """[(band a, band a + 1, overlap_pct, overlap_s, needed)] for every adjacent pair; needed: whether the pair's
    overlap or gap interval meets the delays 1 / f_max_hz .. 1 / f_min_hz."""
    if not (0 < f_min_hz < f_max_hz):
        raise MeasError(f"overlaps: need 0 < f_min < f_max, got {f_min_hz}, {f_max_hz}")
    bands, _, delay = check_table(table)
    d_lo, d_hi = 1.0 / f_max_hz, 1.0 / f_min_hz
    lo, hi = delay.min(axis=1), delay.max(axis=1)
    out = []
    for i in range(bands.size - 1):
        top = min(hi[i], hi[i + 1])
        bottom = max(lo[i], lo[i + 1])
        ov = top - bottom
        a, b = min(top, bottom), max(top, bottom)
        needed = a <= d_hi and b >= d_lo
        fr = min(hi[i] - lo[i], hi[i + 1] - lo[i + 1])
        if fr <= 0:
            raise MeasError(f"bands {bands[i]}, {bands[i + 1]}: a fine-tune range of zero")
        out.append((int(bands[i]), int(bands[i + 1]), 100.0 * ov / fr, float(ov), bool(needed)))
    return out


def overlap_pct(table, f_min_hz=F_MIN_HZ, f_max_hz=F_MAX_HZ):
    """The least overlap (%) of adjacent bands over the delays that f_min_hz .. f_max_hz need (see the module)."""
    pairs = [p for p in overlaps(table, f_min_hz, f_max_hz) if p[4]]
    if not pairs:
        raise MeasError("overlap_pct: no pair of adjacent bands meets the delays of the input range "
                        "(fewer than two bands reach it)")
    return min(p[2] for p in pairs)


def _curve(table, band):
    bands, vs, delay = check_table(table)
    hits = np.nonzero(bands == int(band))[0]
    if hits.size != 1:
        raise MeasError(f"band {band} is not in the table {bands.tolist()}")
    d = delay[hits[0]]
    if not ((np.diff(d) < 0).all() or (np.diff(d) > 0).all()):
        raise MeasError(f"band {band}: the delay is not monotonic in vctl")
    return vs, d


def vctl_at(table, band, delay_s):
    """The vctl (V) at which `band` has delay_s, by linear interpolation; MeasError outside its range."""
    vs, d = _curve(table, band)
    if not (d.min() <= delay_s <= d.max()):
        raise MeasError(f"band {band}: delay {delay_s:.4e} s is outside its range {d.min():.4e}..{d.max():.4e} s")
    order = np.argsort(d)
    return float(np.interp(delay_s, d[order], vs[order]))


def kdl_at(table, band, delay_s):
    """K_DL = |d(delay)/d(vctl)| (s/V) of `band` at delay_s (see the module)."""
    vs, d = _curve(table, band)
    v = vctl_at(table, band, delay_s)
    slopes = np.abs(np.diff(d) / np.diff(vs))
    j = np.searchsorted(vs, v)
    if j < vs.size and np.isclose(vs[j], v, rtol=0, atol=1e-12):
        sides = [slopes[k] for k in (j - 1, j) if 0 <= k < slopes.size]
        return float(np.mean(sides))
    return float(slopes[j - 1])


def kdl_curve(table, band):
    """[(vctl midpoint, |slope| (s/V))] of each segment of a band's curve."""
    vs, d = _curve(table, band)
    return [(float(0.5 * (vs[k] + vs[k + 1])), float(abs((d[k + 1] - d[k]) / (vs[k + 1] - vs[k]))))
            for k in range(vs.size - 1)]
