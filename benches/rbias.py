#!/usr/bin/env python3
"""The bias block rbias with its loads: its operating point, how fast it follows the supply, and what it does to the
line's supply sensitivity (a bench of the bias's own, run through signoff by `make rbias CORNER=C`; no row of the
specification reads it).

Corner: $SIGNOFF_HEADER / $SIGNOFF_NETLIST, the band and vctl of the corner's lock point at 4 GHz (lock_point: the
loop bench's preset band and the model's lock vctl there at the header's cwire, spice/loop_presets.inc).
One ngspice run at a time, one thread each.

1. Operating point (deck rbias_dc): rbias (iref 10 uA from its own supply at the corner's vdd) driving the twelve
   dl_stages of spice/patap_top.spice, connected as there (LOAD_LINES: the line, its input stage, its dummy and the
   reference path's two stages), their inputs static, vctl and the band held; a DC sweep of the supply over
   vdd -5 % .. +5 % (DC_POINTS points). The whole open-loop macro has no DC solution from a cold start (its .op
   ends in NaN after some 6 minutes: doc/failures/rbias-macro-op.md); at DC the stages' gates draw no current, so
   these loads give rbias's own operating point. Printed at the corner's vdd: each branch's current (i_nd0_ua the
   iref diode, i_nm1_ua, i_nse1_ua, i_nrp_ua the header replica, i_nm2_ua, i_nrn_ua the footer replica, i_vmid_ua
   the five-diode stack); each device's |Vds|, BSIM-CMG's Vdsat (vdssat), gds/gm and region (region(): saturation
   where |Vds| >= Vdsat), the ratio also at both ends of the sweep; vbp, vbn, vmid and vbcp at vdd -5 %, vdd and
   vdd +5 %; the least-squares slopes over the sweep dvbp/dvdd, dvbn/dvdd, dvmid/dvdd, dvsg_dvdd (the headers'
   Vsg, vdd - vbp) and d ln I / d vdd of the header replica, the footer replica and the vmid stack.
2. Bandwidth (same deck, .ac with the supply at 1 V ac, linearised at the corner's vdd, the same gate loads):
   g_p(f) = (vbp - vdd) / vdd, the change of the headers' gate-source voltage per volt of supply, and
   g_n(f) = vbn / vdd, the footers'. f_vbp and f_vbn: the first frequency at which |g(f) - g(0)| reaches
   |g(0)| / sqrt(2) (bandwidth(); for one pole this is the pole, the -3 dB frequency of the response against its DC
   value); f_bias the lower. The sweep's lowest point stands for DC; it must agree with the DC sweep's local slope
   (AC_DC_TOL).
3. The line's supply sensitivity: the open-loop macro of meas/mismatch.py (spice/patap_top.spice flattened, pump
   and filter left out, vctl held, the clock at 4 GHz from kit buffers on their own supply), its line timing ph0 ->
   fbb by meas/supply.py's timing() with that module's DV, COLD_PERIODS, RUN_PERIODS, WINDOW and STEP (and
   OP_OPTIONS, a 1 Tohm shunt on every node for the operating point): one run
   from every net at 0 V at the corner's vdd with rbias live, then, from that run's state (rbias's nets solved by
   the operating point at each run's supply, as meas/supply.py does), the supply stepped by -DV and +DV for each of
   four biases:
     live     rbias as drawn (what the macro does);
     fixed    vbp and vbn held by ideal sources at their values at the corner's vdd (the DC sweep's middle point):
              the headers' Vsg moves 1:1 with the supply, the footers' Vgs not at all;
     replica  vbp held a fixed Vsg below vdd (following the supply 1:1) and vbn a fixed Vgs above vss, both at the
              nominal point's values: the gate drive of headers and footers held, as an ideal current replica of
              each would hold it (the most that a replica loop holding the stage's current buys);
     footer   vbn held as in replica, vbp from rbias (the footer's part of it).
   Each slope is the least-squares line through its two points (equal to meas/supply.py's three-point slope, where
   the middle point has no weight). replica_gain_pct = (live - replica) / live: the share of the line's supply
   sensitivity that a perfect replica removes (footer_gain_pct its footer's part, header_gain_pct the rest);
   mirror_adds_pct = (live - replica) / replica: what the mirror adds to a perfect replica's sensitivity;
   fixed_vs_live_pct = (live - fixed) / live: what rbias's partial tracking buys against fixed levels (negative:
   fixed levels are worse). --iref2-ua I (default 5; 0 for none): also the live slope with iref at I uA, from a run
   at the corner's vdd at that current (RUN_PERIODS, from the first run's state) and its two stepped runs, to show
   how a deeper starving moves it. The mean of vbp and vbn over each live run's measured window (window_mean)
   gives the transient dvbp/dvdd and dvbn/dvdd (t_...) beside the DC ones.

    python3 benches/rbias.py                                   through signoff (`make rbias CORNER=C`)
    python3 benches/rbias.py --header H --netlist N --dir D --vdd V --corner C [--band B --vctl V] [--iref2-ua I]
                             [--no-line]                       (parts 1 and 2 only)
"""
import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError, read_waves  # noqa: E402
from meas.mismatch import deck_body, open_loop_macro, parse_subckts, state_nets  # noqa: E402
from meas.spice import DONE_LINE, run_deck  # noqa: E402
from meas.supply import (COLD_PERIODS, DV, PROBES, RUN_PERIODS, STEP, TAPS, PHS, WINDOW, slope,  # noqa: E402
                         timing)

