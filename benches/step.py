#!/usr/bin/env python3
"""bench step: the loop model against the corner's whole transistor loop, on a 10 ps step of the reference's phase.

Run by signoff once per corner (command bench, every block in its `cell`): $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_DIR give the corner's models, the cells' netlists (schematic) and the run folder. One simulation at a
time. Steps:
  1. the band: the preset deck (rbias + lf: vmid), then patap_ctrl's band search on transistors (search_band: the
     line's delay at vmid, one band at one vctl point, in the sequence's binary search), then the block
     measurements of the model bench (benches/model.py's measure) for that band and its pump code only, with no
     supply sensitivity, which take the preset deck's result from this bench's run of it (measure_once_preset):
     C1, the pump's compliance and current at the code, the detector's offset and charge per second of error,
     the band's delay table and the line's capacitance on vctl -> model.params.Params. Where the model bench's
     measure can't take a subset, every block measurement, and the model's own band search
     (model.sequencer.cold_start) gives the band
  2. the trim table: rtl/icp_trim.memh where it exists, else the model's generator on this corner (said on stdout);
     the pump code is the table's for the band at the rate code of 4 GHz (model.trim)
  3. the model's lock point at 4 GHz (model.loop.lock_point on the block measurements); there the reference's
     alignment (meas.step's align_deck and align_delay: patap_top whole with the step deck's sources, band and
     pump code, the reference's source at the clock's timing, vctl forced to the lock vctl, ALIGN_CYCLES long:
     the delay by which the reference's source must follow the clock's for the driven pref to meet phb0 there, so
     that the transistor loop locks where patap, whose PFD's reference is phb0, locks), and the loop's three
     factors, measured in the macro (meas.step's factor deck and loop_factors: the same macro, sources and delay;
     vctl floats from .ic = the lock vctl up to the release as in the step decks, then, the pump running, a source
     forces it to the lock vctl - 30 mV, + 30 mV, - 30 mV, eight cycles measured on each plateau, one period of the
     divider, whose pattern moves the pump's charge from cycle to cycle by more than the plateaus' difference):
       K_DL, the line's gain: the change of the error t_fb - t_pref (the buffered last tap against the driven
         reference, as the detector compares them) between the plateaus, per volt (nine stages on vctl, the input
         stage's and the line's eight: pref passes no stage);
       K_PD, the pump's charge per cycle at that code: the change of the net charge that the pump puts on vctl
         each cycle (the source's charge over whole cycles) between the plateaus, per second of that error;
       C_vctl, the capacitance on vctl: the source's charge over each ramp's two cycles, plus the pump's charge
         of the two comparisons in them (at K_PD), per volt (C1, the fine tune of the line's stages and the
         samplers' reference stage, the pump's output, the preset switch, the wires: all that the pump's charge
         lands on).
     The two low plateaus are averaged (a drift of the circuit's coming up, linear in time, cancels). The loop
     constant is K = K_PD K_DL / C_vctl (model.loop.loop_k's factors, printed beside the block measurements'
     K_DL of the delay table, K_PD of the detector bench and C1 + the line decks' part, gain_model_table)
  4. the model's step responses from its lock point, to a step of the reference of +10 ps and of -10 ps: the
     cycle plant's (model.plant.Plant: the delay table D(band, vctl), the pump's charge and the capacitance on
     vctl, the pump's compliance; a 10 ps step moves vctl by some 55 mV, over which K_DL changes, so the
     large-signal plant is the model that the row compares), on the block measurements themselves, the model
     of the bandwidth rows and of the trim table, with one change of structure, not of a measured figure: the
     step decks' loop holds the input stage xin besides the line's eight stages (pref passes no stage), so the
     band's delay table is scaled about the lock point by DECK_STAGES / LINE_STAGES = 9/8 (params_of_deck: the
     line's gain of nine stages of the same cell on the same vctl; the macro's K_DL, printed, checks it); and
     the small-signal one, 1 - H(z) of model.loop at that K (H(z) = K z^-1 / (1 - (1 - K) z^-1), control's step
     response). Beside it, for information and never for the row, the same plant with the three factors set to
     the macro's (params_at_factors: the band's delay table scaled about the lock point to the macro's K_DL, the
     detector's charge per second to K_PD, the line's capacitance shifted to C_vctl)
  5. the transistor decks (meas/step.py: patap_top whole, the line's clock through kit buffers, the samplers'
     reference input tied to it as in patap, the PFD's reference pref driven from its own source, delayed as the
     alignment found, through 100 ohm, a kit buffer and an IP phase_buf loaded like phb0, vctl preset by .ic
     (preset_ic: the model's lock vctl, moved by the shortfall that the factor deck showed at the release over
     C1 / C_vctl), the pump's own nets by .ic at its parked operating point at the lock vctl and code
     (meas.pump.parked_levels on the pump and the bias alone, start_op.sp; the alignment and loop-factor decks
     start the same way), the pump released after start-up at N_RELEASE cycles, once the line gives regular edges at
     every corner): the twin, with no step, and the reference stepped by +10 ps (up) and by -10 ps (dn) N_SETTLE
     cycles after the release. The three decks are one deck
     but for the reference's edges from the step on, at the same time step, so up to the step they are one
     simulation (the measurement checks it). Their length follows from the model's loop, never from the row's
     limit (meas.step.settle_cycles): each stepped run lasts, after the step, until its sign's cycle plant has
     settled, its response fallen to SETTLE_FRAC = 5 % of the step, and N_TAU = 3 loop time constants (3 / K
     cycles, K the model's loop constant per cycle) have passed, the later of the two, on the block measurements'
     model and on the macro's factors alike, the longer of the two
     (the same for a first-order loop: e^-3 = 5 %), rounded up, plus N_TAIL (the cycle that a 10 % crossing
     interpolates to, the fb edge that the pairing drops at a run's end) and N_LATE90 (the transistors' 90 %
     crossing up to 4 cycles after the model's); the twin as long as the longer stepped run. So a run's length in
     cycles is about 3 / K + 6: at K = 0.025 to 0.045 a cycle (the corners' range in CI's run of cae8cba) 126 to
     73 cycles after the step, about 5 % more than the former rule's 2.85 / K + 6 (the model's 90 % crossing plus
     1.25 times its 90-10 time), at the same 3 ps step. The run carries the model 0.69 time constants past its
     own 10 % crossing: a transistor loop up to 1.3 times slower than the model still gives its 90-10 time
     within the run. Time step TSTEP_S; ngspice's default solver (see KLU)
  6. the comparison (meas/step.py): each sign's response is its stepped run less the twin, cycle by cycle, over
     the step: what the loop does without the step (still settling from the preset, the start-up, the static
     error) cancels, and no baseline before the step is needed. Its 90 % -> 10 % time against the plant's for
     the same sign on the block measurements (step 4), |model - transistors| / transistors x 100, and agree_pct =
     the worse of the two signs (agree_macro_pct: the same against the plant on the macro's factors). Where
     a sign's response does not fall to 10 % within its run, that sign's figure is the lower bound that the run's
     end gives (meas.step.sign_figure: its 90-10 time is at least the run's last cycle less its 90 % crossing),
     whatever its value: agree_pct is then a lower bound, not an exact figure, and the bench says so with
     agree_bound = 1 (0 for an exact figure; agree_up_bound / agree_dn_bound per sign) and a comment line
     "agree_pct_is_lower_bound"; it still ends 0 and prints the bound as agree_pct, which signoff judges (the
     project's row model_agreement_decided, on agree_bound, keeps a bound from passing as a figure). The bench
     reads no limit. It fails (exit 1) where the cycle plant gives no 90-10 time for a sign or does not settle
     (before any transistor deck runs), where a run is missing, short or garbled or its response can't be read
     (no step, no twin, no 90 % crossing), and where a run's end gives no bound (it does not reach past the
     model's 90-10 time after the transistors' 90 % crossing).
  7. the bandwidths beside the row, each the closed-loop -3 dB frequency of H(z) (model.loop.bandwidth_hz) at a
     loop constant of patap's loop (the line's eight stages): bw_model_mhz at the block measurements' K (what the
     model bench's bandwidth rows compute at this band, code and rate), bw_macro_mhz at the macro's factors with
     the line's gain of eight stages (K x 8/9), and bw_tran_up/dn_mhz from each sign's transistor response: its
     first-order equivalent (equivalent_gain: the K whose (1 - K)^n falls from 90 % to 10 % in the response's own
     90-10 time) times 8/9; bw_tran_min_mhz and bw_tran_max_mhz where both signs fell to 10 % within their runs
     (the project's rows bandwidth_step_low and bandwidth_step_high), none where either did not (a comment line
     bw_tran_undecided). bw_model_deck_mhz and bw_macro_deck_mhz: the same two at the deck's nine stages.
Prints `name = number`:
  agree_pct and agree_bound (1: agree_pct is a lower bound), t90_10_model_ns and t90_10_tran_ns (the worse
  sign's; t90_10_tran_ns only where it is a figure), worst_step_ps (+10 or -10); agree_macro_pct and
  agree_macro_bound (against the macro's factors; agree_macro_up/dn_pct and _bound, t90_10_macro_up/dn_ns);
  bw_model_mhz, bw_model_deck_mhz, bw_macro_mhz, bw_macro_deck_mhz, bw_tran_up/dn_mhz, gain_tran_equiv_up/dn,
  bw_tran_min_mhz, bw_tran_max_mhz; per sign (up, dn):
  agree_up_pct, agree_up_bound, t90_10_model_up_ns, t90_10_tran_up_ns (or t90_10_tran_up_min_ns, the bound
  on it) and the same for dn; tstep_ps, run_cycles_twin/up/dn (each deck's cycles after the step);
  pref_delay_ps (the reference's source after the clock's, from the alignment deck) and pref_residual_ps (phb0
  less pref in the factor deck, the mean of its low and high plateaus': the alignment's check); the loop
  constants gain_model (the block measurements' model of the deck's loop, the row's), gain_model_table (the
  block measurements' K of patap's loop) and gain_macro (from the macro's factors), the factors
  kdl_macro_ps_per_v / kdl_table_ps_per_v, kpd_macro_uc_per_s / kpd_table_uc_per_s, c_vctl_macro_ff /
  c_vctl_table_ff, icp_ua, factor_drift_ps (the loop-factor deck's error, second low plateau less the first);
  gain_tran and tran_uncorrected (K and c of the fit A (1 - K)^k + c of the two signs' antisymmetric part),
  gain_tran_up/dn and tran_uncorrected_up/dn (the same on each sign), tran_end_up/dn (each response's last
  cycle), t90_10_hz_ns (H(z)'s), t90_10_pair_ns (the antisymmetric part's); twin_pre_max_up/dn_ps (the largest
  difference between a stepped run and the twin before the step), vctl_release_v, vctl_step_v and
  twin_error_at_step_ps (the twin's vctl at the release and at the step, and its error at the step), vctl_ic_v
  (the step decks' .ic) and vctl_release_factor_v (the factor deck's vctl at the release from .ic = the lock vctl),
  vctl_move_model_up/dn_mv (the plant's excursion); band, icp_code, trim_from_file (1: the project's table,
  0: generated here), vctl_lock_v (the model's); tran_minutes, factor_minutes, bench_minutes.
Writes in the run folder: preset.sp/.log, search_b*.sp/.log (the band search), the model bench's block decks,
align.sp/.log/.txt, factors.sp/.log/.txt, step_twin/up/dn.sp/.log/.txt, step.params, step_model.json.

    python3 benches/step.py                              the bench (through signoff)
    python3 benches/step.py --dir RUN_DIR --plot PNG     the plot (transistors and model) from a run folder (it
                                                         prints no figure)
The bench measures every figure that it prints in its own run: no switch gives it block measurements or another
time step.
"""
from __future__ import annotations

