#!/usr/bin/env python3
"""bench step: the loop model against the corner's whole transistor loop, on a 10 ps step of the reference's phase.

Run by signoff once per corner (command bench, every block in its `cell`): $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_DIR give the corner's models, the cells' netlists (schematic) and the run folder. Steps:
  1. the band: patap_ctrl's band search on transistors (search_band: the line's delay at vmid, one band at one
     vctl point, in the sequence's binary search), then the block measurements of the model bench
     (benches/model.py's measure) for that band and its pump code only, with no supply sensitivity: C1, vmid, the
     pump's compliance and current at the code, the detector's offset and charge per second of error, the band's
     delay table and the line's capacitance on vctl -> model.params.Params. Where the model bench's measure can't
     take a subset, every block measurement, and the model's own band search (model.sequencer.cold_start) gives
     the band
  2. the trim table: rtl/icp_trim.memh where it exists, else the model's generator on this corner (said on stdout);
     the pump code is the table's for the band at the rate code of 4 GHz (model.trim)
  3. the model's lock point at 4 GHz: the lock vctl (model.loop.lock_point) and the loop constant there,
     K = K_PD (K_DL + d offset/d vctl) / C_vctl (model.loop.loop_k: the detector's measured charge per second of
     error, scaled to the code; the band's K_DL; the capacitance on vctl, C1 plus the line's part)
  4. the model's step responses, from its lock point, to a step of the reference of +10 ps and of -10 ps: the
     cycle plant's (model.plant.Plant: the measured delay table D(band, vctl), the pump's charge and the
     capacitance on vctl of model.loop, the pump's compliance; a 10 ps step moves vctl by some 80 mV, over which
     K_DL changes, so the large-signal plant is the model that the row compares); and the small-signal one,
     1 - H(z) of model.loop with K at the lock point (H(z) = K z^-1 / (1 - (1 - K) z^-1), control's step response)
  5. the transistor deck (meas/step.py: patap_top whole, the line's clock and the reference through kit buffers,
     vctl preset by .ic, the pump released after start-up at N_RELEASE cycles, once the reference's matched stage
     gives regular edges at every corner), one at a time by default (--jobs 2: both at once): the reference
     stepped by +10 ps (up) and by -10 ps (dn) at the same cycle. The run is long enough for the model's slowest
     response to fall under 10 % with a margin (RUN_MARGIN times its 10 % time, plus RUN_EXTRA cycles). The .ic
     is calibrated first (calibrate_preset: two short decks that run 16 cycles past the release with the loop
     closed) so that vctl stands at the transistors' own lock level when the pump is released: where vctl's
     drift after the release is zero, between the two decks
  6. the comparison (meas/step.py): each run's 90 % -> 10 % time from its own baseline against the plant's for
     the same sign, |model - transistors| / transistors x 100, and agree_pct = the worse of the two signs. Where
     a run has not fallen to 10 % by its end, its figure is a lower bound (agree_lower_bound), which decides the
     row only above the row's 20 %; a sign that the model itself cannot follow to 10 % (vctl at the edge of its
     compliance) leaves agree_pct at the other sign's figure where that exceeds 20 % (the worse of the two is at
     least that), and otherwise fails the bench (exit 1) after the other figures are printed, as does an
     undecided bound. The
     pair's antisymmetric part (what the two runs share cancels) gives the transistors' small-signal gain
Prints `name = number`:
  agree_pct, t90_10_model_ns and t90_10_tran_ns (the worse sign's), tran_reached_10pct (0: that sign's
  transistor time and agree_pct are lower bounds), worst_step_ps (+10 or -10); per sign (up, dn): agree_up_pct,
  t90_10_model_up_ns, t90_10_tran_up_ns and the same for dn; gain_tran (K of the fit A (1 - K)^k + c of the
  pair's response), gain_model (the model's K at the lock point), tran_uncorrected (c of that fit: the share of
  the step the loop leaves), t90_10_hz_ns (H(z)'s 90-10 time), t90_10_pair_ns (the pair's, where it falls to
  10 %); for information: band, icp_code, trim_from_file (1: the project's table, 0: generated here),
  vctl_lock_v (the model's), vctl_lock_tran_v and gain_cal (the transistors' lock level found by the
  calibration, and vctl's restoring gain a cycle there), vctl_ic_v (the calibrated .ic), vctl_release_v (the
  transistors' vctl over the cycle before the release), vctl_step_v (at the step), baseline_ps (the up run's error before the step),
  tran_minutes, bench_minutes; the loop's factors, model against transistors (terms_info): kdl_lock_ps_per_v,
  offset_slope_model_ps_per_v, kpd_over_icp, c_vctl_ff, gain_ideal (I_CP K_DL / C1), and per run gain_tran_up/dn
  and tran_uncorrected_up/dn (fit_gain on its own response), vctl_move_up/dn_mv and vctl_move_model_up/dn_mv,
  kdl_secant_up/dn_ps_per_v (the delay table's secant over the run's vctl excursion),
  static_slope_tran_up/dn_ps_per_v (the run's error at its end less its baseline, per volt of its excursion).
Writes in the run folder: search_b*.sp/.log (the band search), the model bench's block decks, preset_0/1.sp/.log/.txt,
step_up.sp/.log/.txt, step_dn.sp/.log/.txt, step.params, step_model.json.

    python3 benches/step.py [--jobs 2]                   the bench (through signoff)
    python3 benches/step.py --params FILE                the same with the block measurements read from a
                                                         parameter file instead of measured (development only)
    python3 benches/step.py --dir RUN_DIR --plot PNG     the plot (transistors and model) from a run folder
"""
from __future__ import annotations

