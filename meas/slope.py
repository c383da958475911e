"""The loop's restoring slope against vctl on transistors (benches/pump_slope.py): the arithmetic and its decks.

Definitions (sign conventions of meas/pump.py and model/loop.py):
  e          the phase error t_fb - t_ref; e > 0: fb late, the line too slow, up wins and vctl rises
  D(vctl)    the line's delay phb0 -> fb (meas.linesweep.line_delay_table) at the lock band; it falls as vctl rises
  K_DL       -dD/dvctl (s/V), positive
  off(vctl)  the detector's offset: the phase error at which pfd + cp deliver no net charge a cycle with vctl held
             (meas.pump.detector_fit on the charge a cycle at a few shifts, fb late positive)
  S(vctl)    K_DL + d off / d vctl (s/V)
The detector pushes a charge of about K_PD (e - off(vctl)) into vctl a cycle, and e = D(vctl) - T. About an
equilibrium D - T = off, a change dv of vctl changes the next cycle's charge by K_PD (dD/dv - d off/dv) dv =
-K_PD S dv: the loop pulls vctl back only where S > 0 (model.loop.loop_k has the same factor K_DL + d offset/d vctl).

Arithmetic (plain functions on tables, tests/test_pump_slope.py): vctl_grid, derivative, slope_table, least,
lock_points, next_shifts, offset_from_charges, read_period; loop_presets (the loop bench's band and pump code from
spice/loop_presets.inc, its period from benches/loop.sp). Decks: pump_state, detector_point, pump_power.
"""
import os
import re

import numpy as np

from meas.io import MeasError
from meas.spice import DONE_LINE, run_deck

LOOP_DECK = os.path.join("benches", "loop.sp")
SHIFT_STEP_S = 4e-12       # the detector's shifts a point: the predicted offset (to 1 ps) and this far either side
SHIFT_QUANT_S = 1e-12
SHIFT_LIMIT_S = 40e-12     # no offset is searched beyond this (the detector's shifts stay within a quarter period)