import argparse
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
    FACTOR_DV,
    SIGNALS,
    StepDeck,
    analyse_twin,
    settle_cycles,
    sign_figure,
    fit_gain,
    read_run,
    step_deck,
    t90_10,
    worst_decided,
)
from model.params import Params, ParamsError  # noqa: E402
from model.trim import TrimError  # noqa: E402

F_IN_HZ = 4e9
PERIOD_S = 1.0 / F_IN_HZ
STEP_S = 10e-12             # the reference's step (the up run; the dn run has -STEP_S)
N_RELEASE = 9               # cycles from the run's start (uic) to the pump's release (2.25 ns: after the line
                            # gives regular edges at every corner, as the loop bench's 2.3 ns)
N_SETTLE = 4                # cycles from the release to the step (the pump's amplifiers take up their currents;
                            # the loop need not be settled, the twin holds what it has left)
SETTLE_FRAC = 0.05          # a stepped run lasts until the model's (the cycle plant's) response to its sign has
N_TAU = 3.0                 # fallen to 5 % of the step and 3 loop time constants (3 / K cycles) have passed, the
                            # later of the two (meas.step.settle_cycles): 95 % settled, the two the same for a
                            # first-order loop (e^-3 = 5 %); the run carries the model 0.69 time constants past its
                            # own 10 % crossing, so a transistor loop up to ln 20 / ln 10 = 1.3 times slower than the
                            # model (after the same 90 % crossing) still gives a 90-10 time, and a slower one a
                            # lower bound. The former rule (the model's 90 % crossing plus 1.25 times its 90-10 time)
                            # came to 2.85 / K cycles on a first-order loop, this one to 3.0 / K: about 5 % more