import argparse
import concurrent.futures
import importlib.util
import inspect
import json
import math
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError, read_params  # noqa: E402
from meas.spice import run_deck  # noqa: E402
from meas.step import (  # noqa: E402
    StepDeck,
    analyse_step,
    read_run,
    sign_agreement,
    step_deck,
    t90_10,
    worst_agreement,
)
from model.params import Params, ParamsError  # noqa: E402
from model.trim import TrimError  # noqa: E402

F_IN_HZ = 4e9
PERIOD_S = 1.0 / F_IN_HZ
STEP_S = 10e-12             # the reference's step (the up run; the dn run has -STEP_S)
N_RELEASE = 9               # cycles from the run's start (uic) to the pump's release (2.25 ns: after the reference's
                            # matched stage gives regular edges at every corner, as the loop bench's 2.3 ns)
N_SETTLE = 14               # cycles from the release to the step
N_BASE = 8                  # cycles before the step that give each run's baseline
RUN_MARGIN = 1.25           # the run goes on for RUN_MARGIN x the model's 10 % time after the step ...
RUN_EXTRA = 6               # ... plus this many cycles: a run whose response has not fallen to 10 % by then gives a
                            # lower bound over the row's 20 % (agree_lower_bound), so the row is decided either way
MAX_AFTER = 240             # ... but at most this many cycles (60 ns at 4 GHz)
TSTEP_S = 2e-12             # the transient's step
PLANT_SETTLE = 400          # cycles the plant runs at its lock point before its step
MODEL_CYCLES = 400          # cycles of the model's response that are kept
AGREE_MAX_PCT = 20.0        # the row model_agreement's limit: a lower bound decides it only above this
CAL_DV = 0.05               # V: the second .ic of the preset's calibration, below the lock vctl
N_CAL = 16                  # cycles that the calibration's decks run after the release, with the loop closed ...
N_CAL_SKIP = 4              # ... of which vctl's drift is read from this one on (the pump's amplifiers settle first)


def say(msg):
    print(f"# {msg}", flush=True)


