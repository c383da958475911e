"""The sampled z-domain loop of patap, written as its equations.

After 'A 4-GHz SiGe HBT DLL, Configurable for Skew Cancellation, Multiphase Clocking and Frequency Synthesizing
Applications', section 3.2 (discrete-time model) and section 3.1 (the s-domain noise transfers):

  detector + pump gain per cycle  K_PD_CPz = K_PD / C_vctl: volts on vctl per second of time error, each cycle (the
                                  thesis' equation 3.13, I_cp T_ref / (2 pi C_p) per radian of phase; a radian is
                                  T_ref / 2 pi of time). K_PD is the charge that the detector and pump deliver per
                                  second of error (detector_gain): I_CP for an ideal pump, the detector bench's
                                  measured charge per second where the corner has it; C_vctl is the whole
                                  capacitance on vctl (vctl_capacitance): C1, plus the line's fine-tune capacitors
                                  where the corner has them measured
  line gain                        K_VCDL  = K_DL = |dD/dvctl| (s/V)
  offset slope                     the detector's static offset moves with vctl (offset_slope, d offset/d vctl,
                                   zero where one offset was measured); the detector acts on D - T - offset(vctl),
                                   whose slope against vctl is -(K_DL + d offset/d vctl)
  loop constant                    K = K_PD (K_DL + d offset/d vctl) / C_vctl   (loop_k: time error -> time
                                   correction per cycle); for an ideal pump, one offset and C1 alone, the thesis'
                                   K = I_CP K_DL / C1
  closed loop, one cycle of loop delay (m = 1, the thesis' equation 3.15):
      H(z) = theta_out / theta_in = K / (z - 1 + K) = K z^-1 / (1 - (1 - K) z^-1)
  error (line-disturbance) transfer, the high-pass of the thesis' equation 3.12 in sampled form:
      E(z) = 1 - H(z) = (z - 1) / (z - 1 + K)
  jitter transfer of a DLL whose output is derived from its input (the thesis' equation 3.16):
      J(z) = ((1 + K) z - 1) / (z - (1 - K)),  peaking at z = -1: (2 + K) / (2 - K)  (equation 3.17)

Here the phase is in seconds of time error (the charge per cycle is K_PD x e, not I_CP / 2 pi per radian), so K is
K_PD K_DL / C_vctl with K_DL in s/V: the same constant, written in time. The cycle plant (model.plant) takes the
same factors cycle by cycle: pump_charge for the charge of a cycle, vctl_capacitance for the capacitance it lands
on.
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


def detector_gain(params, icp_code, vctl=None):
    """K_PD (C/s): the charge that the detector and pump deliver into vctl per second of time error, at a pump code.

    Where the corner's detector bench measured it (Params.kpd_c_per_s at pump code Params.kpd_code, the slope of
    the net charge per cycle against the phase shift at fixed vctl), it is scaled to the code by the pump's static
    currents:  K_PD(code) = kpd x I_CP(code, vctl) / I_CP(kpd_code, vctl). Otherwise it is the pump's static
    current, K_PD = I_CP(code, vctl): the thesis' charge per cycle I_cp x e (section 3.2)."""
    icp = params.icp(icp_code, vctl)
    kpd, kcode = getattr(params, "kpd_c_per_s", None), getattr(params, "kpd_code", None)
    if kpd is None or kcode is None:
        return icp
    return kpd * icp / params.icp(kcode, vctl)


def detector_ratio(params, icp_code, vctl=None):
    """K_PD / I_CP at a code: the share by which the detector's charge per second of error exceeds the pump's static
    current (1 where the detector's gain was not measured)."""
    return detector_gain(params, icp_code, vctl) / params.icp(icp_code, vctl)


