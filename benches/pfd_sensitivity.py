#!/usr/bin/env python3
"""The PFD's pulse widths and their first-order shift with each of its transistors' threshold (a bench of the PFD's
own, run through signoff by `make pfd-sensitivity CORNER=C`; no row of the specification reads it).

Deck (sensitivity_deck): ref and fb as the macro makes them: pulse sources (15 ps edges) through 100 ohm into kit
buffers (BUFx4_ASAP7_75t_R), then a phase_buf each, loaded by the 20 fF x cscale replica of the lanes' load and one
sampler_load, as spice/patap_top.spice loads ref and fb; the pfd; each of up, upb, dn, dnb drives one inverter of
LOAD_FINS + LOAD_FINS fins of lvt gate (the input inverter of the pump being designed), whose output drives the gate
of a 32-fin slvt switch (pmos for up and upb, nmos for dn and dnb, as the pump's switches) and {cwire}; {cwire} on
every bench net. The phase buffer inverts, so the sources fall at t0 + k x period and ref and fb rise together
(zero phase error) a buffer delay later; the run lasts CYCLES periods, and the last one is measured at vdd/2, from a
quarter period before its edge: up's effective on and off times are the means of the crossings of its two switch gates (gs_up
falls and gs_upb rises at the start, the reverse at the end), the pump's charge following the mean of its two
switches; dn's likewise. offset = W_dn - W_up, the phase error (fb late positive) at which the two widths would be
equal; overlap = the time both up and dn are above vdd/2.

Runs: the nominal, then one run for each transistor of the pfd with delvtrand = +DVT (15 mV), one ngspice run at a
time. Figures (name = number): nominal_offset_ps, nominal_overlap_ps, w_up_ps, w_dn_ps, clock_to_up_ps (buffered
ref to up at vdd/2), skew_up_ps (upb's fall less up's rise), then shift_NAME_ps for each transistor (its offset less
the nominal's, for +15 mV), and linear_sigma_ps: the root-sum-square of the shifts, the first-order sigma of the
offset with an independent 15 mV sigma on every transistor. The arithmetic is widths() and linear_sigma()
(tests/test_pfd_sensitivity.py).

With --pump, the same split for the pump cell's transistors (every N line of the subcircuit cp, whatever its
nets): the detector of meas/pump.py (pfd + cp, vctl held by a source at --vctl, pump code --code, the period; its
runs from the pump's operating point, 8 cycles settled and 8 measured at a 2 ps step, as the model bench's). The
nominal offset and the detector's gain (charge a cycle per second of phase error) from three shifts 4 ps apart
about it (meas.slope.detector_point), then the nominal charge a cycle at the phase error of that offset; for each
transistor a copy of the netlist with that transistor's delvtrand = +DVT (pump_netlist), the pump's operating
point from it (meas.pump.pump_currents) and one detector run at the same phase error: its offset's shift, to first
order, is -(its charge - the nominal charge) / the gain (pump_shift). Figures: nominal_offset_ps, gain_ua,
nominal_charge_c, shift_NAME_ps for each transistor, linear_sigma_ps (the root-sum-square), and with --groups FILE
(a JSON object {group: [transistor names]}, each transistor in one group at most; those in none make the group
other) rss_GROUP_ps for each group (group_rss); comment lines list the shifts largest first. About 10 s of one core
a transistor at tt.

    python3 benches/pfd_sensitivity.py                         through signoff
    python3 benches/pfd_sensitivity.py --period 208.333 --header H --netlist N --dir D [--only N2,N17]
    python3 benches/pfd_sensitivity.py --pump [--code 8 --vctl 0.35] [--groups FILE] [--only N84,N86]
"""
import argparse
import json
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from meas.io import MeasError  # noqa: E402
from meas.mismatch import parse_subckts  # noqa: E402
from meas.spice import DONE_LINE, run_deck  # noqa: E402
from pfd_detector import CODE, VCTL_V, bench_paths, run_guarded  # noqa: E402