N_TAIL = 2                  # cycles on top of the decision point: the cycle that a 10 % crossing interpolates to,
                            # and the fb edge that the pairing drops at a run's end
N_LATE90 = 4                # cycles by which the transistors' 90 % crossing may come after the model's: both follow
                            # the plant within 0.02 of the step over their first 10 cycles at tt (about one cycle),
                            # but at ff 0 C the -10 ps crossing came 2.28 cycles late (doc/costs/step.md), so 4
TSTEP_S = 3e-12             # the transient's step, in every deck of the bench, so the model's factors and the
                            # loop that it is compared with see the same time step. No coarser: at tt a 4 ps step
                            # moved the -10 ps response's 90-10 time by -17 % and agree_pct from 64.7 to 50.0 %,
                            # and 5 ps took 15 % off the factor deck's K_PD ("What bench step costs, and what it
                            # gives", section "The time step")
KLU = False                 # .options klu: the same factors, and no faster on this deck (doc/costs/step.md)
PLANT_SETTLE = 400          # cycles the plant runs at its lock point before its step
LINE_STAGES = 8             # stages on vctl between the PFD's two inputs in patap (phb0 -> fb: the line's eight);
DECK_STAGES = 9             # and in the step decks (pref -> fb: the input stage xin, which pref passes by, and the
                            # line's eight): the deck's loop has the line's gain of nine stages of the same cell
