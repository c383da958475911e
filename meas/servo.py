"""The pump's own servo loops: loop gain by a break at a gate, margins, and the parked pump's charge per cycle.

A servo inside cells/cp (a trim amplifier that holds a diode's current) is a feedback loop of its own beside the
DLL's. Its loop gain is measured at the operating point with the loop broken at the gates that its output drives
(break_loop: on a copy of the netlist text, those gates move to a node of their own, which a 1 H inductor ties to
the output for DC and a 1 F capacitor drives from an AC source of 1 V for AC). The return is the output's own
node, so T = -v(output) / v(gates) (loop_gain): a negative feedback loop reads T > 0 at low frequency.

margins() gives the crossover, phase margin and gain margin of T on a sweep: every 0 dB crossing and every -180
deg crossing of the unwrapped phase, interpolated on log f, the worst of each (a loop with several crossings is
judged at its worst); with no -180 deg crossing below the sweep's top the gain margin is the one at the top, a
bound (Margins.gm_bound), and the caller says so.

The transient's figures: cycle_charges (the charge per cycle into the held vctl, meas.mismatch.window_charge),
pk_pk, and step_response (a step's charge per cycle after it against its settled value, the cycles until it stays
within a tolerance of the final change, and the largest excursion from the settled value).

The mismatch bench's draw: seed_offsets gives the offsets that the mismatch bench's draw (meas.mismatch.closed_macro's
order, draw_offsets) gives the transistors of the pfd, the pump and the bias in patap_top, by cell and device;
with_offsets writes them into a copy of those cells' text.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass

import numpy as np

from meas.io import MeasError

# The pump's servo loops: (name, the output net in cells/cp whose gates the break moves). A new servo in the cell
# gets its line here; loop_nets() fails when a named net drives no gate of the cell.
LOOPS = (("a1", "oa"), ("a3", "ob"))
BREAK_SUFFIX = "_brk"

# The instances of the macro (spice/patap_top.spice's xdut) whose transistors the bench's blocks stand for.
MACRO_CELLS = (("xdut.xpfd", "pfd"), ("xdut.xcp", "cp"), ("xdut.xbias", "rbias"))


class NoGain(MeasError):
    """margins(): the loop gain never reaches 0 dB over the sweep (max_db, its largest value): a loop without gain
    (a servo at a rail), stable by Nyquist's criterion since |T| < 1 everywhere, with no crossover."""

    def __init__(self, msg, max_db):
        super().__init__(msg)
        self.max_db = max_db


@dataclass
class Margins:
    fc_hz: float          # the 0 dB crossing whose phase margin is the least
    pm_deg: float         # 180 + phase there (the least over the 0 dB crossings)
    gm_db: float          # -|T| in dB at the -180 deg crossing where it is the least, or at the sweep's top
    f180_hz: float        # that -180 deg crossing (nan where there is none below the top)
    gm_bound: bool        # True: no -180 deg crossing below the sweep's top; gm_db is |T|'s margin at the top
    n_fc: int             # 0 dB crossings
    n_180: int            # -180 deg crossings
    phase_top_deg: float  # the phase at the sweep's top


def _cross(x, y, level):
    """[(i, fraction)] where y passes level between points i and i + 1 (a point at level counts as above it)."""
    d = np.asarray(y, dtype=float) - level
    up = d >= 0
    return [(i, float(d[i] / (d[i] - d[i + 1]))) for i in range(len(d) - 1) if up[i] != up[i + 1]]


def unwrapped_phase(t):
    """The phase of T in degrees, unwrapped from the first point, whose branch is taken in (-270, 90]: a negative
    feedback loop starts between 0 and -180 deg (up to two poles below the sweep's start)."""
    ph = np.degrees(np.unwrap(np.angle(t)))
    p0 = ph[0]
    shift = 360.0 * math.ceil((p0 - 90.0) / 360.0)
    return ph - shift