DVT = 0.015
LOAD_FINS = 12
CYCLES = 4
PERIOD_S = 250e-12
TSTEP_S = 0.5e-12
EDGES = (("up", "rise"), ("up", "fall"), ("upb", "fall"), ("dn", "rise"), ("dn", "fall"),
         ("gs_up", "fall"), ("gs_up", "rise"), ("gs_upb", "rise"), ("gs_upb", "fall"),
         ("gs_dnb", "rise"), ("gs_dnb", "fall"), ("gs_dn", "fall"), ("gs_dn", "rise"), ("ref", "rise"))


def _junction(n):
    return (f"asej={{{n} * 1.458e-15}} adej={{{n} * 1.458e-15}} psej={{{n} * 1.62e-7}} "
            f"pdej={{{n} * 1.62e-7}}")


def widths(t):
    """From the crossing times {"gs_up_fall": s, ...}: W_up, W_dn (s), offset = W_dn - W_up, overlap (s; the time
    both up and dn are above vdd/2), clock_to_up (ref's rise to up's) and skew_up (upb's fall less up's rise)."""
    need = [f"{n}_{e}" for n, e in EDGES]
    missing = [k for k in need if k not in t or not np.isfinite(t[k])]
    if missing:
        raise MeasError(f"pfd sensitivity: no crossing {missing[0]}")
    w_up = 0.5 * (t["gs_up_rise"] + t["gs_upb_fall"]) - 0.5 * (t["gs_up_fall"] + t["gs_upb_rise"])
    w_dn = 0.5 * (t["gs_dnb_fall"] + t["gs_dn_rise"]) - 0.5 * (t["gs_dnb_rise"] + t["gs_dn_fall"])
    if not (w_up > 0 and w_dn > 0):
        raise MeasError("pfd sensitivity: a pulse width is not positive")
    return {"w_up": w_up, "w_dn": w_dn, "offset": w_dn - w_up,
            "overlap": min(t["up_fall"], t["dn_fall"]) - max(t["up_rise"], t["dn_rise"]),
            "clock_to_up": t["up_rise"] - t["ref_rise"], "skew_up": t["upb_fall"] - t["up_rise"]}


def linear_sigma(shifts):
    """Root-sum-square of the shifts (each for one transistor at +1 sigma)."""
    s = np.asarray(list(shifts), dtype=float)
    if s.size == 0 or not np.all(np.isfinite(s)):
        raise MeasError("pfd sensitivity: no shifts, or one not finite")
    return float(np.sqrt(np.sum(s ** 2)))


def pfd_devices(netlist):
    """The pfd subcircuit's text lines and its transistors' names, from the netlist."""
    with open(netlist, encoding="utf-8", errors="replace") as fh:
        subs = parse_subckts(fh.read())
    if "pfd" not in subs:
        raise MeasError(f"no subcircuit pfd in {netlist}")
    lines = subs["pfd"].lines
    return lines, [ln.split()[0] for ln in lines if ln[:1] in ("N", "n")]