PERIOD_S = 250e-12         # 4 GHz
DC_SPAN = 0.05             # the DC sweep: vdd x (1 - DC_SPAN) .. vdd x (1 + DC_SPAN)
DC_POINTS = 11             # points of the sweep (odd: the middle one is the corner's vdd)
AC_START_HZ, AC_STOP_HZ, AC_PER_DECADE = 1e3, 1e11, 20
AC_FLAT_TOL = 0.01         # bandwidth(): the sweep's first two points within 1 % of |g(0)| (it starts flat)
AC_DC_TOL = 0.05           # the ac's g(0) against the DC sweep's local slope: within 5 % of it plus 0.005
OP_OPTIONS = "rshunt=1e12"  # a 1 Tohm shunt on every node (1 pA at 1 V): without it the held-footer run's operating
                            # point failed at ss_0p665v_0c, and with noopiter instead a live run at tt came out with the
                            # line stopped (doc/failures/rbias-held-footer-op.md)
IREF_UA = 10.0             # the macro's iref (meas/mismatch.py's drive_lines)
# rbias's devices read at the operating point (their instance names in the flattened macro, less N.xdut.xbias.)
DEVICES = ("nd0", "nm1", "nse1", "nrp", "nm2", "nrn", "nk1")
CURRENT_NAMES = {"nd0": "i_nd0_ua", "nm1": "i_nm1_ua", "nse1": "i_nse1_ua", "nrp": "i_nrp_ua", "nm2": "i_nm2_ua",
                 "nrn": "i_nrn_ua", "nk1": "i_vmid_ua"}
BIAS_OUT = ("vbp", "vbn", "vmid", "vbcp")


# ---- arithmetic (tests/test_rbias.py) ----

def region(vds, vdsat):
    """'saturation' where |vds| >= vdsat, else 'triode', and the ratio |vds| / vdsat. MeasError when a value is
    not finite or vdsat is not positive."""
    if not (np.isfinite(vds) and np.isfinite(vdsat)) or not vdsat > 0:
        raise MeasError(f"region: Vds {vds} and Vdsat {vdsat} must be finite, Vdsat positive")
    ratio = abs(vds) / vdsat
    return ("saturation" if ratio >= 1.0 else "triode"), float(ratio)


