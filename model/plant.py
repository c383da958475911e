"""The cycle plant: patap's analog loop, one reference cycle at a time (for cold start, the logic bench, the step).

Each call of Plant.cycle is one reference period T, with the control levels that the logic holds in it:
  line:      D = D(band, vctl) from the corner's measured delay table (the line is dead while en = 0)
  detector:  e = D - T - phase - offset, limited to the PFD's range |e| < T - t_reset
             (phase: an offset of the PFD's reference pref against the line's input, the step bench's stimulus,
             which the samplers do not see; offset: the detector + pump static offset, so the loop settles at
             D - T - phase = offset)
  pump:      if cp_en and not lf_rst: vctl += Q(icp, vctl, e) / C_vctl(vctl), clipped to the pump's compliance
             (at the code icp where it was measured); Q = I(icp, sign of e) x e x K_PD / I_CP, the up or down
             current times the error, scaled by the detector's measured charge per second of error against the
             pump's static current (model.loop.pump_charge), and C_vctl the capacitance on vctl, C1 plus the line's
             fine-tune capacitors where measured (model.loop.vctl_capacitance): the factors of model.loop.loop_k
  preset:    if lf_rst: vctl -> vmid with the preset's time constant (lf's switch from rbias's vmid)
This is the first-order sampled loop of 'A 4-GHz SiGe HBT DLL, Configurable for Skew Cancellation, Multiphase
Clocking and Frequency Synthesizing Applications', section 3.2: D[n+1] - T = (1 - K)(D[n] - T) near lock, with
K = K_PD (K_DL + d offset/d vctl) / C_vctl (model.loop.loop_k; the thesis' I_CP K_DL / C1 for an ideal pump, one
offset and C1 alone).

Detector pairing: the PFD compares the line's edge with the reference edge n periods back (n = 1 normally), so the
error it sees is D - n T - phase. Where that error leaves the PFD's range (|e| > T - t_reset) the edge is paired
with the neighbouring reference edge instead: n rises by one above the range and falls by one below it (never under
0). A start at n = 2 is the two-period false lock; n = 0 (the line's edge paired with the edge that launched it,
stable only while D < T - t_reset) is the zero-period pairing, which drives the line to its fast rail.

Samplers (doc/blocks.md, 'The samplers' pattern' and 'Lock detection'): at the rising edge of
their clock, tap k = 2, 4, 6, 8 holds the clock as it was k D / 8 earlier. In the macro the samplers are clocked by
refs, which comes from ref_p / ref_n through the matched stage xrin, and patap ties ref_p / ref_n to the input clock
ck_p / ck_n, while the PFD's reference pref is phb0; the step bench drives pref alone from its own source and keeps
ref_p / ref_n on the clock. phase_s is exactly that pref offset (the PFD's reference against the line's input), so
it moves the detector's error and never the samplers: they read the line's delay against the period only. Each
sampler has a time offset tau_k (its tap's edge at the sampler against its clock; positive = later) and a duty d_k
(the share of the period that the tap reads 1 in the ideal case: 0.5); tap k reads 1 where frac(x) lies in
(1 - d_k, 1), x = (k D / 8 + tau_k) / T. The defaults (tau = 0, d = 0.5) are the ideal plant; straddle_samplers
gives the straddle of the transistors from a corner's two measured thresholds. Within aperture_s of either decision
edge (frac(x) = 0 or 1 - d_k) a real sampler may read either way: the plant draws the bit from a seeded numpy
generator. A stuck sampler (stuck = {k: value}) reads its value whatever the line.
"""
from __future__ import annotations

import math

import numpy as np

from model.loop import pump_charge, vctl_capacitance
from model.params import ParamsError

