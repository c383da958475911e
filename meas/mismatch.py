"""Threshold mismatch for the mismatch bench: netlist flattening, seeded offsets, tap-spacing errors, and the
pump's charge per cycle and the balance search of the static error.

The kit has no mismatch models, so the bench writes a flat copy of the netlist in which every transistor
of the IP carries its own `delvtrand` (a BSIM-CMG instance parameter, in V) drawn from a seeded normal
distribution. Subcircuit definitions are read from the cells' netlist and the levels above (parse_subckts);
flatten() expands one instance line down to devices, naming each device and net by its path
(N.xdut.xbp0.Np1, xdut.xbp0.y1), so that v(xdut.t0n) probes the same net as in the hierarchical deck.
Instances of subcircuits that are not given (the kit's cells: the clock drivers) stay instance lines.

tap_spacing(): from the crossing times of a chain of phases (ph0, ph1, ..., ph7, then the buffer of the last
tap in phase with them), the eight spacings of each period, their mean over the periods, and each spacing's
error against the mean of the eight.

closed_macro() flattens the whole macro with its pump and filter (their transistors drawn last); window_charge()
integrates the held vctl source's current over whole periods; tap_error() gives the buffered last tap's error
against the buffered input tap one period before. The split static error: curve_deck() and curve_point() give the
line's curve (the macro held at several vctl), pump_part() and pump_deck() the detector-and-pump deck (the
detector, pump and filter alone, driven by recorded edges), split_step() one step of the search that follows the
loop to where the pump's charge per cycle first crosses zero the way it pushes vctl.
"""
import os
import re

import numpy as np

from meas.edges import crossings
from meas.io import MeasError
from meas.spice import DONE_LINE

MODELS = re.compile(r"^[np]mos_(rvt|lvt|slvt|sram)$", re.I)


class Subckt:
    """A subcircuit definition: its name, its ports and its element lines (continuations joined)."""

    def __init__(self, name, ports, lines):
        self.name = name
        self.ports = ports
        self.lines = lines


def _logical_lines(text):
    """Lines of a SPICE text with '+' continuations joined; comment and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise MeasError(f"a continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_subckts(text):
    """Every .subckt of a SPICE text as {name (lower case): Subckt}. MeasError on a .subckt without .ends,
    a nested .subckt, a subckt with parameters, or a name defined twice."""
    subs = {}
    cur = None
    for line in _logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise MeasError(f"nested .subckt {tok[1] if len(tok) > 1 else '?'} inside {cur.name}")
            if len(tok) < 2:
                raise MeasError(f"a .subckt line without a name: {line!r}")
            ports = tok[2:]
            if any("=" in p for p in ports) or any(p.lower() == "params:" for p in ports):
                raise MeasError(f".subckt {tok[1]} has parameters, which flatten() does not handle")
            cur = Subckt(tok[1].lower(), [p.lower() for p in ports], [])
        elif key == ".ends":
            if cur is None:
                raise MeasError(f"an .ends with no .subckt open: {line!r}")
            if cur.name in subs:
                raise MeasError(f".subckt {cur.name} is defined twice")
            subs[cur.name] = cur
            cur = None
        elif cur is not None:
            cur.lines.append(line)
    if cur is not None:
        raise MeasError(f".subckt {cur.name} has no .ends")
    return subs


def _split_instance(tok):
    """(nodes, subckt name, parameter tokens) of an X line's tokens."""
    params = [t for t in tok[1:] if "=" in t]
    rest = [t for t in tok[1:] if "=" not in t]
    if len(rest) < 2:
        raise MeasError(f"instance {tok[0]}: no nodes or no subcircuit name")
    return rest[:-1], rest[-1].lower(), params


def flatten(line, subs, omit=()):
    """The device lines of one instance line (`xdut n1 n2 ... name`) expanded through `subs`.

    Returns (lines, devices, owner): lines, the flat element lines (devices N.., C.., and instance lines of
    subcircuits not in subs); devices, the names of the transistors (N lines) in the order of the lines;
    owner, {transistor name: the subcircuit whose definition holds it}.
    omit: instance paths to leave out (e.g. "xdut.xcp"). MeasError on an element of a kind other than N, C,
    R and X inside a definition, on a port count that does not match, on an N line whose sixth field is not
    one of the kit's models, or on a recursive definition."""
    omit = {o.lower() for o in omit}
    out, devices, owner = [], [], {}

    def net(name, prefix, portmap):
        low = name.lower()
        if low in portmap:
            return portmap[low]
        if low == "0":
            return "0"
        return f"{prefix}.{low}" if prefix else low

    def expand(tok, prefix, portmap, stack):
        kind = tok[0][0].lower()
        path = f"{prefix}.{tok[0].lower()}" if prefix else tok[0].lower()
        if path in omit:
            return
        if kind == "x":
            nodes, sub, params = _split_instance(tok)
            nodes = [net(n, prefix, portmap) for n in nodes]
            if sub not in subs:
                out.append(" ".join([f"x.{path}" if prefix else tok[0]] + nodes + [sub] + params))
                return
            if sub in stack:
                raise MeasError(f"subcircuit {sub} contains itself")
            if params:
                raise MeasError(f"instance {path} passes parameters to {sub}, which flatten() does not handle")
            d = subs[sub]
            if len(nodes) != len(d.ports):
                raise MeasError(f"instance {path}: {len(nodes)} nodes for {sub}'s {len(d.ports)} ports")
            inner = dict(zip(d.ports, nodes))
            for ln in d.lines:
                expand(ln.split(), path, inner, stack + (sub,))
            return
        if kind == "n":
            if len(tok) < 6 or not MODELS.match(tok[5]):
                raise MeasError(f"transistor {path}: expected 'N d g s b model ...', got {' '.join(tok)!r}")
            nodes, rest = tok[1:5], tok[5:]
            if any(t.lower().startswith("delvtrand=") for t in rest):
                raise MeasError(f"transistor {path} already has a delvtrand")
            name = f"N.{path}" if prefix else tok[0]
            if name in owner:
                raise MeasError(f"transistor {name} appears twice")
            devices.append(name)
            owner[name] = stack[-1] if stack else ""
        elif kind in "cr":
            if len(tok) < 4:
                raise MeasError(f"element {path}: too few fields: {' '.join(tok)!r}")
            nodes, rest = tok[1:3], tok[3:]
            name = f"{tok[0][0]}.{path}" if prefix else tok[0]
        else:
            raise MeasError(f"element {path}: kind {tok[0][0]!r} is not handled (only N, C, R and X)")
        out.append(" ".join([name] + [net(n, prefix, portmap) for n in nodes] + rest))

    expand(line.split(), "", {}, ())
    return out, devices, owner


def offset_mask(devices, owner, cells=None, insts=None, top="xdut"):
    """Which transistors keep their drawn offsets (a diagnostic's selection; the bench's own run keeps them all).

    cells: names of subcircuits; a transistor is selected when the definition that holds it (owner) is one of
    them. insts: instance paths in the flattened macro, below the top instance `top` or from it (`xrin`,
    `xdl.xs1` and `xdut.xrin` alike); a transistor is selected when its own path (its name less `N.`) lies inside
    one of them or is one of them. At most one of the two. Returns (mask, counts): mask, 1.0 for a selected
    transistor and 0.0 otherwise, in the order of devices (the draw stays the full one, only the mask changes);
    counts, {each name given: the transistors that it selects}. Neither given: every transistor. MeasError when
    both are given, or a name is empty or selects no transistor."""
    if cells is not None and insts is not None:
        raise MeasError("offsets by cell or by instance, not both")
    if cells is None and insts is None:
        return np.ones(len(devices)), {}
    names = [n.strip().lower() for n in (cells if cells is not None else insts)]
    if not names or any(not n for n in names):
        raise MeasError(f"an empty name in the selection {','.join(names)!r}")
    paths = [d[2:].lower() if d[:2].lower() == "n." else d.lower() for d in devices]
    counts, mask = {}, np.zeros(len(devices))
    for n in names:
        if cells is not None:
            hit = np.array([owner.get(d) == n for d in devices], dtype=bool)
        else:
            p = n if n == top or n.startswith(top + ".") else f"{top}.{n}"
            hit = np.array([q == p or q.startswith(p + ".") for q in paths], dtype=bool)
        counts[n] = int(hit.sum())
        if not counts[n]:
            raise MeasError(f"{'cell' if cells is not None else 'instance'} {n}: no transistor of the macro "
                            f"{'is defined in it' if cells is not None else 'lies inside it'}")
        mask[hit] = 1.0
    return mask, counts


