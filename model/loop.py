"""The sampled z-domain loop of patap, written as its equations.

After 'A 4-GHz SiGe HBT DLL, Configurable for Skew Cancellation, Multiphase Clocking and Frequency Synthesizing
Applications', section 3.2 (discrete-time model) and section 3.1 (the s-domain noise transfers):

  detector + pump gain per cycle  K_PD_CPz = I_CP / C1: volts on C1 per second of time error, each cycle (the
                                  thesis' equation 3.13, I_cp T_ref / (2 pi C_p) per radian of phase; a radian is
                                  T_ref / 2 pi of time)
  line gain                        K_VCDL  = K_DL = |dD/dvctl| (s/V)
  loop constant                    K = K_PD_CPz K_VCDL = I_CP K_DL / C1   (time error -> time correction per cycle)
  closed loop, one cycle of loop delay (m = 1, the thesis' equation 3.15):
      H(z) = theta_out / theta_in = K / (z - 1 + K) = K z^-1 / (1 - (1 - K) z^-1)
  error (line-disturbance) transfer, the high-pass of the thesis' equation 3.12 in sampled form:
      E(z) = 1 - H(z) = (z - 1) / (z - 1 + K)
  jitter transfer of a DLL whose output is derived from its input (the thesis' equation 3.16):
      J(z) = ((1 + K) z - 1) / (z - (1 - K)),  peaking at z = -1: (2 + K) / (2 - K)  (equation 3.17)

Here the phase is in seconds of time error (the charge per cycle is I_CP x e, not I_CP / 2 pi per radian), so K is
I_CP K_DL / C1 with K_DL in s/V: the same constant, written in time.
"""
from __future__ import annotations

import math

import control
import numpy as np

from model.params import ParamsError

# Above this K the closed loop stays above -3 dB up to half the sampling rate (|H(-1)| = K / (2 - K) = 1/sqrt 2).
K_NO_3DB = 2.0 / (1.0 + math.sqrt(2.0))   # K / (2 - K) = 1 / sqrt 2  ->  K = 2 / (1 + sqrt 2) = 0.8284


def gain_per_cycle(icp_a, kdl_s_per_v, c1_f):
    """K = I_CP x K_DL / C1: the share of a time error that one reference cycle corrects (dimensionless)."""
    for name, val in (("icp_a", icp_a), ("kdl_s_per_v", kdl_s_per_v), ("c1_f", c1_f)):
        if not (isinstance(val, (int, float, np.floating)) and math.isfinite(val) and val > 0):
            raise ParamsError(f"gain_per_cycle: {name} must be a positive number, is {val!r}")
    return icp_a * kdl_s_per_v / c1_f


def _check_k(k):
    if not (math.isfinite(k) and 0.0 < k < 2.0):
        raise ParamsError(f"loop constant K = {k!r}: the sampled first-order loop is stable only for 0 < K < 2")


def closed_loop(k, period_s=1.0):
    """H(z) = K z^-1 / (1 - (1 - K) z^-1) as a control.TransferFunction with dt = T."""
    _check_k(k)
    return control.tf([k], [1.0, -(1.0 - k)], period_s)


def error_transfer(k, period_s=1.0):
    """E(z) = 1 - H(z) = (z - 1) / (z - (1 - K)): what the loop leaves of a disturbance of the line's delay."""
    _check_k(k)
    return control.tf([1.0, -1.0], [1.0, -(1.0 - k)], period_s)


def jitter_transfer(k, period_s=1.0):
    """J(z) = ((1 + K) z - 1) / (z - (1 - K)) (the thesis' equation 3.16)."""
    _check_k(k)
    return control.tf([1.0 + k, -1.0], [1.0, -(1.0 - k)], period_s)


def jitter_peaking(k):
    """(2 + K) / (2 - K): the jitter transfer at half the sampling rate (the thesis' equation 3.17)."""
    _check_k(k)
    return (2.0 + k) / (2.0 - k)


def h_mag(k, f_hz, period_s):
    """|H(e^{j 2 pi f T})|."""
    z = np.exp(1j * 2 * np.pi * np.asarray(f_hz, dtype=float) * period_s)
    return np.abs(k / (z - 1.0 + k))


def e_of(k, f_hz, period_s):
    """E(e^{j 2 pi f T}) = 1 - H (complex)."""
    z = np.exp(1j * 2 * np.pi * np.asarray(f_hz, dtype=float) * period_s)
    return (z - 1.0) / (z - 1.0 + k)


def bandwidth_hz(k, period_s):
    """The closed-loop -3 dB frequency of H(z) (Hz).

    |H(e^{j theta})|^2 = K^2 / (1 + (1-K)^2 - 2 (1-K) cos theta) = 1/2 gives
        cos theta_3dB = (1 + (1 - K)^2 - 2 K^2) / (2 (1 - K)),   f_3dB = theta_3dB / (2 pi T);
    for small K, theta_3dB ~ K, i.e. f_3dB ~ K / (2 pi T). For K >= 0.828 the loop stays above -3 dB up to half the
    sampling rate and there is no -3 dB point: returns math.inf (a bandwidth beyond any limit).
    """
    _check_k(k)
    if not (math.isfinite(period_s) and period_s > 0):
        raise ParamsError(f"bandwidth_hz: period {period_s!r} must be positive")
    if k >= K_NO_3DB:
        return math.inf
    c = (1.0 + (1.0 - k) ** 2 - 2.0 * k * k) / (2.0 * (1.0 - k))
    c = min(1.0, max(-1.0, c))
    return math.acos(c) / (2.0 * math.pi * period_s)