def model_bench():
    """benches/model.py as a module (its measure and trim_table): the model bench and this one share it."""
    spec = importlib.util.spec_from_file_location("patap_model_bench", os.path.join(ROOT, "benches", "model.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ------------------------------------------------------------------------------------------------ the model

def model_response(k, n, period_s=PERIOD_S):
    """The error after a unit step of the reference, per cycle from the step: 1 - (H(z) * step), from
    model.loop.closed_loop and control's step response (sample 0 is the step's cycle, where H has not acted)."""
    import control
    from model.loop import closed_loop
    h = closed_loop(k, period_s)
    t = np.arange(int(n)) * period_s
    resp = control.step_response(h, T=t)
    y = np.asarray(resp.outputs, dtype=float).ravel()
    return 1.0 - y


def plant_response(params, band, icp, vctl0, n, step_s=STEP_S, with_vctl=False):
    """The cycle plant's normalised response to a step of the reference from its own lock point (with_vctl: also
    its vctl before the step and at the end, V)."""
    from model.plant import Plant
    p = Plant(params, F_IN_HZ, vctl0=vctl0)
    p.run(PLANT_SETTLE, band, icp)
    base = p.error_s
    v_before = p.vctl
    p.step_phase_s(step_s)
    e = p.run(n, band, icp)
    # the plant's error of a cycle is the line's error at that cycle's comparison; its first cycle after the step
    # is the step's cycle
    y = (np.asarray(e) - base) / (-step_s)
    return (y, v_before, p.vctl) if with_vctl else y


def loop_terms(params, band, icp, vctl):
    """The factors of model.loop.loop_k at a lock point, for the bench's output: K_DL, the offset's slope, I_CP,
    K_PD and its ratio to I_CP, C_vctl, and the ideal I_CP K_DL / C1."""
    from model.loop import detector_gain, gain_per_cycle, offset_slope, vctl_capacitance
    kdl = params.kdl(band, vctl)
    icp_a = params.icp(icp, vctl)
    kpd = detector_gain(params, icp, vctl)
    return {"kdl": kdl, "off_slope": offset_slope(params, vctl), "icp": icp_a, "kpd": kpd, "kpd_ratio": kpd / icp_a,
            "c": vctl_capacitance(params, vctl), "k_ideal": gain_per_cycle(icp_a, kdl, params.c1_f)}


def table_code(table, band, f_hz=F_IN_HZ):
    """The trim table's pump code for a band at an input rate: the line of the rate's code (model.trim.code_of and
    rate_code) in a 64-code table, the band's entry in a band-only table of 16."""
    if len(table) == 16:
        return int(table[band])
    from model.trim import code_of, rate_code
    return int(code_of(table, rate_code(f_hz), band))


def lock_at_4ghz(params, table, band=None):
    """(band, pump code, lock vctl, K, how the band was found) from the model at 4 GHz. band: the band that the
    transistors' band search ended on (search_band), or None: the model's own band search
    (model.sequencer.cold_start, which needs every band's delay table)."""
    from model.loop import lock_point, loop_k
    cs = None
    if band is None:
        from model.sequencer import cold_start
        cs = cold_start(params, F_IN_HZ, table)
        if cs.cal_fail:
            raise MeasError("the model's band search fails at 4 GHz (cal_fail): no band to start the loop in")
        band = int(cs.band)
    icp = table_code(table, band)
    v = lock_point(params, band, PERIOD_S, code=icp)
    if v is None:
        raise MeasError(f"the model's band {band} does not lock 4 GHz within the compliance at pump code {icp}")
    k = loop_k(params, band, v, icp)
    return band, icp, v, k, cs


def search_band(folder, vmid_v, period_s=PERIOD_S):
    """patap_ctrl's band search (model.sequencer's SEARCH) on transistors: with vctl at vmid, a binary search over
    the 4 band bits, MSB first, each trial band long (D > T) or short (D < T) by the line's delay at vmid
    (meas.linesweep.line_delay_table, one band at one vctl, at the input period); a long trial clears its bit, a
    short one keeps it, so the search ends on the largest band whose D(vmid) < T (code 0 where even band 0 is
    long, as the sequence keeps it). Returns (band, {band: delay at vmid (s)})."""
    from meas.linesweep import line_delay_table
    delays = {}

    def d(b):
        if b not in delays:
            tab = line_delay_table(folder, [b], [round(vmid_v, 4)], period_s=period_s, name="search")
            delays[b] = float(tab["delay_s"][0][0])
        return delays[b]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if not d(trial) > period_s:
            code = trial
    if code == 0:
        d(0)
    return code, delays


def reduced_measure(mb):
    """True where benches/model.py's measure can measure only some bands and codes and leave the supply out
    (measure(folder, bands=None, codes=None, supply=True))."""
    try:
        names = inspect.signature(mb.measure).parameters
    except (TypeError, ValueError):
        return False
    return all(n in names for n in ("bands", "codes", "supply"))


def measure_for_step(folder, mb):
    """(params, band or None, the band search's delays, trim table, where it came from). With the model bench's
    reduced measure: the band from the transistors' band search at vmid (search_band), then the block measurements
    of that band and its pump code only, no supply sensitivity (the step needs none). Without it: every block
    measurement, and the model's own band search decides the band (lock_at_4ghz)."""
    table, where = mb.trim_table()
    if not reduced_measure(mb) or table is None:
        say("block measurements: every band and code (benches/model.py's measure has no bands/codes/supply, or "
            "there is no trim table yet)")
        params = mb.measure(folder)
        table, where = mb.trim_table(params)
        return params, None, {}, table, where
    from meas.spice import env_path
    from model.measure import c1_from_netlist, preset
    corner, _, _, cscale = mb.corner_env()
    c1 = c1_from_netlist(env_path("SIGNOFF_NETLIST"), cscale)
    vmid = preset(folder, c1, name="search_preset")["vmid_v"]
    band, delays = search_band(folder, vmid)
    say(f"band search on transistors at vmid {vmid:.4f} V, 4 GHz: " + ", ".join(
        f"band {b} {d * 1e12:.1f} ps ({'long' if d > PERIOD_S else 'short'})" for b, d in delays.items())
        + f" -> band {band}")
    icp = table_code(table, band)
    params = mb.measure(folder, bands=[band], codes=[icp], supply=False)
    return params, band, delays, table, where


# ------------------------------------------------------------------------------------------------ the bench

def calibrate_preset(folder, band, icp, v_lock, jobs=1):
    """The .ic of vctl that puts vctl at the transistors' own lock level when the pump is released.
    At the run's start (uic) the filter shares its charge with the line's fine-tune capacitors, whose other nodes
    start at 0 V, and the circuit's coming up moves it further; the level reached at the release is close to linear
    in the .ic. Two short decks (.ic = v_lock and v_lock - CAL_DV, the model's lock vctl) run on for N_CAL cycles
    after the release with the loop closed: each gives its level at the release and vctl's drift over cycles
    N_CAL_SKIP .. N_CAL after it (meas.step.drift_after_release). The transistors' lock is where the drift is zero
    (meas.step.lock_level), which may lie 10 to 20 mV from the model's lock vctl; a loop preset at the model's
    level was still settling at its step and both runs shared that residual
    (doc/failures/step-baseline-not-at-lock.md). The error before the release is no target either: with the pump
    off it still falls by 1.4 to 3 ps a cycle as the circuit comes up.
    Returns (ic, [(ic, level at release)], transistors' lock level, its restoring gain a cycle)."""
    from meas.step import drift_after_release, lock_level
    ics = (v_lock, v_lock - CAL_DV)
    n_cycles = N_RELEASE + N_CAL + 1
    decks = {f"preset_{i}": StepDeck(band=band, icp=icp, vctl0=v, step_s=STEP_S, period=PERIOD_S,
                                     n_release=N_RELEASE, n_step=n_cycles - 1, n_cycles=n_cycles,
                                     tstep=TSTEP_S, out=f"preset_{i}.txt")
             for i, v in enumerate(ics)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {name: pool.submit(run_deck, name, step_deck(d), folder, ("vctl_release_v",))
                for name, d in decks.items()}
        got = [futs[name].result()[0]["vctl_release_v"] for name in decks]
    slope = (got[0] - got[1]) / (ics[0] - ics[1])
    if not 0.2 < slope < 2.0:
        raise MeasError(f"the preset's level at the release moves by {slope:.3f} V per V of .ic: not a usable "
                        f"calibration ({list(zip(ics, got))})")
    drifts = []
    for name, d in decks.items():
        lv, dr = drift_after_release(read_run(folder, name), d.t_release, PERIOD_S, N_CAL_SKIP, N_CAL)
        say(f"{name}: .ic {d.vctl0:.4f} V, level at the release {got[len(drifts)]:.4f} V, over cycles "
            f"{N_CAL_SKIP} .. {N_CAL} after it {lv:.4f} V drifting {dr * 1e3:+.3f} mV a cycle")
        drifts.append((lv, dr))
    v_tran, g = lock_level(drifts)
    ic = ics[0] + (v_tran - got[0]) / slope
    return ic, list(zip(ics, got)), v_tran, g


def run_pair(folder, band, icp, vctl0, n_cycles, jobs=2):
    """The up and dn decks (same deck, steps of +STEP_S and -STEP_S), at most `jobs` at once."""
    decks = {}
    for name, s in (("step_up", STEP_S), ("step_dn", -STEP_S)):
        decks[name] = StepDeck(band=band, icp=icp, vctl0=vctl0, step_s=s, period=PERIOD_S, n_release=N_RELEASE,
                               n_step=N_RELEASE + N_SETTLE, n_cycles=n_cycles, tstep=TSTEP_S, out=f"{name}.txt")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {name: pool.submit(run_deck, name, step_deck(d), folder) for name, d in decks.items()}
        for f in futs.values():
            f.result()          # raises the deck's MeasError
    return decks


def run_deck_value(folder, name, key):
    """A value that a deck printed, from its log in the run folder."""
    from meas.spice import parse_values
    path = os.path.join(folder, f"{name}.log")
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such log")
    with open(path, encoding="utf-8", errors="replace") as fh:
        vals = parse_values(fh.read())
    if key not in vals:
        raise MeasError(f"{path}: no {key}")
    return vals[key]


def write_params(folder, deck, vdd):
    with open(os.path.join(folder, "step.params"), "w", encoding="utf-8") as fh:
        for k, v in dict(deck.params(), vdd=vdd, n_base=N_BASE).items():
            fh.write(f"{k} = {v:.12e}\n")


def analyse_folder(folder):
    """(StepResult, model record, parameters) from a run folder's files."""
    p = read_params(os.path.join(folder, "step.params"))
    n_base = int(p.pop("n_base", N_BASE))
    up = read_run(folder, "step_up")
    dn = read_run(folder, "step_dn")
    res = analyse_step(up, p, waves_dn=dn, n_base=n_base, allow_short=True)
    path = os.path.join(folder, "step_model.json")
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    with open(path, encoding="utf-8") as fh:
        rec = json.load(fh)
    for key in ("k", "y_model", "t90_10_model_s", "band", "icp", "vctl_lock_v"):
        if key not in rec:
            raise MeasError(f"{path}: no {key}")
    return res, rec, p


def bench(params_file=None, jobs=1):
    from meas.spice import run_folder
    folder = run_folder()
    mb = model_bench()
    t0 = time.monotonic()
    band_tran = None
    if params_file:
        params = Params.load(params_file)
        say(f"block measurements read from {params_file} (corner {params.corner}): development run, not the bench")
        table, where = mb.trim_table(params)
    else:
        params, band_tran, _, table, where = measure_for_step(folder, mb)
    t_meas = (time.monotonic() - t0) / 60.0
    corner = os.environ.get("SIGNOFF_CORNER", params.corner)
    if params.corner != corner:
        raise MeasError(f"the parameters are of corner {params.corner}, the run is at {corner}")
    from_file = int(where == "rtl/icp_trim.memh")
    say(f"trim table: {where}: {' '.join(f'{c:x}' for c in table)}")

    def model_part():
        """The model at 4 GHz on the current params: lock point, loop constant, H(z)'s and the plant's responses."""
        band, icp, v_lock, k, cs = lock_at_4ghz(params, table, band=band_tran)
        how = "the transistors' band search" if cs is None else f"the model's band search (trials {cs.trials})"
        terms = loop_terms(params, band, icp, v_lock)
        say(f"model at 4 GHz: band {band} ({how}), pump code {icp} (table), lock vctl {v_lock:.4f} V, "
            f"K_DL {terms['kdl'] * 1e12:.1f} ps/V, offset slope {terms['off_slope'] * 1e12:+.1f} ps/V, "
            f"I_CP {terms['icp'] * 1e6:.2f} uA, K_PD {terms['kpd'] * 1e6:.2f} uC/s (x{terms['kpd_ratio']:.3f}), "
            f"C_vctl {terms['c'] * 1e15:.1f} fF (C1 {params.c1_f * 1e15:.1f} fF), K = {k:.5f} "
            f"(I_CP K_DL / C1 = {terms['k_ideal']:.5f}); block measurements {t_meas:.1f} min")
        y_model = model_response(k, MODEL_CYCLES)
        t_model, km_hi, km_lo = t90_10(y_model, PERIOD_S)
        plant, plant_v = {}, {}
        for tag, sgn in (("up", 1.0), ("dn", -1.0)):
            y, vb, ve = plant_response(params, band, icp, v_lock, MODEL_CYCLES, step_s=sgn * STEP_S, with_vctl=True)
            plant_v[tag] = (vb, ve)
            try:
                tp, _, klo = t90_10(y, PERIOD_S)
            except MeasError as exc:
                tp, klo = None, None
                say(f"the cycle plant's response to the {sgn * STEP_S * 1e12:+.0f} ps step gives no 90-10 time: "
                    f"{exc}")
            plant[tag] = (y, tp, klo)
        return band, icp, v_lock, k, terms, y_model, t_model, km_lo, plant, plant_v

    band, icp, v_lock, k, terms, y_model, t_model, km_lo, plant, plant_v = model_part()
    longest = max([km_lo] + [v[2] for v in plant.values() if v[2] is not None])
    n_after = min(int(math.ceil(RUN_MARGIN * longest)) + RUN_EXTRA, MAX_AFTER)
    n_cycles = N_RELEASE + N_SETTLE + n_after
    say(f"transistor decks: {n_cycles} cycles ({n_cycles * PERIOD_S * 1e9:.2f} ns), release at cycle {N_RELEASE}, "
        f"step at cycle {N_RELEASE + N_SETTLE}, {n_after} cycles after it (the model's slowest response falls "
        f"under 10 % at {longest:.1f}); steps of +-{STEP_S * 1e12:.0f} ps, {jobs} at once")
    rec = {"corner": corner, "k": k, "band": band, "icp": icp, "vctl_lock_v": v_lock, "t90_10_model_s": t_model,
           "y_model": y_model.tolist(), "trim": where,
           "t90_10_plant_up_s": plant["up"][1], "t90_10_plant_dn_s": plant["dn"][1],
           "y_plant_up": plant["up"][0].tolist(), "y_plant_dn": plant["dn"][0].tolist()}
    with open(os.path.join(folder, "step_model.json"), "w", encoding="utf-8") as fh:
        json.dump(rec, fh, indent=1)
    t1 = time.monotonic()
    ic, cal, v_tran, g_cal = calibrate_preset(folder, band, icp, v_lock, jobs=jobs)
    say(f"preset: .ic {', '.join(f'{a:.4f} V -> {b:.4f} V' for a, b in cal)} at the release; the transistors' "
        f"lock level {v_tran:.4f} V (the model's {v_lock:.4f} V; restoring {g_cal:.4f} a cycle); .ic {ic:.4f} V")
    print(f"vctl_lock_tran_v = {v_tran:.4f}")
    print(f"gain_cal = {g_cal:.5f}")
    decks = run_pair(folder, band, icp, ic, n_cycles, jobs=jobs)
    tran_min = (time.monotonic() - t1) / 60.0
    write_params(folder, decks["step_up"], params.vdd)
    res, rec, p = analyse_folder(folder)
    v_rel = run_deck_value(folder, "step_up", "vctl_release_v")

    up_waves = read_run(folder, "step_up")
    t_up = up_waves["time"]
    v_step = float(np.interp(res.up.t_ref[res.up.k0], t_up, up_waves["vctl"]))
    per_sign, failure = {}, None
    for tag, t_tran, short in (("up", res.t90_10_up, res.short_up), ("dn", res.t90_10_dn, res.short_dn)):
        what = f"the {'+' if tag == 'up' else '-'}{STEP_S * 1e12:.0f} ps step"
        try:
            per_sign[tag] = sign_agreement(plant[tag][1], t_tran, short, PERIOD_S, what)
        except MeasError as exc:
            last_t = (res.up if tag == "up" else res.dn).y[-1]
            failure = failure or MeasError(
                f"{exc} (the transistors' response ends at {last_t:.3f} of the step, the model's at "
                f"{plant[tag][0][-1]:.3f}; lock vctl {v_lock:.3f} V, the model's compliance "
                f"{params.vctl_lo_v:.3f} .. {params.vctl_hi_v:.3f} V)")
    info(res, k, t_model, band, icp, from_file, v_lock, ic, v_rel, v_step, tran_min)
    terms_info(terms, res, params, band, plant_v, (up_waves, read_run(folder, "step_dn")))
    for tag, (a_s, t_s, ex) in per_sign.items():
        print(f"agree_{tag}_pct = {a_s:.3f}")
        print(f"t90_10_model_{tag}_ns = {plant[tag][1] * 1e9:.4f}")
        print(f"t90_10_tran_{tag}_ns = {t_s * 1e9:.4f}")
        if not ex:
            say(f"the {tag} run's response did not fall to 10 % within the run: its 90-10 time is at least "
                f"{t_s * 1e9:.3f} ns, and its agreement figure is that lower bound")
    say(f"transistors, each run from its own baseline: 90-10 {fmt_ns(res.t90_10_up)} (+10 ps), "
        f"{fmt_ns(res.t90_10_dn)} (-10 ps); the cycle plant {fmt_ns(plant['up'][1])} and {fmt_ns(plant['dn'][1])}; "
        f"the pair {fmt_ns(res.t90_10)} against H(z) {fmt_ns(t_model)}; bench {(time.monotonic() - t0) / 60:.1f} min")
    print(f"bench_minutes = {(time.monotonic() - t0) / 60:.2f}")
    if failure is not None:
        # a sign with no comparison: the row is still decided (failed) where another sign exceeds its limit, as
        # the worse of the two is at least that; otherwise nothing decides it
        over = {t: v for t, v in per_sign.items() if v[0] > AGREE_MAX_PCT}
        if not over:
            raise failure
        say(f"{failure}; the other sign alone exceeds the row's {AGREE_MAX_PCT:.0f} %, so agree_pct (the worse of "
            "the two signs) is at least its figure, printed below")
        per_sign = over
    worst_tag = max(per_sign, key=lambda t: per_sign[t][0])
    agree, t_tran, exact = worst_agreement(list(per_sign.values()), AGREE_MAX_PCT)
    print(f"agree_pct = {agree:.3f}")
    print(f"t90_10_model_ns = {plant[worst_tag][1] * 1e9:.4f}")
    print(f"t90_10_tran_ns = {t_tran * 1e9:.4f}")
    print(f"tran_reached_10pct = {int(exact)}")
    print(f"worst_step_ps = {STEP_S * 1e12 if worst_tag == 'up' else -STEP_S * 1e12:+.0f}")
    return 0


def fmt_ns(t):
    return "not reached" if t is None else f"{t * 1e9:.3f} ns"


def info(res, k, t_model, band, icp, from_file, v_lock, ic, v_rel, v_step, tran_min):
    """The figures printed for information (no row judges them)."""
    print(f"gain_tran = {res.gain:.5f}")
    print(f"gain_model = {k:.5f}")
    print(f"tran_uncorrected = {res.gain_floor:.4f}")
    print(f"t90_10_hz_ns = {t_model * 1e9:.4f}")
    if res.t90_10 is not None:
        print(f"t90_10_pair_ns = {res.t90_10 * 1e9:.4f}")
    print(f"band = {band}")
    print(f"icp_code = {icp}")
    print(f"trim_from_file = {from_file}")
    print(f"vctl_lock_v = {v_lock:.4f}")
    print(f"vctl_ic_v = {ic:.4f}")
    print(f"vctl_release_v = {v_rel:.4f}")
    print(f"vctl_step_v = {v_step:.4f}")
    print(f"baseline_ps = {res.up.baseline * 1e12:.3f}")
    print(f"tran_minutes = {tran_min:.2f}")


def own_fit(run):
    """(K, c) of meas.step.fit_gain on one run's own response, or (nan, nan) where it does not fit."""
    from meas.step import fit_gain
    try:
        k, _, c = fit_gain(run.y)
    except MeasError:
        return math.nan, math.nan
    return k, c


def vctl_at_cycles(run, waves, period_s=PERIOD_S):
    """vctl half a period before each of a run's ref edges (between two pump pulses), V."""
    return np.interp(np.asarray(run.t_ref) - period_s / 2, waves["time"], waves["vctl"])


def terms_info(terms, res, params, band, plant_v, waves, n_end=10):
    """The loop's factors, model against transistors, printed for information: K_DL at the lock point and its secant
    over each run's vctl excursion (the delay table between the vctl before the step and at the run's end), the
    static error's slope against vctl seen on transistors (each run's error at its end less its baseline, over its
    vctl excursion) against the model's offset slope, each run's own fitted K, and the detector's and the
    capacitance's factors."""
    print(f"kdl_lock_ps_per_v = {terms['kdl'] * 1e12:.3f}")
    print(f"offset_slope_model_ps_per_v = {terms['off_slope'] * 1e12:.3f}")
    print(f"kpd_over_icp = {terms['kpd_ratio']:.4f}")
    print(f"c_vctl_ff = {terms['c'] * 1e15:.3f}")
    print(f"gain_ideal = {terms['k_ideal']:.5f}")
    for tag, run, w in (("up", res.up, waves[0]), ("dn", res.dn, waves[1])):
        if run is None:
            continue
        k, c = own_fit(run)
        print(f"gain_tran_{tag} = {k:.5f}")
        print(f"tran_uncorrected_{tag} = {c:.4f}")
        v = vctl_at_cycles(run, w)
        v_base = float(np.mean(v[run.k0 - N_BASE:run.k0]))
        v_end = float(np.mean(v[-n_end:]))
        e_end = float(np.mean(run.e[-n_end:]))
        dv = v_end - v_base
        print(f"vctl_move_{tag}_mv = {dv * 1e3:.2f}")
        if abs(dv) > 1e-4:
            sec = abs(params.delay(band, v_end) - params.delay(band, v_base)) / abs(dv)
            print(f"kdl_secant_{tag}_ps_per_v = {sec * 1e12:.3f}")
            print(f"static_slope_tran_{tag}_ps_per_v = {(e_end - run.baseline) / dv * 1e12:.3f}")
        pv = plant_v.get(tag)
        if pv is not None:
            print(f"vctl_move_model_{tag}_mv = {(pv[1] - pv[0]) * 1e3:.2f}")


def plot(folder, png):
    """The plot of a run folder: each transistor run from its own baseline, the cycle plant's response to each
    sign of the step, and H(z) at the lock point."""
    from meas.step import plot_step
    res, rec, _ = analyse_folder(folder)
    fmt = lambda t: "not reached" if t is None else f"{t * 1e9:.2f} ns"  # noqa: E731
    curves = []
    for tag, sign in (("up", "+10"), ("dn", "-10")):
        y = rec.get(f"y_plant_{tag}")
        if y is not None:
            curves.append((f"model (cycle plant), {sign} ps (90-10 {fmt(rec.get(f't90_10_plant_{tag}_s'))})", y))
    curves.append((f"model H(z), K = {rec['k']:.4f} (90-10 {fmt(rec['t90_10_model_s'])})", rec["y_model"]))
    plot_step(res, curves, png,
              title=f"10 ps step of the reference at 4 GHz, {rec.get('corner', '')} (schematic)\n"
                    f"band {rec['band']}, pump code {rec['icp']}, the model's lock vctl {rec['vctl_lock_v']:.3f} V")
    print(f"plot written to {png}", file=sys.stderr)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description="bench step (see the module text)")
    ap.add_argument("--params", help="read the block measurements from this file (development only)")
    ap.add_argument("--dir", help="a run folder of this bench, for --plot")
    ap.add_argument("--plot", metavar="PNG", help="write the plot of the run folder --dir")
    ap.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="transistor decks at once (default 1)")
    args = ap.parse_args(argv)
    if args.plot:
        if not args.dir:
            raise MeasError("--plot needs --dir RUN_DIR")
        return plot(args.dir, args.plot)
    return bench(args.params, jobs=args.jobs)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, ParamsError, TrimError, ValueError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
