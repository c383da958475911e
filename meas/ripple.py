"""Figures of the supply-ripple run on transistors (make ripple): the closed loop of the loop bench with a sine on
the macro's supply, read over the run's last whole ripple period.

Signals (short names): ck_p (the clock input after its kit driver, on the clean supply), fbb (the buffered last tap
t8, in phase with the input: what the model's ripple jitter is of), vdd (the macro's supply, rippled), phb0 and fb
(the detector's two inputs), vctl, smp0..smp3. loop.params gives vdd (the supply's mean over that period), period,
tstop and ripple_hz.

- Edges: rising crossings; ck_p at half of the mean supply (its driver's supply is clean), fbb, phb0 and fb at half
  of the rippled supply at that instant (a gate on the rippled supply switches at half of its own supply).
- Window: the fbb edges in the last 1 / ripple_hz of the run, less its last period.
- Tap deviation d_n: each fbb edge less the ck_p edge nearest to it less the window's median delay, so that it is
  paired with the same input edge every cycle; d wrapped into half a period of that median (a pairing that jumps
  fails).
- sine_fit: least squares of y = c + a cos(2 pi f t) + b sin(2 pi f t) at the ripple's known frequency: the fitted
  pk-pk 2 sqrt(a^2 + b^2), its phase, and the residual (rms and largest). Over one whole period the three basis
  functions are orthogonal, so the fit reads the ripple's fundamental alone.
- Figures: tap_pp (the fit's pk-pk of d: the deterministic jitter at the last tap, the ripple's fundamental
  alone), tap_raw_pp (max - min of d: the whole response, its harmonics and residual in; where the response is
  not linear in the supply, as at ff 100 C, it stands above tap_pp), vdd_pp (the fit's pk-pk of the supply, read
  from the waveform), tap_pp and tap_raw_pp scaled to 20 mVpp (tap_pp_20mvpp, tap_raw_pp_20mvpp: the
  specification's ripple; the run's is close to it, so the scale is close to 1), vctl's mean,
  least, greatest and fitted pk-pk, the detector's mean error over the window (static error, t_fb - t_phb0 less a
  period with the pairing of meas.loop.tap_errors) and its fitted pk-pk, and order_ok (the samplers' one-period
  pattern, meas.loop.EXPECTED_ORDER, at every cycle of the window).
- Phasors per volt of the supply (complex, s/V; the fit's fundamental over the supply's own: y's a - j b over the
  supply's a - j b, so that a part in phase with the supply is real, and positive where it rises with it): tap_per_v
  (fbb against ck_p), ref_per_v (phb0 against ck_p: the input stage and one buffer, outside the detector but on
  vctl through the input stage) and loop_per_v (fb against phb0: what the loop leaves of the line's ripple).
Anything that can't be computed raises MeasError.
"""
from dataclasses import dataclass

import numpy as np

from meas.edges import crossings
from meas.io import MeasError
from meas.loop import EXPECTED_ORDER, SAMPLERS, sampler_bits, tap_errors

SIGNALS = ("ck_p", "fbb", "vdd", "phb0", "fb", "vctl") + SAMPLERS
HYST_FRAC = 0.1
MIN_POINTS = 8             # a fit needs at least this many points
MIN_SPAN_PERIODS = 0.95    # and must span this share of the ripple's period at least
SPEC_VPP = 0.020           # the specification's ripple, 20 mVpp
MIN_RIPPLE_VPP = 1e-3      # a run whose supply carries less is not a ripple run (the deck lost its source)


@dataclass
class SineFit:
    mean: float
    pp: float          # fitted peak to peak, 2 sqrt(a^2 + b^2)
    phase: float       # rad: y = mean + pp/2 cos(2 pi f t - phase)
    resid_rms: float
    resid_max: float


