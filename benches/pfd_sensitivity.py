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

    python3 benches/pfd_sensitivity.py                         through signoff
    python3 benches/pfd_sensitivity.py --period 208.333 --header H --netlist N --dir D [--only N2,N17]
"""
import argparse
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
from pfd_detector import bench_paths, run_guarded  # noqa: E402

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


def run_one(folder, name, body, header, netlist):
    vals, _ = run_deck(name, body, folder=folder, header=header, netlist=netlist, levels=(),
                       need=[f"t_{n}_{e}" for n, e in EDGES])
    return widths({k[2:]: v for k, v in vals.items() if k.startswith("t_")})


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--period", type=float, default=PERIOD_S * 1e12, help="ps")
    ap.add_argument("--only", help="comma-separated transistor names (default every transistor of the pfd)")
    ap.add_argument("--header"), ap.add_argument("--netlist"), ap.add_argument("--dir")
    a = ap.parse_args(argv)
    folder, header, netlist = bench_paths(a)
    period = a.period * 1e-12
    lines, devs = pfd_devices(netlist)
    ports = ["ref", "fb", "up", "upb", "dn", "dnb", "vdd", "vss"]
    if a.only:
        pick = [d.strip() for d in a.only.split(",")]
        bad = [d for d in pick if d not in devs]
        if bad:
            raise MeasError(f"no transistor {bad[0]} in the pfd")
        devs = pick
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