MODEL_CYCLES = 400          # cycles of the model's response that are kept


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
    measurement, and the model's own band search decides the band (lock_at_4ghz). The preset deck (rbias + lf:
    vmid) runs once: the band search needs vmid before the block measurements, and these take the same deck's
    result (measure_once_preset)."""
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
    pre = preset(folder, c1)
    vmid = pre["vmid_v"]
    band, delays = search_band(folder, vmid)
    say(f"band search on transistors at vmid {vmid:.4f} V, 4 GHz: " + ", ".join(
        f"band {b} {d * 1e12:.1f} ps ({'long' if d > PERIOD_S else 'short'})" for b, d in delays.items())
        + f" -> band {band}")
    icp = table_code(table, band)
    params = measure_once_preset(mb, folder, c1, pre, bands=[band], codes=[icp], supply=False)
    return params, band, delays, table, where


def measure_once_preset(mb, folder, c1, pre, **kw):
    """benches/model.py's measure(folder, **kw), whose first deck is the preset (model.measure.preset(folder,
    c1)): that call returns pre, the result of the same deck that this bench ran in the same folder, so the deck
    runs once. Any other call of preset goes through."""
    import model.measure as mm
    orig = mm.preset

    def once(folder_, c1_f, *args, **kwargs):
        if not args and not kwargs and os.path.abspath(folder_) == os.path.abspath(folder) \
                and math.isclose(c1_f, c1, rel_tol=1e-12):
            return dict(pre)
        return orig(folder_, c1_f, *args, **kwargs)

    mm.preset = once
    try:
        return mb.measure(folder, **kw)
    finally:
        mm.preset = orig


# ------------------------------------------------------------------------------------------------ the bench

def measure_factors(folder, band, icp, v_lock, pump_ic=None):
    """The reference's alignment and the loop's factors at the lock point in the macro: the alignment deck
    (meas.step.align_deck and align_delay, align.sp in the run folder) gives the delay of the reference's source
    after the clock's for pref to meet phb0 at v_lock; the loop-factor deck (factor_deck and loop_factors,
    factors.sp) runs with that delay, and its low and high plateaus give the alignment's check (pref_offset, their
    mean: phb0 less pref about v_lock). Returns loop_factors' dict with vctl_release_v, ref_delay_s, the measured
    offset align_offset_s and the check pref_residual_s."""
    from meas.step import (FACTOR_DN, FACTOR_HI, FACTOR_LO1, FACTOR_UP, align_deck, align_delay, factor_deck,
                           loop_factors, pref_offset)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasError("the corner's vdd is not in the environment ($SIGNOFF_VDD): run through signoff")
    run_deck("align", step_deck(align_deck(band, icp, v_lock, PERIOD_S, TSTEP_S, klu=KLU, pump_ic=pump_ic)), folder)
    delay, offset = align_delay(read_run(folder, "align", ("pref", "phb0")), vdd, PERIOD_S)
    d = factor_deck(band, icp, v_lock, PERIOD_S, TSTEP_S, klu=KLU, n_release=N_RELEASE, ref_delay=delay,
                    pump_ic=pump_ic)
    vals, _ = run_deck("factors", step_deck(d), folder, need=("vctl_release_v",))
    waves = read_run(folder, "factors", SIGNALS + ("ivf", "phb0"))
    fac = loop_factors(waves, vdd, PERIOD_S, v_lock)
    lo = pref_offset(waves, vdd, PERIOD_S, FACTOR_LO1 * PERIOD_S, FACTOR_UP * PERIOD_S)
    hi = pref_offset(waves, vdd, PERIOD_S, FACTOR_HI * PERIOD_S, FACTOR_DN * PERIOD_S)
    fac.update(vctl_release_v=vals["vctl_release_v"], ref_delay_s=delay, align_offset_s=offset,
               pref_residual_s=0.5 * (lo + hi))
    return fac


def preset_ic(v_lock, v_release, c_vctl, c1):
    """The .ic of the step decks: vctl floats from its .ic up to the release, and the circuit's coming up takes
    part of the filter's charge (doc/failures/step-preset-charge-sharing.md). The factor deck, started at .ic =
    v_lock, shows where vctl stands at the release; the .ic is moved by that shortfall over C1 / C_vctl, the share
    of the .ic that the filter keeps where the charge spreads over the whole capacitance on vctl. At tt the level
    at the release moved by 0.58 V per V of .ic (two decks at .ic 0.2647 and 0.2147 V: 0.2221 and 0.1931 V, bench
    step of commit 1f4e4ee, schematic), against C1 / C_vctl = 200 / 334 fF = 0.60: an estimate, whose error the
    twin takes up; the decks print where vctl stood at the release and at the step."""
    if not (c_vctl > c1 > 0):
        raise MeasError(f"the capacitance on vctl ({c_vctl}) must exceed C1 ({c1})")
    return v_lock + (v_lock - v_release) * c_vctl / c1


def params_at_factors(params, band, icp, v_lock, fac):
    """The block measurements with the loop's three factors at the lock point set to the macro's (fac, from
    loop_factors): the band's delay table scaled about D(v_lock) so that its slope there is the macro's K_DL (the
    table's shape over the step's excursion kept), the detector's charge per second of error the macro's K_PD at
    the code (kpd_code = icp), and the line's capacitance table shifted so that C1 plus it is the macro's C at
    v_lock, and the offset at v_lock alone (the macro's K_PD holds the offset's move with vctl). The lock point
    stays where it was (D(v_lock) is unchanged). MeasError where the shift would leave a line capacitance that is
    not positive."""
    import copy
    d = copy.deepcopy(params.to_dict())
    d0 = params.delay(band, v_lock)
    ratio = fac["kdl_s_per_v"] / params.kdl(band, v_lock)
    d["delay_s"][band] = [d0 + (x - d0) * ratio for x in params.delay_s[band]]
    d["kpd_c_per_s"] = fac["kpd_c_per_s"]
    d["kpd_code"] = int(icp)
    # the macro's K_PD is the change of the pump's charge between plateaus at two vctl, per second of the change of
    # the error: the offset's move with vctl is in it, so the set keeps the offset at the lock point alone
    d["offset_s"] = params.offset(v_lock)
    d["offset_vctl_v"] = d["offset_s_table"] = None
    shift = fac["c_f"] - params.c_vctl(v_lock)
    if params.c_line_f_table is None:
        d["c_line_vctl_v"] = [float(v_lock)]
        d["c_line_f_table"] = [fac["c_f"] - params.c1_f]
    else:
        d["c_line_f_table"] = [c + shift for c in params.c_line_f_table]
    if min(d["c_line_f_table"]) <= 0:
        raise MeasError(f"the macro's capacitance on vctl, {fac['c_f'] * 1e15:.1f} fF, leaves no positive line "
                        f"part over C1 {params.c1_f * 1e15:.1f} fF")
    d["source"] = dict(d.get("source") or {}, step_factors=(
        "K_DL, K_PD and C_vctl at the lock point from the step bench's loop-factor deck (the macro, vctl forced)"))
    return Params(**d)


def params_of_deck(params, band, v_lock, stages=DECK_STAGES, line_stages=LINE_STAGES):
    """The block measurements as the model of the step decks' loop: the same parameter set (the model bench's
    block measurements, the model of the bandwidth rows and the trim table), with the band's delay table scaled
    about D(v_lock) by stages / line_stages, so that its slope at the lock point is the line's gain of the deck's
    nine stages on vctl (the input stage xin lies inside the deck's loop, where patap's loop holds the line's eight;
    each stage taken as the delay table's mean stage, xin being the same cell on the same vctl and bands). Every
    other factor (the pump's currents and compliance, the detector's offset and charge per second of error, the
    capacitance on vctl) is the block measurements' own. The lock point stays where it was (D(v_lock) is
    unchanged)."""
    import copy
    if not (stages > 0 and line_stages > 0):
        raise MeasError(f"stage counts {stages} and {line_stages} must be positive")
    d = copy.deepcopy(params.to_dict())
    d0 = params.delay(band, v_lock)
    ratio = stages / line_stages
    d["delay_s"][band] = [d0 + (x - d0) * ratio for x in params.delay_s[band]]
    d["source"] = dict(d.get("source") or {}, step_deck=(
        f"the band's delay table scaled about the lock point by {stages}/{line_stages}: the step decks' loop holds "
        "the input stage besides the line's eight"))
    return Params(**d)


def equivalent_gain(t90_10_s, period_s=PERIOD_S):
    """The loop constant a cycle of the first-order loop whose response falls from 90 % to 10 % in t90_10_s:
    (1 - K)^n = 1/9 over n = t90_10_s / T cycles, K = 1 - 9^(-T / t90_10_s). MeasError where the time is not
    positive."""
    if t90_10_s is None or not (math.isfinite(t90_10_s) and t90_10_s > 0):
        raise MeasError(f"a 90-10 time of {t90_10_s!r} s gives no loop constant")
    return 1.0 - 9.0 ** (-period_s / t90_10_s)


def run_lengths(plant, k):
    """Cycles after the step of each deck, {"twin", "up", "dn"}: each stepped run until its sign's cycle plant has
    settled (meas.step.settle_cycles: its response at SETTLE_FRAC of the step and N_TAU loop time constants 1 / k
    passed, the later, plus N_TAIL and N_LATE90), the twin as long as the longer of the two. plant: {sign: (y,
    t90_10, k_lo, k_hi)}; k: the model's loop constant per cycle (from the macro's factors). MeasError where the
    model gives no 90-10 time for a sign (nothing to compare with) or does not settle."""
    n = {}
    for tag in ("up", "dn"):
        y, t, _, _ = plant[tag]
        if t is None:
            raise MeasError(f"the cycle plant's response to the {tag} step gives no 90-10 time: nothing to compare "
                            "the transistors with")
        n[tag] = settle_cycles(y, k, SETTLE_FRAC, N_TAU, N_TAIL, N_LATE90)
    n["twin"] = max(n["up"], n["dn"])
    return n


def run_decks(folder, band, icp, vctl0, n_after, ref_delay, pump_ic=None):
    """The twin (no step), the up (+STEP_S) and the dn (-STEP_S) decks, one after the other: one deck but for the
    reference's edges from the step on and its length (n_after: cycles after the step, per deck), at the same
    time step and the same delay of the reference's source (ref_delay, from the alignment), so that up to the step
    they are one simulation."""
    decks = {}
    n_step = N_RELEASE + N_SETTLE
    for name, s in (("step_twin", 0.0), ("step_up", STEP_S), ("step_dn", -STEP_S)):
        decks[name] = StepDeck(band=band, icp=icp, vctl0=vctl0, step_s=s, period=PERIOD_S, n_release=N_RELEASE,
                               n_step=n_step, n_cycles=n_step + n_after[name[5:]], tstep=TSTEP_S,
                               out=f"{name}.txt", klu=KLU, ref_delay=ref_delay, pump_ic=pump_ic)
        run_deck(name, step_deck(decks[name]), folder)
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


def write_params(folder, decks, vdd):
    """step.params: the up deck's parameters, the supply, and each run's own end (tstop_twin, tstop_up,
    tstop_dn)."""
    p = dict(decks["step_up"].params(), vdd=vdd)
    for name, d in decks.items():
        p[f"tstop_{name[5:]}"] = d.tstop
    with open(os.path.join(folder, "step.params"), "w", encoding="utf-8") as fh:
        for k, v in p.items():
            fh.write(f"{k} = {v:.12e}\n")


def analyse_folder(folder):
    """(TwinResult, model record, parameters) from a run folder's files."""
    p = read_params(os.path.join(folder, "step.params"))
    res = analyse_twin(read_run(folder, "step_twin"), read_run(folder, "step_up"), read_run(folder, "step_dn"), p)
    path = os.path.join(folder, "step_model.json")
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    with open(path, encoding="utf-8") as fh:
        rec = json.load(fh)
    for key in ("k", "y_model", "t90_10_model_s", "band", "icp", "vctl_lock_v"):
        if key not in rec:
            raise MeasError(f"{path}: no {key}")
    return res, rec, p


