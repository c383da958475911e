"""Figures of the closed-loop bench (bench loop): the DLL locking from preset codes and voltages at 4 GHz.

Signals (short names of the bench's vectors): phb0 (the buffered input tap, which is the PFD's reference: patap
ties the PFD's reference input pref to phb0), fb (buffered last tap), vctl (fine-tune control), smp0..smp3 (the
tap samplers' outputs). Edges are rising crossings of vdd/2.

- Release: where loop.params gives t_start (the time at which the bench lets the loop act, after the circuit has
  settled from its start), phb0 edges before t_start - 2 * period and fb edges before t_start - period/2 are not
  read, so the first full cycle is the one at the release.
- Cycle k: a rising edge of fb, paired with the nearest rising edge of phb0, the detector's comparison
  (|e| < period/2 or the run fails). e = t_fb - t_phb0; positive = fb late = the line too slow. Cycles start at
  the first fb edge after the first two phb0 edges (the first full cycle) and go on, one per phb0 edge, to the end
  of the run.
- start_error: |e| of the first full cycle.
- window: the last window_cycles cycles whose sampling instant (t_phb0 + period/2) lies inside the run.
- error_pp: max(e) - min(e) over the window; final_error: mean(e) over the window (signed).
- static_error: |mean over the window of (t_fb - t_phb0 - period)|, each fb edge paired with the phb0 edge nearest
  to t_fb - period (the buffered input tap and the buffered last tap, one period apart: the specification's
  quantity). With the PFD's reference on phb0 it differs from final_error only by phb0's own period from cycle
  to cycle.
- order_ok: at every window cycle, (smp0..smp3) read at t_phb0 as logic levels (> vdd/2 = 1) equal
  EXPECTED_ORDER where it is not None: smp0 (tap 2) = 0 and smp2 (tap 6) = 1, the one-period lock. The samplers
  are clocked by the reference input's rising edge (through the matched stage xrin and refs's buffer), half a
  period before the rising edge of phb0 (the buffer inverts t0p, which is in phase with the input), so at t_phb0
  each q holds the value sampled half a period earlier. smp1 (tap 4) and smp3 (tap 8) sit on the sampling edge at
  lock (the band search's bang-bang detector) and are not judged.
- vctl_drift: the control's drift over the window: vctl averaged over each window cycle (one period centred on
  the cycle's phb0 edge, so that the pump's kick inside a cycle averages out), a straight line fitted to those
  means against the cycle number, and that line's change from the window's first cycle to its last (V, signed;
  printed as a magnitude, vctl_drift_mv).
- locked: what the lock rows define (lock_typical, lock_corners: over the last 40 reference cycles the
  reference-to-last-tap error varies by under 1 ps and the samplers read the right tap order), all three of
  error_pp < PP_LIMIT (1 ps): the error has stopped moving;
  |vctl_drift| <= VCTL_DRIFT_LIMIT (7 mV over the window): the control has stopped moving. 7 mV moves the line by
    at most 1 ps, the error's own bound, at the largest fine-tune gain of the bench's preset bands at their lock
    points (142 ps/V at ss 100 C, band 2, and ff 100 C, band 9; 114 to 142 ps/V over the five corners, from the
    model bench's block measurements of each corner), so a control still creeping by more than that is not at
    rest even when the error it leaves looks still. A pump slewing on a 40 ps error moves vctl by several mV a
    cycle, hundreds over the window;
  order_ok: the taps in order.
  The static error is not one of them: its own row (static_phase_error) judges static_error_ps, and this module
  reads no limit of the specification. A loop that rests still, in order, far from its lock point is locked by
  this definition and fails that row.
- settle: the simulation time of the first cycle after which |e - final_error| stays under 1 ps
  (None when the last cycle is still outside it). It compares with the window's own mean, so a window that still
  decays makes it read early: the lock tests, not settle, tell a loop at rest.
- gain_fit: the per-cycle loop gain K of the locking transient, from a straight-line fit of
  ln|e_n - final_error| against the cycle number n over the cycles from the first one under GAIN_HI of the start
  deviation |e_0 - final_error| to the last one above GAIN_LO of it (a first-order loop decays as (1 - K)^n, so
  the slope is ln(1 - K)); None when fewer than GAIN_MIN_CYCLES cycles lie in that band or the start deviation is
  under 5 ps (nothing to fit), or when the error crosses its final value inside that band (not a first-order
  decay); analyse_loop then keeps the reason in gain_note and the post script says it on stderr.
"""
from dataclasses import dataclass, field

