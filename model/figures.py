"""The model's figures at one corner: bandwidth after trim, supply-ripple jitter, cold start.

Each is the sampled loop of 'A 4-GHz SiGe HBT DLL, Configurable for Skew Cancellation, Multiphase Clocking and
Frequency Synthesizing Applications', section 3.2 (model.loop), on the corner's block measurements (model.params):
  bandwidth: for every input rate and every band whose fine-tune range within the pump's compliance reaches T, the
             lock vctl (D - T = offset), K_DL there, the trim code of the rate's class and the band (both classes'
             codes at a class edge, which may be given either: model.trim), K = model.loop.loop_k, f_3dB of H(z)
  ripple:    at every one of those lock points, the line's supply sensitivity through E = 1 - H at the ripple's
             frequency plus the buffers' (uncorrected); the worst
  cold start: model.sequencer.cold_start at each rate (with the rate code that model.trim.rate_code gives it); the
             slowest
  room:      at each cold start's lock point, its vctl's distance to the nearer end of its pump code's compliance, and
             the vctl excursion that the supply ripple asks there (the loop moves vctl to cancel the line's part of
             the ripple: amplitude A |S_line| |H(f_rip)| / K_DL); the least room less that excursion
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from model.loop import bandwidth_hz, h_mag, lock_point, loop_k, ripple_jitter_pp, supply_sensitivity_at
from model.params import N_BANDS
from model.sequencer import cold_start
from model.trim import expand_table, index, rate_codes

RATES_HZ = tuple(np.round(np.arange(3.2e9, 4.8e9 + 1.0, 0.1e9), 3))
COLD_RATES_HZ = (3.2e9, 3.6e9, 4.0e9, 4.4e9, 4.8e9)


@dataclass
class LockPoint:
    f_in_hz: float
    band: int
    vctl: float
    kdl_s_per_v: float
    code: int
    icp_a: float
    k: float
    bw_hz: float
    k_over_2pit_hz: float
    rate_code: int | None = None      # the rate code whose table line gave the pump code


def lock_points(params, table, rates_hz=RATES_HZ):
    """Every (rate, band) that locks, with its loop constant and bandwidth after trim. table: the 64 codes of
    rtl/icp_trim.memh (or 16, a band-only table: model.trim.expand_table). A rate on a class edge gives a point for
    each code it may be given (one where both codes are equal)."""
    tab = expand_table(table)
    out = []
    for f in rates_hz:
        t = 1.0 / f
        for band in range(N_BANDS):
            seen = set()
            for rc in rate_codes(f):
                code = tab[index(rc, band)]
                if code in seen:
                    continue
                seen.add(code)
                v = lock_point(params, band, t, code=code)
                if v is None:
                    continue
                icp = params.icp(code, v)
                kdl = params.kdl(band, v)
                k = loop_k(params, band, v, code)
                bw = bandwidth_hz(k, t) if 0 < k < 2 else math.inf
                out.append(LockPoint(f, band, v, kdl, code, icp, k, bw, k / (2 * math.pi * t), rc))
    return out


def uncovered_rates(params, rates_hz=RATES_HZ, table=None):
    """Rates that no band locks (with the trim table's codes' compliance where given, for every rate code the rate
    may be given): the bandwidth row cannot be judged there, and the range rows fail."""
    if table is None:
        return [f for f in rates_hz if all(lock_point(params, b, 1.0 / f) is None for b in range(N_BANDS))]
    tab = expand_table(table)
    return [f for f in rates_hz
            if any(all(lock_point(params, b, 1.0 / f, code=tab[index(rc, b)]) is None for b in range(N_BANDS))
                   for rc in rate_codes(f))]


def bandwidth_extremes(points):
    """(least, greatest) lock point by bandwidth; ValueError when there is none."""
    if not points:
        raise ValueError("no band locks any input rate: no bandwidth to judge")
    lo = min(points, key=lambda p: p.bw_hz)
    hi = max(points, key=lambda p: p.bw_hz)
    return lo, hi


def ripple_worst(params, points, ripple_vpp=0.02, f_rip=5e6):
    """(jitter pp in s, the lock point) of the worst lock point."""
    if not points:
        raise ValueError("no lock point: no ripple jitter to judge")
    best = None
    for p in points:
        j = ripple_jitter_pp(params, p.band, p.vctl, ripple_vpp, f_rip, 1.0 / p.f_in_hz, k=p.k)
        if best is None or j > best[0]:
            best = (j, p)
    return best


def cold_starts(params, table, rates_hz=COLD_RATES_HZ, seed=1):
    """model.sequencer.cold_start at each rate; returns the list and the slowest. A failure (no LOCKED state, or a
    LOCKED state with the loop not holding its lock point) counts as the slowest."""
    res = [cold_start(params, f, table, seed=seed) for f in rates_hz]
    slowest = max(res, key=lambda r: math.inf if (r.lock_time_s is None or not r.ok) else r.lock_time_s)
    return res, slowest


@dataclass
class Room:
    f_in_hz: float
    band: int
    code: int
    vctl: float
    room_v: float          # distance to the nearer end of the code's compliance (V; negative: outside it)
    ripple_v: float        # the ripple's vctl amplitude there (V)

    @property
    def after_ripple_v(self):
        return self.room_v - self.ripple_v


def compliance_room(params, results, ripple_vpp=0.02, f_rip=5e6):
    """(every Room, the least by room_v less ripple_v) over the cold starts that locked and held (results of
    cold_starts). ValueError when none did."""
    rooms = []
    for r in results:
        if not r.ok:
            continue
        lo, hi = params.vctl_range(r.icp)
        v = r.final_vctl
        k = loop_k(params, r.band, v, r.icp)
        s_line, _ = supply_sensitivity_at(params, r.band, v)
        amp = ripple_vpp / 2.0 * abs(s_line) * float(h_mag(k, f_rip, 1.0 / r.f_in_hz)) / abs(params.kdl(r.band, v))
        rooms.append(Room(r.f_in_hz, r.band, r.icp, v, min(v - lo, hi - v), amp))
    if not rooms:
        raise ValueError("no cold start locked and held: no lock point to measure the room of")
    return rooms, min(rooms, key=lambda x: x.after_ripple_v)