def _table(x, y, name, n_min=3):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or x.size != y.size:
        raise MeasError(f"{name}: tables of unequal length or shape")
    if x.size < n_min:
        raise MeasError(f"{name}: {x.size} points, need at least {n_min}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasError(f"{name}: a value is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasError(f"{name}: the vctl points do not increase strictly")
    return x, y


def vctl_grid(lo, hi, step_max=0.03, above=0.0):
    """Points from lo to hi (V), both ends included, equally spaced by the fewest steps of at most step_max, at
    least 3 points; with above > 0, more points at the same step beyond hi, up to hi + above; rounded to 0.1 mV.
    MeasError for lo >= hi, a point outside 0 .. 1 V, a step that is not positive or a negative `above`."""
    try:
        lo, hi, step_max, above = float(lo), float(hi), float(step_max), float(above)
    except (TypeError, ValueError):
        raise MeasError(f"vctl grid: {lo!r}, {hi!r}, {step_max!r}, {above!r} are not numbers") from None
    if not all(np.isfinite([lo, hi, step_max, above])) or not step_max > 0 or above < 0:
        raise MeasError(f"vctl grid: {lo}, {hi}, step {step_max}, above {above} not finite, or the step not "
                        "positive, or above negative")
    if not 0 < lo < hi < 1.0:
        raise MeasError(f"vctl grid: {lo} .. {hi} V is not a range within 0 .. 1 V")
    n = max(2, int(np.ceil((hi - lo) / step_max - 1e-9))) + 1
    step = (hi - lo) / (n - 1)
    m = int(np.floor(above / step + 1e-9))
    out = [round(lo + step * k, 4) for k in range(n + m)]
    if out[-1] >= 1.0:
        raise MeasError(f"vctl grid: {out[-1]} V above the compliance leaves 0 .. 1 V")
    return out


def derivative(x, y):
    """dy/dx at every point of a table (x strictly increasing, at least 3 points): second-order central
    differences inside (numpy.gradient, also on an uneven grid), first-order one-sided at both ends."""
    x, y = _table(x, y, "derivative")
    return np.gradient(y, x, edge_order=1)


def slope_table(vctl, delay_s, offset_s):
    """{"vctl", "delay_s", "offset_s", "doff", "k_dl", "slope"} on one vctl grid: d off / d vctl, K_DL = -dD/dvctl
    and S = K_DL + d off / d vctl (s/V) at each point, from the line's delay and the detector's offset there."""
    v, d = _table(vctl, delay_s, "slope table (delay)")
    _, off = _table(vctl, offset_s, "slope table (offset)")
    k_dl = -derivative(v, d)
    doff = derivative(v, off)
    return {"vctl": v, "delay_s": d, "offset_s": off, "doff": doff, "k_dl": k_dl, "slope": k_dl + doff}


def least(vctl, values):
    """(least value, the vctl where it lies); the lowest vctl among equal values. MeasError for empty or unequal
    tables or a value that is not finite."""
    v, s = _table(vctl, values, "least", n_min=1)
    k = int(np.argmin(s))
    return float(s[k]), float(v[k])


def lock_points(vctl, delay_s, offset_s, period_s):
    """The lock points on the grid: where f = D - T - off changes sign, by linear interpolation, with each one's
    kind: "stable" where f falls through zero as vctl rises (S > 0 there), "unstable" where it rises. A value of
    f that is zero counts as positive. Returns a list of (vctl, kind), lowest first ([] when f keeps one sign)."""
    v, d = _table(vctl, delay_s, "lock points (delay)", n_min=2)
    _, off = _table(vctl, offset_s, "lock points (offset)", n_min=2)
    if not (np.isfinite(period_s) and period_s > 0):
        raise MeasError(f"lock points: period {period_s} s is not positive")
    f = d - period_s - off
    out = []
    for k in range(v.size - 1):
        a, b = f[k], f[k + 1]
        if (a >= 0) != (b >= 0):        # a zero counts as positive: a crossing through a grid point counts once
            out.append((float(v[k] + (v[k + 1] - v[k]) * a / (a - b)), "stable" if b < a else "unstable"))
    return out


def next_shifts(offsets_so_far, vctl_so_far, v_next, step_s=SHIFT_STEP_S, quant_s=SHIFT_QUANT_S):
    """The detector's three shifts (s) at v_next: the offset predicted there (0 with no point yet, the last offset
    with one, the line through the last two beyond that), rounded to quant_s, and step_s either side."""
    n = len(offsets_so_far)
    if n != len(vctl_so_far):
        raise MeasError("next shifts: offsets and vctl points of unequal count")
    if n == 0:
        pred = 0.0
    elif n == 1:
        pred = float(offsets_so_far[0])
    else:
        v1, v2 = float(vctl_so_far[-2]), float(vctl_so_far[-1])
        o1, o2 = float(offsets_so_far[-2]), float(offsets_so_far[-1])
        if v2 == v1:
            raise MeasError("next shifts: two points at one vctl")
        pred = o2 + (o2 - o1) * (float(v_next) - v2) / (v2 - v1)
    if not np.isfinite(pred):
        raise MeasError("next shifts: the predicted offset is not finite")
    c = round(pred / quant_s) * quant_s
    return [c - step_s, c, c + step_s]


def offset_from_charges(charges):
    """The detector's zero crossing from {shift_s: charge a cycle} (meas.pump.detector_fit on every shift), or the
    side where the next shift must go: ("offset", s, gain C/s) or ("below", None, None) when every charge is
    positive (the offset lies below the shifts), ("above", None, None) when every one is negative."""
    from meas.pump import detector_fit
    s = sorted(charges)
    q = [float(charges[x]) for x in s]
    if len(s) < 3:
        raise MeasError(f"detector point: {len(s)} shifts, need at least 3")
    if not np.all(np.isfinite(q)):
        raise MeasError("detector point: a charge is not finite")
    if min(q) > 0:
        return "below", None, None
    if max(q) < 0:
        return "above", None, None
    fit = detector_fit(s, q)
    return "offset", fit["offset_s"], fit["charge_per_s"]


# ---- the loop bench's presets: spice/loop_presets.inc (the one source), and loop.sp's period ----

_PERIOD = re.compile(r"^\.param\s+period\s*=\s*(\S+)\s*$", re.M)
_SUFFIX = {"p": 1e-12, "n": 1e-9, "f": 1e-15}


def read_period(text):
    """The loop deck's period (s) from its one `.param period = N[p|n|f]` line. MeasError otherwise."""
    found = _PERIOD.findall(text)
    if len(found) != 1:
        raise MeasError(f"the loop deck holds {len(found)} lines that set period: one expected")
    m = re.fullmatch(r"([-+0-9.eE]+)([pnf]?)", found[0])
    if not m:
        raise MeasError(f"the loop deck's period {found[0]!r} is not a number")
    p = float(m.group(1)) * _SUFFIX.get(m.group(2), 1.0)
    if not 100e-12 <= p <= 1e-9:
        raise MeasError(f"loop presets: the period {p} s is outside 100 ps .. 1 ns")
    return p


def loop_presets(root, header):
    """(band, pump code, period_s) of the loop bench at the run's corner and wire load: the band and code from the
    generated spice/loop_presets.inc that benches/loop.sp includes (tools/loop_presets.py's reader, at the header's
    cscale, temperature and cwire), the period from loop.sp's own line."""
    from tools.loop_presets import PresetsError, preset_at_header
    path = os.path.join(root, LOOP_DECK)
    if not os.path.isfile(path):
        raise MeasError(f"loop presets: no {path}")
    with open(path, encoding="utf-8", errors="replace") as fh:
        period = read_period(fh.read())
    try:
        pre = preset_at_header(header, path=os.path.join(root, "spice", "loop_presets.inc"))
    except PresetsError as exc:
        raise MeasError(f"the loop bench's presets: {exc}") from None
    return pre.band, pre.code, period


# ---- the pump's state and the detector at one vctl point ----

def pump_state(folder, code, v, name, fallback=None, netlist=None, header=None):
    """meas.pump.pump_currents at one code and vctl with state_at: {"state", "i_up", "i_dn"}. Where the operating
    point does not solve from nothing (it has not always, doc/failures/ripple-blocks-pump-op-and-cold-run.md), the
    same deck with `fallback` (a vctl that solved) first, whose solution the point's operating point starts
    from; MeasError when that fails too or no fallback is given."""
    from meas.pump import pump_currents
    try:
        cur = pump_currents(folder, [code], [v], name=name, state_at=(code, 0), netlist=netlist, header=header)
        return {"state": cur["state"], "i_up": cur["i_up"][0][0], "i_dn": cur["i_dn"][0][0], "from": None}
    except MeasError:
        if fallback is None or fallback == v:
            raise
    cur = pump_currents(folder, [code], [fallback, v], name=f"{name}_b", state_at=(code, 1), netlist=netlist,
                        header=header)
    return {"state": cur["state"], "i_up": cur["i_up"][0][1], "i_dn": cur["i_dn"][0][1], "from": fallback}


def detector_charge(folder, v, code, shift_s, state, period_s, name, settle_cycles, meas_cycles, tstep_s,
                    pump_supply=False, netlist=None, header=None):
    """One detector run (meas.pump.detector_body from the pump's state): the charge a cycle (C), and with
    pump_supply the pump cell's supply power (W) over the measured cycles: (charge, power or None)."""
    from meas.pump import detector_body
    body = detector_body(v, code, shift_s, period_s=period_s, settle_cycles=settle_cycles, meas_cycles=meas_cycles,
                         overlap=False, ic=state, tstep_s=tstep_s, pump_supply=pump_supply)
    need = ("qcyc", "p_cp") if pump_supply else ("qcyc",)
    vals, _ = run_deck(name, body, folder=folder, need=need, netlist=netlist, header=header)
    out = [deck_value(vals, n, name) for n in need]
    if pump_supply and not out[1] > 0:
        raise MeasError(f"deck {name}: the pump's supply power {out[1]} W is not positive")
    return out[0], (out[1] if pump_supply else None)


def deck_value(values, name, deck):
    """values[name] as a finite float; MeasError when the deck printed none or no number."""
    try:
        x = float(values[name])
    except (KeyError, TypeError, ValueError):
        raise MeasError(f"deck {deck}: no value of {name}") from None
    if not np.isfinite(x):
        raise MeasError(f"deck {deck}: {name} = {x} is not finite")
    return x


def detector_point(folder, v, code, state, period_s, first_shifts, name, settle_cycles, meas_cycles, tstep_s,
                   step_s=SHIFT_STEP_S, limit_s=SHIFT_LIMIT_S, netlist=None, header=None):
    """The detector's offset at one vctl: runs at first_shifts, then one shift step_s beyond the outer one on the
    side where the zero lies until the charges cross zero (offset_from_charges), within +-limit_s.
    Returns {"offset_s", "gain", "charges": {shift: C}}."""
    charges = {}
    todo = [float(s) for s in first_shifts]
    for _ in range(int(2 * limit_s / step_s) + 3):
        for s in todo:
            if abs(s) > limit_s:
                raise MeasError(f"detector at {v:.4f} V: no zero of the charge within +-{limit_s * 1e12:.0f} ps")
            key = round(s * 1e15) / 1e15
            if key not in charges:
                tag = f"{name}_s{int(round(key * 1e13)):+d}".replace("+", "p").replace("-", "m")
                charges[key] = detector_charge(folder, v, code, key, state, period_s, tag, settle_cycles,
                                               meas_cycles, tstep_s, netlist=netlist, header=header)[0]
        kind, off, gain = offset_from_charges(charges)
        if kind == "offset":
            return {"offset_s": off, "gain": gain, "charges": charges}
        todo = [min(charges) - step_s] if kind == "below" else [max(charges) + step_s]
    raise MeasError(f"detector at {v:.4f} V: the search for the zero did not end")