def draw_offsets(seed, count, sigma_v):
    """`count` threshold offsets (V) from numpy's default generator seeded with `seed`, normal, sigma_v."""
    if count <= 0 or not sigma_v > 0:
        raise MeasError(f"draw_offsets: count {count} and sigma {sigma_v} must be positive")
    return np.random.default_rng(seed).normal(0.0, sigma_v, count)


def apply_offsets(lines, devices, offsets):
    """The flat lines with `delvtrand=value` appended to each transistor of `devices`, in order."""
    if len(devices) != len(offsets):
        raise MeasError(f"{len(offsets)} offsets for {len(devices)} transistors")
    value = dict(zip(devices, offsets))
    out = []
    for ln in lines:
        name = ln.split(None, 1)[0]
        if name in value:
            ln = f"{ln} delvtrand={value.pop(name):.6e}"
        out.append(ln)
    if value:
        raise MeasError(f"{len(value)} transistors were not found in the lines, e.g. {next(iter(value))}")
    return out


def edge_chain(waves, names, level, rising, t_from, t_to, min_gap=0.0):
    """Crossing times of a chain of phases, one row a period: row i holds the i-th edge of names[0] in
    [t_from, t_to] and, for each next name, its first edge of the same polarity after the previous one's.

    Returns an array (periods, len(names)). MeasError when a phase has no such edge, or when an edge follows
    its predecessor by min_gap or less (a chain that does not run in order)."""
    if len(names) < 2:
        raise MeasError("a chain needs at least two phases")
    t = waves["time"]
    edges = {}
    for n in names:
        if n not in waves:
            raise MeasError(f"no waveform for {n}")
        edges[n] = crossings(t, waves[n], level, rising=rising, hyst=0.1 * level)
    starts = edges[names[0]]
    starts = starts[(starts >= t_from) & (starts <= t_to)]
    if starts.size == 0:
        raise MeasError(f"{names[0]}: no {'rising' if rising else 'falling'} edge between "
                        f"{t_from:.4g} and {t_to:.4g} s")
    rows = []
    for s in starts:
        row = [s]
        for n in names[1:]:
            later = edges[n][edges[n] > row[-1] + min_gap]
            if later.size == 0:
                raise MeasError(f"{n}: no {'rising' if rising else 'falling'} edge after {row[-1]:.6g} s")
            row.append(later[0])
        rows.append(row)
    return np.asarray(rows)


class NotSettled(MeasError):
    """tap_spacing: a spacing moved by more than settle_tol over the periods measured (the run had not settled)."""


def tap_spacing(times, settle_tol=None):
    """Spacings of a chain from edge_chain(): a dict with
    spacings (the mean over the periods of each of the len-1 spacings, s), errors (each spacing minus the mean
    of the spacings, s), worst (the largest |error|, s), worst_index (its spacing, 0 = first),
    spread (the largest range over the periods of any spacing, s: how far the run is from a periodic state).
    settle_tol (s): NotSettled (a MeasError) when spread exceeds it (the run had not settled)."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 2 or times.shape[1] < 3 or times.shape[0] < 1:
        raise MeasError(f"tap_spacing needs rows of at least 3 edge times, got shape {times.shape}")
    if not np.all(np.isfinite(times)):
        raise MeasError("tap_spacing: non-finite edge time")
    sp = np.diff(times, axis=1)
    if np.any(sp <= 0):
        raise MeasError("tap_spacing: the edges do not run in order along the chain")
    mean_sp = sp.mean(axis=0)
    err = mean_sp - mean_sp.mean()
    spread = float((sp.max(axis=0) - sp.min(axis=0)).max())
    if settle_tol is not None and spread > settle_tol:
        raise NotSettled(f"tap_spacing: a spacing moves by {spread * 1e12:.2f} ps over the periods measured "
                        f"(more than {settle_tol * 1e12:.2f} ps): the run had not settled")
    k = int(np.argmax(np.abs(err)))
    return {"spacings": mean_sp, "errors": err, "worst": float(abs(err[k])), "worst_index": k,
            "spread": spread}


def summary(worst_by_seed, offsets_by_seed):
    """Figures of the bench from each seed's worst spacing error (s) and each seed's applied offsets (V):
    spacing_error_ps (the worst over seeds), median_ps, seeds, vt_sigma_mv (the standard deviation of every
    offset of every seed), worst_seed_index."""
    w = np.asarray(worst_by_seed, dtype=float)
    if w.ndim != 1 or w.size == 0 or not np.all(np.isfinite(w)) or np.any(w < 0):
        raise MeasError("summary: no seeds, or a worst error that is negative or not finite")
    if len(offsets_by_seed) != w.size:
        raise MeasError(f"summary: {len(offsets_by_seed)} offset sets for {w.size} seeds")
    allv = np.concatenate([np.asarray(o, dtype=float) for o in offsets_by_seed])
    if allv.size < 2:
        raise MeasError("summary: fewer than two offsets")
    return {"spacing_error_ps": float(w.max() * 1e12), "median_ps": float(np.median(w) * 1e12),
            "seeds": int(w.size), "vt_sigma_mv": float(allv.std() * 1e3),
            "worst_seed_index": int(np.argmax(w))}


# ---- The open-loop macro: spice/patap_top.spice flattened, its pump and filter left out, vctl held ----
# Shared by the mismatch bench and the supply sensitivity (meas/supply.py). The forwarded clock comes from pulse
# sources with 15 ps edges through 100 ohm into kit buffers (BUFx4_ASAP7_75t_R) on their own supply vddb; the
# samplers' reference input is tied to the clock input and the PFD's reference pref to phb0, as in
# spice/patap.spice; every lane phase carries 20 fF and {cwire},
# clk_div 5 fF and {cwire}; vctl is held by a source on the macro's vctl net.
LEVELS = ("spice/dl.spice", "spice/patap_top.spice")
OMIT = ("xdut.xcp", "xdut.xlf")   # the pump and the filter: vctl is held by a source
PH = [f"ph{k}" for k in range(8)] + ["fbb"]
PHB = [f"phb{k}" for k in range(8)] + ["fb"]
PHASE_NETS = [f"ph{k}" for k in range(8)] + [f"phb{k}" for k in range(8)] + ["xdut.fbb", "xdut.fb"]
TOP_LINE = ("xdut ck_p ck_n ck_p ck_n phb0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 "
            "band0 band1 band2 band3 icp0 icp1 icp2 icp3 cp_en lf_rst en rstb smp0 smp1 smp2 smp3 clk_div iref "
            "vdd 0 patap_top")


def drive_lines(band, vctl, period, vdd_expr="{vdd}"):
    """The sources, loads and wire loads around the flattened macro. vdd_expr: the macro's supply (the clock
    drivers and iref stay on vddb at {vdd}); the band and enable levels follow the macro's supply."""
    bits = [(band >> i) & 1 for i in range(4)]
    lines = [
        f".param vctl_hold = {vctl:.6f}",
        f"vdd vdd 0 {vdd_expr}",
        "vddb vddb 0 {vdd}",
        f"vckp ckp_s 0 pulse(0 {{vdd}} 0 15p 15p {{{period}/2-15p}} {period})",
        f"vckn ckn_s 0 pulse({{vdd}} 0 0 15p 15p {{{period}/2-15p}} {period})",
        "rckp ckp_s ckp_r 100",
        "rckn ckn_s ckn_r 100",
        "xdrvp 0 vddb ckp_r ck_p BUFx4_ASAP7_75t_R",
        "xdrvn 0 vddb ckn_r ck_n BUFx4_ASAP7_75t_R",
        "cwckp ck_p 0 {cwire}",
        "cwckn ck_n 0 {cwire}",
        "vvctl xdut.vctl 0 {vctl_hold}",
        "ven en vdd 0",
        "vrstb rstb vdd 0",
        "iref vddb iref dc 10u",
        "cdiv clk_div 0 5f",
        "cwdiv clk_div 0 {cwire}",
    ]
    lines += [f"vband{i} band{i} {'vdd' if b else '0'} 0" for i, b in enumerate(bits)]
    for n in [f"ph{k}" for k in range(8)] + [f"phb{k}" for k in range(8)]:
        lines += [f"c{n} {n} 0 20f", f"cw{n} {n} 0 {{cwire}}"]
    return lines