def vctl_capacitance(params, vctl):
    """C_vctl (F): the capacitance that the pump's charge lands on at vctl: Params.c_vctl(vctl) where the parameter
    set gives it (C1 plus the line's measured fine-tune capacitance), else C1 (Params.c1_f)."""
    fn = getattr(params, "c_vctl", None)
    if callable(fn):
        c = float(fn(vctl))
        if not (math.isfinite(c) and c > 0):
            raise ParamsError(f"the capacitance on vctl at {vctl} V is {c!r}: must be positive")
        return c
    return params.c1_f


def offset_slope(params, vctl):
    """d offset / d vctl (s/V) at vctl: the slope of the measured offset table (Params.offset_vctl_v,
    offset_s_table; linear between its points, the end segments beyond them), 0 where one offset was measured."""
    xs, ys = getattr(params, "offset_vctl_v", None), getattr(params, "offset_s_table", None)
    if xs is None or ys is None or len(xs) < 2:
        return 0.0
    j = int(np.clip(np.searchsorted(xs, vctl) - 1, 0, len(xs) - 2))
    return float((ys[j + 1] - ys[j]) / (xs[j + 1] - xs[j]))


def pump_charge(params, icp_code, vctl, e_s):
    """The charge (C) that one cycle's detector error e_s (s, the error less the offset; > 0: the line too slow, up)
    puts on vctl: the up or the down current at vctl (Params.icp_up_dn) times e_s, times the detector's ratio
    K_PD / I_CP (detector_ratio). Its slope against e_s is detector_gain where up and down are equal."""
    i_up, i_dn = params.icp_up_dn(icp_code, vctl)
    return (i_up if e_s > 0 else i_dn) * e_s * detector_ratio(params, icp_code, vctl)


def loop_k(params, band, vctl, icp_code):
    """The loop constant K at a band, vctl and pump code of a corner (the thesis' section 3.2, in time):

        K = K_PD(code, vctl) x (K_DL(band, vctl) + d offset/d vctl) / C_vctl(vctl)

    detector_gain, Params.kdl, offset_slope and vctl_capacitance give the four factors; with an ideal pump, one
    offset and C1 alone it is I_CP K_DL / C1 (gain_per_cycle)."""
    slope = params.kdl(band, vctl) + offset_slope(params, vctl)
    if not slope > 0:
        raise ParamsError(f"band {band} at {vctl} V: K_DL + d offset/d vctl = {slope!r} s/V is not positive (the "
                          "detector's error would not fall as the loop corrects)")
    return gain_per_cycle(detector_gain(params, icp_code, vctl), slope, vctl_capacitance(params, vctl))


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


def ripple_tap_per_volt(k, f_rip, period_s, s_line, s_out, kdl, sigma=0.0, kdl_in=0.0):
    """The last tap's time against the clock input per volt of a supply ripple at f_rip (s/V, complex), with the
    two terms that the row's formula (ripple_jitter_pp) leaves out:

        tap / v = S_out + S_line [E + H (sigma - kdl_in) / G],   G = kdl + sigma,

    kdl = |dD/dvctl| of the line (s/V), sigma = d offset / d vctl (s/V, signed: the detector's static offset
    against vctl, so that the loop's equilibrium D - T = offset(vctl) moves as vctl follows the ripple),
    kdl_in = |d/d vctl| of the reference path ck -> phb0 (the input stage is a line stage on the same vctl, so the
    loop's correction moves it too). The loop moves vctl by H S_line v / G; the line then leaves
    S_line v - kdl H S_line v / G = S_line v (E + H sigma / G) and the reference path S_out v - kdl_in H S_line v / G.
    With sigma = kdl_in = 0 it is S_out + S_line E, the row's formula. K is the loop constant a cycle (loop_k, which
    has G in it where the parameters hold an offset table)."""
    g = kdl + sigma
    if not g > 0:
        raise ParamsError(f"ripple_tap_per_volt: K_DL + sigma = {g!r} s/V is not positive")
    e = complex(e_of(k, f_rip, period_s))
    h = 1.0 - e
    return s_out + s_line * (e + h * (sigma - kdl_in) / g)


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