def log_slope(x, i):
    """d ln|I| / dx: the least-squares slope of ln|i| against x. MeasError where a current is zero or changes
    sign (a branch that is off or reversed), or as meas.supply.slope."""
    i = np.asarray(i, dtype=float)
    if i.size == 0 or not np.all(np.isfinite(i)):
        raise MeasError("log_slope: no currents, or one not finite")
    if np.any(i == 0) or not (np.all(i > 0) or np.all(i < 0)):
        raise MeasError("log_slope: a current is zero or changes sign over the sweep")
    return slope(x, np.log(np.abs(i)))


def local_slope(x, y, k):
    """The central difference of y at the sweep's point k (its neighbours k - 1 and k + 1)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not 0 < k < x.size - 1 or x.shape != y.shape or x[k + 1] == x[k - 1]:
        raise MeasError(f"local_slope: point {k} has no neighbour on both sides, or the lengths differ")
    return float((y[k + 1] - y[k - 1]) / (x[k + 1] - x[k - 1]))


def lock_point(corner, header):
    """(band, vctl V) of the corner's lock point at 4 GHz: the band on which the model's band search ends and the
    model's lock vctl there, on the corner's parameter set at the header's cwire (the generated
    spice/loop_presets.inc, tools/loop_presets.py). MeasError where the file or the corner's preset is missing."""
    from tools.loop_presets import PresetsError, preset_at_header
    try:
        p = preset_at_header(header, corner=corner)
    except PresetsError as exc:
        raise MeasError(f"no lock point for corner {corner!r} ({exc}): give --band and --vctl") from None
    return p.band, p.lock_vctl_v


def bandwidth(f, g, flat_tol=AC_FLAT_TOL):
    """The first frequency at which |g(f) - g(f[0])| reaches |g(f[0])| / sqrt(2), f[0] standing for DC: for
    g = g0 / (1 + j f / fp) it is fp. Interpolated linearly in log f between the two points around it. MeasError
    when f does not rise, a value is not finite, g(f[0]) is zero, the second point already departs from the first
    by more than flat_tol x |g0| (the sweep does not start flat), or the sweep ends first."""
    f = np.asarray(f, dtype=float)
    g = np.asarray(g, dtype=complex)
    if f.ndim != 1 or f.shape != g.shape or f.size < 3:
        raise MeasError("bandwidth: f and g must be 1-D of equal length, at least 3 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(g))) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasError("bandwidth: the frequencies must be positive and rise, every value finite")
    g0 = g[0]
    if abs(g0) == 0:
        raise MeasError("bandwidth: the response is zero at the lowest frequency")
    dev = np.abs(g - g0) / abs(g0)
    if dev[1] > flat_tol:
        raise MeasError(f"bandwidth: the response moves by {dev[1]:.3g} of its value between the first two points "
                        "(the sweep does not start flat)")
    level = 1 / math.sqrt(2)
    above = np.nonzero(dev >= level)[0]
    if above.size == 0:
        raise MeasError(f"bandwidth: the response stays within 1/sqrt(2) of its DC value up to {f[-1]:.3g} Hz")
    k = int(above[0])
    lf0, lf1 = math.log10(f[k - 1]), math.log10(f[k])
    return float(10 ** (lf0 + (level - dev[k - 1]) * (lf1 - lf0) / (dev[k] - dev[k - 1])))


def lower(named):
    """(name, value) of the lowest value of {name: value} (the bias's bandwidth is its slower output's).
    MeasError for none or a value that is not finite."""
    if not named or not all(np.isfinite(v) for v in named.values()):
        raise MeasError("lower: no values, or one not finite")
    name = min(named, key=lambda n: named[n])
    return name, float(named[name])


def share(reference, other):
    """(reference - other) / reference: the part of `reference` that `other` takes away (a sensitivity that other
    halves gives 0.5, one that it doubles -1). MeasError for a zero or non-finite reference."""
    if not (np.isfinite(reference) and np.isfinite(other)) or reference == 0:
        raise MeasError("share: the reference is zero, or a value is not finite")
    return float((reference - other) / reference)


def window_mean(t, v, t_from, t_to):
    """The time average of v over [t_from, t_to] (trapezoids on the run's own time steps, the ends interpolated).
    MeasError when the window is empty or lies outside the run."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or not t_from < t_to or t_from < t[0] or t_to > t[-1]:
        raise MeasError(f"window_mean: window {t_from:.4g} .. {t_to:.4g} s is empty or outside the run")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate([[t_from], t[inside], [t_to]])
    vv = np.concatenate([[np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]])
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t_to - t_from))


def read_table(path, names):
    """A wrdata table (single scale, vector names in the header) as {name: array}, the scale under "scale".
    MeasError on a missing or empty file, a name not in the header or in it twice, a garbled or non-finite row,
    or fewer than two rows."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as fh:
        header = fh.readline().split()
    if len(header) < 2:
        raise MeasError(f"{path}: empty file or no vector in its header")
    low = [h.lower() for h in header]
    idx = {"scale": 0}
    for n in names:
        hits = [i for i, h in enumerate(low) if h == n.lower()]
        if len(hits) != 1:
            raise MeasError(f"{path}: {len(hits)} columns named {n} (header: {' '.join(header)})")
        idx[n] = hits[0]
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2, dtype=float, comments=None)
    except ValueError as exc:
        raise MeasError(f"{path}: garbled data: {exc}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a value is not finite")
    return {n: data[:, i].copy() for n, i in idx.items()}