# Nets that the bench's voltage sources hold (iref is fed by a current source, so its voltage is a state).
HELD = frozenset({"0", "vdd", "vddb", "en", "rstb", "xdut.vctl", "band0", "band1", "band2", "band3",
                  "icp0", "icp1", "icp2", "icp3", "cp_en", "lf_rst"})


def state_nets(flat_lines):
    """The nets of the flat macro whose state a run hands to the next (every net but ground and the nets that
    the bench's voltage sources hold, HELD)."""
    nets = []
    seen = set()
    for ln in flat_lines:
        for n in element_nets(ln):
            if n not in HELD and n not in seen:
                seen.add(n)
                nets.append(n)
    return nets


BIAS_NETS = ("iref", "xdut.vbn", "xdut.vbp", "xdut.vbcp", "xdut.vmid")


def is_bias_net(net):
    """A net of the bias block, its input iref or one of its output lines: a run that starts from a saved state
    gives them to the operating point as a first guess (.nodeset), not as held values, so that it solves them with
    the run's own offsets (they are DC); every other net is held (.ic) while the operating point is solved."""
    return net in BIAS_NETS or net.startswith("xdut.xbias.")


def op_listing(log_text):
    """{node (lower case): V} of the operating point that ngspice prints at the start of a transient ('Initial
    Transient Solution'); branch currents come as 'name#branch' (A). MeasError when the log has no such table."""
    lines = log_text.splitlines()
    try:
        k = next(i for i, ln in enumerate(lines) if ln.strip() == "Initial Transient Solution")
    except StopIteration:
        raise MeasError("the log has no operating point ('Initial Transient Solution')") from None
    out = {}
    for ln in lines[k + 1:]:
        tok = ln.split()
        if not tok:
            if out:
                break          # the blank line after the table
            continue
        if set(ln.strip()) <= set("- ") or tok == ["Node", "Voltage"]:
            continue
        try:
            if len(tok) != 2:
                raise ValueError
            out[tok[0].lower()] = float(tok[1])
        except ValueError:
            raise MeasError(f"a garbled line in the operating point table: {ln.strip()[:80]!r}") from None
    if not out:
        raise MeasError("the operating point table of the log is empty")
    return out


def free_guess(listing, nets):
    """The nodes of an operating point (op_listing) that a run from a saved state leaves to the operating point
    with no held value and no bias guess: the internal nodes of the kit's clock buffers and the nodes of the
    bench's clock sources and their resistors. Given back as .nodeset guesses, they let the next run's operating
    point converge directly (without them it goes through gmin stepping). Branch currents and the held and state
    nets are left out."""
    skip = set(nets) | HELD
    return {n: v for n, v in listing.items() if "#" not in n and n not in skip}


def check_start(listing, guess, vdd, tol_v, max_supply_a):
    """A run's operating point from a saved state (op_listing) against the bias nets' guesses (is_bias_net,
    {net: V}): MeasError when a bias net is missing, not finite, outside -0.1 V .. vdd + 0.1 V or more than tol_v
    from its guess (tol_v None: no such bound, for a guess from a state whose bias had not settled), or when the
    supply current |i(vdd)| exceeds max_supply_a (a solution that is not the circuit's state: a start that the run
    must not be measured from). The pump's and filter's nets (is_pump_net, closed_macro), which the operating point
    also solves, must lie within the supply; their amplifiers' outputs move far with a seed's offsets, so no bound
    on their distance from the guess."""
    bad = []
    for n, g in guess.items():
        if is_pump_net(n):
            v = listing.get(n.lower())
            if v is None or not np.isfinite(v) or not -0.1 <= v <= vdd + 0.1:
                bad.append(f"{n} = {v} V (outside the supply)")
            continue
        if not is_bias_net(n):
            continue
        v = listing.get(n.lower())
        if v is None or not np.isfinite(v):
            bad.append(f"{n} missing")
        elif not -0.1 <= v <= vdd + 0.1 or (tol_v is not None and abs(v - g) > tol_v):
            bad.append(f"{n} = {v:.4g} V (guess {g:.4f} V)")
    if not any(is_bias_net(n) for n in guess):
        bad.append("no bias net to check")
    i_vdd = listing.get("vdd#branch")
    if i_vdd is None or not np.isfinite(i_vdd) or abs(i_vdd) > max_supply_a:
        bad.append(f"i(vdd) = {i_vdd if i_vdd is not None else 'missing'} A")
    if bad:
        raise MeasError(f"operating point off the circuit's state: {'; '.join(bad[:4])}"
                        + (f" and {len(bad) - 4} more" if len(bad) > 4 else ""))


def deck_body(flat_lines, band, vctl, wave_file, periods, period, step, ic=None, snap_nets=(), probes=None,
              vdd_expr="{vdd}", guess=None, options="", save_only=False, extra=(), drive=None, save=(), solve=None):
    """The deck's body: sources, the flat macro, the transient of `periods` clock periods and the waveform table.
    ic: {net: V}, the state at which the run starts (a previous run's state at a rising clock edge: .ic for every
    net, .nodeset for the bias block's, see is_bias_net), else every net starts at 0 V (uic). guess: {node: V},
    further .nodeset guesses for the operating point from a saved state (free_guess). snap_nets: nets whose
    voltages at the start of the run's last period (a rising clock edge, ceil(periods) - 1 periods in) are printed
    as state_K = V (K their index), the state that the next run starts from. probes: the nets written to the
    waveform table (default: the loaded phases of both sides with fbb and fb). options: more .options (e.g.
    "klu"). save_only: keep only the probes and snap nets in memory. extra: more control lines after the waveform
    table. drive: more element lines beside drive_lines (e.g. pump_lines, for closed_macro).
    save: more vectors to keep and to write to the waveform table (e.g. "i(vvctl)" for window_charge).
    solve: a test of a net name: the nets that pass it are also solved by the operating point (.nodeset), not held
    (e.g. is_follower_net, for a run whose vctl differs from the saved state's)."""
    tstop = periods * period

    def solved_net(n):
        return is_bias_net(n) or is_pump_net(n) or (solve is not None and solve(n))
    items = list((ic or {}).items())
    ic_lines = []
    solved = [p for p in items if solved_net(p[0])]
    guesses = solved + (list(guess.items()) if guess and ic else [])
    held = parked([p for p in items if not solved_net(p[0])], vdd_expr)
    for card, part in ((".nodeset", guesses), (".ic", held)):
        ic_lines += ic_cards(card, part)
    probes = probes or PHASE_NETS
    t_snap = (np.ceil(periods - 1e-9) - 1) * period
    snap = [f"meas tran state_{i} find v({n}) at={t_snap:.6g}" for i, n in enumerate(snap_nets)]
    keep = [f"save {' '.join([f'v({n})' for n in list(probes) + list(snap_nets)] + list(save))}"] if save_only else []
    lines = drive_lines(band, vctl, period, vdd_expr) + list(drive or ()) + flat_lines + ic_lines + [
        ".options method=trap" + (f" {options}" if options else ""),
        ".control",
        "set num_threads=1",
    ] + keep + [
        f"tran {step:.3g} {tstop:.6g} 0 {step:.3g}" + ("" if ic else " uic"),
        "let tend = time[length(time)-1]",
        f"if tend < {tstop - 1e-12:.6g}",
        '  echo "the run stopped early, at $&tend s"',
        "  quit 1",
        "end",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave_file} {' '.join([f'v({n})' for n in probes] + list(save))}",
    ] + snap + list(extra) + [
        DONE_LINE,
        ".endc",
    ]
    return "\n".join(lines) + "\n"




