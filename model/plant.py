"""The cycle plant: patap's analog loop, one reference cycle at a time (for cold start, the logic bench, the step).

Each call of Plant.cycle is one reference period T, with the control levels that the logic holds in it:
  line:      D = D(band, vctl) from the corner's measured delay table (the line is dead while en = 0)
  detector:  e = D - T - phase - offset, limited to the PFD's range |e| < T - t_reset
             (phase: a step of the reference against the line's input; offset: the detector + pump static offset,
             so the loop settles at D - T - phase = offset)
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

Samplers (doc/blocks.md, 'The samplers' pattern'): at the reference's rising edge, tap k = 2, 4, 6, 8 holds the clock
as it was k D / 8 earlier; with the clock high for the first half period, tap k reads 1 where frac((k D / 8 -
phase) / T) lies in (1/2, 1), else 0. Within aperture_s of a decision edge a real sampler may read either way: the
plant draws the bit from a seeded numpy generator.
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


class Plant:
    def __init__(self, params, f_in_hz, vctl0=None, phase_step_s=0.0, aperture_s=DEFAULT_APERTURE_S, seed=1):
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
        self.band = 0
        self.icp_code = 0
        self.en = 0
        self.cycles = 0
        self.delay_s = math.nan
        self.error_s = math.nan       # D - T - phase of the last cycle: the line's time error against the reference
        self.pfd_error_s = 0.0        # what the detector acted on (error less offset, limited to its range)
        self.preset_tau_assumed = params.preset_tau_s is None
        self.pfd_reset_assumed = params.pfd_reset_s is None

    # ---- settings -----------------------------------------------------------------------------------------
    def set_rate(self, f_in_hz):
        if not (math.isfinite(f_in_hz) and f_in_hz > 0):
            raise ParamsError(f"input rate {f_in_hz!r} must be positive")
        self.f_in_hz = float(f_in_hz)
        self.period_s = 1.0 / self.f_in_hz

    def step_phase(self, ps):
        """Step the reference's phase against the line's input by ps picoseconds (positive: reference later)."""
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
            self.error_s = self.delay_s - self.period_s - self.phase_s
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
            dq = pump_charge(p, self.icp_code, self.vctl, e)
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
    def samplers(self):
        """(t2, t4, t6, t8) as read at the reference's rising edge (smp0..smp3); all 0 while the line is off."""
        if not self.en:
            return (0, 0, 0, 0)
        d = self.params.delay(self.band, self.vctl)
        out = []
        for k in TAPS:
            x = (k * d / 8.0 - self.phase_s) / self.period_s     # tap k's lag in periods
            frac = x - math.floor(x)
            edge_dist_s = abs(2.0 * x - round(2.0 * x)) * self.period_s / 2.0
            if edge_dist_s < self.aperture_s:
                out.append(int(self.rng.integers(0, 2)))
            else:
                out.append(1 if 0.5 < frac < 1.0 else 0)
        return tuple(out)