def model_at(params, table, band_tran):
    """The model at 4 GHz on a parameter set: (band, code, lock vctl, K, how the band was found, factors)."""
    band, icp, v_lock, k, cs = lock_at_4ghz(params, table, band=band_tran)
    return band, icp, v_lock, k, cs, loop_terms(params, band, icp, v_lock)


def responses(params, band, icp, v_lock, k):
    """H(z)'s response at K and the cycle plant's to each sign of the step: (y_hz, t_hz, k_lo_hz,
    {sign: (y, t90_10 or None, k_lo or None, k_hi or None)}, {sign: (vctl before, vctl at the end)})."""
    y_model = model_response(k, MODEL_CYCLES)
    t_model, _, km_lo = t90_10(y_model, PERIOD_S)
    plant, plant_v = {}, {}
    for tag, sgn in (("up", 1.0), ("dn", -1.0)):
        y, vb, ve = plant_response(params, band, icp, v_lock, MODEL_CYCLES, step_s=sgn * STEP_S, with_vctl=True)
        plant_v[tag] = (vb, ve)
        try:
            tp, khi, klo = t90_10(y, PERIOD_S)
        except MeasError as exc:
            tp, klo, khi = None, None, None
            say(f"the cycle plant's response to the {sgn * STEP_S * 1e12:+.0f} ps step gives no 90-10 time: {exc}")
        plant[tag] = (y, tp, klo, khi)
    return y_model, t_model, km_lo, plant, plant_v