TAPS = (2, 4, 6, 8)          # smp0..smp3
DEFAULT_APERTURE_S = 5e-12
DEFAULT_PFD_RESET_S = 30e-12  # used only where the corner's file gives no measured reset time
PRESET_CYCLES_DEFAULT = 4.0   # preset time constant in cycles where none was measured ('within a few cycles')
IDEAL_TAU_S = (0.0, 0.0, 0.0, 0.0)
IDEAL_DUTY = (0.5, 0.5, 0.5, 0.5)


def straddle_samplers(period_s, t8_long_s, t4_short_s):
    """(tau, duty) of the straddle plant at period T from a corner's two measured thresholds (the samplers'
    thresholds file, tests/cases/sampler_thresholds.json, made from closed transistor loops): t8 decides t8_long_s
    long of the PFD's zero, so tau_8 = -t8_long_s (its decision at D = T + t8_long_s); t4 decides t4_short_s short
    of it, so d_4 = 1/2 + t4_short_s / (2 T), which puts t4's threshold D4 = 2 (1 - d_4) T at T - t4_short_s; t2 and
    t6 ideal. Both figures are required (no default stands for a measurement); each must be positive (the pair
    straddles the lock point) and below T / 3 (each threshold inside the lock window, 2T/3 < D < 4T/3)."""
    if not (isinstance(period_s, (int, float)) and math.isfinite(period_s) and period_s > 0):
        raise ParamsError(f"period {period_s!r} must be positive")
    for name, v in (("t8_long_s", t8_long_s), ("t4_short_s", t4_short_s)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) \
                or not 0.0 < v < period_s / 3.0:
            raise ParamsError(f"{name} {v!r}: a time between 0 and T / 3 = {period_s / 3.0!r} s expected")
    return (0.0, 0.0, 0.0, -float(t8_long_s)), (0.5, 0.5 + float(t4_short_s) / (2.0 * period_s), 0.5, 0.5)


def _four(name, val, lo, hi):
    try:
        out = tuple(float(v) for v in val)
    except (TypeError, ValueError):
        raise ParamsError(f"{name} {val!r}: four numbers expected") from None
    if len(out) != 4 or not all(math.isfinite(v) and lo <= v <= hi for v in out):
        raise ParamsError(f"{name} {val!r}: four numbers within [{lo}, {hi}] expected")
    return out


def blend_params(a, b, w):
    """The parameter set a share w of the way from set a to set b (0: a, 1: b): every number, and every list or
    table of the same shape, linearly between them (the line's delay, the pump's currents and compliance, the
    offsets and the capacitances); a field whose shape differs between the two (or that one of them lacks) is a's
    below w = 1/2 and b's from it. For a slow drift between two measured corners (temperature at one supply)."""
    from model.params import Params
    if not (isinstance(w, (int, float)) and math.isfinite(w) and 0.0 <= w <= 1.0):
        raise ParamsError(f"blend weight {w!r}: 0..1 expected")

    def mix(x, y):
        if isinstance(x, bool) or isinstance(y, bool):
            return x if w < 0.5 else y
        if isinstance(x, (int, float)) and isinstance(y, (int, float)):
            if isinstance(x, int) and isinstance(y, int):
                return x if w < 0.5 else y     # integers are codes (kpd_code): never between two codes
            return (1.0 - w) * x + w * y
        if isinstance(x, list) and isinstance(y, list) and len(x) == len(y):
            return [mix(u, v) for u, v in zip(x, y)]
        if isinstance(x, dict) and isinstance(y, dict) and set(x) == set(y):
            return {k: mix(x[k], y[k]) for k in x}
        return x if w < 0.5 else y

    da, db = a.to_dict(), b.to_dict()
    out = {k: mix(da[k], db.get(k)) for k in da}
    out["corner"] = f"{a.corner}~{b.corner}@{w:.3f}"
    out["source"] = {"blend": [a.corner, b.corner, w]}
    return Params(**out)