def margins(f, t):
    """Margins of the loop gain t (complex) over the frequencies f (Hz, increasing). MeasError on unequal or short
    tables, a non-finite value, frequencies not increasing, or a loop gain still above 0 dB at the sweep's top (its
    crossover lies beyond the sweep); NoGain (a MeasError) for one that never reaches 0 dB."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 3:
        raise MeasError("margins: the frequencies and the loop gain must be equal tables of 3 points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasError("margins: a non-finite value, or frequencies not positive and increasing")
    if np.any(t == 0):
        raise MeasError("margins: a loop gain of zero")
    db = 20.0 * np.log10(np.abs(t))
    ph = unwrapped_phase(t)
    lf = np.log10(f)
    if db[-1] >= 0.0:
        raise MeasError(f"margins: the loop gain is {db[-1]:+.1f} dB at the sweep's top ({f[-1]:.3g} Hz): its "
                        "crossover lies beyond the sweep")
    xs = _cross(lf, db, 0.0)
    if not xs:
        raise NoGain(f"margins: the loop gain never reaches 0 dB ({db.max():+.1f} dB at most)", float(db.max()))

    def at(arr, i, u):
        return arr[i] + u * (arr[i + 1] - arr[i])

    pms = [(180.0 + at(ph, i, u), 10 ** at(lf, i, u)) for i, u in xs]
    pm, fc = min(pms)
    ps = _cross(lf, ph, -180.0)
    if ps:
        gms = [(-at(db, i, u), 10 ** at(lf, i, u)) for i, u in ps]
        gm, f180 = min(gms)
        bound = False
    else:
        gm, f180, bound = -db[-1], float("nan"), True
    return Margins(fc_hz=float(fc), pm_deg=float(pm), gm_db=float(gm), f180_hz=float(f180), gm_bound=bound,
                   n_fc=len(xs), n_180=len(ps), phase_top_deg=float(ph[-1]))


def worst(items):
    """(least phase margin, its key), (least gain margin, its key, bound) over {key: Margins}; a gain margin that
    is a bound loses against an equal figure. MeasError on an empty set."""
    if not items:
        raise MeasError("worst: no margins")
    pk = min(items, key=lambda k: items[k].pm_deg)
    gk = min(items, key=lambda k: (items[k].gm_db, not items[k].gm_bound))
    return (items[pk].pm_deg, pk), (items[gk].gm_db, gk, items[gk].gm_bound)


_FLOAT = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_ac(path):
    """(f, T) from a table written by `wrdata` with wr_singlescale and wr_vecnames of the vectors tre and tim
    (the loop gain's real and imaginary parts): a header `frequency tre tim`, then rows of three numbers. MeasError
    on a missing or empty file, another header, a garbled or short row, fewer than 3 rows, a non-finite value or
    frequencies not increasing."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file (the AC run wrote no table)")
    with open(path, encoding="utf-8", errors="replace") as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines:
        raise MeasError(f"{path}: empty")
    if [h.lower() for h in lines[0]] != ["frequency", "tre", "tim"]:
        raise MeasError(f"{path}: header {' '.join(lines[0])!r}, expected 'frequency tre tim'")
    rows = []
    for n, tok in enumerate(lines[1:], 2):
        if len(tok) != 3 or not all(_FLOAT.match(x) for x in tok):
            raise MeasError(f"{path}:{n}: garbled row {' '.join(tok)!r}")
        rows.append([float(x) for x in tok])
    a = np.array(rows)
    if a.shape[0] < 3 or not np.all(np.isfinite(a)) or np.any(np.diff(a[:, 0]) <= 0):
        raise MeasError(f"{path}: fewer than 3 rows, a non-finite value or frequencies not increasing")
    return a[:, 0], a[:, 1] + 1j * a[:, 2]


# ---- netlist text ----