def macro_subckts(netlist_path, root):
    """The subcircuits of the cells' netlist and of the levels above (spice/dl.spice, spice/patap_top.spice)."""
    try:
        text = open(netlist_path, encoding="utf-8").read()
        for p in LEVELS:
            text += "\n" + open(os.path.join(root, p), encoding="utf-8").read()
    except OSError as exc:
        raise MeasError(f"cannot read the netlist: {exc}") from None
    subs = parse_subckts(text)
    for cell in ("patap_top", "dl", "dl_stage", "phase_buf", "rbias", "tspc_sampler", "sampler_load"):
        if cell not in subs:
            raise MeasError(f"the netlist has no subcircuit {cell}")
    return subs


def open_loop_macro(netlist_path, root):
    """(flat lines, transistors, owner) of the open-loop macro (see flatten). MeasError when a block of the macro
    is not in the netlist (the bench's cell list must name dl_stage, rbias, phase_buf, tspc_sampler, sampler_load,
    pfd and tspc_div8, and the kit's BUFx4_ASAP7_75t_R for the clock drivers)."""
    lines, devices, owner = flatten(TOP_LINE, macro_subckts(netlist_path, root), omit=OMIT)
    missing = sorted({ln.split()[-1] for ln in lines if ln[0].lower() == "x"})
    if missing:
        raise MeasError(f"the netlist has no subcircuit {', '.join(missing)}: list it in the bench's cells")
    return lines, devices, owner


class OutOfRange(MeasError):
    """find_lock: the target lies beyond one end of the range (side = -1: below lo's value... see find_lock)."""

    def __init__(self, msg, side):
        super().__init__(msg)
        self.side = side


def find_lock(evaluate, lo, hi, target, tol, max_runs):
    """The x in [lo, hi] at which a falling function evaluate(x) (the line delay against vctl) equals target
    within tol: first the middle, then the end on the target's side, then inverse quadratic interpolation through
    the three nearest points, kept inside the bracket (bisection when it leaves it).

    Returns (x, value, points). Raises OutOfRange with side = +1 when even evaluate(hi) > target (a faster band
    is needed), side = -1 when evaluate(lo) < target; MeasError when max_runs evaluations do not reach tol,
    or the function rises."""
    pts = []

    def ev(x):
        if len(pts) >= max_runs:
            raise MeasError(f"find_lock: no point within {tol:.3g} of {target:.4g} in {max_runs} runs "
                            f"({', '.join(f'{a:.4f}: {b:.4g}' for a, b in pts)})")
        y = evaluate(x)
        pts.append((x, y))
        return y

    mid = 0.5 * (lo + hi)
    y = ev(mid)
    if abs(y - target) <= tol:
        return mid, y, pts
    end = hi if y > target else lo
    y_end = ev(end)
    if abs(y_end - target) <= tol:
        return end, y_end, pts
    if (y_end - target) * (y - target) > 0:
        if (y_end > y) == (end > mid):
            raise MeasError("find_lock: the delay rises with vctl")
        raise OutOfRange(f"find_lock: {target:.4g} lies beyond the {'high' if end == hi else 'low'} end "
                         f"({end:.4f}: {y_end:.4g})", +1 if end == hi else -1)
    a, b = sorted((mid, end))        # bracket: value(a) > target > value(b)
    while True:
        near = sorted(pts, key=lambda p: abs(p[1] - target))[:3]
        ys = [p[1] for p in near]
        x = None
        if len(near) == 3 and len(set(ys)) == 3:
            x = sum(p[0] * np.prod([(target - q[1]) / (p[1] - q[1]) for q in near if q is not p]) for p in near)
        elif len(near) >= 2 and ys[0] != ys[1]:
            (x0, y0), (x1, y1) = near[:2]
            x = x0 + (target - y0) * (x1 - x0) / (y1 - y0)
        if x is None or not a < x < b:
            x = 0.5 * (a + b)
        y = ev(x)
        if abs(y - target) <= tol:
            return x, y, pts
        if y > target:
            a = x
        else:
            b = x


def edge_time(t, v, vdd, rising, t_from, t_to):
    """The longest 20-80 % transition time (s) of a wave's edges of one polarity that start in [t_from, t_to].
    MeasError when there is no such edge."""
    lo = crossings(t, v, 0.2 * vdd, rising=rising, hyst=0.05 * vdd)
    hi = crossings(t, v, 0.8 * vdd, rising=rising, hyst=0.05 * vdd)
    first, second = (lo, hi) if rising else (hi, lo)
    first = first[(first >= t_from) & (first <= t_to)]
    out = []
    for x in first:
        later = second[second > x]
        if later.size:
            out.append(later[0] - x)
    if not out:
        raise MeasError(f"no {'rising' if rising else 'falling'} edge between {t_from:.4g} and {t_to:.4g} s")
    return float(max(out))


# ---- The closed macro: the same, with the pump (xcp) and the filter (xlf) in, for the static error ----
# The mismatch bench holds vctl by its source here too, and reads the pump's net charge per cycle as the charge that
# the source takes (window_charge); benches/mismatch_loop.py drops the source and closes the loop. The pump's code
# bits come from pump_lines; cp_en is on and lf_rst off, as in the locked loop.
PUMP_PATHS = ("xdut.xcp", "xdut.xlf")


def is_pump_net(net):
    """A net inside the pump or the filter (closed_macro): its operating point is solved with the run's own offsets
    (.nodeset from a saved state), as the bias block's: the pump's servo amplifiers are DC loops (solved with the
    pump's inputs parked, PUMP_PARKED)."""
    return any(net.startswith(p + ".") for p in PUMP_PATHS)


# A saved state lies on a rising clock edge, inside the detector's reset overlap, where both pump halves steer into
# vctl. A pump whose match servo integrates the parked legs' charge (cells/cp's A1 on dum) has no DC balance there:
# the parked legs are cut off from dum, and an operating point solved in that state takes the servo's integrator to a
# rail (the charge per cycle then moved by up to 32 ps of phase error over a point's run at ff 0.735 V 100 C:
# doc/failures/mm-servo-op-overlap.md). So every operating point of the bench is solved with the pump's four inputs
# at their parked levels (PUMP_PARKED: up and dn low, upb and dnb high, the state that the pump holds for most of a
# cycle), held while it is solved (.ic) and driven by the detector from the run's first step.
PUMP_PARKED = (("xdut.up", False), ("xdut.upb", True), ("xdut.dn", False), ("xdut.dnb", True))


def parked(items, vdd_expr="{vdd}"):
    """[(net, level)] of a saved state's [(net, V)] with the pump's inputs (PUMP_PARKED) at their parked levels: 0,
    or vdd_expr (the deck's supply expression) for upb and dnb."""
    levels = {n: (vdd_expr if hi else 0.0) for n, hi in PUMP_PARKED}
    return [(n, levels.get(n, v)) for n, v in items]