def sensitivity_deck(pfd_lines, ports, offset=None, period_s=PERIOD_S):
    """Deck body: the pfd under test as subcircuit pfd_t (a copy of pfd, one transistor with delvtrand), its
    sources and loads (module text)."""
    sub = [f".subckt pfd_t {' '.join(ports)}"]
    for ln in pfd_lines:
        name = ln.split()[0]
        if offset and name == offset[0]:
            ln = f"{ln} delvtrand={offset[1]:.6e}"
        sub.append(ln)
    sub.append(".ends pfd_t")
    t0 = 50e-12
    hi = period_s / 2 - 15e-12
    tstop = t0 + CYCLES * period_s
    tw = t0 + (CYCLES - 1) * period_s - period_s / 4
    lines = ["* pfd sensitivity: pfd_t with its loads, ref and fb together"] + sub + [
        "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}",
        f"vrs ref_s 0 pulse({{vdd}} 0 {t0:.6e} 15p 15p {hi:.6e} {period_s:.6e})",
        f"vfs fb_s 0 pulse({{vdd}} 0 {t0:.6e} 15p 15p {hi:.6e} {period_s:.6e})",
        "rrs ref_s ref_r 100", "rfs fb_s fb_r 100",
        "xbr 0 vddb ref_r ref_k BUFx4_ASAP7_75t_R", "xbf 0 vddb fb_r fb_k BUFx4_ASAP7_75t_R",
        "xpr ref_k ref vdd 0 phase_buf", "xpf fb_k fb vdd 0 phase_buf",
        "cl1 ref 0 {20e-15*cscale}", "cl2 fb 0 {20e-15*cscale}",
        "xsr ref vdd 0 sampler_load", "xsf fb vdd 0 sampler_load",
        "xpfd ref fb up upb dn dnb vdd 0 pfd_t"]
    lines += [f"cw{k} {n} 0 {{cwire}}" for k, n in enumerate(("ref_r", "fb_r", "ref_k", "fb_k", "ref", "fb"))]
    f = LOAD_FINS
    for k, (o, sw) in enumerate((("up", "p"), ("upb", "p"), ("dnb", "n"), ("dn", "n"))):
        g = f"gs_{o}"
        lines += [f"nlp{k} {g} {o} vdd vdd pmos_lvt nfin={f} l=21n {_junction(f)}",
                  f"nln{k} {g} {o} 0 0 nmos_lvt nfin={f} l=21n {_junction(f)}",
                  f"cwo{k} {o} 0 {{cwire}}", f"cwg{k} {g} 0 {{cwire}}",
                  f"nls{k} vdd {g} vdd vdd pmos_slvt nfin=32 l=21n" if sw == "p" else
                  f"nls{k} 0 {g} 0 0 nmos_slvt nfin=32 l=21n"]
    lines += [".options method=trap", ".control", "set num_threads=1",
              f"tran {TSTEP_S:.3e} {tstop:.6e} 0 {TSTEP_S:.3e} uic",
              "let tend = time[length(time)-1]", f"if tend < {tstop - 1e-13:.6e}",
              '  echo "the run stopped early, at $&tend s"', "  quit 1", "end", "let vh = v(vdd)[0] / 2"]
    for n, e in EDGES:
        lines += [f"meas tran t_{n}_{e} when v({n})=$&vh {e}=1 from={tw:.6e}", f'echo "t_{n}_{e} = $&t_{n}_{e}"']
    lines += [DONE_LINE, ".endc"]
    return "\n".join(lines) + "\n"


def pick_devices(devs, only, cell):
    """The transistors to run: every one of devs, or those of the comma-separated list `only` (MeasError for a
    name that the cell does not have)."""
    if not only:
        return list(devs)
    pick = [d.strip() for d in only.split(",")]
    bad = [d for d in pick if d not in devs]
    if bad:
        raise MeasError(f"no transistor {bad[0]} in the {cell}")
    return pick


def pump_netlist(text, device, dvt, subckt="cp"):
    """The netlist text with delvtrand=dvt on one transistor of the subcircuit (every other line as it was).
    MeasError when the subcircuit or the transistor is not there, or the transistor's line continues on the next."""
    lines = text.splitlines()
    inside, hits = False, []
    for k, ln in enumerate(lines):
        tok = ln.split()
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == subckt.lower()
        elif key == ".ends":
            inside = False
        elif inside and key == device.lower():
            hits.append(k)
    if len(hits) != 1:
        raise MeasError(f"pump netlist: {len(hits)} lines of transistor {device} in subcircuit {subckt}, one expected")
    k = hits[0]
    if k + 1 < len(lines) and lines[k + 1].lstrip().startswith("+"):
        raise MeasError(f"pump netlist: the line of {device} continues on the next line")
    if "delvtrand" in lines[k].lower():
        raise MeasError(f"pump netlist: {device} already has a delvtrand")
    lines[k] = f"{lines[k]} delvtrand={dvt:.6e}"
    return "\n".join(lines) + "\n"


def pump_devices(netlist):
    """The transistors' names of the subcircuit cp (its N lines), in the netlist's order."""
    with open(netlist, encoding="utf-8", errors="replace") as fh:
        subs = parse_subckts(fh.read())
    if "cp" not in subs:
        raise MeasError(f"no subcircuit cp in {netlist}")
    devs = [ln.split()[0] for ln in subs["cp"].lines if ln[:1] in ("N", "n")]
    if not devs:
        raise MeasError("the subcircuit cp has no transistor")
    return devs