# ---- decks ----

LOAD_LINES = [
    # the twelve dl_stages on vbp/vbn as spice/patap_top.spice connects them, their inputs static (the clock and
    # reference inputs at their sources' first levels), vctl held, the band code from the macro's supply
    "xin ck_p ck_n t0p t0n vctl band0 band1 band2 band3 vbn vbp vdd 0 dl_stage",
    "xdl t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vctl band0 band1 band2 band3 "
    "vbn vbp vdd 0 dl",
    "xdummy t8p t8n d9p d9n vctl band0 band1 band2 band3 vbn vbp vdd 0 dl_stage",
    "xrin ref_p ref_n r0p r0n vctl band0 band1 band2 band3 vbn vbp vdd 0 dl_stage",
    "xrdum r0p r0n r1p r1n vctl band0 band1 band2 band3 vbn vbp vdd 0 dl_stage",
    "xbias iref en vbn vbp vbcp vmid vdd 0 rbias",
]
RBIAS_PORTS = {"iref": "iref", "en": "en", "vbn": "vbn", "vbp": "vbp", "vbcp": "vbcp", "vmid": "vmid",
               "vdd": "vdd", "vss": "0"}


def device_nodes(netlist_text, name):
    """(drain, source) of rbias's device `name` as nets of the DC/AC deck (rbias's ports by RBIAS_PORTS, its
    own nets as xbias.NET), from the rbias subcircuit of the cells' netlist."""
    subs = parse_subckts(netlist_text)
    if "rbias" not in subs:
        raise MeasError("the netlist has no subcircuit rbias")
    sub = subs["rbias"]
    if sorted(sub.ports) != sorted(RBIAS_PORTS):
        raise MeasError(f"rbias's ports are {' '.join(sub.ports)}, not {' '.join(RBIAS_PORTS)}")
    for ln in sub.lines:
        tok = ln.split()
        if tok[0].lower() == name:
            return tuple(RBIAS_PORTS.get(t.lower(), f"xbias.{t.lower()}") for t in (tok[1], tok[3]))
    raise MeasError(f"no device {name} in rbias")


def _v(node):
    return "0" if node == "0" else f"v({node})"