def sine_fit(t, y, f_hz):
    """Least-squares c + a cos(wt) + b sin(wt) at the known frequency f_hz (see the module text). MeasError for
    fewer than MIN_POINTS points, a span under MIN_SPAN_PERIODS of a period, unequal lengths or a non-finite value."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasError(f"sine_fit: t and y must be 1-D of equal length (got {t.shape} and {y.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))) or not (np.isfinite(f_hz) and f_hz > 0):
        raise MeasError("sine_fit: a value is not finite, or the frequency is not positive")
    if t.size < MIN_POINTS:
        raise MeasError(f"sine_fit: {t.size} points, need at least {MIN_POINTS}")
    if (t.max() - t.min()) * f_hz < MIN_SPAN_PERIODS:
        raise MeasError(f"sine_fit: the points span {(t.max() - t.min()) * f_hz:.3f} of the ripple's period, "
                        f"need {MIN_SPAN_PERIODS}")
    w = 2 * np.pi * f_hz
    basis = np.stack([np.ones_like(t), np.cos(w * t), np.sin(w * t)], axis=1)
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    resid = y - basis @ coef
    c, a, b = (float(x) for x in coef)
    return SineFit(mean=c, pp=2.0 * float(np.hypot(a, b)), phase=float(np.arctan2(b, a)),
                   resid_rms=float(np.sqrt(np.mean(resid ** 2))), resid_max=float(np.max(np.abs(resid))))


def tap_deviation(t_ck, t_tap, period):
    """d_n of each tap edge (see the module text): (d in s, the median delay in s). MeasError with no edge, an edge
    whose input edge lies over half a period from the median delay, or two tap edges on one input edge."""
    ck = np.asarray(t_ck, dtype=float)
    tap = np.asarray(t_tap, dtype=float)
    if ck.size < 2 or tap.size < 2:
        raise MeasError(f"tap_deviation: {ck.size} clock and {tap.size} tap edges, need 2 of each")
    j = np.clip(np.searchsorted(ck, tap, side="right") - 1, 0, ck.size - 1)
    median = float(np.median(tap - ck[j]))
    target = tap - median
    k = np.clip(np.searchsorted(ck, target), 1, ck.size - 1)
    k = np.where(np.abs(ck[k - 1] - target) <= np.abs(ck[k] - target), k - 1, k)
    d = tap - ck[k] - median
    far = np.nonzero(np.abs(d) >= period / 2)[0]
    if far.size:
        raise MeasError(f"tap edge at {tap[far[0]] * 1e9:.4f} ns lies {d[far[0]] * 1e12:+.2f} ps from the median "
                        "delay: no input edge to pair it with")
    if np.any(np.diff(k) != 1):
        i = int(np.nonzero(np.diff(k) != 1)[0][0])
        raise MeasError(f"tap edges near {tap[i + 1] * 1e9:.4f} ns do not pair one to one with input edges")
    return d, median


def _level_crossings(t, v, level_wave, hyst):
    return crossings(t, np.asarray(v, dtype=float) - level_wave, 0.0, rising=True, hyst=hyst)


def analyse_ripple(waves, params):
    """The figures of one ripple run (the module text) as a dict of floats (s, V) and ints."""
    for n in ("time",) + SIGNALS:
        if n not in waves:
            raise MeasError(f"no waveform {n}")
    for n in ("vdd", "period", "tstop", "ripple_hz"):
        if n not in params:
            raise MeasError(f"loop.params has no {n}")
    vdd, period, tstop, f_rip = (float(params[n]) for n in ("vdd", "period", "tstop", "ripple_hz"))
    if not (vdd > 0 and period > 0 and f_rip > 0 and tstop > 0):
        raise MeasError("loop.params: vdd, period, tstop and ripple_hz must be positive")
    t = np.asarray(waves["time"], dtype=float)
    step = float(t[-1] - t[-2])
    if t[-1] < tstop - step * (1 + 1e-6):
        raise MeasError(f"the run ended at {t[-1] * 1e9:.4f} ns, short of tstop = {tstop * 1e9:.4f} ns")
    t_from, t_to = tstop - 1.0 / f_rip, tstop - period
    if t_from < t[0]:
        raise MeasError(f"the run ({t[-1] * 1e9:.1f} ns) is shorter than one ripple period")
    half = 0.5 * np.asarray(waves["vdd"], dtype=float)
    hyst = HYST_FRAC * vdd
    ck = crossings(t, waves["ck_p"], vdd / 2, rising=True, hyst=hyst)
    tap = _level_crossings(t, waves["fbb"], half, hyst)
    tap = tap[(tap >= t_from) & (tap <= t_to)]
    d, median = tap_deviation(ck, tap, period)
    fit = sine_fit(tap, d, f_rip)

    sel = (t >= t_from) & (t <= t_to)
    vfit = sine_fit(t[sel], waves["vdd"][sel], f_rip)
    cfit = sine_fit(t[sel], waves["vctl"][sel], f_rip)

    def per_volt(fit_y):
        return complex(fit_y.pp * np.exp(-1j * fit_y.phase) / (vfit.pp * np.exp(-1j * vfit.phase)))

    ref = _level_crossings(t, waves["phb0"], half, hyst)
    fb = _level_crossings(t, waves["fb"], half, hyst)
    fb_w = fb[(fb >= t_from) & (fb <= t_to)]
    err = tap_errors(fb_w, ref, period)
    efit = sine_fit(fb_w, err, f_rip)
    ref_w = ref[(ref >= t_from) & (ref <= t_to)]
    bits = sampler_bits(t, [waves[s] for s in SAMPLERS], ref_w, vdd)
    judged = [j for j, b in enumerate(EXPECTED_ORDER) if b is not None]
    want = np.asarray([EXPECTED_ORDER[j] for j in judged])
    wrong = np.any(bits[:, judged] != want, axis=1)
    ref_in = ref[(ref >= t_from) & (ref <= t_to)]
    d_ref, _ = tap_deviation(ck, ref_in, period)
    rfit = sine_fit(ref_in, d_ref, f_rip)
    if not vfit.pp >= MIN_RIPPLE_VPP:
        raise MeasError(f"the supply carries {vfit.pp * 1e3:.3f} mVpp in the window, under "
                        f"{MIN_RIPPLE_VPP * 1e3:g} mVpp: not a ripple run")
    vctl_w = np.asarray(waves["vctl"], dtype=float)[sel]
    return {
        "tap_pp": fit.pp, "tap_raw_pp": float(d.max() - d.min()), "tap_resid_rms": fit.resid_rms,
        "tap_resid_max": fit.resid_max, "tap_phase_rad": fit.phase, "tap_delay": median, "tap_edges": int(d.size),
        "vdd_pp": vfit.pp, "vdd_mean": vfit.mean, "vdd_phase_rad": vfit.phase, "vdd_resid_rms": vfit.resid_rms,
        "tap_pp_20mvpp": fit.pp * SPEC_VPP / vfit.pp,
        "tap_raw_pp_20mvpp": float(d.max() - d.min()) * SPEC_VPP / vfit.pp,
        "vctl_mean": float(vctl_w.mean()), "vctl_min": float(vctl_w.min()), "vctl_max": float(vctl_w.max()),
        "vctl_pp": cfit.pp,
        "static_error": float(err.mean()), "error_pp": efit.pp, "error_raw_pp": float(err.max() - err.min()),
        "order_ok": int(not wrong.any()), "order_bad_cycles": int(wrong.sum()),
        "window_from": t_from, "window_to": t_to,
        "tap_per_v": per_volt(fit), "ref_per_v": per_volt(rfit), "loop_per_v": per_volt(efit),
    }