import numpy as np

from meas.edges import crossings
from meas.io import MeasError

EXPECTED_ORDER = (0, None, 1, None)   # (tap 2, tap 4, tap 6, tap 8); None: not judged
SAMPLERS = ("smp0", "smp1", "smp2", "smp3")
SIGNALS = ("phb0", "fb", "vctl") + SAMPLERS

PP_LIMIT = 1e-12        # s: lock = error varying by under 1 ps over the window
VCTL_DRIFT_LIMIT = 7e-3  # V: lock = vctl's fitted drift over the window within 7 mV (1 ps of line delay at lock)
SETTLE_TOL = 1e-12      # s: settled = within 1 ps of the final mean
HYST_FRAC = 0.1         # edge hysteresis, as a share of vdd, against glitches around vdd/2
PERIOD_TOL = 0.01       # mean reference period against loop.params period
SPACING_TOL = 0.10      # each reference period against loop.params period
GAIN_HI = 0.8           # gain fit: from the first cycle under 80 % of the start deviation ...
GAIN_LO = 0.1           # ... to the last cycle above 10 % of it
GAIN_MIN_CYCLES = 5
GAIN_MIN_START = 5e-12  # s: a start deviation under this gives no fit


@dataclass
class PhaseErrors:
    """Paired cycles: fb edge times, their ref edge times, e = t_fb - t_ref (s), ref edge indices."""
    t_fb: np.ndarray
    t_ref: np.ndarray
    e: np.ndarray
    ref_index: np.ndarray


def _nearest(sorted_times, targets):
    """Index of the element of sorted_times nearest to each target (ties: the earlier)."""
    n = sorted_times.size
    j = np.searchsorted(sorted_times, targets)
    lo = np.clip(j - 1, 0, n - 1)
    hi = np.clip(j, 0, n - 1)
    take_lo = np.abs(targets - sorted_times[lo]) <= np.abs(sorted_times[hi] - targets)
    return np.where(take_lo, lo, hi)


def _ns(x):
    return f"{x * 1e9:.4f} ns"


def phase_errors(t_ref, t_fb, period, t_end=None):
    """Reference-to-last-tap error of each cycle.

    t_ref, t_fb: rising edge times (s, increasing). Uses the fb edges after the second ref edge, each paired
    with its nearest ref edge. With t_end (the run's last time), fb edges after the last ref edge + period/2
    whose ref edge would fall after the run are dropped. Raises MeasError when an fb edge has no ref edge
    within period/2, or the pairing is not one fb edge per ref edge on consecutive ref edges."""
    r = np.asarray(t_ref, dtype=float)
    f = np.asarray(t_fb, dtype=float)
    if r.size < 2:
        raise MeasError(f"{r.size} ref edges: need at least 2 before the first full cycle")
    f = f[f > r[1]]
    if t_end is not None:
        tail = f > r[-1] + period / 2
        if tail.any():
            if r[-1] + period > t_end:
                f = f[~tail]
            else:
                raise MeasError(f"fb edge at {_ns(f[tail][0])} has no ref edge: the last ref edge is at "
                                f"{_ns(r[-1])} and the run goes on to {_ns(t_end)}")
    if f.size == 0:
        raise MeasError("no fb edge after the first two ref edges")
    pick = _nearest(r, f)
    e = f - r[pick]
    far = np.nonzero(np.abs(e) >= period / 2)[0]
    if far.size:
        k = far[0]
        raise MeasError(f"fb edge at {_ns(f[k])} has no ref edge within half a period "
                        f"(nearest {e[k] * 1e12:+.2f} ps away): can't pair it")
    step = np.diff(pick)
    odd = np.nonzero(step != 1)[0]
    if odd.size:
        k = odd[0]
        what = "two fb edges on one ref edge" if step[k] == 0 else f"{step[k] - 1} ref edge(s) with no fb edge"
        raise MeasError(f"can't pair edges one to one near {_ns(f[k + 1])}: {what}")
    return PhaseErrors(t_fb=f, t_ref=r[pick], e=e, ref_index=pick)