def bandwidth_numeric_hz(k, period_s, points=20001):
    """The same -3 dB frequency from control's frequency response of closed_loop (a check of bandwidth_hz)."""
    sys = closed_loop(k, period_s)
    w = np.linspace(1e-6, math.pi / period_s, points)
    mag = np.abs(np.asarray(sys(np.exp(1j * w * period_s)))).ravel()
    below = np.nonzero(mag < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0:
        return math.inf
    i = below[0]
    # linear interpolation between the last point above and the first below
    w0, w1, m0, m1 = w[i - 1], w[i], mag[i - 1], mag[i]
    wc = w0 + (m0 - 1.0 / math.sqrt(2.0)) * (w1 - w0) / (m0 - m1)
    return wc / (2.0 * math.pi)


def time_constant_cycles(k):
    """The exponential settling of a first-order sampled loop: e[n] = (1 - K)^n e[0], tau = -1 / ln(1 - K) cycles."""
    _check_k(k)
    if k >= 1.0:
        raise ParamsError(f"K = {k}: the error alternates in sign (K >= 1); no exponential time constant")
    return -1.0 / math.log(1.0 - k)


def loop_k(params, band, vctl, icp_code):
    """K at a band, vctl and pump code of a corner: I_CP(code, vctl) K_DL(band, vctl) / C1."""
    return gain_per_cycle(params.icp(icp_code, vctl), params.kdl(band, vctl), params.c1_f)


def lock_point(params, band, period_s, iterations=4, code=None):
    """The vctl at which the band locks a period T (D - T = offset(vctl)), within the usable range (the pump's
    compliance at `code` where it was measured), or None."""
    if params.offset_vctl_v is None:
        return params.lock_vctl(band, period_s + params.offset_s, code)
    v = params.vmid_v
    for _ in range(iterations):
        v_new = params.lock_vctl(band, period_s + params.offset(v), code)
        if v_new is None:
            return None
        v = v_new
    return v


def supply_sensitivity_at(params, band, vctl):
    """(line_s_per_v, buf_s_per_v) at a band and vctl, from the measured rows (supply_table) or the scalar figures.

    A capacitor-tuned line's delay moves with the supply in proportion to itself (D = 8 ln2 R_eff C, and the supply
    acts on R_eff), so a row that gives its delay (delay_s) is used as a fraction: the line's part at (band, vctl) is
    the largest measured |S_line / D| times D(band, vctl), with that row's sign. The buffers' part is the largest
    measured |S_buf|, where S_buf is a row's uncorrected_s_per_v when it gives one (the whole path outside the loop:
    the input stage and the last tap's buffer, as meas.supply's tap less line), else its buf_s_per_v. Rows without
    delay_s, or the scalar figures, are used as they stand (the largest). ParamsError when nothing was measured."""
    rows = params.supply_table or []
    if rows:
        buf = max((r.get("uncorrected_s_per_v", r["buf_s_per_v"]) for r in rows), key=abs)
        frac = [r for r in rows if r.get("delay_s")]
        if frac:
            r = max(frac, key=lambda r: abs(r["line_s_per_v"] / r["delay_s"]))
            return r["line_s_per_v"] / r["delay_s"] * params.delay(band, vctl), buf
        return max((r["line_s_per_v"] for r in rows), key=abs), buf
    if params.line_s_per_v is None or params.buf_s_per_v is None:
        raise ParamsError("no supply sensitivity in the parameters (line_s_per_v and buf_s_per_v)")
    return params.line_s_per_v, params.buf_s_per_v


def ripple_jitter_pp(params, band, vctl, ripple_vpp=0.02, f_rip=5e6, period_s=None, icp_code=None, k=None,
                     table=None):
    """Deterministic jitter at the last tap, peak to peak (s), for a sinusoidal supply ripple.

    A ripple of amplitude A = ripple_vpp / 2 at f_rip moves the line's delay by S_line A and the phase buffers' by
    S_buf A, in phase (a 5 MHz ripple is quasi-static for both). The loop corrects the line's part through the
    error transfer E = 1 - H at f_rip; the buffers' part is outside the loop and stays:
        jitter_pp = 2 A | S_line E(e^{j 2 pi f_rip T}) + S_buf |.
    K comes from k, or from the pump code icp_code, or from the trim table's code for the band (table: a list of
    16 codes, e.g. model.trim.load_table(...)).
    """
    if period_s is None or not period_s > 0:
        raise ParamsError("ripple_jitter_pp: the reference period period_s is needed")
    if k is None:
        if icp_code is None:
            if table is None:
                raise ParamsError("ripple_jitter_pp: give k, icp_code or the trim table")
            icp_code = table[int(band)]
        k = loop_k(params, band, vctl, icp_code)
    s_line, s_buf = supply_sensitivity_at(params, band, vctl)
    amp = ripple_vpp / 2.0
    e = complex(e_of(k, f_rip, period_s))
    return 2.0 * amp * abs(s_line * e + s_buf)