def dc_ac_body(netlist_text, band, vctl, vdd, dc_file, ac_file):
    """The DC sweep and the .ac of rbias driving the twelve stages' gates (module text, 1 and 2)."""
    lo, hi = vdd * (1 - DC_SPAN), vdd * (1 + DC_SPAN)
    step = (hi - lo) / (DC_POINTS - 1)
    lets, cols = [], []
    for d in DEVICES:
        dn, sn = device_nodes(netlist_text, d)
        inst = f"@n.xbias.{d}"
        lets += [f"let id_{d} = {inst}[ids]", f"let vt_{d} = {inst}[vdssat]", f"let gm_{d} = {inst}[gm]",
                 f"let gds_{d} = {inst}[gds]", f"let vds_{d} = {_v(dn)} - {_v(sn)}"]
        cols += [f"id_{d}", f"vt_{d}", f"gm_{d}", f"gds_{d}", f"vds_{d}"]
    saves = " ".join(f"@n.xbias.{d}[{p}]" for d in DEVICES for p in ("ids", "vdssat", "gm", "gds"))
    outs = []
    for n in BIAS_OUT:
        outs += [f"let o_{n} = v({n})"]
        cols.append(f"o_{n}")
    bits = [(band >> i) & 1 for i in range(4)]
    lines = [f"vdd vdd 0 {{vdd}} ac 1", "vddb vddb 0 {vdd}", f"iref vddb iref dc {IREF_UA:g}u", "ven en vdd 0",
             "vckp ck_p 0 0", "vckn ck_n vdd 0", "vrfp ref_p 0 0", "vrfn ref_n vdd 0", f"vvctl vctl 0 {vctl:.6f}"]
    lines += [f"vband{i} band{i} {'vdd' if b else '0'} 0" for i, b in enumerate(bits)]
    lines += LOAD_LINES + [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save all {saves}",
        f"dc vdd {lo:.6f} {hi:.6f} {step:.6f}",
    ] + lets + outs + [
        f"wrdata {dc_file} {' '.join(cols)}",
        f"ac dec {AC_PER_DECADE} {AC_START_HZ:.3g} {AC_STOP_HZ:.3g}",
        "let gp_re = real(v(vbp) - v(vdd))", "let gp_im = imag(v(vbp) - v(vdd))",
        "let gn_re = real(v(vbn))", "let gn_im = imag(v(vbn))",
        f"wrdata {ac_file} gp_re gp_im gn_re gn_im",
        DONE_LINE, ".endc"]
    return "\n".join(lines) + "\n", (lo, hi)


def held_lines(mode, vbp0, vbn0, vdd):
    """The ideal sources of a held bias: fixed (vbp, vbn at their nominal values), replica (vbp a fixed Vsg below
    the macro's supply, vbn a fixed Vgs above vss) or footer (vbn a fixed Vgs above vss, vbp from rbias)."""
    if mode == "fixed":
        return [f"vhbp xdut.vbp 0 {vbp0:.6f}", f"vhbn xdut.vbn 0 {vbn0:.6f}"]
    if mode == "replica":
        return [f"vhbp vdd xdut.vbp {vdd - vbp0:.6f}", f"vhbn xdut.vbn 0 {vbn0:.6f}"]
    if mode == "footer":
        return [f"vhbn xdut.vbn 0 {vbn0:.6f}"]
    raise MeasError(f"held_lines: no bias mode {mode!r}")


def held_nets(drive):
    """The nets that the held sources of held_lines() hold (their second node when the first is vdd)."""
    out = []
    for ln in drive:
        tok = ln.split()
        out.append(tok[2] if tok[1] == "vdd" else tok[1])
    return out


def with_iref(body, iref_ua):
    """The deck body with the macro's iref source set to iref_ua (drive_lines writes it at 10 uA)."""
    old = "iref vddb iref dc 10u"
    if body.count(old + "\n") != 1:
        raise MeasError("with_iref: the deck has no single iref line to change")
    return body.replace(old + "\n", f"iref vddb iref dc {iref_ua:g}u\n")


WAVE_NAMES = ["ck_p"] + [n.split(".")[-1] for n in TAPS] + PHS + ["fbb", "vbp", "vbn"]