def tap_errors(t_fb, t_phb0, period):
    """t_fb - t_phb0 - period for each fb edge, with the phb0 edge nearest to t_fb - period (s).
    Raises MeasError when a phb0 edge is not within period/2 of t_fb - period, or two fb edges share one."""
    f = np.asarray(t_fb, dtype=float)
    q = np.asarray(t_phb0, dtype=float)
    if q.size == 0:
        raise MeasError("no phb0 edge")
    if f.size == 0:
        raise MeasError("no fb edge to pair with phb0")
    target = f - period
    pick = _nearest(q, target)
    d = q[pick] - target
    far = np.nonzero(np.abs(d) >= period / 2)[0]
    if far.size:
        k = far[0]
        raise MeasError(f"fb edge at {_ns(f[k])} has no phb0 edge within half a period of one period "
                        f"before it (nearest {d[k] * 1e12:+.2f} ps away): can't pair it")
    if np.any(np.diff(pick) != 1):
        k = int(np.nonzero(np.diff(pick) != 1)[0][0])
        raise MeasError(f"can't pair fb and phb0 edges one to one near {_ns(f[k + 1])}")
    return f - q[pick] - period


def sampler_bits(t, signals, times, vdd):
    """Logic levels (1 where v > vdd/2) of each signal at each time (linear interpolation).
    Returns an int array of shape (len(times), len(signals)). Raises MeasError for a time outside the run."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    out_of = (times < t[0]) | (times > t[-1])
    if out_of.any():
        raise MeasError(f"sampling instant {_ns(times[out_of][0])} lies outside the run "
                        f"({_ns(t[0])} to {_ns(t[-1])})")
    cols = [(np.interp(times, t, np.asarray(v, dtype=float)) > vdd / 2).astype(int) for v in signals]
    return np.stack(cols, axis=1) if cols else np.zeros((times.size, 0), dtype=int)


def vctl_drift(t, v, t_centre, period):
    """Fitted drift of v over the given cycles (see the module text): the mean of v over one period centred on
    each time of t_centre, a least-squares line through those means against the cycle number, and the line's
    change from the first cycle to the last (same unit as v). Returns (drift, means). Raises MeasError for fewer
    than two cycles, a cycle that reaches outside the run, or a non-finite value."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    c = np.asarray(t_centre, dtype=float)
    if c.size < 2:
        raise MeasError(f"{c.size} cycles for the vctl drift: need at least 2")
    if t.shape != v.shape or t.size < 2:
        raise MeasError("vctl and time differ in length or have fewer than two samples")
    if not np.all(np.isfinite(v)):
        raise MeasError("vctl has a non-finite value")
    a, b = c - period / 2, c + period / 2
    if a[0] < t[0] or b[-1] > t[-1] * (1 + 1e-12):
        raise MeasError(f"a vctl averaging cycle ({_ns(a[0])} to {_ns(b[-1])}) reaches outside the run "
                        f"({_ns(t[0])} to {_ns(t[-1])})")
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    means = (np.interp(b, t, cum) - np.interp(a, t, cum)) / period
    n = np.arange(c.size)
    slope = np.polyfit(n, means, 1)[0]
    return float(slope * (c.size - 1)), means


def fit_gain(e, final, hi=GAIN_HI, lo=GAIN_LO, min_cycles=GAIN_MIN_CYCLES, min_start=GAIN_MIN_START):
    """Per-cycle gain K of a first-order decay e_n = final + (e_0 - final) (1 - K)^n (see the module text).
    Returns (K, number of cycles fitted), or (None, 0) when there is nothing to fit. Raises MeasError when the
    deviation changes sign inside the fitted band (not a first-order decay) or K falls outside (0, 2)."""
    d = np.asarray(e, dtype=float) - float(final)
    if d.size == 0:
        raise MeasError("no cycles to fit")
    d0 = abs(d[0])
    if d0 < min_start:
        return None, 0
    mag = np.abs(d)
    under = np.nonzero(mag < hi * d0)[0]
    over = np.nonzero(mag > lo * d0)[0]
    if under.size == 0 or over.size == 0:
        return None, 0
    a, b = int(under[0]), int(over[-1])
    if b - a + 1 < min_cycles:
        return None, 0
    seg = d[a:b + 1]
    if np.any(np.sign(seg) != np.sign(d[0])):
        raise MeasError(f"the error crosses its final value between cycles {a} and {b}: not a first-order decay")
    n = np.arange(a, b + 1)
    slope = np.polyfit(n, np.log(np.abs(seg)), 1)[0]
    k = 1.0 - float(np.exp(slope))
    if not 0 < k < 2:
        raise MeasError(f"fitted per-cycle gain {k:.4f} lies outside (0, 2)")
    return k, int(b - a + 1)