def bench():
    from meas.spice import run_folder
    folder = run_folder()
    mb = model_bench()
    t0 = time.monotonic()
    params, band_tran, _, table, where = measure_for_step(folder, mb)
    t_meas = (time.monotonic() - t0) / 60.0
    corner = os.environ.get("SIGNOFF_CORNER", params.corner)
    if params.corner != corner:
        raise MeasError(f"the parameters are of corner {params.corner}, the run is at {corner}")
    from_file = int(where == "rtl/icp_trim.memh")
    say(f"trim table: {where}: {' '.join(f'{c:x}' for c in table)}")

    band, icp, v_lock, k_table, cs, terms_t = model_at(params, table, band_tran)
    how = "the transistors' band search" if cs is None else f"the model's band search (trials {cs.trials})"
    say(f"model at 4 GHz on the block measurements: band {band} ({how}), pump code {icp} (table), lock vctl "
        f"{v_lock:.4f} V, K_DL {terms_t['kdl'] * 1e12:.1f} ps/V (delay table), K_PD {terms_t['kpd'] * 1e6:.2f} "
        f"uC/s (x{terms_t['kpd_ratio']:.3f} I_CP, detector bench at the compliance's middle), C_vctl "
        f"{terms_t['c'] * 1e15:.1f} fF (C1 {params.c1_f * 1e15:.1f} fF and the line decks' part): K = {k_table:.5f}; "
        f"block measurements {t_meas:.1f} min")
    t1 = time.monotonic()
    from meas.pump import parked_levels, pump_levels
    pump_ic = pump_levels(parked_levels(folder, icp, v_lock, say=say))
    say(f"the pump's own nets start at its parked operating point at {v_lock:.4f} V, code {icp} (pump and bias "
        f"alone, start_op.sp): {len(pump_ic)} nets, " + ", ".join(
            f"{n} {pump_ic[n]:.3f} V" for n in ("oa", "ob", "dum", "vb") if n in pump_ic))
    fac = measure_factors(folder, band, icp, v_lock, pump_ic=pump_ic)
    t_fac = (time.monotonic() - t1) / 60.0
    adj = params_at_factors(params, band, icp, v_lock, fac)
    band2, icp2, v2, k, _, terms = model_at(adj, table, band)
    if (band2, icp2) != (band, icp) or abs(v2 - v_lock) > 1e-4 or not math.isclose(k, fac["k"], rel_tol=1e-3):
        raise MeasError(f"the model on the macro's factors moved its lock point (band {band2}, code {icp2}, "
                        f"{v2:.4f} V) or its K ({k:.5f} against the factors' {fac['k']:.5f})")
    say(f"loop factors in the macro at {v_lock:.4f} V +- {1e3 * FACTOR_DV:.0f} mV (band {band}, code {icp}): "
        f"K_DL {fac['kdl_s_per_v'] * 1e12:.1f} ps/V, K_PD {fac['kpd_c_per_s'] * 1e6:.2f} uC/s, C_vctl "
        f"{fac['c_f'] * 1e15:.1f} fF: K = {k:.5f} (the block measurements' {k_table:.5f}); the error on the "
        f"plateaus {', '.join(f'{n} {v * 1e12:+.2f} ps' for n, v in fac['e_s'].items())}; {t_fac:.1f} min")
    say(f"reference's alignment: with the reference's source at the clock's timing phb0 came "
        f"{fac['align_offset_s'] * 1e12:+.3f} ps after pref at {v_lock:.4f} V, so the source follows the clock's by "
        f"{fac['ref_delay_s'] * 1e12:.3f} ps in the factor and step decks; in the factor deck phb0 less pref is "
        f"{fac['pref_residual_s'] * 1e12:+.3f} ps about the lock vctl (its two plateaus' mean)")
    ic = preset_ic(v_lock, fac["vctl_release_v"], fac["c_f"], params.c1_f)
    say(f"preset: from .ic {v_lock:.4f} V the factor deck's vctl stood at {fac['vctl_release_v']:.4f} V at the "
        f"release; the step decks' .ic {ic:.4f} V")
    deck = params_of_deck(params, band, v_lock)
    from model.loop import loop_k
    k_deck = loop_k(deck, band, v_lock, icp)
    say(f"the model of the step decks' loop on the block measurements: the line's gain of {DECK_STAGES} stages "
        f"(the delay table's slope x {DECK_STAGES}/{LINE_STAGES}: {deck.kdl(band, v_lock) * 1e12:.1f} ps/V), every "
        f"other factor the block measurements': K = {k_deck:.5f} (the macro's factors: {k:.5f})")
    y_model, t_model, km_lo, plant, plant_v = responses(deck, band, icp, v_lock, k_deck)
    _, t_model_m, _, plant_m, _ = responses(adj, band, icp, v_lock, k)
    n_table, n_macro = run_lengths(plant, k_deck), run_lengths(plant_m, k)
    n_after = {tag: max(n_table[tag], n_macro[tag]) for tag in n_table}
    n_step = N_RELEASE + N_SETTLE
    say(f"transistor decks: twin, +{STEP_S * 1e12:.0f} ps, -{STEP_S * 1e12:.0f} ps, one at a time, at a "
        f"{TSTEP_S * 1e12:g} ps step{' (KLU)' if KLU else ''}: release at cycle {N_RELEASE}, step at cycle {n_step}, "
        f"then {n_after['twin']} / {n_after['up']} / {n_after['dn']} cycles (twin / up / dn): each sign's cycle "
        f"plant on the block measurements reaches 90 % at cycle {plant['up'][3]:.1f} / {plant['dn'][3]:.1f} after "
        f"the step and 10 % {plant['up'][1] * 1e9:.2f} / {plant['dn'][1] * 1e9:.2f} ns later (on the macro's "
        f"factors {fmt_ns(plant_m['up'][1])} / {fmt_ns(plant_m['dn'][1])}); each stepped run lasts until both "
        f"models' plants are at {SETTLE_FRAC:g} of the step and {N_TAU:g} loop time constants ({N_TAU / k_deck:.1f} "
        f"cycles at K = {k_deck:.5f}, {N_TAU / k:.1f} at {k:.5f}) have passed, the later, plus "
        f"{N_TAIL + N_LATE90} cycles")
    rec = {"corner": corner, "k": k_deck, "k_macro": k, "k_table": k_table, "band": band, "icp": icp,
           "vctl_lock_v": v_lock, "t90_10_model_s": t_model, "y_model": y_model.tolist(), "trim": where,
           "factors": {key: fac[key] for key in ("kdl_s_per_v", "kpd_c_per_s", "c_f", "k")},
           "t90_10_plant_up_s": plant["up"][1], "t90_10_plant_dn_s": plant["dn"][1],
           "y_plant_up": plant["up"][0].tolist(), "y_plant_dn": plant["dn"][0].tolist(),
           "t90_10_macro_up_s": plant_m["up"][1], "t90_10_macro_dn_s": plant_m["dn"][1],
           "y_macro_up": plant_m["up"][0].tolist(), "y_macro_dn": plant_m["dn"][0].tolist()}
    with open(os.path.join(folder, "step_model.json"), "w", encoding="utf-8") as fh:
        json.dump(rec, fh, indent=1)
    t2 = time.monotonic()
    decks = run_decks(folder, band, icp, ic, n_after, fac["ref_delay_s"], pump_ic=pump_ic)
    tran_min = (time.monotonic() - t2) / 60.0
    write_params(folder, decks, params.vdd)
    res, rec, p = analyse_folder(folder)

    twin_w = read_run(folder, "step_twin")
    k0 = res.signs["up"].t_ref[0]
    print(f"vctl_ic_v = {ic:.4f}")
    print(f"vctl_release_factor_v = {fac['vctl_release_v']:.4f}")
    print(f"vctl_release_v = {run_deck_value(folder, 'step_twin', 'vctl_release_v'):.4f}")
    print(f"vctl_step_v = {float(np.interp(k0, twin_w['time'], twin_w['vctl'])):.4f}")
    print(f"twin_error_at_step_ps = {res.signs['up'].e_twin_at_step_s * 1e12:.3f}")
    print(f"band = {band}")
    print(f"icp_code = {icp}")
    print(f"trim_from_file = {from_file}")
    print(f"vctl_lock_v = {v_lock:.4f}")
    from model.loop import bandwidth_hz
    print(f"gain_model = {k_deck:.5f}")
    print(f"gain_model_table = {k_table:.5f}")
    print(f"gain_macro = {k:.5f}")
    print(f"bw_model_mhz = {bandwidth_hz(k_table, PERIOD_S) / 1e6:.3f}")
    print(f"bw_model_deck_mhz = {bandwidth_hz(k_deck, PERIOD_S) / 1e6:.3f}")
    print(f"bw_macro_deck_mhz = {bandwidth_hz(k, PERIOD_S) / 1e6:.3f}")
    print(f"bw_macro_mhz = {bandwidth_hz(k * LINE_STAGES / DECK_STAGES, PERIOD_S) / 1e6:.3f}")
    print(f"kdl_macro_ps_per_v = {fac['kdl_s_per_v'] * 1e12:.3f}")
    print(f"kdl_table_ps_per_v = {terms_t['kdl'] * 1e12:.3f}")
    print(f"kpd_macro_uc_per_s = {fac['kpd_c_per_s'] * 1e6:.3f}")
    print(f"kpd_table_uc_per_s = {terms_t['kpd'] * 1e6:.3f}")
    print(f"icp_ua = {terms_t['icp'] * 1e6:.3f}")
    print(f"c_vctl_macro_ff = {fac['c_f'] * 1e15:.3f}")
    print(f"c_vctl_table_ff = {terms_t['c'] * 1e15:.3f}")
    print(f"factor_drift_ps = {fac['drift_s'] * 1e12:.3f}")
    print(f"pref_delay_ps = {fac['ref_delay_s'] * 1e12:.3f}")
    print(f"pref_residual_ps = {fac['pref_residual_s'] * 1e12:.3f}")
    print(f"tstep_ps = {TSTEP_S * 1e12:g}")
    for tag in ("twin", "up", "dn"):
        print(f"run_cycles_{tag} = {n_after[tag]}")
    print(f"t90_10_hz_ns = {t_model * 1e9:.4f}")
    if res.t90_10_pair is not None:
        print(f"t90_10_pair_ns = {res.t90_10_pair * 1e9:.4f}")
    if res.fit_pair is not None:
        print(f"gain_tran = {res.fit_pair[0]:.5f}")
        print(f"tran_uncorrected = {res.fit_pair[2]:.4f}")
    per_sign, failure = {}, None
    for tag in ("up", "dn"):
        r = res.signs[tag]
        what = f"the {r.step_s * 1e12:+.0f} ps step"
        print(f"twin_pre_max_{tag}_ps = {r.pre_max_s * 1e12:.4f}")
        print(f"tran_end_{tag} = {r.y[-1]:.4f}")
        try:
            kf, _, cf = fit_gain(r.y)
            print(f"gain_tran_{tag} = {kf:.5f}")
            print(f"tran_uncorrected_{tag} = {cf:.4f}")
        except MeasError:
            pass
        vb, ve = plant_v[tag]
        print(f"vctl_move_model_{tag}_mv = {(ve - vb) * 1e3:.2f}")
        if plant[tag][1] is not None:
            print(f"t90_10_model_{tag}_ns = {plant[tag][1] * 1e9:.4f}")
        if r.t90_10 is not None:
            print(f"t90_10_tran_{tag}_ns = {r.t90_10 * 1e9:.4f}")
        n_end = min(r.y.size, plant[tag][0].size) - 1
        try:
            val, is_bound, t_tr = sign_figure(plant[tag][1], r, PERIOD_S, what)
            per_sign[tag] = (val, is_bound)
            print(f"agree_{tag}_pct = {val:.3f}")
            print(f"agree_{tag}_bound = {int(is_bound)}")
            if is_bound:
                print(f"t90_10_tran_{tag}_min_ns = {t_tr * 1e9:.4f}")
                say(f"agree_{tag}_pct_is_lower_bound: the transistors' response to {what} stands at "
                    f"{r.y[-1]:.3f} of the step at the run's last cycle ({r.y.size - 1} after the step; the model "
                    f"at {plant[tag][0][n_end]:.3f}), so its 90-10 time is at least {t_tr * 1e9:.3f} ns against "
                    f"the model's {plant[tag][1] * 1e9:.3f} ns, and its agreement at least {val:.1f} % (a lower "
                    f"bound, agree_{tag}_bound = 1)")
        except MeasError as exc:
            failure = failure or MeasError(f"{exc} (at the run's last cycle, {n_end} after the step, the response "
                                           f"stands at {r.y[n_end]:.3f} of the step, the model's at "
                                           f"{plant[tag][0][n_end]:.3f})")
    # beside the row: the model at the macro's factors, and the transistors' own first-order equivalent bandwidth
    macro = {}
    bw_tran = {}
    for tag in ("up", "dn"):
        r = res.signs[tag]
        if plant_m[tag][1] is not None:
            print(f"t90_10_macro_{tag}_ns = {plant_m[tag][1] * 1e9:.4f}")
            try:
                macro[tag] = sign_figure(plant_m[tag][1], r, PERIOD_S, f"the {r.step_s * 1e12:+.0f} ps step")[:2]
                print(f"agree_macro_{tag}_pct = {macro[tag][0]:.3f}")
                print(f"agree_macro_{tag}_bound = {int(macro[tag][1])}")
            except MeasError:
                pass
        if r.t90_10 is not None:
            k_eq = equivalent_gain(r.t90_10) * LINE_STAGES / DECK_STAGES
            bw_tran[tag] = bandwidth_hz(k_eq, PERIOD_S)
            print(f"gain_tran_equiv_{tag} = {k_eq:.5f}")
            print(f"bw_tran_{tag}_mhz = {bw_tran[tag] / 1e6:.3f}")
    if len(macro) == 2:
        _, agree_m, bound_m = worst_decided(macro)
        print(f"agree_macro_pct = {agree_m:.3f}")
        print(f"agree_macro_bound = {int(bound_m)}")
    if len(bw_tran) == 2:
        print(f"bw_tran_min_mhz = {min(bw_tran.values()) / 1e6:.3f}")
        print(f"bw_tran_max_mhz = {max(bw_tran.values()) / 1e6:.3f}")
    else:
        say("bw_tran_undecided: a sign's transistor response did not fall to 10 % within its run, so its first-order "
            "equivalent bandwidth is not known (no bw_tran_min_mhz or bw_tran_max_mhz)")
    print(f"tran_minutes = {tran_min:.2f}")
    print(f"factor_minutes = {t_fac:.2f}")
    print(f"bench_minutes = {(time.monotonic() - t0) / 60:.2f}")
    say("transistors, each sign as the stepped run less its twin: 90-10 "
        + ", ".join(f"{fmt_ns(res.signs[t].t90_10)} ({res.signs[t].step_s * 1e12:+.0f} ps)" for t in ("up", "dn"))
        + f"; the cycle plant {fmt_ns(plant['up'][1])} and {fmt_ns(plant['dn'][1])}; the pair "
        f"{fmt_ns(res.t90_10_pair)} against H(z) {fmt_ns(t_model)}")
    if failure is not None:
        raise failure
    worst_tag, agree, is_bound = worst_decided(per_sign)
    print(f"agree_pct = {agree:.3f}")
    print(f"agree_bound = {int(is_bound)}")
    print(f"t90_10_model_ns = {plant[worst_tag][1] * 1e9:.4f}")
    if res.signs[worst_tag].t90_10 is not None:
        print(f"t90_10_tran_ns = {res.signs[worst_tag].t90_10 * 1e9:.4f}")
    print(f"worst_step_ps = {res.signs[worst_tag].step_s * 1e12:+.0f}")
    if is_bound:
        bounded = [f"{res.signs[t].step_s * 1e12:+.0f} ps" for t in ("up", "dn") if per_sign[t][1]]
        say(f"agree_pct_is_lower_bound: agree_pct = {agree:.3f} is a lower bound, not an exact figure: the "
            f"transistors' response to the {' and '.join(bounded)} step had not fallen to 10 % at the run's end, "
            f"so its agreement is at least this (agree_bound = 1)")
    return 0