class Plant:
    def __init__(self, params, f_in_hz, vctl0=None, phase_step_s=0.0, aperture_s=DEFAULT_APERTURE_S, seed=1,
                 tau_s=IDEAL_TAU_S, duty=IDEAL_DUTY, pairing=1, stuck=None, pump_scale=1.0):
        """tau_s, duty: each sampler's time offset (s) and duty, (t2, t4, t6, t8); pairing: the detector's n at the
        start (0, 1 or 2); stuck: {tap index 0..3: 0 or 1}, samplers that read a constant; pump_scale: the pump's
        currents times this (0: a dead pump)."""
        self.params = params
        self.set_rate(f_in_hz)
        lo, hi = params.vctl_v[0], params.vctl_v[-1]
        v = params.vmid_v if vctl0 is None else float(vctl0)
        if not math.isfinite(v):
            raise ParamsError(f"vctl0 {vctl0!r} is not a number")
        self.vctl = min(max(v, lo), hi)      # the filter's start, within the measured delay table
        self.phase_s = float(phase_step_s)
        self.aperture_s = float(aperture_s)
        self.rng = np.random.default_rng(seed)
        self.tau_s = _four("tau_s", tau_s, -1e-9, 1e-9)
        self.duty = _four("duty", duty, 0.0, 1.0)
        if not all(0.0 < d < 1.0 for d in self.duty):
            raise ParamsError(f"duty {duty!r}: each strictly between 0 and 1")
        if isinstance(pairing, bool) or pairing not in (0, 1, 2):
            raise ParamsError(f"pairing {pairing!r}: 0, 1 or 2 expected")
        self.pairing = int(pairing)
        self.slips = 0                # pairing moves since the start
        self.stuck = {}
        for k, val in dict(stuck or {}).items():
            if isinstance(k, bool) or k not in (0, 1, 2, 3) or val not in (0, 1) or isinstance(val, bool):
                raise ParamsError(f"stuck {stuck!r}: {{tap index 0..3: 0 or 1}} expected")
            self.stuck[int(k)] = int(val)
        if not (isinstance(pump_scale, (int, float)) and math.isfinite(pump_scale) and pump_scale >= 0):
            raise ParamsError(f"pump_scale {pump_scale!r}: a number >= 0 expected")
        self.pump_scale = float(pump_scale)
        self.band = 0
        self.icp_code = 0
        self.en = 0
        self.cycles = 0
        self.delay_s = math.nan
        self.error_s = math.nan       # D - n T - phase of the last cycle: the line's time error as the PFD pairs it
        self.pfd_error_s = 0.0        # what the detector acted on (error less offset, limited to its range)
        self.preset_tau_assumed = params.preset_tau_s is None
        self.pfd_reset_assumed = params.pfd_reset_s is None

    # ---- settings -----------------------------------------------------------------------------------------
    def set_rate(self, f_in_hz):
        if not (math.isfinite(f_in_hz) and f_in_hz > 0):
            raise ParamsError(f"input rate {f_in_hz!r} must be positive")
        self.f_in_hz = float(f_in_hz)
        self.period_s = 1.0 / self.f_in_hz

    def set_params(self, params):
        """Another parameter set from this cycle on (a drift: blend_params); vctl stays where it is."""
        self.params = params

    def step_phase(self, ps):
        """Step the PFD's reference (pref) against the line's input by ps picoseconds (positive: pref later); the
        samplers' clock stays on the input clock (see the module text)."""
        self.phase_s += ps * 1e-12

    def step_phase_s(self, s):
        """The same step in seconds."""
        self.phase_s += s

    @property
    def preset_tau_s(self):
        tau = self.params.preset_tau_s
        return tau if tau is not None else PRESET_CYCLES_DEFAULT * self.period_s

    @property
    def pfd_range_s(self):
        t_rst = self.params.pfd_reset_s if self.params.pfd_reset_s is not None else DEFAULT_PFD_RESET_S
        return max(self.period_s - t_rst, 0.0)

    # ---- one cycle ----------------------------------------------------------------------------------------
    def line_delay(self, band=None):
        return self.params.delay(self.band if band is None else band, self.vctl)

    def _pair(self, delay_s):
        """The detector's pairing for this cycle's edge: one step towards the reference edge that brings the error
        back into the PFD's range, where it left it; returns D - n T - phase."""
        rng = self.pfd_range_s
        raw = delay_s - self.pairing * self.period_s - self.phase_s
        if raw > rng:
            self.pairing += 1
            self.slips += 1
        elif raw < -rng and self.pairing > 0:
            self.pairing -= 1
            self.slips += 1
        return delay_s - self.pairing * self.period_s - self.phase_s

    def cycle(self, band, icp, cp_en, lf_rst, en):
        """One reference cycle with these control levels (see the module text)."""
        p = self.params
        self.band = p._band(band)
        if isinstance(icp, bool) or int(icp) != icp or not 0 <= int(icp) <= 15:
            raise ParamsError(f"pump code {icp!r}: 0..15 expected")
        self.icp_code = int(icp)
        self.en = 1 if en else 0
        limit = self.pfd_range_s
        if self.en:
            self.delay_s = p.delay(self.band, self.vctl)
            self.error_s = self._pair(self.delay_s)
            e = self.error_s - p.offset(self.vctl)
        else:
            # a dead line gives the PFD reference edges only: up stays on for all of its range
            self.delay_s = math.nan
            self.error_s = math.nan
            e = limit
        e = min(max(e, -limit), limit)
        self.pfd_error_s = e
        lo, hi = p.vctl_range(self.icp_code)
        if lf_rst:
            a = 1.0 - math.exp(-self.period_s / self.preset_tau_s)
            self.vctl += (p.vmid_v - self.vctl) * a
        elif cp_en:
            # e > 0: line too slow -> up -> vctl rises -> less delay
            dq = self.pump_scale * pump_charge(p, self.icp_code, self.vctl, e)
            self.vctl = min(max(self.vctl + dq / vctl_capacitance(p, self.vctl), lo), hi)
        self.cycles += 1

    def run(self, n, band, icp, cp_en=1, lf_rst=0, en=1):
        """n cycles at fixed levels; returns the line's time error of each cycle (s) as an array."""
        out = np.empty(int(n))
        for i in range(int(n)):
            self.cycle(band, icp, cp_en, lf_rst, en)
            out[i] = self.error_s
        return out

    # ---- samplers -----------------------------------------------------------------------------------------
    def tap_reads(self, i, delay_s):
        """Tap index i (0..3: t2, t4, t6, t8) at line delay delay_s with no aperture: 1 where frac(x) lies in
        (1 - d_i, 1)."""
        k = TAPS[i]
        x = (k * delay_s / 8.0 + self.tau_s[i]) / self.period_s     # the line against the period: no pref offset
        frac = x - math.floor(x)
        return 1 if 1.0 - self.duty[i] < frac < 1.0 else 0

    def edge_distance_s(self, i, delay_s):
        """Time at the sampler from tap i's nearer decision edge (frac(x) = 0 or 1 - d_i)."""
        k = TAPS[i]
        x = (k * delay_s / 8.0 + self.tau_s[i]) / self.period_s
        frac = x - math.floor(x)
        e = 1.0 - self.duty[i]
        return min(frac, 1.0 - frac, abs(frac - e)) * self.period_s

    def samplers(self):
        """(t2, t4, t6, t8) as read at the reference's rising edge (smp0..smp3); all 0 while the line is off."""
        if not self.en:
            return (0, 0, 0, 0)
        d = self.params.delay(self.band, self.vctl)
        out = []
        for i in range(4):
            if self.edge_distance_s(i, d) < self.aperture_s:
                bit = int(self.rng.integers(0, 2))
            else:
                bit = self.tap_reads(i, d)
            out.append(self.stuck.get(i, bit))
        return tuple(out)