def settle_time(t_cycle, e, final, tol=SETTLE_TOL):
    """Time of the first cycle after which |e - final| stays under tol, or None when the last cycle is outside."""
    t_cycle = np.asarray(t_cycle, dtype=float)
    bad = np.nonzero(np.abs(np.asarray(e, dtype=float) - final) >= tol)[0]
    if bad.size == 0:
        return float(t_cycle[0])
    k = bad[-1]
    if k == t_cycle.size - 1:
        return None
    return float(t_cycle[k + 1])


@dataclass
class LoopResult:
    """What analyse_loop found. Times and errors in seconds; figures() gives the printed units."""
    start_error: float
    static_error: float
    static_error_signed: float
    error_pp: float
    final_error: float
    order_ok: bool
    locked: bool
    settle: object               # float seconds, or None when not settled
    cycles: PhaseErrors
    window: slice
    bad_order_times: np.ndarray  # phb0 edge times of window cycles with a wrong sampler pattern
    params: dict = field(default_factory=dict)
    gain_fit: object = None      # per-cycle gain of the locking transient, or None (nothing to fit)
    gain_cycles: int = 0
    gain_note: object = None     # why gain_fit is None
    vctl_drift: float = 0.0      # V, signed: fitted change of the per-cycle mean of vctl over the window
    unlocked_because: tuple = ()  # the lock conditions that failed (empty when locked)

    def figures(self):
        """The bench's figures as {name: number}, in the printed units (ps, ns, 0/1). settle_ns is left out
        when the run did not settle (the caller must fail on it)."""
        out = {
            "start_error_ps": self.start_error * 1e12,
            "static_error_ps": self.static_error * 1e12,
            "error_pp_ps": self.error_pp * 1e12,
            "final_error_ps": self.final_error * 1e12,
            "order_ok": int(self.order_ok),
            "locked": int(self.locked),
            "vctl_drift_mv": abs(self.vctl_drift) * 1e3,
        }
        if self.settle is not None:
            out["settle_ns"] = self.settle * 1e9
        if self.gain_fit is not None:
            out["gain_fit"] = self.gain_fit
        return out


def _param(params, name, integer=False):
    if name not in params:
        raise MeasError(f"loop.params has no {name}")
    val = params[name]
    if not val > 0:
        raise MeasError(f"loop.params {name} = {val}: must be positive")
    if integer:
        if float(val) != int(val):
            raise MeasError(f"loop.params {name} = {val}: must be a whole number")
        return int(val)
    return float(val)