def ic_cards(card, items, per_line=8):
    """.ic or .nodeset lines of [(net, level)], per_line to a line; a level is a number (V) or an expression."""
    def lv(v):
        return v if isinstance(v, str) else f"{v:.6f}"
    return [f"{card} " + " ".join(f"v({n})={lv(v)}" for n, v in items[i:i + per_line])
            for i in range(0, len(items), per_line)]


def _in_pump(device):
    return any(device.lower().startswith(f"n.{p}.") for p in PUMP_PATHS)


def closed_macro(netlist_path, root):
    """(flat lines, transistors, owner) of the whole macro, pump and filter in (flatten of TOP_LINE, nothing
    omitted). The transistors come in the open-loop macro's order first, then the pump's and the filter's, so that
    draw_offsets (numpy's generator draws in sequence) gives every transistor of the open-loop macro the same offset
    as there. MeasError when the netlist lacks a block (the bench's cell list must name cp and lf as well)."""
    subs = macro_subckts(netlist_path, root)
    for cell in ("cp", "lf", "pfd"):
        if cell not in subs:
            raise MeasError(f"the netlist has no subcircuit {cell}: list it in the bench's cells")
    lines, devices, owner = flatten(TOP_LINE, subs)
    missing = sorted({ln.split()[-1] for ln in lines if ln[0].lower() == "x"})
    if missing:
        raise MeasError(f"the netlist has no subcircuit {', '.join(missing)}: list it in the bench's cells")
    inner = [d for d in devices if not _in_pump(d)]
    outer = [d for d in devices if _in_pump(d)]
    if not outer:
        raise MeasError("the macro has no transistor in its pump or filter")
    return lines, inner + outer, owner



# ---- A seed's start: its bias block, pump and filter solved alone first ----
# A seed's offsets move the pump's replica and servo amplifiers far from the nominal's operating point, so its first
# run's operating point, started from the nominal's state, does not solve directly and went through gmin stepping,
# which starts every node of the whole macro from 0 V (about 7 s at tt). The nets that the operating point solves
# (is_bias_net, is_pump_net) depend only on the bias block, the pump and the filter and on the nets that the deck
# holds (.ic, the sources): solved alone with the seed's offsets, every other net held at the saved state's value,
# they give the whole deck guesses from which it solves directly. The whole deck's operating point is still the
# one that its run starts from: these are guesses (.nodeset), not held values.
DC_PATHS = ("xdut.xbias", "xdut.xcp", "xdut.xlf")


def element_nets(line):
    """The nets of one flat element line: a transistor's four, a capacitor's or resistor's two, else every token
    between the name and the last that is not a parameter."""
    tok = line.split()
    kind = tok[0][0].lower()
    if kind == "n":
        return tok[1:5]
    if kind in "cr":
        return tok[1:3]
    return [t for t in tok[1:-1] if "=" not in t]


def cells_part(flat_lines, paths):
    """The flat lines of the devices, capacitors and resistors whose path lies inside one of paths (instance paths
    of the flat macro), with whatever offsets the lines carry. MeasError when one of them has no line."""
    out, seen = [], set()
    for ln in flat_lines:
        name = ln.split(None, 1)[0].lower()
        if len(name) < 3 or name[1] != "." or name[0] not in "ncr":
            continue
        for p in paths:
            if name[2:].startswith(p + "."):
                out.append(ln)
                seen.add(p)
    missing = [p for p in paths if p not in seen]
    if missing:
        raise MeasError(f"the flat macro has no element inside {', '.join(missing)}")
    return out


def dc_part(flat_lines):
    """The flat lines of the bias block, the pump and the filter alone (inside xdut.xbias, xdut.xcp or xdut.xlf):
    cells_part."""
    return cells_part(flat_lines, DC_PATHS)