def subckt_range(lines, name):
    """(first, last) line indices of `.subckt name` .. its `.ends` in lines; MeasError where it is missing or has
    continuation lines (the cells' xschem netlists have none)."""
    first = None
    for i, ln in enumerate(lines):
        low = ln.strip().lower()
        if first is None and low.startswith(".subckt ") and len(low.split()) > 1 and low.split()[1] == name.lower():
            first = i
        elif first is not None and low.startswith(".ends"):
            if any(x.lstrip().startswith("+") for x in lines[first:i]):
                raise MeasError(f"subcircuit {name}: continuation lines are not handled")
            return first, i
    raise MeasError(f"no complete .subckt {name} in the netlist")


def gate_users(text, cell, net):
    """The transistors of `cell` whose gate is `net` (names as written)."""
    lines = text.splitlines()
    a, b = subckt_range(lines, cell)
    out = []
    for ln in lines[a + 1:b]:
        tok = ln.split()
        if tok and tok[0][0] in "Nn" and len(tok) > 5 and tok[2].lower() == net.lower():
            out.append(tok[0])
    return out


def break_loop(text, net, cell="cp"):
    """A copy of the netlist text with the loop through `net` broken in `cell`: every gate on net moves to
    net_brk, which `Lbrk net net_brk 1` holds at net's DC level and `Cbrk net_brk net_inj 1` with `Vbrk net_inj 0
    ac 1` drives for AC. MeasError where no gate of the cell is on net or net_brk is already a net there."""
    lines = text.splitlines()
    a, b = subckt_range(lines, cell)
    brk = net + BREAK_SUFFIX
    body = "\n".join(lines[a:b]).lower()
    if re.search(rf"\b{re.escape(brk.lower())}\b", body):
        raise MeasError(f"{cell} already has a net {brk}")
    moved = 0
    for k in range(a + 1, b):
        tok = lines[k].split()
        if tok and tok[0][0] in "Nn" and len(tok) > 5 and tok[2].lower() == net.lower():
            tok[2] = brk
            lines[k] = " ".join(tok)
            moved += 1
    if not moved:
        raise MeasError(f"no gate of {cell} is on {net}: the servo's break has nothing to move")
    add = [f"Lbrk {net} {brk} 1", f"Cbrk {brk} {net}_inj 1", f"Vbrk {net}_inj 0 dc 0 ac 1"]
    return "\n".join(lines[:b] + add + lines[b:]) + "\n"


def loop_nets(text, loops=LOOPS, cell="cp"):
    """{loop: (net, [gates])} for the servo loops of the cell; MeasError where a loop's net drives no gate."""
    out = {}
    for name, net in loops:
        users = gate_users(text, cell, net)
        if not users:
            raise MeasError(f"servo {name}: no gate of {cell} is on its output {net}")
        out[name] = (net, users)
    return out


def seed_offsets(devices, offsets, cells=MACRO_CELLS):
    """{cell: {device (lower case): offset}} for the transistors of the macro instances in cells, from the macro's
    transistor names (closed_macro's order) and the draw for them. MeasError on unequal lists, a transistor of
    those instances that lies in an instance below them, or an instance with no transistor."""
    if len(devices) != len(offsets):
        raise MeasError(f"{len(offsets)} offsets for {len(devices)} transistors")
    out = {c: {} for _, c in cells}
    for d, v in zip(devices, offsets):
        path = d[2:].lower() if d[:2].lower() == "n." else d.lower()
        for inst, c in cells:
            if path.startswith(inst + "."):
                rest = path[len(inst) + 1:]
                if "." in rest:
                    raise MeasError(f"transistor {d} lies below an instance of {c}: not handled")
                out[c][rest] = float(v)
    empty = [c for c, m in out.items() if not m]
    if empty:
        raise MeasError(f"no transistor of the macro in {', '.join(empty)}")
    return out