def analyse_loop(waves, params, pp_limit=PP_LIMIT, settle_tol=SETTLE_TOL, hyst_frac=HYST_FRAC,
                 drift_limit=VCTL_DRIFT_LIMIT):
    """All figures of one lock run.

    waves: {"time", "phb0", "fb", "vctl", "smp0".."smp3": arrays} (as read_waves gives); phb0 is the detector's
    reference (pref = phb0 in patap).
    params: {"vdd": V, "period": s, "window_cycles": n, optional "tstop": s, optional "t_start": s}.
    Raises MeasError for anything that can't be computed (see the module text)."""
    for n in ("time",) + SIGNALS:
        if n not in waves:
            raise MeasError(f"no waveform {n}")
    vdd = _param(params, "vdd")
    period = _param(params, "period")
    window = _param(params, "window_cycles", integer=True)
    t = np.asarray(waves["time"], dtype=float)
    if t.size < 2:
        raise MeasError("fewer than two time samples")
    t_end = float(t[-1])
    if "tstop" in params:
        tstop = float(params["tstop"])
        step = float(t[-1] - t[-2])
        if t_end < tstop - step * (1 + 1e-6):
            raise MeasError(f"the run ended at {_ns(t_end)}, short of tstop = {_ns(tstop)} "
                            "(the simulator stopped early)")

    level, hyst = vdd / 2, hyst_frac * vdd
    r = crossings(t, waves["phb0"], level, rising=True, hyst=hyst)     # the detector's reference
    f = crossings(t, waves["fb"], level, rising=True, hyst=hyst)
    if "t_start" in params:
        t_start = float(params["t_start"])
        if not 0 <= t_start < t_end:
            raise MeasError(f"loop.params t_start = {t_start}: must lie within the run")
        r = r[r >= t_start - 2 * period]
        f = f[f >= t_start - period / 2]
    need = window + 2
    for name, edges in (("phb0", r), ("fb", f)):
        if edges.size < need:
            raise MeasError(f"{edges.size} rising edges of {name}: need at least window_cycles + 2 = {need}")

    spacing = np.diff(r)
    mean_period = (r[-1] - r[0]) / (r.size - 1)
    if abs(mean_period / period - 1) > PERIOD_TOL:
        raise MeasError(f"mean phb0 period {mean_period * 1e12:.3f} ps is not loop.params period "
                        f"{period * 1e12:.3f} ps")
    off = np.nonzero(np.abs(spacing / period - 1) > SPACING_TOL)[0]
    if off.size:
        k = off[0]
        raise MeasError(f"phb0 edges at {_ns(r[k])} and {_ns(r[k + 1])} are {spacing[k] * 1e12:.2f} ps apart, "
                        f"not one period ({period * 1e12:.2f} ps): a missing or extra phb0 edge")
    if t_end - r[-1] > 1.5 * period:
        raise MeasError(f"the last phb0 edge is at {_ns(r[-1])} but the run goes on to {_ns(t_end)}")

    pe = phase_errors(r, f, period, t_end=t_end)
    # every phb0 edge whose fb edge must have come within the run is paired
    last_needed = int(np.nonzero(r + period / 2 <= t_end)[0][-1])
    if pe.ref_index[-1] < last_needed:
        raise MeasError(f"the phb0 edge at {_ns(r[pe.ref_index[-1] + 1])} has no fb edge "
                        f"(the last fb edge is at {_ns(pe.t_fb[-1])})")
    n_ok = int(np.count_nonzero(pe.t_ref + period / 2 <= t_end))
    if n_ok < window:
        raise MeasError(f"{n_ok} full cycles after the first two phb0 edges: need window_cycles = {window}")
    win = slice(n_ok - window, n_ok)
    e_win = pe.e[win]
    error_pp = float(e_win.max() - e_win.min())
    final = float(e_win.mean())

    bits = sampler_bits(t, [waves[s] for s in SAMPLERS], pe.t_ref[win], vdd)
    judged = [j for j, b in enumerate(EXPECTED_ORDER) if b is not None]
    want = np.asarray([EXPECTED_ORDER[j] for j in judged])
    wrong = np.any(bits[:, judged] != want, axis=1)
    order_ok = not bool(wrong.any())

    tap = tap_errors(pe.t_fb[win], r, period)
    static_signed = float(tap.mean())

    drift, _ = vctl_drift(t, waves["vctl"], pe.t_ref[win], period)
    static = abs(static_signed)
    why = []
    if not error_pp < pp_limit:
        why.append(f"error_pp {error_pp * 1e12:.3f} ps >= {pp_limit * 1e12:g} ps")
    if not abs(drift) <= drift_limit:
        why.append(f"vctl drift {drift * 1e3:+.3f} mV over the window, beyond {drift_limit * 1e3:g} mV")
    if not order_ok:
        why.append("wrong sampler pattern in the window")

    settle = settle_time(pe.t_fb, pe.e, final, tol=settle_tol)
    try:
        gain, gain_n = fit_gain(pe.e, final)
        gain_note = None if gain is not None else "too few cycles between 80 % and 10 % of the start deviation"
    except MeasError as exc:
        gain, gain_n, gain_note = None, 0, str(exc)
    return LoopResult(
        start_error=float(abs(pe.e[0])),
        static_error=static,
        static_error_signed=static_signed,
        error_pp=error_pp,
        final_error=final,
        order_ok=order_ok,
        locked=not why,
        settle=settle,
        cycles=pe,
        window=win,
        bad_order_times=pe.t_ref[win][wrong],
        params=dict(params),
        gain_fit=gain,
        gain_cycles=gain_n,
        gain_note=gain_note,
        vctl_drift=drift,
        unlocked_because=tuple(why),
    )