def transient(folder, flat, band, vctl, tag, dv, periods, state, vdd, drive=(), snap=(), iref_ua=IREF_UA):
    """One run of the open-loop macro at vdd + dv: its line timing and the window's mean vbp and vbn; with snap,
    also the state at its last rising clock edge."""
    held = held_nets(drive)
    ic = None if state is None else {n: v for n, v in state.items() if n not in held}
    body = deck_body(flat, band, vctl, f"{tag}.txt", periods, PERIOD_S, STEP, ic=ic, snap_nets=snap,
                     probes=PROBES + ["xdut.vbp", "xdut.vbn"], vdd_expr=f"{{vdd+{dv:.4f}}}", drive=drive,
                     options=OP_OPTIONS)
    if iref_ua != IREF_UA:
        body = with_iref(body, iref_ua)
    vals, _ = run_deck(tag, body, folder=folder, levels=(), need=[f"state_{i}" for i in range(len(snap))])
    waves = read_waves(os.path.join(folder, f"{tag}.txt"), WAVE_NAMES)
    r = timing(waves, vdd + dv, vdd, PERIOD_S, periods)
    last = periods * PERIOD_S - 1.3 * PERIOD_S
    t0 = last - WINDOW * PERIOD_S
    r["vbp"] = window_mean(waves["time"], waves["vbp"], t0, last)
    r["vbn"] = window_mean(waves["time"], waves["vbn"], t0, last)
    if snap:
        r["state"] = {n: vals[f"state_{i}"] for i, n in enumerate(snap)}
    return r