def dc_deck(part_lines, state, band, vctl, code, vdd_expr="{vdd}"):
    """(deck body, solved nets): the operating point of dc_part's lines with the bench's sources that reach them
    (the supplies, iref's current, vctl held, the band and pump code bits, cp_en on and lf_rst off, as drive_lines
    and pump_lines give them), the pump's up, upb, dn and dnb at their parked levels (PUMP_PARKED: both halves
    steering into dum, so that the match servo has its DC balance), every other net that they touch held by a source
    at the saved state's value, solved with KLU and gmin stepping allowed. The solved nets (is_bias_net or is_pump_net) are printed as dc_K = V in the
    order of the list returned. MeasError when a held net has no finite value in the state."""
    solved, held = [], []
    for ln in part_lines:
        for n in element_nets(ln):
            if n in HELD or n in solved or n in held:
                continue
            (solved if is_bias_net(n) or is_pump_net(n) else held).append(n)
    if not solved:
        raise MeasError("the bias block, pump and filter have no net to solve")
    bad = [n for n in held if n not in state or not np.isfinite(state[n])]
    if bad:
        raise MeasError(f"no saved value for the held net(s) {', '.join(bad[:4])}")
    bits = [(int(band) >> i) & 1 for i in range(4)]
    lines = [
        f".param vctl_hold = {vctl:.6f}",
        f"vdd vdd 0 {vdd_expr}",
        "vddb vddb 0 {vdd}",
        "vvctl xdut.vctl 0 {vctl_hold}",
        "ven en vdd 0",
        "vrstb rstb vdd 0",
        "iref vddb iref dc 10u",
    ] + [f"vband{i} band{i} {'vdd' if b else '0'} 0" for i, b in enumerate(bits)] + pump_lines(code)
    levels = dict(PUMP_PARKED)
    lines += [f"vdch{k} {n} 0 " + ((vdd_expr if levels[n] else "0") if n in levels else f"{state[n]:.6f}")
              for k, n in enumerate(held)]
    lines += list(part_lines) + [
        ".options klu",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for k, n in enumerate(solved):
        lines += [f"let dc_{k} = v({n})", f'echo "dc_{k} = $&dc_{k}"']
    lines += [DONE_LINE, ".endc"]
    return "\n".join(lines) + "\n", solved


def pump_lines(code):
    """The pump's code bits icp0..icp3 (from the macro's supply, as the band bits), cp_en on, lf_rst off."""
    if not isinstance(code, (int, np.integer)) or not 0 <= int(code) <= 15:
        raise MeasError(f"pump code {code!r} is not 0..15")
    bits = [(int(code) >> i) & 1 for i in range(4)]
    return ([f"vicp{i} icp{i} {'vdd' if b else '0'} 0" for i, b in enumerate(bits)]
            + ["vcpen cp_en vdd 0", "vlfrst lf_rst 0 0"])


def window_charge(t, i, t_from, t_to, cycles):
    """The net charge per cycle (C) that the pump pushes into the held vctl: the current into the source's positive
    node (i(vvctl) > 0 for up) integrated over `cycles` whole periods from t_from to t_to, by the trapezoid rule on
    the run's own time points with the current interpolated at each cycle's ends (ngspice's meas integ takes the
    nearest time point there, which on a line whose varactors draw current all period long was off by about 10 %
    of a held run's charge: schematic, this bench at tt). Returns (mean over the cycles, [each cycle's]). Over
    whole periods of a settled run the line's varactors take no net charge, and C1 is held. MeasError for a window
    outside the run, a cycle count that is not a positive integer, or unequal or unordered tables."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasError("window_charge: time and current must be equal tables, time in order")
    slack = 1e-14       # s: a run's last time point may fall short of its stop time by rounding
    if not isinstance(cycles, (int, np.integer)) or cycles <= 0 or not t[0] - slack <= t_from < t_to <= t[-1] + slack:
        raise MeasError(f"window_charge: window {t_from:.4g} .. {t_to:.4g} s over {cycles} cycles lies outside "
                        f"the run ({t[0]:.4g} .. {t[-1]:.4g} s) or is empty")
    edges = np.linspace(t_from, t_to, int(cycles) + 1)
    out = []
    for a, b in zip(edges[:-1], edges[1:]):
        inner = (t > a) & (t < b)
        tt = np.concatenate([[a], t[inner], [b]])
        ii = np.concatenate([[np.interp(a, t, i)], i[inner], [np.interp(b, t, i)]])
        out.append(float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))))
    return float(np.mean(out)), out


class Unreachable(MeasError):
    """split_step(): the balance point lies beyond the range that the held vctl may take (the loop would rail)."""


def tap_error(t, fb, phb0, level, t_from, t_to, period, settle_tol):
    """The mean time error of the buffered last tap fb against the buffered input tap phb0 one period before:
    t_fb - t_phb0 - period over fb's rising edges in [t_from, t_to] (each paired with the phb0 edge nearest one
    period before it, as the loop bench's static error). MeasError when fewer than two fb edges lie in the window,
    when a pair is not found, or when the errors differ by more than settle_tol (the run had not settled)."""
    from meas.loop import tap_errors
    f = crossings(t, fb, level, rising=True, hyst=0.1 * level)
    f = f[(f >= t_from) & (f <= t_to)]
    if f.size < 2:
        raise MeasError(f"fb: {f.size} rising edges between {t_from:.4g} and {t_to:.4g} s, need 2")
    e = tap_errors(f, crossings(t, phb0, level, rising=True, hyst=0.1 * level), period)
    if float(e.max() - e.min()) > settle_tol:
        raise MeasError(f"the tap error moves by {(e.max() - e.min()) * 1e12:.2f} ps over the window (more than "
                        f"{settle_tol * 1e12:.2f} ps): the run had not settled")
    return float(e.mean())


# ---- The split static error: the detector-and-pump deck, the line's curve, the balance search ----
# The static error of a seed's closed loop is e(v*) at the vctl v* where the pump's net charge per cycle first crosses
# zero the way it pushes vctl from the lock point. It is split into two parts that add: the detector's and pump's
# charge at a given pair of input edges and vctl (pump_deck: the detector, pump and filter alone, with the seed's
# offsets, vctl held, the bias lines held at the seed's values, the detector's two inputs, phb0 (its reference: pref
# is tied to phb0) and fb, driven by the seed's own recorded edges), and the line's part, the move of the fb edge
# against phb0 (and of e) with vctl, from the nominal's ramp run (ramp_table) added to the seed's own edges at the
# lock point.
PUMP_CELLS = ("xdut.xpfd", "xdut.xcp", "xdut.xlf")
PUMP_BIAS = ("xdut.vbcp", "xdut.vmid")
PUMP_INPUTS = ("phb0", "xdut.fb")   # the detector's reference (pref = phb0) and its fb input


def pump_part(flat_lines):
    """The flat lines of the detector, the pump and the filter alone (devices, capacitors and resistors whose path
    lies inside xdut.xpfd, xdut.xcp or xdut.xlf), with whatever offsets the lines carry (cells_part). MeasError when
    one of the three has no line."""
    return cells_part(flat_lines, PUMP_CELLS)


def period_table(t, v, t_from, period):
    """One period of a recorded wave as (phase s, V) from t_from (the recorded points inside it, with both ends
    interpolated), for a periodic drive. MeasError when the period lies outside the record, the tables differ or the
    times are out of order, or the wave ends its period more than 5 % of its swing from where it began (not
    periodic)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise MeasError("period_table: time and value must be equal tables, time strictly in order")
    slack = 1e-14
    if not period > 0 or not (t[0] - slack <= t_from and t_from + period <= t[-1] + slack):
        raise MeasError(f"period_table: the period {t_from:.4g} .. {t_from + period:.4g} s lies outside the record "
                        f"({t[0]:.4g} .. {t[-1]:.4g} s)")
    inner = (t > t_from + 1e-15) & (t < t_from + period - 1e-15)
    v_a, v_b = float(np.interp(t_from, t, v)), float(np.interp(t_from + period, t, v))
    swing = float(np.ptp(v[inner])) if inner.sum() > 1 else 0.0
    if not swing > 0 or abs(v_b - v_a) > 0.05 * swing:
        raise MeasError(f"period_table: the wave ends its period at {v_b:.4f} V, not at its start {v_a:.4f} V "
                        f"(swing {swing:.4f} V): not periodic")
    ph = np.concatenate([[0.0], t[inner] - t_from, [period]])
    return ph, np.concatenate([[v_a], v[inner], [v_b]])


def periodic_source(name, node, table, period, shift_node=None, per_line=8):
    """A B source that drives `node` with the periodic wave `table` (period_table), delayed by the voltage of
    shift_node read as ps (None: no delay; a DC source there sets the delay, and `alter` changes it between runs).
    The wave is looked up by ngspice's pwl() at the time modulo the period, so the source sets no breakpoints."""
    ph, v = table
    tp = period * 1e12
    x = "time*1e12" + (f"-v({shift_node})" if shift_node else "")
    arg = f"({x})-{tp:.6g}*floor(({x})/{tp:.6g})"
    pairs = [f"{a * 1e12:.5f},{b:.6f}" for a, b in zip(ph, v)]
    rows = [", ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return f"{name} {node} 0 v = pwl({arg},\n+ " + ",\n+ ".join(rows) + ")"


def pump_deck(part_lines, points, ref_table, fb_table, bias, code, periods, period, step, wave_prefix, ic=None,
              options="", hold_detector=True):
    """The deck body of the detector-and-pump deck (see above): part_lines from pump_part, points [(vctl V, delay of
    fb s)] (one transient each, with its own operating point, in one ngspice run: `alter` sets the held vctl and
    fb's delay), ref_table and fb_table the detector's inputs (period_table; ref_table drives its reference,
    phb0), bias {net: V} with vbcp and vmid (the seed's values, held by sources), the pump's code. ic: {net: V}, the seed's saved state: the detector's nets held
    (.ic; with hold_detector False guessed, .nodeset, as the pump's and filter's always are) while each operating
    point is solved (held, they conflict with an fb moved far enough to change its level at the start). Point k writes time,
    i(vvctl) (the pump's current into vctl, for window_charge), up and dn to WAVE_PREFIXk.txt. MeasError when a bias
    net is missing or off the supply, or there is no point."""
    for n in PUMP_BIAS:
        b = bias.get(n)
        if b is None or not np.isfinite(b) or not -0.05 <= b <= 1.5:
            raise MeasError(f"pump deck: the bias net {n} = {b} V is missing or off the supply")
    if not points:
        raise MeasError("pump deck: no point to run")
    tstop = periods * period
    v0, s0 = points[0]
    lines = [
        "vdd vdd 0 {vdd}",
        f"vvctl xdut.vctl 0 dc {v0:.6f}",
        f"vtau ntau 0 dc {s0 * 1e12:.6f}",
        "rtau ntau 0 1meg",
        periodic_source("bref", PUMP_INPUTS[0], ref_table, period),
        periodic_source("bfb", PUMP_INPUTS[1], fb_table, period, shift_node="ntau"),
    ] + [f"v{n.split('.')[-1]} {n} 0 {bias[n]:.6f}" for n in PUMP_BIAS] + pump_lines(code) + list(part_lines)
    own = set()
    for ln in part_lines:
        tok = ln.split()
        own.update(tok[1:5] if tok[0][0].lower() == "n" else tok[1:3])
    items = [(n, v) for n, v in (ic or {}).items() if n in own and n not in PUMP_INPUTS and n not in PUMP_BIAS
             and n != "xdut.vctl" and n not in HELD]
    inputs = {n for n, _ in PUMP_PARKED}
    held = parked([p for p in items if (hold_detector and not is_pump_net(p[0])) or p[0] in inputs])
    for card, part in ((".nodeset", [p for p in items if p[0] not in dict(held)]), (".ic", held)):
        lines += ic_cards(card, part)
    lines += [".options method=trap" + (f" {options}" if options else ""), ".control", "set num_threads=1",
              "save i(vvctl) v(xdut.up) v(xdut.dn)", "set wr_singlescale", "set wr_vecnames"]
    for k, (v, s) in enumerate(points):
        if not np.isfinite(v) or not np.isfinite(s):
            raise MeasError(f"pump deck: point {k} ({v}, {s}) is not finite")
        if k:
            lines += [f"alter vvctl dc = {v:.6f}", f"alter vtau dc = {s * 1e12:.6f}"]
        lines += [
            f"tran {step:.3g} {tstop:.6g} 0 {step:.3g}",
            "let tend = time[length(time)-1]",
            f"if tend < {tstop - 1e-12:.6g}",
            f'  echo "point {k}: the run stopped early, at $&tend s"',
            "  quit 1",
            "end",
            f"wrdata {wave_prefix}{k}.txt i(vvctl) v(xdut.up) v(xdut.dn)",
            f'echo "point_done_{k} = 1"',
        ]
    lines += [DONE_LINE, ".endc"]
    return "\n".join(lines) + "\n"


def detector_offset(t, ref, fb, level, t_from, t_to, period):
    """The mean over fb's rising edges in [t_from, t_to] of t_fb less the nearest rising edge of ref, the
    detector's reference (phb0 in patap), in s: the detector's input offset (positive: fb late). MeasError when fb
    has no edge there or ref none within a third of a period of one."""
    f = crossings(t, fb, level, rising=True, hyst=0.1 * level)
    f = f[(f >= t_from) & (f <= t_to)]
    r = crossings(t, ref, level, rising=True, hyst=0.1 * level)
    if f.size == 0 or r.size == 0:
        raise MeasError(f"detector_offset: no fb or ref edge between {t_from:.4g} and {t_to:.4g} s")
    out = []
    for x in f:
        k = int(np.argmin(np.abs(r - x)))
        if abs(r[k] - x) > period / 3:
            raise MeasError(f"detector_offset: the fb edge at {x:.6g} s has no ref edge within a third of a period")
        out.append(x - r[k])
    return float(np.mean(out))


_FOLLOWER = re.compile(r"xdut\.(xin|xdummy|xrin|xrdum|xdl\.xs\d+)\.vs")


def is_follower_net(net):
    """The source follower's output vs of a line stage (dl_stage: vctl through Nfo, held by Cdv): a slow node (its
    sink is a few uA into 20 fF), so a run at a vctl other than its saved state's has the operating point solve it."""
    return bool(_FOLLOWER.fullmatch(net))


def curve_deck(flat_lines, band, points, period, step, periods, ic, guess, drive, probes, wave_prefix, options=""):
    """The deck body of the line's curve: the macro held at each vctl of `points` in turn (one transient each, with
    its own operating point from the saved state ic: every net held but the bias's, the pump's and the stage
    followers' (is_follower_net), which it solves at that vctl), `periods` long, point k's probes written to
    WAVE_PREFIXk.txt."""
    if not points:
        raise MeasError("curve deck: no point")
    body = deck_body(flat_lines, band, points[0], f"{wave_prefix}0.txt", periods, period, step, ic=ic, guess=guess,
                     options=options, save_only=True, drive=drive, probes=probes, solve=is_follower_net,
                     extra=['echo "point_done_0 = 1"'])
    lines = body.splitlines()
    tran = next(ln for ln in lines if ln.startswith("tran "))
    k_end = lines.index(DONE_LINE)
    wr = next(ln for ln in lines if ln.startswith("wrdata "))
    check = lines[lines.index(tran) + 1:lines.index(tran) + 6]
    more = []
    for k, v in enumerate(points[1:], 1):
        if not np.isfinite(v):
            raise MeasError(f"curve deck: point {k} ({v}) is not finite")
        more += [f"alter vvctl dc = {v:.6f}", tran] + check + [
            wr.replace(f"{wave_prefix}0.txt", f"{wave_prefix}{k}.txt"), f'echo "point_done_{k} = 1"']
    return "\n".join(lines[:k_end] + more + lines[k_end:]) + "\n"


def curve_point(t, fb, phb0, ref, level, period, t_from):
    """(e, d) of one point of the line's curve: the last rising edge of fb whose phb0 edge one period before lies
    after t_from: e = t_fb - t_phb0 - period, d = t_fb less the nearest rising edge of ref, the detector's
    reference (s; in patap ref is phb0 itself, so d and e differ only by phb0's period against the nominal one).
    MeasError when there is no such edge."""
    from meas.loop import tap_errors
    f = crossings(t, fb, level, rising=True, hyst=0.1 * level)
    p = crossings(t, phb0, level, rising=True, hyst=0.1 * level)
    r = crossings(t, ref, level, rising=True, hyst=0.1 * level)
    if f.size == 0 or p.size == 0 or r.size == 0:
        raise MeasError("curve point: no fb, phb0 or ref edge")
    f = f[f > max(t_from, p[0]) + period / 2]
    if f.size == 0:
        raise MeasError("curve point: no fb edge after phb0's first")
    e = tap_errors(f, p, period)
    for k in range(f.size - 1, -1, -1):
        if f[k] - period - e[k] < t_from:
            break
        j = int(np.argmin(np.abs(r - f[k])))
        if abs(r[j] - f[k]) <= period / 3:
            return float(e[k]), float(f[k] - r[j])
    raise MeasError(f"curve point: no fb edge with its phb0 edge after {t_from:.4g} s and a ref edge within a third "
                    "of a period")


def line_curve(vs, es, ds):
    """The line's curve from its points: (vctl, e) and (vctl, d), vctl rising. MeasError when two points share a vctl,
    or e does not fall as vctl rises."""
    order = np.argsort(vs)
    v, e, d = (np.asarray(x, dtype=float)[order] for x in (vs, es, ds))
    if v.size < 3 or np.any(np.diff(v) <= 0):
        raise MeasError("line curve: fewer than three points, or two at one vctl")
    if np.any(np.diff(e) >= 0):
        raise MeasError("line curve: e does not fall as vctl rises ("
                        + ", ".join(f"{a:.3f} V: {b * 1e12:+.2f} ps" for a, b in zip(v, e)) + ")")
    return v, e, d


def curve_at(table, v):
    """The curve (vctl, value) at v: a monotone cubic (PCHIP) through its points, and along its end segments
    beyond them."""
    from scipy.interpolate import PchipInterpolator
    vs, ys = (np.asarray(x, dtype=float) for x in table)
    v = np.asarray(v, dtype=float)
    out = PchipInterpolator(vs, ys, extrapolate=True)(np.clip(v, vs[0], vs[-1]))
    lo = (ys[1] - ys[0]) / (vs[1] - vs[0])
    hi = (ys[-1] - ys[-2]) / (vs[-1] - vs[-2])
    out = np.where(v < vs[0], ys[0] + lo * (v - vs[0]), out)
    out = np.where(v > vs[-1], ys[-1] + hi * (v - vs[-1]), out)
    return out if out.ndim else float(out)


def first_zero(fn, a, b, steps=400):
    """The first v from a toward b (either order) at which fn changes sign (linear between the scan's points), or
    None. fn(a) == 0 gives a."""
    xs = np.linspace(a, b, steps + 1)
    ys = np.array([fn(x) for x in xs], dtype=float)
    if ys[0] == 0:
        return float(a)
    for k in range(steps):
        if ys[k + 1] == 0:
            return float(xs[k + 1])
        if (ys[k] > 0) != (ys[k + 1] > 0):
            return float(xs[k] - ys[k] * (xs[k + 1] - xs[k]) / (ys[k + 1] - ys[k]))
    return None


def split_step(points, model, e_of_v, lo, hi, tol_s, max_step):
    """One step of a circuit's balance search (the nominal's or a seed's): points [(vctl V, charge per cycle C)]
    measured by the detector-and-pump deck, the first at the lock point; model(v), the nominal's charge per cycle
    along the line's curve (interpolated from its grid); e_of_v(v), the circuit's tap error at vctl v. The loop
    moves vctl the way the charge pushes it (up for a positive charge) and settles where the charge first crosses
    zero that way. The circuit's charge is taken as the model plus an offset that is linear between the measured
    points (each point's charge less the model's there) and constant beyond them; its first zero ahead of the
    lock point, inside the first bracket of measured points of opposite sign when there is one, is the next vctl to
    run, at most max_step beyond the furthest point ahead, within [lo, hi]; inside a bracket, its middle instead when
    that zero hugs one end or the last point did not halve the bracket (so that it at least halves every two points).

    Returns ("done", v*, e*) once the bracket's two ends differ in e by 2 tol_s or less, or once v* moves e by tol_s
    or less from the measured point nearest it that has the lock point's sign or lies inside the bracket (a point
    whose charge is 0: its own vctl), else ("next", vctl to run, None). Raises Unreachable when the furthest point
    ahead already sits at lo or hi with the lock point's sign; MeasError for no point or a value that is not
    finite."""
    pts = [(float(v), float(q)) for v, q in points]
    if not pts:
        raise MeasError("balance: no point")
    if not all(np.isfinite(x) for p in pts for x in p):
        raise MeasError("balance: a point's figure is not finite")
    v0, q0 = pts[0]
    for v, q in pts:
        if q == 0.0:
            return ("done", v, float(e_of_v(v)))
    d = 1.0 if q0 > 0 else -1.0
    ahead = sorted([p for p in pts if d * (p[0] - v0) >= 0], key=lambda p: d * (p[0] - v0))
    av = np.array([p[0] for p in ahead])
    off = np.array([p[1] - model(p[0]) for p in ahead])

    def est(v):
        if len(ahead) == 1:
            return model(v) + off[0]
        return model(v) + float(np.interp(d * v, d * av, off))

    def bracket(points_ahead):
        for k, p in enumerate(points_ahead):
            if (p[1] > 0) != (q0 > 0):
                return points_ahead[k - 1][0], p[0]
        return None

    for k, p in enumerate(ahead):
        if (p[1] > 0) != (q0 > 0):
            (va, _), (vb, _) = ahead[k - 1], p
            x = first_zero(est, va, vb)
            if x is None:       # cannot happen (the ends differ in sign); the secant as a fallback
                x = va - ahead[k - 1][1] * (vb - va) / (p[1] - ahead[k - 1][1])
            ex = float(e_of_v(x))
            ea, eb = float(e_of_v(va)), float(e_of_v(vb))
            if abs(eb - ea) <= 2 * tol_s or min(abs(ex - ea), abs(ex - eb)) <= tol_s:
                return ("done", float(x), ex)
            before = bracket(sorted([q for q in pts[:-1] if d * (q[0] - v0) >= 0], key=lambda q: d * (q[0] - v0)))
            if min(abs(x - va), abs(x - vb)) < 0.05 * abs(vb - va) or \
                    (before is not None and len(pts) > 2 and abs(vb - va) > 0.5 * abs(before[1] - before[0])):
                x = 0.5 * (va + vb)         # a zero hugging one end, or a bracket that the last point did not halve
            return ("next", float(x), None)
    vf = ahead[-1][0]
    end = hi if d > 0 else lo
    if d * (vf - end) >= 0:
        raise Unreachable(f"the pump's charge keeps its sign ({ahead[-1][1]:+.3e} C a cycle at vctl {vf:.4f} V) up "
                          f"to the end of {lo:.3f} .. {hi:.3f} V: the loop would rail")
    x = first_zero(est, vf, end)
    if x is not None and len(ahead) >= 2 and abs(float(e_of_v(x)) - float(e_of_v(vf))) <= tol_s \
            and abs(x - vf) <= max_step:
        return ("done", float(x), float(e_of_v(x)))
    if x is None:
        x = end
    x = vf + d * min(abs(x - vf), max_step)
    return ("next", float(min(hi, max(lo, x))), None)


def pump_settle(cycles, tol_abs, tol_rel, first=1, block=4, blocks=3):
    """The settled read of one point of the detector-and-pump deck from its charge per cycle (C), cycle 0 first.

    The charge repeats a pattern of two and four cycles on top of its settling, and the pump's servos ring with a
    period of about 20 cycles as they settle, so the read is a mean over `block` cycles, judged against the blocks
    before it: at each cycle n (from the first whose `blocks` blocks start at cycle `first` or later: the cycles
    before it carry the start, fb moved to the point over the first period, fb_ramp), the means of the `blocks`
    consecutive blocks of `block` cycles that end at cycle n. The point has settled at the first n where they lie
    within max(tol_abs, tol_rel |b|) of each other (their largest less their least), b the mean of the last block.
    Returns (b, n + 1): the read and the settle figure, the cycles run to the read's end; None when no cycle of the
    run passes (the point still moving at its end: never taken). MeasError for a run too short to judge, a charge
    that is not finite, or a tolerance that is not positive."""
    c = np.asarray(cycles, dtype=float)
    if c.ndim != 1 or not np.all(np.isfinite(c)):
        raise MeasError("pump settle: the charges per cycle must be a table of finite numbers")
    if not (np.isfinite(tol_abs) and tol_abs > 0 and np.isfinite(tol_rel) and tol_rel >= 0):
        raise MeasError(f"pump settle: tolerances {tol_abs!r} and {tol_rel!r} must be positive")
    span = block * blocks
    if first < 0 or block < 1 or blocks < 2 or c.size < first + span:
        raise MeasError(f"pump settle: {c.size} cycles, need at least {first + span} to judge {blocks} blocks of "
                        f"{block} from cycle {first}")
    for n in range(first + span - 1, c.size):
        means = [float(c[n - (i + 1) * block + 1:n - i * block + 1].mean()) for i in range(blocks)]
        if max(means) - min(means) <= max(tol_abs, tol_rel * abs(means[0])):
            return means[0], n + 1
    return None


def pair_gain(q_below, q_above, dt):
    """The detector's gain (C per s of phase error) from a pair of points of the detector-and-pump deck at one vctl,
    fb dt earlier and dt later than a balance: their charges per cycle q_below and q_above (C), the slope
    (q_above - q_below) / (2 dt). MeasError for a figure that is not finite, a dt that is not positive, or a gain
    that is not positive (the charge does not rise with fb's delay: not the loop's sign)."""
    if not all(np.isfinite(x) for x in (q_below, q_above, dt)) or not dt > 0:
        raise MeasError(f"detector gain: charges {q_below!r}, {q_above!r} C and spacing {dt!r} s must be finite, "
                        "the spacing positive")
    gain = (q_above - q_below) / (2 * dt)
    if not gain > 0:
        raise MeasError(f"detector gain: the charge does not rise with fb's delay ({q_below:+.3e} C with fb "
                        f"{dt * 1e12:.1f} ps early, {q_above:+.3e} C with fb {dt * 1e12:.1f} ps late)")
    return float(gain)


def curve_slope(table, v, h=0.005):
    """The slope (per V) of curve_at(table, .) at v, a central difference over +-h V."""
    if not h > 0:
        raise MeasError(f"curve slope: step {h!r} must be positive")
    return float((curve_at(table, v + h) - curve_at(table, v - h)) / (2 * h))