def pump_shift(q_dev, q_nom, gain):
    """The first-order shift of the offset (s) from the charge a cycle with the offset (q_dev) and without it
    (q_nom), both at the nominal offset's phase error, and the detector's gain (C a cycle per s of phase error):
    more charge into vctl at the same error means the zero lies at an earlier phase error."""
    q_dev, q_nom, gain = float(q_dev), float(q_nom), float(gain)
    if not (np.isfinite(q_dev) and np.isfinite(q_nom) and np.isfinite(gain)):
        raise MeasError("pump shift: a charge or the gain is not finite")
    if not gain > 0:
        raise MeasError(f"pump shift: the detector's gain {gain} is not positive")
    return -(q_dev - q_nom) / gain


def group_rss(shifts, groups, devices):
    """{group: root-sum-square of its measured transistors' shifts}; the measured transistors of no group make the
    group "other" (when there are any); a group none of whose transistors was measured (--only) is left out.
    devices: every transistor of the pump. MeasError for a group that names a transistor that the pump does not
    have, a transistor in two groups, an empty group or a group named other."""
    seen = {}
    out = {}
    for g, devs in groups.items():
        if g == "other" or not devs:
            raise MeasError(f"groups: the group {g!r} is empty or named other")
        for d in devs:
            if d not in devices:
                raise MeasError(f"groups: the pump has no transistor {d} (group {g})")
            if d in seen:
                raise MeasError(f"groups: {d} is in groups {seen[d]} and {g}")
            seen[d] = g
        got = [shifts[d] for d in devs if d in shifts]
        if got:
            out[g] = linear_sigma(got)
    rest = [d for d in shifts if d not in seen]
    if rest:
        out["other"] = linear_sigma(shifts[d] for d in rest)
    return out


def read_groups(path):
    """The groups file: a JSON object {group: [transistor names]} (an "about" entry, a string, is skipped)."""
    try:
        with open(path, encoding="utf-8") as fh:
            data = json.load(fh)
    except (OSError, ValueError) as exc:
        raise MeasError(f"groups file {path}: {exc}") from None
    if not isinstance(data, dict):
        raise MeasError(f"groups file {path}: not a JSON object")
    out = {}
    for g, devs in data.items():
        if g == "about" and isinstance(devs, str):
            continue
        if not re.fullmatch(r"[A-Za-z]\w*", g) or not isinstance(devs, list) or \
                not all(isinstance(d, str) for d in devs):
            raise MeasError(f"groups file {path}: {g!r} is not a name with a list of transistor names")
        out[g] = devs
    return out