def say(text):
    print(text)
    sys.stdout.flush()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--band", type=int), ap.add_argument("--vctl", type=float)
    ap.add_argument("--iref2-ua", type=float, default=5.0, help="a second iref for the live slope (0: none)")
    ap.add_argument("--no-line", action="store_true", help="the operating point and bandwidth only (no part 3)")
    ap.add_argument("--header"), ap.add_argument("--netlist"), ap.add_argument("--dir")
    ap.add_argument("--vdd", type=float), ap.add_argument("--corner")
    a = ap.parse_args(argv)
    folder = a.dir or os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasError("no run folder: run through signoff or give --dir")
    if a.header:
        os.environ["SIGNOFF_HEADER"] = a.header
    if a.netlist:
        os.environ["SIGNOFF_NETLIST"] = a.netlist
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.isfile(netlist) or not os.path.isfile(os.environ.get("SIGNOFF_HEADER", "")):
        raise MeasError("no header or netlist: run through signoff or give --header and --netlist")
    try:
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasError("$SIGNOFF_VDD is not set or not a number: run through signoff or give --vdd") from None
    corner = a.corner or os.environ.get("SIGNOFF_CORNER", "")
    if a.band is None or a.vctl is None:
        band, vctl = lock_point(corner, os.environ["SIGNOFF_HEADER"])
    else:
        band, vctl = a.band, a.vctl
    if not 0 <= band <= 15 or not 0 < vctl < vdd or not a.iref2_ua >= 0:
        raise MeasError(f"band {band}, vctl {vctl} V or iref2 {a.iref2_ua} uA out of range")
    flat, _, _ = open_loop_macro(netlist, ROOT)
    say(f"vdd_v = {vdd:.4f}")
    say(f"band = {band}")
    say(f"vctl_v = {vctl:.4f}")
    say(f"period_ps = {PERIOD_S * 1e12:.1f}")

    # 1 and 2: the DC sweep and the .ac
    with open(netlist, encoding="utf-8", errors="replace") as fh:
        netlist_text = fh.read()
    body, (lo, hi) = dc_ac_body(netlist_text, band, vctl, vdd, "rbias_dc.txt", "rbias_ac.txt")
    run_deck("rbias_dc", body, folder=folder, levels=("spice/dl.spice",))
    cols = [f"{p}_{d}" for d in DEVICES for p in ("id", "vt", "gm", "gds", "vds")] + [f"o_{n}" for n in BIAS_OUT]
    dc = read_table(os.path.join(folder, "rbias_dc.txt"), cols)
    x = dc["scale"]
    if x.size != DC_POINTS or abs(x[0] - lo) > 1e-6 or abs(x[-1] - hi) > 1e-6:
        raise MeasError(f"the DC sweep has {x.size} points from {x[0]:.6f} to {x[-1]:.6f} V, "
                        f"not {DC_POINTS} from {lo:.6f} to {hi:.6f}")
    k0 = DC_POINTS // 2
    if abs(x[k0] - vdd) > 1e-6:
        raise MeasError(f"the sweep's middle point is {x[k0]:.6f} V, not the corner's vdd")
    for d in DEVICES:
        say(f"{CURRENT_NAMES[d]} = {abs(dc[f'id_{d}'][k0]) * 1e6:.3f}")
    for d in DEVICES:
        reg, ratio = region(dc[f"vds_{d}"][k0], dc[f"vt_{d}"][k0])
        say(f"{d}_vds_v = {abs(dc[f'vds_{d}'][k0]):.4f}")
        say(f"{d}_vdsat_v = {dc[f'vt_{d}'][k0]:.4f}")
        say(f"{d}_vds_over_vdsat = {ratio:.3f}")
        say(f"{d}_gds_over_gm = {abs(dc[f'gds_{d}'][k0] / dc[f'gm_{d}'][k0]):.3f}")
        say(f"{d}_saturated = {1 if reg == 'saturation' else 0}")
        say(f"# {d}: {abs(dc[f'id_{d}'][k0]) * 1e6:.2f} uA, |Vds| {abs(dc[f'vds_{d}'][k0]):.3f} V against Vdsat "
            f"{dc[f'vt_{d}'][k0]:.3f} V: {reg}")
        for tag, k in (("lo", 0), ("hi", DC_POINTS - 1)):
            say(f"{d}_vds_over_vdsat_{tag} = {region(dc[f'vds_{d}'][k], dc[f'vt_{d}'][k])[1]:.3f}")
    for n in BIAS_OUT:
        for tag, k in (("lo", 0), ("", k0), ("hi", DC_POINTS - 1)):
            say(f"{n}_{tag + '_' if tag else ''}v = {dc[f'o_{n}'][k]:.4f}")
    sl = {n: slope(x, dc[f"o_{n}"]) for n in BIAS_OUT}
    for n in ("vbp", "vbn", "vmid"):
        say(f"d{n}_dvdd = {sl[n]:.4f}")
    say(f"dvsg_dvdd = {1 - sl['vbp']:.4f}")
    say(f"dlni_rp_per_v = {log_slope(x, dc['id_nrp']):.4f}")
    say(f"dlni_rn_per_v = {log_slope(x, dc['id_nrn']):.4f}")
    say(f"dlni_vmid_per_v = {log_slope(x, dc['id_nk1']):.4f}")

    ac = read_table(os.path.join(folder, "rbias_ac.txt"), ["gp_re", "gp_im", "gn_re", "gn_im"])
    f = ac["scale"]
    resp = {"vbp": ac["gp_re"] + 1j * ac["gp_im"], "vbn": ac["gn_re"] + 1j * ac["gn_im"]}
    dc_local = {"vbp": local_slope(x, dc["o_vbp"] - x, k0), "vbn": local_slope(x, dc["o_vbn"], k0)}
    bw = {}
    for n, g in resp.items():
        g0 = float(g[0].real)
        if abs(g0 - dc_local[n]) > AC_DC_TOL * abs(dc_local[n]) + 0.005:
            raise MeasError(f"ac: {n}'s response at {f[0]:.3g} Hz, {g0:.4f}, is not the DC sweep's local slope "
                            f"{dc_local[n]:.4f}")
        bw[n] = bandwidth(f, g)
        say(f"g_{n}_dc = {g0:.4f}")
        say(f"g_{n}_dc_sweep = {dc_local[n]:.4f}")
        say(f"f_{n}_mhz = {bw[n] / 1e6:.2f}")
    name, fb = lower(bw)
    say(f"f_bias_mhz = {fb / 1e6:.2f}")
    say(f"# the bias follows the supply to {fb / 1e6:.1f} MHz (its slower output, {name})")

    if a.no_line:
        return 0
    # 3: the line's supply sensitivity with rbias live, fixed and as a perfect replica
    vbp0, vbn0 = float(dc["o_vbp"][k0]), float(dc["o_vbn"][k0])
    say(f"held_vbp_v = {vbp0:.4f}")
    say(f"held_vbn_v = {vbn0:.4f}")
    nets = state_nets(flat)
    cold = transient(folder, flat, band, vctl, "rbias_cold", 0.0, COLD_PERIODS, None, vdd, snap=nets)
    state = cold["state"]
    say(f"# first run at vdd (live): line {cold['line'] * 1e12:.2f} ps, vbp {cold['vbp']:.4f} V, "
        f"vbn {cold['vbn']:.4f} V over its window")
    slopes = {}
    cases = [("live", (), state, IREF_UA), ("fixed", held_lines("fixed", vbp0, vbn0, vdd), state, IREF_UA),
             ("replica", held_lines("replica", vbp0, vbn0, vdd), state, IREF_UA),
             ("footer", held_lines("footer", vbp0, vbn0, vdd), state, IREF_UA)]
    if a.iref2_ua > 0:
        tag = f"i{a.iref2_ua:g}".replace(".", "p")
        nom2 = transient(folder, flat, band, vctl, f"rbias_{tag}_nom", 0.0, RUN_PERIODS, state, vdd, snap=nets,
                         iref_ua=a.iref2_ua)
        say(f"line2_nominal_ps = {nom2['line'] * 1e12:.3f}")
        say(f"vbp2_v = {nom2['vbp']:.4f}")
        say(f"vbn2_v = {nom2['vbn']:.4f}")
        cases.append((tag, (), nom2["state"], a.iref2_ua))
    for case, drive, start, iref in cases:
        pts = {}
        for side, dv in (("dn", -DV), ("up", +DV)):
            pts[side] = transient(folder, flat, band, vctl, f"rbias_{case}_{side}", dv, RUN_PERIODS, start, vdd,
                                  drive=drive, iref_ua=iref)
        xs = [vdd - DV, vdd + DV]
        s = slope(xs, [pts["dn"]["line"], pts["up"]["line"]])
        slopes[case] = s
        name = "line2" if case not in ("live", "fixed", "replica", "footer") else f"line_{case}"
        say(f"{name}_ps_per_v = {s * 1e12:.2f}")
        say(f"{name}_mid_ps = {0.5 * (pts['dn']['line'] + pts['up']['line']) * 1e12:.3f}")
        if not drive:
            say(f"{'t' if case == 'live' else 't2'}_dvbp_dvdd = "
                f"{slope(xs, [pts['dn']['vbp'], pts['up']['vbp']]):.4f}")
            say(f"{'t' if case == 'live' else 't2'}_dvbn_dvdd = "
                f"{slope(xs, [pts['dn']['vbn'], pts['up']['vbn']]):.4f}")
    gain, gain_f = share(slopes["live"], slopes["replica"]), share(slopes["live"], slopes["footer"])
    say(f"replica_gain_pct = {100 * gain:.2f}")
    say(f"footer_gain_pct = {100 * gain_f:.2f}")
    say(f"header_gain_pct = {100 * (gain - gain_f):.2f}")
    say(f"mirror_adds_pct = {100 * -share(slopes['replica'], slopes['live']):.2f}")
    say(f"fixed_vs_live_pct = {100 * share(slopes['live'], slopes['fixed']):.2f}")
    if a.iref2_ua > 0:
        say(f"iref2_ua = {a.iref2_ua:g}")
        say(f"iref2_vs_live_pct = {100 * share(slopes['live'], slopes[cases[-1][0]]):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasError as exc:
        print(f"rbias: {exc}", file=sys.stderr)
        sys.exit(1)