def with_offsets(text, offsets):
    """A copy of the netlist text with `delvtrand=V` on every transistor of each cell in offsets ({cell: {device:
    V}}); MeasError where a cell's transistor has no offset, an offset has no transistor, or one already has a
    delvtrand."""
    lines = text.splitlines()
    for cell, offs in offsets.items():
        a, b = subckt_range(lines, cell)
        left = dict(offs)
        for k in range(a + 1, b):
            tok = lines[k].split()
            if not tok or tok[0][0] not in "Nn":
                continue
            name = tok[0].lower()
            if name not in left:
                raise MeasError(f"{cell}: transistor {tok[0]} has no offset in the draw")
            if "delvtrand=" in lines[k].lower():
                raise MeasError(f"{cell}: transistor {tok[0]} already has a delvtrand")
            lines[k] = f"{lines[k]} delvtrand={left.pop(name):.6e}"
        if left:
            raise MeasError(f"{cell}: {len(left)} offsets with no transistor, e.g. {next(iter(left))}")
    return "\n".join(lines) + "\n"


# ---- the transient ----

def cycle_charges(t, i, t_from, cycles, period):
    """The charge of each of `cycles` periods from t_from (meas.mismatch.window_charge's integral), as an array."""
    from meas.mismatch import window_charge
    return np.array(window_charge(t, i, t_from, t_from + cycles * period, cycles)[1])


def pk_pk(q):
    """The peak-to-peak spread of a series; MeasError where it is empty or not finite."""
    q = np.asarray(q, dtype=float)
    if q.size == 0 or not np.all(np.isfinite(q)):
        raise MeasError("pk_pk: an empty or non-finite series")
    return float(q.max() - q.min())


@dataclass
class Step:
    before: float     # the charge per cycle before the step (mean of the cycles given as before)
    final: float      # the settled charge per cycle after it (mean of its last `tail` cycles)
    change: float     # final - before
    settle: int       # cycles after the step until the charge stays within tol of final
    excursion: float  # the largest |q - final| over the cycles after the step
    first: float      # the first cycle's charge after the step
    settled: bool     # False: a cycle of the last `tail` lies outside tol (settle is then the cycles run, a bound)


def step_response(before, after, tol, tail=8):
    """A step's figures from the cycles before it and after it (charges per cycle): Step. settle counts the cycles
    after the step up to and including the last one outside tol (C) of the final value (0: every cycle within).
    A response not settled by its end (one of the last `tail` cycles outside tol) gives settled = False, settle =
    the cycles after the step (a bound) and final = the mean of the last `tail` cycles. MeasError on too few
    cycles, a non-positive tol or a non-finite value."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.size < 1 or after.size < 2 * tail or not tol > 0:
        raise MeasError(f"step_response: {before.size} cycles before, {after.size} after (at least {2 * tail}), "
                        f"tol {tol}")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise MeasError("step_response: a non-finite charge")
    final = float(np.mean(after[-tail:]))
    dev = np.abs(after - final)
    settled = not np.any(dev[-tail:] > tol)
    out = np.nonzero(dev > tol)[0]
    settle = (int(out[-1] + 1) if out.size else 0) if settled else int(after.size)
    b = float(np.mean(before))
    return Step(before=b, final=final, change=final - b, settle=settle, excursion=float(dev.max()),
                first=float(after[0]), settled=settled)


def pwl_clock(period, cycles, edge, vdd_expr, t0, shift_at=None, shift=0.0):
    """PWL points (time, value text) of a clock of `period` from t0 (rising at t0 + k period, falling half a
    period later, `edge` s edges), its edges from the cycle shift_at on delayed by `shift`."""
    pts = [(0.0, "0")]
    for k in range(cycles):
        s = shift if shift_at is not None and k >= shift_at else 0.0
        r = t0 + k * period + s
        f = r + period / 2
        pts += [(r, "0"), (r + edge, vdd_expr), (f, vdd_expr), (f + edge, "0")]
    return pts


def pwl_text(name, node, pts, per_line=6):
    """A PWL voltage source's lines for (time, value text) points, with continuation lines."""
    items = [f"{t:.6e} {v}" for t, v in pts]
    out = [f"{name} {node} 0 pwl("]
    for k in range(0, len(items), per_line):
        out.append("+ " + " ".join(items[k:k + per_line]))
    out.append("+ )")
    return "\n".join(out)