def pump_main(a, folder, header, netlist):
    """The pump's split (--pump; module text)."""
    from meas import slope as sl
    from meas.pump import pump_currents
    period = a.period * 1e-12
    every = pump_devices(netlist)
    devs = pick_devices(every, a.only, "pump")
    groups = read_groups(a.groups) if a.groups else {}
    group_rss({}, groups, every)            # a group file that names another pump fails before any run
    with open(netlist, encoding="utf-8", errors="replace") as fh:
        text = fh.read()

    def state(name, nl):
        cur = pump_currents(folder, [a.code], [a.vctl], header=header, netlist=nl, name=name,
                            state_at=(a.code, 0))
        return cur["state"]

    def charge(name, st, shift, nl):
        return sl.detector_charge(folder, a.vctl, a.code, shift, st, period, name, PUMP_SETTLE, PUMP_MEAS,
                                  PUMP_STEP_S, netlist=nl, header=header)[0]

    st0 = state("pump_sens_nominal_op", netlist)
    det = sl.detector_point(folder, a.vctl, a.code, st0, period, [-4e-12, 0.0, 4e-12], "pump_sens_nominal",
                            PUMP_SETTLE, PUMP_MEAS, PUMP_STEP_S, netlist=netlist, header=header)
    e0, gain = det["offset_s"], det["gain"]
    q0 = charge("pump_sens_nominal_at", st0, e0, netlist)
    print(f"nominal_offset_ps = {e0 * 1e12:.4f}")
    print(f"gain_ua = {gain * 1e6:.4f}")
    print(f"nominal_charge_c = {q0:.6e}")
    sys.stdout.flush()
    shifts = {}
    path = os.path.join(folder, "pump_sens_netlist.spice")
    for d in devs:
        with open(path, "w", encoding="utf-8") as fh:
            fh.write(pump_netlist(text, d, DVT))
        # lower-case deck names: ngspice's wrnodev writes its file under a lower-case name
        q = charge(f"pump_sens_{d.lower()}", state(f"pump_sens_{d.lower()}_op", path), e0, path)
        shifts[d] = pump_shift(q, q0, gain)
        print(f"shift_{d}_ps = {shifts[d] * 1e12:+.4f}")
        sys.stdout.flush()
    for d in sorted(shifts, key=lambda x: -abs(shifts[x])):
        print(f"# {d}: {shifts[d] * 1e12:+.4f} ps")
    print(f"linear_sigma_ps = {linear_sigma(shifts.values()) * 1e12:.4f}")
    if groups:
        for g, v in group_rss(shifts, groups, every).items():
            print(f"rss_{g}_ps = {v * 1e12:.4f}")
    return 0


PUMP_SETTLE = 8          # the pump split's detector runs: the model bench's settling, measured cycles and step
PUMP_MEAS = 8
PUMP_STEP_S = 2e-12


def run_one(folder, name, body, header, netlist):
    vals, _ = run_deck(name, body, folder=folder, header=header, netlist=netlist, levels=(),
                       need=[f"t_{n}_{e}" for n, e in EDGES])
    return widths({k[2:]: v for k, v in vals.items() if k.startswith("t_")})


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--period", type=float, default=PERIOD_S * 1e12, help="ps")
    ap.add_argument("--only", help="comma-separated transistor names (default every transistor of the pfd)")
    ap.add_argument("--pump", action="store_true", help="the pump's transistors (module text)")
    ap.add_argument("--code", type=int, default=CODE, help="--pump: the pump code")
    ap.add_argument("--vctl", type=float, default=VCTL_V, help="--pump: vctl (V)")
    ap.add_argument("--groups", help="--pump: a JSON file of transistor groups")
    ap.add_argument("--header"), ap.add_argument("--netlist"), ap.add_argument("--dir")
    a = ap.parse_args(argv)
    folder, header, netlist = bench_paths(a)
    if a.pump:
        return pump_main(a, folder, header, netlist)
    period = a.period * 1e-12
    lines, devs = pfd_devices(netlist)
    ports = ["ref", "fb", "up", "upb", "dn", "dnb", "vdd", "vss"]
    devs = pick_devices(devs, a.only, "pfd")
    nom = run_one(folder, "pfd_sens_nominal", sensitivity_deck(lines, ports, period_s=period), header, netlist)
    print(f"nominal_offset_ps = {nom['offset'] * 1e12:.4f}")
    print(f"nominal_overlap_ps = {nom['overlap'] * 1e12:.3f}")
    print(f"w_up_ps = {nom['w_up'] * 1e12:.3f}")
    print(f"w_dn_ps = {nom['w_dn'] * 1e12:.3f}")
    print(f"clock_to_up_ps = {nom['clock_to_up'] * 1e12:.3f}")
    print(f"skew_up_ps = {nom['skew_up'] * 1e12:.3f}")
    sys.stdout.flush()
    shifts = {}
    for d in devs:
        r = run_one(folder, f"pfd_sens_{d}", sensitivity_deck(lines, ports, (d, DVT), period), header, netlist)
        shifts[d] = r["offset"] - nom["offset"]
        print(f"shift_{d}_ps = {shifts[d] * 1e12:+.4f}")
        sys.stdout.flush()
    print(f"linear_sigma_ps = {linear_sigma(shifts.values()) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    run_guarded(main, "pfd_sensitivity")