def fmt_ns(t):
    return "not reached" if t is None else f"{t * 1e9:.3f} ns"


def plot(folder, png):
    """The plot of a run folder: each sign's response (the stepped run less its twin), the cycle plant's response
    to each sign of the step, and H(z) at the lock point."""
    from meas.step import plot_step
    res, rec, _ = analyse_folder(folder)
    fmt = lambda t: "not reached" if t is None else f"{t * 1e9:.2f} ns"  # noqa: E731
    curves = []
    for tag, sign, color in (("up", "+10", "C0"), ("dn", "-10", "C3")):
        y = rec.get(f"y_plant_{tag}")
        if y is not None:
            curves.append((f"model (cycle plant, block measurements), {sign} ps (90-10 "
                           f"{fmt(rec.get(f't90_10_plant_{tag}_s'))})", y, ("-", color)))
        y = rec.get(f"y_macro_{tag}")
        if y is not None:
            curves.append((f"model at the macro's factors, {sign} ps (90-10 "
                           f"{fmt(rec.get(f't90_10_macro_{tag}_s'))})", y, ("--", color)))
    curves.append((f"model H(z), K = {rec['k']:.4f} (90-10 {fmt(rec['t90_10_model_s'])})", rec["y_model"],
                   (":", "0.3")))
    plot_step(res, curves, png,
              title=f"10 ps step of the reference at 4 GHz, {rec.get('corner', '')} (schematic)\n"
                    f"band {rec['band']}, pump code {rec['icp']}, the model's lock vctl {rec['vctl_lock_v']:.3f} V")
    print(f"plot written to {png}", file=sys.stderr)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description="bench step (see the module text)")
    ap.add_argument("--dir", help="a run folder of this bench, for --plot")
    ap.add_argument("--plot", metavar="PNG", help="write the plot of the run folder --dir")
    args = ap.parse_args(argv)
    if args.plot or args.dir:
        if not (args.plot and args.dir):
            raise MeasError("--plot and --dir go together: the plot of a run folder")
        return plot(args.dir, args.plot)
    return bench()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, ParamsError, TrimError, ValueError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
