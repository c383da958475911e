"""bench model: patap's blocks measured on transistors at the corner, then the sampled z-domain loop model.

Run by signoff once per corner (command bench): $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR give the
corner's models, the cells' netlists (schematic) and the run folder. Every simulation goes through meas/spice.py's
run_deck. Steps:
  1. C1: lf's capacitor from the corner's netlist, times cscale (model.measure.c1_from_netlist)
  2. vmid and the preset's time constant: rbias + lf, rst = 1 (model.measure.preset)
  3. the pump's compliance at every pump code of the trim table (compliance(): a search for each code's edges on the
     20 mV grid in decks of meas.pump.pump_currents, the middle code first on the 40 mV grid COMPLIANCE_COARSE up
     to 0.57 V, the others from its edges, each run only next to its own edges and at its middle, then
     meas.pump.compliance_range on each code's points): each band locks within the range of its own code; the
     overlap over the codes is the range of the table's generator. With no trim table yet: at the nominal code 7
     first, then, once this corner's own table is generated, at its codes too
  4. pump currents, every code, at the middle of the compliance (meas.pump.pump_currents; the compliance holds
     them within COMPLIANCE_TOL over its range); the same deck prints the pump's operating point at the detector's
     code there
  5. the detector + pump static offset at the middle of the compliance (meas.pump.detector_settled, started from
     that operating point, each run DET_MAX_CYCLES long and read from its measured settle figure on, the largest
     printed as det_settle_cycles; a run that has not settled by its end fails the bench), with the PFD's up/dn
     overlap there (its reset time) and the charge per second of error; then the offset at OFFSET_QUARTERS of
     the compliance besides (meas.pump.detector_offsets: one run at zero shift a point, read from its own settle
     figure, over the gain of the middle) -> Params.offset_vctl_v / offset_s_table, the offset's dependence on
     vctl, which the lock points, the loop constant (d offset / d vctl) and the cycle plant take
  6. the line's delay, every band, at VCTL_POINTS points spanning the compliance and vmid, each band at the period
     of the rate it serves (meas.linesweep.line_delay_table, period "auto"), rbias's outputs clamped at their
     operating point for the run's first LINE_CLAMP_PERIODS periods, the first point read at least LINE_FIRST_MIN
     periods and LINE_FIRST_S after the start and checked against the reading a period earlier
     (LINE_DRIFT_TOL_S), each later point LINE_SETTLE period after its ramp; a band that locks no input rate
     3.2..4.8 GHz at its two end points is run there only (sparse_outside, predicted with DELAY_GUESS_MARGIN;
     Params.delay_filled names its other points); from the same decks, the line's capacitance on vctl (meas.linesweep.line_capacitance, the bands run
     at every point, scaled to patap_top's 12 dl_stages) -> Params.c_line_vctl_v / c_line_f_table
  7. the supply sensitivity of line and buffers at the lock point of the longest delay (meas.supply.supply_sensitivity):
     the line's part (buffered input tap to buffered last tap), which the loop corrects, and the part outside the
     loop, the last tap against the clock input less the line (the input stage and the tap's buffer)
  -> $SIGNOFF_DIR/params_<corner>.json (model.params.Params), then the model (model.figures), then
  8. the random-jitter estimate at the 4 GHz lock point of the loop bench's presets (jitter(), meas.jitter): charge
     kicks in one transient of the open-loop line give each stage output's and the last tap's buffer's impulse
     sensitivity, .noise at the cycle's frozen bias points their equivalent noise currents, combined with the loop's
     error transfer at that lock point -> rj_ps and its parts, and $SIGNOFF_DIR/jitter_sources.json.
  The figures:
  det_settle_cycles         the cycle (from the detector runs' start at the pump's operating point) from which every
                            run's charge a cycle has settled (meas.pump.settle_cycle, DET_SETTLE_TOL_S of phase
                            error over DET_SETTLE_BLOCK-cycle means), the largest over the runs: the detector's offset
                            and gain are read from there
  bw_min_mhz, bw_max_mhz    least / greatest closed-loop -3 dB bandwidth of H(z) over every input rate 3.2..4.8 GHz
                            (0.1 GHz steps) and every band whose fine-tune range within the compliance reaches T,
                            with the trim table's pump code of the band (rtl/icp_trim.memh), each band within the
                            compliance of its own code
  dj_ripple_ps              last tap, pk-pk, 20 mVpp 5 MHz supply ripple: the line's part through 1 - H, the
                            part outside the loop uncorrected, at the worst lock point
  vctl_room_mv, vctl_ripple_mv, vctl_room_after_ripple_mv, vctl_room_rate_ghz, vctl_room_band
                            the cold starts' lock point nearest an end of its pump code's compliance once the
                            ripple's vctl excursion there is taken off (model.figures.compliance_room): its room,
                            the excursion's amplitude and the room left (negative: the ripple takes vctl past the
                            compliance); no row reads them
  locked                    1 when the cold start of lock_time_us locked and held its lock point, else 0
  lock_time_us              release of reset to LOCKED (model.sequencer) at the slowest of 3.2, 3.6, 4.0, 4.4, 4.8 GHz;
                            a LOCKED state with the loop railed at the compliance (not holding its lock point), a
                            failed search or no lock counts as no lock (locked = 0): then lock_time_us is the span
                            that the model simulated (the run goes on to max_clk, 2000 clk), a lower bound on the
                            lock time, and the output says so
  rj_ps, rj_rise_ps, rj_fall_ps  random jitter that line and buffers add at the last tap (the lanes' last phase fbb),
                            rms, the worse of its two edges: an estimate from simulated sensitivities and .noise, not
                            a noise transient (the bench prints a comment line saying so); its parts rj_line_white_ps,
                            rj_line_flicker_ps, rj_buf_white_ps, rj_buf_flicker_ps and each source's rj_<name>_ps
                            (doc/jitter.md)
All figures but rj are the model's, on block measurements of the schematic; rj is the schematic's, combined with
the model's loop.

The jitter step (8.) adds four decks (rbias's operating point, the line copy kick-free for 5 periods and with the
kicks for 8.18 ns, a .noise deck of 24 frozen points): 65 to 88 s of one core a corner (tt_0p70v_25c 88 s,
ss_0p665v_100c 77, ss_0p665v_0c 65, ff_0p735v_0c 72, ff_0p735v_100c 65; `signoff sim signoff/patap.toml model
--corner C`, f117b94, schematic, two runs at once on a machine shared with other runs, the whole bench 10.1 to 12.1
minutes of wall each there).
What the block measurements cost now (the cells of b5ae60c, the trim table's ten codes 5..14): 13 to 16 minutes of
one core a corner (17.4 at tt before the compliance search): the compliance search 148 to 176 pump runs of about
1.1 s (320 on the two full passes before), the delay table 72 to 85 ns of line decks at about 5 s a ns (from a
clamped start, each later value read 2 periods after its ramp), the supply's three decks 37 periods of the
open-loop macro; the figures, the runs and what was tried are in the model bench's costs note (What the model bench
costs, and what was cut, its passes). The settings' history, from their first cut
(tt_0p70v_25c, one core, `signoff sim
signoff/patap.toml model --corner tt_0p70v_25c`, schematic, the cells of 2026-12-19 with C1 180 fF and Cd 150 fF,
the trim table's codes 12..15): the former settings took 22.4 minutes (compliance 376 s, currents 55 s, detector
160 s, delay table 622 s, supply 123 s); these take 11.6 minutes (preset 4 s, compliance 112 s, currents 24 s,
detector 46 s, delay table 414 s, supply 92 s, the model 1 s; on a machine shared with other runs, whose load moved
a stage's time by up to a third between runs), short of the aim of 7 minutes: the delay table is the rest (a
line deck costs about 5 s of one core for each ns that it simulates, and a band needs 6 periods of start-up and
2.5 a vctl value). The model's figures, former -> these: bw_min_mhz 20.602 -> 20.877, bw_max_mhz
46.321 -> 46.567 (its lock point moved from band 2 at 4.6 GHz to band 2 at 4.7 GHz), k_max 0.06354 -> 0.06494,
k_min 0.03457 -> 0.03433, lock_points 46 and 46, dj_ripple_ps 1.7635 -> 1.7411, lock_time_us 0.3700 and 0.3700,
settle_time_us 0.2228 and 0.2228, uncovered_rates 0 and 0, kpd_over_icp 1.290 -> 1.328.
  - compliance: COMPLIANCE_COARSE (40 mV), then 20 mV at the edges (18 points a code, against 31 on the 20 mV grid),
    reference interpolated at the middle: on the 20 mV grid's currents of tt codes 12..15 and ss_0p665v_0c codes
    6..9 the two passes give the 20 mV grid's edges (tests/cases/pump_currents_20mv.json); the run gave the same
    ranges at every code (0.13 .. 0.53 V). Codes whose fine points are the same share a deck.
  - the pump decks go straight to gmin stepping (meas.pump.OP_OPTIONS, the cause of the stop at ss_0p665v_0c)
    and take a 2 ps step: I_CP at the middle (0.330 V) the same to 0.1 uA at all 16 codes (4.3 .. 68.4 uA).
  - detector (since replaced by runs read from their own settle figure, DET_MAX_CYCLES' comment): from the pump's
    operating point, 8 cycles settled and 8 measured at a 2 ps step (16 + 8 at 1 ps from 0 V before). Started
    from 0 V the per-cycle charge still rang by +-0.25 fC in cycles 16..23 (a ring of about 8 cycles); from the
    operating point by +-0.1 fC in cycles 8..15. Figures: offset -0.78 ps against -0.61 ps,
    charge per second of error 90.87 uA against 88.22 uA (+3 %), up/dn overlap 34.6 ps at both.
  - delay table: one measured wavefront a vctl value (LINE_MEAS; 2 before) and the bands that lock no rate at their
    two ends only. The bands run at every point moved by +0.3 .. +1.1 ps (0.1 .. 0.5 %: one period after each
    step the line still lags, doc/failures/dl-sweep-direction.md, and the second wavefront of the former two lagged
    less); the filled bands' middle points lie up to 3.6 ps (2.4 %) from the former simulated ones, in bands that
    lock no rate (at tt bands 0 and 11..15; band 1, whose ends came within 3 % of 208 ps, was run again at every
    point).
  - supply sensitivity: 3 decks (about 120 s then); the nominal run since cut from 14 to 9 periods (it only starts
    the stepped runs: -313.417 against -313.414 ps/V at tt), the stepped runs then kept at 7 periods (since 14,
    doc/failures/supply-one-deck-and-run-length.md). At band 8, 3.2 GHz (vctl 0.326 -> 0.327 V): line -315.3 -> -314.5
    ps/V, one buffer -55.5 -> -55.6 ps/V, last tap -345.8 -> -344.9 ps/V.
  - the line's capacitance on vctl costs no run of its own (the delay table's decks); at tt 110.2 / 99.8 / 89.7 /
    77.6 fF at 0.165 / 0.275 / 0.385 / 0.495 V (patap_top's 12 dl_stages), the bands within 5.5 % of each other
    at every step (bands 1..10).

    python3 benches/model.py                       the bench (through signoff)
    python3 benches/model.py --params FILE         the model alone on a parameter file (no simulation)
    python3 benches/model.py --params FILE [--table MEMH] --plot PNG
                                                   also plot the bandwidth of every lock point against the rate
    python3 benches/model.py --copy RUN_DIR --to tests/cases/params_CORNER.json [--run 'COMMAND' --commit SHA]
                                                   copy a run's parameter file, naming the run that made it (and
                                                   the command and commit of that run, when given)
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError  # noqa: E402
from model import figures  # noqa: E402
from model.params import N_BANDS, Params, ParamsError  # noqa: E402
from model.trim import TrimError, generate, load_table  # noqa: E402

TRIM_FILE = os.path.join(ROOT, "rtl", "icp_trim.memh")
PERIOD_S = 250e-12          # the block benches' input period (4 GHz)
VCTL_POINTS = 5             # delay-table points over the compliance (the line's decks dominate the run time)
VCTL_MARGIN_V = 0.02        # the table reaches this far beyond the compliance on each side
COMPLIANCE_TOL = 0.05       # the pump's currents within 5 % of their middle value, up and down within 5 %
# the compliance's first pass (the first code of compliance()'s search): 0.05 .. 0.65 V in 40 mV steps (points of the
# former 20 mV grid); then the 20 mV points next to each edge; the other codes' middle points are the 40 mV grid's
# there; the reference current interpolated at the middle (compliance_range's ref="interp"). With the reference at
# the grid point nearest the middle, the two passes gave
# other edges than the 20 mV grid at ss_0p665v_0c (codes 6 and 7 with a 60 mV first pass, code 9 with 40 mV);
# with the interpolated one, the 20 mV grid's edges at every code measured on it (tt 12..15, ss 0 C 6..9,
# tests/cases/pump_currents_20mv.json; doc/failures/cp-compliance-coarse-grid.md)
COMPLIANCE_COARSE = tuple(round(0.05 + 0.04 * k, 3) for k in range(16))
# the first pass runs the coarse points up to COMPLIANCE_FIRST_TOP_V only; where its range reaches that point (its
# edge there not known) the search walks upward in 20 mV steps to the first failing point. The points above the
# first failing point can't join the range, so a range that ends below the top gives the same edges as on the whole
# grid (the upper edges measured so far lie at 0.45 .. 0.57 V)
COMPLIANCE_FIRST_TOP_V = 0.57
COMPLIANCE_FINE_V = 0.02
COMPLIANCE_PASSES = 12      # compliance(): decks of the search after its first deck, at most
OFFSET_SHIFTS_S = (-5e-12, 0.0, 5e-12)
# The offset's dependence on vctl: besides the middle of the compliance, at these shares of it (from its low end).
# The transistors' static error moves with vctl (at ss_0p665v_100c, code 8, the detector's offset from +0.37 ps at
# 0.23 V to -0.58 ps at 0.35 V, -7.9 ps/V), which a single offset leaves out: at the step bench's lock point there
# it moves the response's end by some 0.4 ps of a 10 ps step, and its 10 % crossing by a quarter of a loop time
# constant (the note 'Step bench: the loop factors and the step read the servos coming up from 0 V').
OFFSET_QUARTERS = (0.25, 0.75)
# The detector's runs (meas.pump.detector_settled) start from the pump's operating point (pump_currents_mid) and
# last DET_MAX_CYCLES cycles each; each is read from its settle figure on (meas.pump.settle_cycle: the first cycle
# from which every mean of DET_SETTLE_BLOCK cycles lies within DET_SETTLE_TOL_S of phase error, times the runs'
# own charge per second of error, of every later one, DET_SETTLE_HOLD cycles at least to the run's end); the
# largest figure over the shifts is printed (det_settle_cycles) and every run's charge is its mean over the whole
# blocks from there. A run still moving at its end leaves the detector undecided and the bench fails. The servoed
# pump's charge a cycle rings with a period of about 7 cycles and a slower one of about 20 (8-cycle means) after
# its start from the operating point: at tt_0p70v_25c, code 7, 0.32 V (96-cycle runs, schematic) the three runs
# settle to 0.2 ps at cycles 21, 24 and 25 (0.1 ps: 25, 35, 46), and the figures read from there, 75.4 uC/s and
# +0.05 ps, lie within 0.2 % and 0.01 ps of the 96-cycle runs' last blocks; read at cycles 8..15 (the former fixed
# count) they were 81.3 uC/s and -0.07 ps.
DET_MAX_CYCLES = 72
DET_SETTLE_BLOCK = 8
DET_SETTLE_HOLD = 16
DET_SETTLE_TOL_S = 0.2e-12
DET_STEP_S = 2e-12
# The former fixed counts (8 cycles from the operating point, 8 measured), which the pump-slope bench
# (benches/pump_slope.py) still reads for its own detector runs; this bench no longer uses them.
DET_SETTLE_CYCLES = 8
DET_MEAS_CYCLES = 8
LINE_MEAS = 1               # edges measured a stage and vctl value in the delay table (meas.linesweep's MEAS is 2)
DELAY_SPARSE = True         # bands that lock no input rate: their delay at the two ends of the table only
DELAY_GUESS_MARGIN = 0.05   # a band predicted (scaled from the two bands before it) more than 5 % outside the input
                            # periods runs at its two ends first (meas.linesweep's margin is 15 %: at tt band 10,
                            # 8.5 % outside, ran at every point); its ends within 3 % run it again at every point
# the delay table's start, as the tuning bench's (doc/failures/dl-sweep-start-bias-kick.md): rbias's outputs clamped
# at their operating point for the first LINE_CLAMP_PERIODS periods; the first value read at least
# LINE_FIRST_MIN periods and LINE_FIRST_S after the start (7 periods after an unclamped start before: several ps
# long); each later value LINE_SETTLE periods after its ramp (a step of a quarter of the table; one period, as
# before, read up to 2.1 ps long against readings 6 periods after the ramp: ss_0p665v_0c band 1)
LINE_CLAMP_PERIODS = 2
LINE_FIRST_MIN = 4
LINE_FIRST_S = 1.0e-9
LINE_SETTLE = 2
LINE_DRIFT_TOL_S = 1.0e-12  # the first value's reading may move by at most this over its last period of settling
NOMINAL_CODE = 7
RIPPLE_VPP = 0.02
RIPPLE_HZ = 5e6


def say(msg):
    print(f"# {msg}", flush=True)


def linspace(a, b, n):
    return [round(a + (b - a) * i / (n - 1), 4) for i in range(n)]


def corner_env():
    try:
        return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                float(os.environ["SIGNOFF_CSCALE"]))
    except (KeyError, ValueError) as exc:
        raise MeasError(f"the corner's settings are not in the environment ({exc}): run through signoff") from None


def trim_table(params=None):
    """(table, where it came from). The project's table when it exists; else one generated from this corner."""
    if os.path.isfile(TRIM_FILE):
        return load_table(TRIM_FILE), "rtl/icp_trim.memh"
    if params is None:
        return None, None
    table, _ = generate(params)
    return table, f"generated from this corner ({params.corner}): rtl/icp_trim.memh does not exist"


def supply_points(params, table):
    """The lock point at which the supply sensitivity is measured: the longest line delay (at the lowest rate; a
    capacitor-tuned line's supply sensitivity grows with its delay), at the lowest vctl among equals. The model
    scales the line's part to every other lock point by its delay (model.loop.supply_sensitivity_at). With a
    subset of bands (Params.delay_bands): the lock points of those bands within the overlap of the compliance."""
    if params.delay_bands is None:
        pts = figures.lock_points(params, table)
    else:
        from types import SimpleNamespace

        from model.loop import lock_point
        pts = []
        for f in figures.RATES_HZ:
            for b in params.measured_bands():
                v = lock_point(params, b, 1.0 / f)
                if v is not None:
                    pts.append(SimpleNamespace(band=b, vctl=v, f_in_hz=f))
    if not pts:
        raise MeasError("no band locks any input rate 3.2..4.8 GHz: no lock point for the supply sensitivity")
    return [pick_longest(pts, lambda p: params.delay(p.band, p.vctl))]


SUPPLY_DELAY_RES_S = 1e-15  # supply_points: delays equal within this are equal (every band that locks the lowest rate
                            # locks it at the same delay, T plus the offset, to the last bits of the lock search: at
                            # tt band 8 at 0.337 V won over band 7 at 0.191 V by 2e-20 s)


def pick_longest(pts, delay_of):
    """The point of pts (each with .vctl) with the longest delay_of(point), delays within SUPPLY_DELAY_RES_S equal,
    and among equals the one at the lowest vctl. MeasError for no point or a delay that is not a number."""
    if not pts:
        raise MeasError("no lock point to choose from")
    keyed = []
    for p in pts:
        d = float(delay_of(p))
        if not math.isfinite(d):
            raise MeasError(f"the delay at a lock point (vctl {p.vctl}) is not a number")
        keyed.append((round(d / SUPPLY_DELAY_RES_S), -float(p.vctl), p))
    return max(keyed, key=lambda k: k[:2])[2]


def measure(folder, bands=None, codes=None, supply=True):
    """Every block measurement of the corner -> Params (also written to folder/params_<corner>.json).
    bands: the band codes of the delay table (default None: all 16, the bands that lock no input rate at their two
    end points only, see DELAY_SPARSE); a list: those bands at every point, the others' rows left out
    (Params.delay_bands). codes: the pump codes of the compliance, the currents and the detector (default None:
    the trim table's, with the currents at all 16 codes); a list: those codes only (Params.icp_codes), the
    detector at the middle one. supply: whether to measure the supply sensitivity (False: Params' supply fields
    stay empty). The defaults are the model bench's; a subset is for another bench that needs one lock point."""
    from meas.linesweep import bias_operating_point, line_delay_table
    from meas.pump import detector_offsets, detector_settled, pump_currents
    from meas.spice import env_path
    from model.measure import c1_from_netlist, preset

    corner, vdd, temp, cscale = corner_env()
    netlist = env_path("SIGNOFF_NETLIST")
    env_path("SIGNOFF_HEADER")
    src = {"bench": f"python3 benches/model.py at {corner}, run folder {_rel(folder)}"}
    clock = time.monotonic
    t0 = clock()
    band_list = _check_list("bands", bands, N_BANDS)
    code_list = _check_list("codes", codes, 16)

    c1 = c1_from_netlist(netlist, cscale)
    say(f"C1 = {c1 * 1e15:.1f} fF (lf's C1 x cscale {cscale})")
    pre = preset(folder, c1)
    say(f"vmid = {pre['vmid_v']:.4f} V, preset tau {pre['preset_tau_s'] * 1e9:.2f} ns ({clock() - t0:.0f} s)")

    table, where = trim_table()
    if code_list is not None:
        comp_codes = code_list
    else:
        comp_codes = sorted(set(table)) if table else [NOMINAL_CODE]
    comp = compliance(folder, comp_codes)
    lo, hi = _overlap(comp)
    say(f"compliance {lo:.3f} .. {hi:.3f} V over codes {comp_codes} ("
        + ", ".join(f"{c}: {a:.2f}..{b:.2f}" for c, (a, b) in sorted(comp.items())) + f"; {clock() - t0:.0f} s)")

    mid = round(0.5 * (lo + hi), 4)
    cur_codes = code_list if code_list is not None else list(range(16))
    if code_list is not None:
        off_code = code_list[len(code_list) // 2]
    else:
        off_code = int(sorted(table)[len(table) // 2]) if table else NOMINAL_CODE
    cur = pump_currents(folder, cur_codes, [mid], name="pump_currents_mid", state_at=(off_code, 0))
    icp = [None] * 16
    for k, c in enumerate(cur_codes):
        icp[c] = 0.5 * (cur["i_up"][k][0] + cur["i_dn"][k][0])
    say(f"pump currents, {len(cur_codes)} codes at {mid:.3f} V: "
        + " ".join(f"{icp[c] * 1e6:.1f}" for c in cur_codes) + f" uA ({clock() - t0:.0f} s)")

    det = detector_settled(folder, mid, off_code, PERIOD_S, OFFSET_SHIFTS_S, cur["state"], DET_MAX_CYCLES,
                           DET_SETTLE_BLOCK, DET_SETTLE_HOLD, DET_SETTLE_TOL_S, tstep_s=DET_STEP_S)
    print(f"det_settle_cycles = {det['settle_cycles']}")
    say(f"detector offset {det['offset_s'] * 1e12:+.3f} ps at {mid:.3f} V, code {off_code}, charge per second of "
        f"error {det['charge_per_s'] * 1e6:.2f} uA, up/dn overlap {det['overlap_s'] * 1e12:.1f} ps; each run "
        f"({', '.join(f'{s * 1e12:+.0f} ps' for s in det['shifts_s'])}) settled to {DET_SETTLE_TOL_S * 1e12:g} ps "
        f"of error ({DET_SETTLE_BLOCK}-cycle means) at cycle "
        f"{', '.join(str(c) for c in det['settle_by_shift'])} of {DET_MAX_CYCLES}, its last {DET_SETTLE_HOLD} "
        f"cycles' spread {', '.join(f'{x * 1e12:.3f}' for x in det['spread_s'])} ps; read from cycle "
        f"{det['settle_cycles']} ({clock() - t0:.0f} s)")
    src["detector"] = (f"pfd + cp from the pump's operating point at code {off_code}, {mid:.3f} V "
                       f"(pump_currents_mid), {DET_MAX_CYCLES} cycles a run, read from its settle figure, cycle "
                       f"{det['settle_cycles']} ({DET_SETTLE_TOL_S * 1e12:g} ps of error, {DET_SETTLE_BLOCK}-cycle "
                       f"means)")
    src["det_settle_cycles"] = str(det["settle_cycles"])
    offset_mid = det["offset_s"]
    off_pts = [round(lo + f * (hi - lo), 4) for f in OFFSET_QUARTERS]
    offs = detector_offsets(folder, off_pts, off_code, PERIOD_S, cur["state"], det["charge_per_s"], DET_MAX_CYCLES,
                            DET_SETTLE_BLOCK, DET_SETTLE_HOLD, DET_SETTLE_TOL_S, tstep_s=DET_STEP_S)
    table_off = sorted(zip(off_pts + [mid], offs["offset_s"] + [offset_mid]))
    offset_v, offset_tab = [v for v, _ in table_off], [o for _, o in table_off]
    say("detector offset against vctl (zero shift, settled at cycle "
        + ", ".join(str(c) for c in offs["settle_cycles"]) + "): "
        + ", ".join(f"{o * 1e12:+.3f} ps at {v:.3f} V" for v, o in table_off) + f" ({clock() - t0:.0f} s)")
    src["offset_table"] = (f"the offset at {', '.join(f'{v:.3f}' for v in off_pts)} V besides the middle: one run at "
                           f"zero shift each from the same operating point, read from its own settle figure, over "
                           f"the middle's charge per second of error")

    # the table spans the compliance and vmid (where the band search holds vctl), whichever reaches farther
    u_lo, u_hi = min(a for a, _ in comp.values()), max(b for _, b in comp.values())
    vctl = linspace(max(0.05, min(u_lo, pre["vmid_v"]) - VCTL_MARGIN_V),
                    min(vdd - 0.05, max(u_hi, pre["vmid_v"]) + VCTL_MARGIN_V), VCTL_POINTS)
    if not lo <= pre["vmid_v"] <= hi:
        say(f"vmid {pre['vmid_v']:.3f} V lies outside the pump's compliance {lo:.3f}..{hi:.3f} V")
    run_bands = band_list if band_list is not None else list(range(N_BANDS))
    rates = figures.RATES_HZ + figures.COLD_RATES_HZ
    sparse = (1.0 / max(rates), 1.0 / min(rates)) if band_list is None and DELAY_SPARSE else None
    op = bias_operating_point(folder)
    line = line_delay_table(folder, run_bands, vctl, "auto", sparse_outside=sparse, meas=LINE_MEAS, capacitance=True,
                            clamp=(op["vbn"], op["vbp"], LINE_CLAMP_PERIODS), check_drift=True,
                            settle_first=LINE_FIRST_MIN - LINE_SETTLE, settle=LINE_SETTLE,
                            settle_time_s=(LINE_FIRST_S, 0.0), guess_margin=DELAY_GUESS_MARGIN)
    if line["bands"] != run_bands or any(len(r) != len(vctl) for r in line["delay_s"]):
        raise MeasError("the delay table does not hold every band at every vctl point")
    first_drift = line_drifts(line)
    print(f"line_first_drift_max_ps = {first_drift * 1e12:.4f}")
    print(f"line_ns = {line['simulated_s'] * 1e9:.2f}")
    say(f"delay table: rbias clamped at vbn {op['vbn']:.4f} V, vbp {op['vbp']:.4f} V for {LINE_CLAMP_PERIODS} "
        "periods; per band (period, periods before the first reading, delays ps, drift over the last period ps): "
        + "; ".join(f"{b}: {per * 1e12:.1f} ps, {sp[0]:g}, " + " ".join(f"{d * 1e12:.1f}" for d in row) + ", "
                    + " ".join(f"{x * 1e12:+.2f}" for x in dr)
                    for b, row, per, sp, dr in zip(line["bands"], line["delay_s"], line["period_s"],
                                                   line["settle_periods"], line["drift_s"])))
    if not first_drift <= LINE_DRIFT_TOL_S:
        raise MeasError(f"the delay table's first readings moved by {first_drift * 1e12:.3f} ps over their last "
                        f"period of settling (more than {LINE_DRIFT_TOL_S * 1e12:g} ps): not settled")
    delay = [None] * N_BANDS
    for b, row in zip(run_bands, line["delay_s"]):
        delay[b] = row
    filled = {str(b): idx for b, idx in line["filled"].items()}
    say(f"delay table, {len(run_bands)} bands x {len(vctl)} vctl"
        + (f", bands {sorted(line['filled'])} at their two ends only (they lock no rate)" if filled else "")
        + f" ({clock() - t0:.0f} s)")

    # the line's capacitance on vctl: the bands run at every point, per vctl step; their mean, scaled to
    # patap_top's dl_stages
    c_v, c_tab = None, None
    if any(b not in line["filled"] for b in run_bands):
        c_v, c_tab, spread, used = line_capacitance_table(line, len(vctl))
        say("line capacitance on vctl (patap_top's 12 dl_stages): "
            + ", ".join(f"{c * 1e15:.1f} fF at {v:.3f} V" for v, c in zip(c_v, c_tab))
            + f"; mean of bands {used}, whose spread is {spread * 100:.1f} %")
        src["c_line"] = (f"line decks of bands {used}: the vctl source's charge between neighbouring points "
                         f"(meas.linesweep.line_capacitance), mean over the bands (spread {spread * 100:.1f} %), "
                         f"times 12/10 dl_stages")

    params = Params(
        corner=corner, vdd=vdd, temp=temp, cscale=cscale, c1_f=c1, vctl_v=vctl, delay_s=delay,
        vctl_lo_v=lo, vctl_hi_v=hi, vmid_v=pre["vmid_v"], icp_a=icp, offset_s=offset_mid,
        offset_vctl_v=offset_v, offset_s_table=offset_tab,
        kpd_c_per_s=det["charge_per_s"], kpd_code=off_code,
        compliance_v={str(c): list(r) for c, r in comp.items()}, preset_tau_s=pre["preset_tau_s"],
        pfd_reset_s=det["overlap_s"], source=src,
        c_line_vctl_v=c_v, c_line_f_table=c_tab, delay_bands=band_list,
        delay_filled=filled or None, icp_codes=code_list)
    if table is None and code_list is None:
        # this corner's own table: the compliance at its lowest and highest codes as well
        own, _ = generate(params)
        more = sorted(set(own) - set(comp))
        if more:
            comp.update(compliance(folder, more))
            params.vctl_lo_v, params.vctl_hi_v = _overlap(comp)
            params.compliance_v = {str(c): list(r) for c, r in comp.items()}
            params.validate()
            say(f"compliance {params.vctl_lo_v:.3f} .. {params.vctl_hi_v:.3f} V at codes {sorted(comp)} "
                f"(this corner's own trim table; {clock() - t0:.0f} s)")
    src["compliance"] = ", ".join(f"code {c}: {a:.3f}..{b:.3f} V" for c, (a, b) in sorted(comp.items()))
    src["line_periods_s"] = " ".join(f"{x:.4e}" for x in line["period_s"]) if isinstance(line["period_s"], list) \
        else str(line["period_s"])

    if supply:
        # the supply sensitivity at the lock points that bound the ripple jitter
        table_now, _ = trim_table(params)
        rows = []
        supply_fn = _supply_function()
        for p in supply_points(params, table_now):
            s = supply_fn(folder, p.band, p.vctl, 1.0 / p.f_in_hz)
            row = {"band": p.band, "vctl_v": p.vctl, "delay_s": params.delay(p.band, p.vctl),
                   "line_s_per_v": s["line_s_per_v"], "buf_s_per_v": s["buf_s_per_v"]}
            if "tap_s_per_v" in s:
                row["tap_s_per_v"] = s["tap_s_per_v"]
                row["uncorrected_s_per_v"] = s["tap_s_per_v"] - s["line_s_per_v"]
            rows.append(row)
            say(f"supply sensitivity at band {p.band}, vctl {p.vctl:.3f} V, {p.f_in_hz / 1e9:.1f} GHz: line "
                f"{s['line_s_per_v'] * 1e12:+.1f} ps/V, one buffer {s['buf_s_per_v'] * 1e12:+.1f} ps/V, last tap "
                f"against the clock input {s.get('tap_s_per_v', float('nan')) * 1e12:+.1f} ps/V ({clock() - t0:.0f} s)")
        params.supply_table = rows
        worst_line = max(rows, key=lambda r: abs(r["line_s_per_v"]))
        params.line_s_per_v = worst_line["line_s_per_v"]
        params.buf_s_per_v = max((r["buf_s_per_v"] for r in rows), key=abs)
        params.tap_s_per_v = max((r.get("tap_s_per_v", 0.0) for r in rows), key=abs) if rows else None
    else:
        src["supply"] = "not measured (measure(..., supply=False))"
    params.save(os.path.join(folder, f"params_{corner}.json"))
    say(f"block measurements done in {clock() - t0:.0f} s: {os.path.join(folder, f'params_{corner}.json')}")
    return params


def line_capacitance_table(line, n_vctl):
    """(vctl points, capacitance table (F), spread, bands) of the line's part of the load on vctl, from a delay
    table of meas.linesweep.line_delay_table: at each step between neighbouring vctl values, the mean over the
    bands run at every value (not in line["filled"]) of their decks' capacitance (line_capacitance, one line copy:
    10 dl_stages), times MACRO_STAGES / DECK_STAGES (patap_top's 12 dl_stages on vctl); spread: the largest
    (max - min) / mean over the steps. MeasError when no band was run at every value, or a band's steps are
    missing or lie at other vctl points than the others'."""
    from meas.linesweep import DECK_STAGES, MACRO_STAGES
    used = [k for k, b in enumerate(line["bands"]) if b not in line["filled"]]
    if not used:
        raise MeasError("line capacitance: no band was run at every vctl value")
    rows = [line["c_vctl"][k] for k in used]
    if any(r is None or len(r) != n_vctl - 1 for r in rows):
        raise MeasError(f"line capacitance: a band has not {n_vctl - 1} steps")
    c_v = [float(x[0]) for x in rows[0]]
    if any(abs(x[0] - v) > 1e-9 for r in rows for x, v in zip(r, c_v)):
        raise MeasError("line capacitance: the bands' steps lie at different vctl points")
    per_step = [[r[j][1] for r in rows] for j in range(n_vctl - 1)]
    tab = [float(np.mean(c)) * MACRO_STAGES / DECK_STAGES for c in per_step]
    spread = max((max(c) - min(c)) / float(np.mean(c)) for c in per_step)
    return c_v, tab, spread, [line["bands"][k] for k in used]


def line_drifts(line):
    """The largest |drift| of the first vctl value over the bands of a delay table of
    meas.linesweep.line_delay_table run with check_drift (its "drift_s"): how much the first reading moved over its
    last period of settling. The later values are not judged here: read one period after their ramp, the reading a
    period earlier was the wavefront in flight during the ramp (at tt 1.5 to 5.7 ps from the reading, 9.4 ps after
    the whole range's step of a band run at its ends), no measure of the settling.
    MeasError when the table has no drifts, or a first value's drift is not a number (its earlier edges lost)."""
    rows = line.get("drift_s")
    if not rows or any(r is None or not len(r) for r in rows):
        raise MeasError("the delay table has no settling drifts (run it with check_drift)")
    first = [float(r[0]) for r in rows]
    if not all(math.isfinite(x) for x in first):
        raise MeasError("a first reading's settling drift is not a number (edges lost before the reading)")
    return max(abs(x) for x in first)


def _check_list(name, val, n):
    """None, or a list of distinct integer codes 0..n-1 (MeasError otherwise)."""
    if val is None:
        return None
    try:
        out = [int(v) for v in val]
    except (TypeError, ValueError):
        raise MeasError(f"{name}: a list of codes expected, got {val!r}") from None
    if not out or any(isinstance(v, bool) or int(v) != v for v in val) or any(not 0 <= v < n for v in out) \
            or len(set(out)) != len(out):
        raise MeasError(f"{name}: distinct codes 0..{n - 1} expected, got {val!r}")
    return out


def compliance_grid():
    """The first pass's grid of the compliance (V)."""
    return list(COMPLIANCE_COARSE)


def _grid_point(v):
    """v rounded to the 20 mV grid's 0.1 mV (the points' keys)."""
    return round(float(v), 4)


def mid_bracket(lo, hi, coarse=COMPLIANCE_COARSE):
    """The first-pass (40 mV) points that compliance_range's interpolated reference reads at the middle of lo .. hi:
    the point there where the middle is one, else the two around it."""
    mid = 0.5 * (lo + hi)
    g = sorted(coarse)
    on = [x for x in g if abs(x - mid) < 1e-9]
    if on:
        return on
    below = [x for x in g if x < mid]
    above = [x for x in g if x > mid]
    if not below or not above:
        raise MeasError(f"compliance: the middle {mid:.3f} V of {lo:.3f} .. {hi:.3f} V lies off the first-pass grid")
    return [below[-1], above[0]]


def compliance_needs(points, fine=COMPLIANCE_FINE_V, lo_v=COMPLIANCE_COARSE[0], hi_v=COMPLIANCE_COARSE[-1]):
    """The points that one code's compliance search still needs, from its currents so far (points: {vctl: (i_up,
    i_dn)}): the widest run of compliance_range's definition on them (meas.pump.widest_run), then on each side the
    20 mV point next to the run's end outside it where no point lies there (a run that ends on the set's last point
    walks outward by one step), else, where the nearest point outside lies farther than one step, the point one step
    inside that failing point (the edge lies between the run's end and it; a code's edges lie within a step or two
    of the first code's), or the point halfway where the search has already walked two steps inward from there
    and the gap is more than three steps, and the first-pass points that the reference reads at the run's middle
    (mid_bracket).
    [] when the edges are known to the 20 mV step. MeasError when a side needs a point beyond lo_v .. hi_v (the
    range reaches the grid's end there: its edge is not known)."""
    from meas.pump import widest_run
    v = np.array(sorted(points))
    up = np.array([points[x][0] for x in v])
    dn = np.array([points[x][1] for x in v])
    i, j = widest_run(v, up, dn, tol=COMPLIANCE_TOL, ref="interp")
    lo, hi = float(v[i]), float(v[j])
    want = []
    for end, k, step in ((lo, i, -fine), (hi, j, fine)):
        nxt = k - 1 if step < 0 else k + 1
        if not 0 <= nxt < v.size:
            p = end + step
        elif abs(float(v[nxt]) - end) > fine + 1e-9:
            f = float(v[nxt])
            n = int(round(abs(f - end) / fine))
            have = {_grid_point(x) for x in v}
            walked = all(_grid_point(f + step * m) in have for m in (1, 2))
            # one step inside the failing point (the edge is expected next to it), or halfway once the search
            # has walked two steps inward from there
            p = end + step * (n // 2) if walked and n > 3 else f - step
        else:
            continue
        if not lo_v - 1e-9 <= p <= hi_v + 1e-9:
            raise MeasError(f"compliance: the range {lo:.3f} .. {hi:.3f} V reaches an end of the grid "
                            f"({lo_v:.3f} .. {hi_v:.3f} V): its edge there is not known")
        want.append(_grid_point(p))
    want += [_grid_point(x) for x in mid_bracket(lo, hi)]
    return sorted({x for x in want if x not in {_grid_point(y) for y in points}})


def compliance(folder, codes):
    """{code: (vlo, vhi)}: the pump's compliance at each code (meas.pump.compliance_range, COMPLIANCE_TOL,
    reference interpolated at the middle), its edges on the COMPLIANCE_FINE_V grid, found by a search in decks of
    meas.pump.pump_currents (each deck the codes that need the same points):
      - the first code (the middle one of the sorted codes) on the first-pass grid up to COMPLIANCE_FIRST_TOP_V,
        then the points that compliance_needs asks for until it asks for none (the 20 mV points next to each edge,
        a step outward where the range reaches the set's end);
      - every other code from the first code's edges: the 20 mV points on both sides of each of them and the
        first-pass points at the middle, then what compliance_needs asks for (a step at a time) until none.
    Inside a range only the points at its middle are run for the other codes: the search takes every point
    between the middle and each edge to meet the tolerance, as the edges and the middle do (a point inside that
    failed is not seen). On the whole 20 mV grid of all ten codes at tt and ss 0 C (the model bench's costs note,
    its third pass) the points inside lie within 4.2 % of the reference and the search gives the grid's edges.
    At most COMPLIANCE_PASSES decks after the first; MeasError beyond."""
    from meas.pump import compliance_range, pump_currents
    codes = list(codes)
    first = sorted(codes)[len(codes) // 2]
    pts = {c: {} for c in codes}
    counter = [0]

    def run(asked):
        groups = {}
        for c, want in asked.items():
            if want:
                groups.setdefault(tuple(want), []).append(c)
        for want, cs in sorted(groups.items(), key=lambda g: g[1]):
            counter[0] += 1
            tab = pump_currents(folder, cs, list(want),
                                name=f"pump_compliance_{counter[0]}_" + "_".join(map(str, cs)))
            for k, c in enumerate(tab["codes"]):
                for j, v in enumerate(tab["vctl"]):
                    pts[c][_grid_point(v)] = (tab["i_up"][k][j], tab["i_dn"][k][j])

    def search(cs):
        for _ in range(COMPLIANCE_PASSES):
            asked = {c: compliance_needs(pts[c]) for c in cs}
            if not any(asked.values()):
                return
            run(asked)
        raise MeasError(f"compliance: codes {cs} not settled to the 20 mV step in {COMPLIANCE_PASSES} passes")

    run({first: [_grid_point(v) for v in compliance_grid() if v <= COMPLIANCE_FIRST_TOP_V + 1e-9]})
    search([first])
    out = {}

    def result(c):
        v = sorted(pts[c])
        return compliance_range(v, [pts[c][x][0] for x in v], [pts[c][x][1] for x in v], tol=COMPLIANCE_TOL,
                                ref="interp")

    out[first] = result(first)
    rest = [c for c in codes if c != first]
    if rest:
        lo, hi = out[first]
        start = {_grid_point(x) for x in (lo - COMPLIANCE_FINE_V, lo, hi, hi + COMPLIANCE_FINE_V)}
        start |= {_grid_point(x) for x in mid_bracket(lo, hi)}
        run({c: sorted(start) for c in rest})
        search(rest)
        for c in rest:
            out[c] = result(c)
    say(f"compliance search: {sum(len(p) for p in pts.values())} points ({2 * sum(len(p) for p in pts.values())} "
        f"pump runs) in {counter[0]} decks")
    return {c: out[c] for c in codes}


def _rel(path):
    """A path inside the project, relative to its root (so that a file that records it stands alone)."""
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def _overlap(comp):
    lo, hi = max(c[0] for c in comp.values()), min(c[1] for c in comp.values())
    if not lo < hi:
        raise MeasError(f"the pump's compliance ranges do not overlap: {comp}")
    return lo, hi


def _supply_function():
    try:
        from meas.supply import supply_sensitivity
    except ImportError:
        from model.measure import supply_sensitivity
    return supply_sensitivity


def run_model(params, table, where):
    """Print the model's figures for a corner's parameters and a trim table."""
    t = time.monotonic()
    say(f"trim table: {where}: {' '.join(f'{c:x}' for c in table)}")
    pts = figures.lock_points(params, table)
    missing = figures.uncovered_rates(params, table=table)
    print(f"uncovered_rates = {len(missing)}")
    if missing:
        say(f"no band locks {', '.join(f'{f / 1e9:.1f}' for f in missing)} GHz within the compliance "
            f"{params.vctl_lo_v:.3f}..{params.vctl_hi_v:.3f} V")
    lo, hi = figures.bandwidth_extremes(pts)
    ks = [p.k for p in pts]
    print(f"bw_min_mhz = {lo.bw_hz / 1e6:.3f}")
    print(f"bw_max_mhz = {hi.bw_hz / 1e6:.3f}" if math.isfinite(hi.bw_hz) else "bw_max_mhz = 1e9")
    print(f"bw_spread = {hi.bw_hz / lo.bw_hz:.3f}")
    print(f"k_min = {min(ks):.5f}")
    print(f"k_max = {max(ks):.5f}")
    for tag, p in (("bw_min", lo), ("bw_max", hi)):
        print(f"{tag}_rate_ghz = {p.f_in_hz / 1e9:.2f}")
        print(f"{tag}_band = {p.band}")
        print(f"{tag}_code = {p.code}")
        print(f"{tag}_vctl_v = {p.vctl:.4f}")
        print(f"{tag}_kdl_ps_per_v = {p.kdl_s_per_v * 1e12:.2f}")
        print(f"{tag}_icp_ua = {p.icp_a * 1e6:.3f}")
    print(f"lock_points = {len(pts)}")
    if params.kpd_c_per_s is not None and params.kpd_code is not None:
        # the detector bench's charge per second of error against the static pump current of the same code: a
        # ratio above 1 means the pump delivers more charge per ps than I_CP (the loop's K is larger than the
        # specification's I_CP K_DL / C1 by that ratio)
        print(f"kpd_over_icp = {params.kpd_c_per_s / params.icp(params.kpd_code):.3f}")
    used = sorted({p.code for p in pts})
    say("I_CP at the trim codes in use (middle of the compliance): "
        + ", ".join(f"code {c} {params.icp(c) * 1e6:.2f} uA" for c in used))
    say("per band: rates locked, bandwidth range (MHz), code: " + "; ".join(
        f"{b}: {min(p.f_in_hz for p in pts if p.band == b) / 1e9:.1f}-"
        f"{max(p.f_in_hz for p in pts if p.band == b) / 1e9:.1f} GHz "
        f"{min(p.bw_hz for p in pts if p.band == b) / 1e6:.1f}-{max(p.bw_hz for p in pts if p.band == b) / 1e6:.1f}"
        f" c{table[b]}" for b in range(N_BANDS) if any(p.band == b for p in pts)))

    dj, pj = figures.ripple_worst(params, pts, RIPPLE_VPP, RIPPLE_HZ)
    print(f"dj_ripple_ps = {dj * 1e12:.4f}")
    print(f"dj_ripple_rate_ghz = {pj.f_in_hz / 1e9:.2f}")
    print(f"dj_ripple_band = {pj.band}")
    from model.loop import supply_sensitivity_at
    s_line, s_buf = supply_sensitivity_at(params, pj.band, pj.vctl)
    print(f"dj_line_ps_per_v = {s_line * 1e12:.3f}")
    print(f"dj_outside_ps_per_v = {s_buf * 1e12:.3f}")

    res, slow = figures.cold_starts(params, table)
    for r in res:
        state = (("locked" + (" (vctl at an end of the compliance)" if r.at_rail else "")) if r.held
                 else "LOCKED state but the loop does not hold its lock point (railed)") \
            if r.locked else ("calibration failed" if r.cal_fail else "no lock")
        lt = "" if r.lock_time_s is None else f", lock {r.lock_time_s * 1e6:.3f} us"
        st = "" if r.settle_time_s is None else f", settled within 1 ps {r.settle_time_s * 1e6:.3f} us"
        say(f"cold start {r.f_in_hz / 1e9:.1f} GHz: {state}, band {r.band}, code {r.icp}{lt}{st}, "
            f"final error {r.final_error_s * 1e12:+.2f} ps, search trials {r.trials}")
    if slow.lock_time_s is None or not slow.ok:
        # no lock: the lock time is known only to exceed the span that the model simulated (to max_clk)
        span = slow.run_time_s
        say(f"cold start at {slow.f_in_hz / 1e9:.1f} GHz did not lock (and hold) in the model's run: locked = 0, "
            f"and lock_time_us is the span that the model simulated ({slow.run_clk} clk, {span * 1e6:.3f} us), "
            f"a lower bound on a lock that did not come")
        print("locked = 0")
        print(f"lock_time_us = {span * 1e6:.4f}")
    else:
        print("locked = 1")
        print(f"lock_time_us = {slow.lock_time_s * 1e6:.4f}")
    print(f"lock_time_rate_ghz = {slow.f_in_hz / 1e9:.2f}")
    settles = [r.settle_time_s for r in res if r.settle_time_s is not None]
    if settles:
        print(f"settle_time_us = {max(settles) * 1e6:.4f}")
    print(f"cold_start_failures = {sum(1 for r in res if not r.ok)}")
    print(f"cold_start_at_rail = {sum(1 for r in res if r.ok and r.at_rail)}")
    if not any(r.ok for r in res):
        say("no room to the compliance printed: no cold start locked and held its lock point")
        say(f"model run {time.monotonic() - t:.1f} s")
        return
    rooms, tight = figures.compliance_room(params, res, RIPPLE_VPP, RIPPLE_HZ)
    say("room to the compliance at each cold start's lock point (vctl, room to the nearer end, the ripple's vctl "
        "amplitude): " + "; ".join(f"{r.f_in_hz / 1e9:.1f} GHz band {r.band} code {r.code} {r.vctl:.3f} V "
                                   f"{r.room_v * 1e3:.0f} mV {r.ripple_v * 1e3:.1f} mV" for r in rooms))
    print(f"vctl_room_mv = {tight.room_v * 1e3:.2f}")
    print(f"vctl_ripple_mv = {tight.ripple_v * 1e3:.2f}")
    print(f"vctl_room_after_ripple_mv = {tight.after_ripple_v * 1e3:.2f}")
    print(f"vctl_room_rate_ghz = {tight.f_in_hz / 1e9:.2f}")
    print(f"vctl_room_band = {tight.band}")
    say(f"model run {time.monotonic() - t:.1f} s")


JITTER_RATE_HZ = 4e9    # the random-jitter estimate's lock point: the loop bench's rate


def jitter(params, table):
    """The last measurement step: the random-jitter estimate at the corner's 4 GHz lock point (meas.jitter), on the
    band and pump code on which the model's cold start at 4 GHz ends (tools/loop_presets.presets, the loop bench's
    presets), at that band's lock vctl and loop constant in the model; prints rj_ps and its parts and writes
    $SIGNOFF_DIR/jitter_sources.json."""
    from meas.jitter import ISF_NODE, jitter_estimate, report_lines, write_json
    from meas.linesweep import bias_operating_point
    from meas.spice import run_folder
    from model.loop import e_of, lock_point, loop_k
    from tools.loop_presets import presets
    folder = run_folder()
    t = time.monotonic()
    period = 1.0 / JITTER_RATE_HZ
    band, code, _ = presets(params, table, JITTER_RATE_HZ)
    vctl = lock_point(params, band, period, code=code)
    if vctl is None:
        raise MeasError(f"jitter: band {band} does not lock {JITTER_RATE_HZ / 1e9:g} GHz in the model")
    k = loop_k(params, band, vctl, code)
    op = bias_operating_point(folder, name="jitter_rbias_op")
    res = jitter_estimate(folder, band, vctl, period, lambda f: e_of(k, f, period), (op["vbn"], op["vbp"]),
                          params.corner, params.vdd, say=say)
    say(f"jitter: lock point band {band}, code {code}, vctl {vctl:.4f} V, K {k:.5f}; {len(res['kicks'])} kicks in "
        f"{res['stop_s'] * 1e9:.2f} ns; stage outputs' gains to fbb against {ISF_NODE}'s: "
        + ", ".join(f"{n} {v:.3f}" for n, v in sorted(res["ratios"].items())))
    for line in report_lines(res):
        print(line)
    write_json(os.path.join(folder, "jitter_sources.json"), res)
    say(f"jitter estimate {time.monotonic() - t:.0f} s: {os.path.join(folder, 'jitter_sources.json')}")


def plot(params, table, where, png):
    """The bandwidth after trim of every (rate, band) lock point, with the specification's 15 .. 45 MHz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pts = figures.lock_points(params, table)
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for b in range(N_BANDS):
        mine = [p for p in pts if p.band == b]
        if mine:
            ax.plot([p.f_in_hz / 1e9 for p in mine], [p.bw_hz / 1e6 for p in mine], "o-", ms=3,
                    label=f"band {b}, code {table[b]}")
    for lim in (15, 45):
        ax.axhline(lim, color="k", ls="--", lw=0.8)
    ax.set_xlabel("input rate (GHz)")
    ax.set_ylabel("closed-loop -3 dB bandwidth (MHz)")
    ax.set_title(f"model, {params.corner}: bandwidth after trim ({where.split(':')[0]})", fontsize=9)
    ax.legend(fontsize=6, ncol=3)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    print(f"wrote {png}")


def copy_params(run_dir, dest, run=None, commit=None):
    """Copy the parameter file of a bench run, recording the run (command and corner) in its source field. run
    (the command that made the run folder, e.g. `signoff sim signoff/patap.toml model --corner C --out F`) and
    commit (the commit of the tree it ran on), when given, go into the source's bench field before its run folder
    and into the params field; given one, the other is needed too."""
    if (run is None) != (commit is None):
        raise ParamsError("--run and --commit go together")
    if run is not None and (not run.strip() or "`" in run or "'" in run or not re.fullmatch(r"[0-9a-f]{7,40}", commit)):
        raise ParamsError(f"--run must be a command without quotes, --commit a hex commit: {run!r}, {commit!r}")
    names = [n for n in os.listdir(run_dir) if n.startswith("params_") and n.endswith(".json")] \
        if os.path.isdir(run_dir) else []
    if len(names) != 1:
        raise ParamsError(f"{run_dir}: one params_<corner>.json expected, found {names}")
    path = os.path.join(run_dir, names[0])
    p = Params.load(path)
    p.source = {k: v.replace(ROOT + os.sep, "") for k, v in p.source.items()}
    cmd = f"python3 benches/model.py --copy {_rel(run_dir)} --to {_rel(dest)}"
    made = f"the run of bench model at corner {p.corner}"
    if run is not None:
        cmd += f" --run '{run}' --commit {commit}"
        made = f"the run `{run.strip()}` on commit {commit} of bench model at corner {p.corner}"
        bench = p.source.get("bench", "")
        key = ", run folder "
        p.source["bench"] = (bench.replace(key, f", `{run.strip()}` on commit {commit}{key}", 1) if key in bench
                             else f"{bench}, `{run.strip()}` on commit {commit}".lstrip(", "))
    p.source["params"] = f"copied by `{cmd}` from {made}"
    p.save(dest)
    print(f"wrote {dest} (corner {p.corner}, from {path})")


def main(argv=None):
    ap = argparse.ArgumentParser(description="bench model (see the module text)")
    ap.add_argument("--params", help="run the model on this parameter file, with no simulation")
    ap.add_argument("--copy", help="a run folder of this bench whose parameter file is copied")
    ap.add_argument("--to", help="where --copy writes")
    ap.add_argument("--run", help="with --copy: the command that made the run folder, recorded in the copy")
    ap.add_argument("--commit", help="with --copy and --run: the commit of the tree that the run ran on")
    ap.add_argument("--plot", help="with --params: also write this plot (PNG)")
    ap.add_argument("--table", help="with --params: this trim table instead of rtl/icp_trim.memh")
    args = ap.parse_args(argv)
    if args.copy:
        if not args.to:
            raise ParamsError("--copy needs --to")
        copy_params(args.copy, args.to, args.run, args.commit)
        return 0
    if args.params:
        params = Params.load(args.params)
        if "offset" in params.source:
            # a set whose detector offset was given, not measured (a switch of the bench before, since removed)
            raise ParamsError(f"{args.params}: its detector offset was not measured ({params.source['offset']})")
        say(f"model alone on {args.params} (corner {params.corner}); no simulation in this run")
    else:
        from meas.spice import run_folder
        params = measure(run_folder())
    if args.table:
        if not args.params:
            raise ParamsError("--table goes with --params (the bench itself reads rtl/icp_trim.memh)")
        table, where = load_table(args.table), args.table
    else:
        table, where = trim_table(params)
    run_model(params, table, where)
    if not args.params:
        jitter(params, table)
    if args.plot:
        plot(params, table, where, args.plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, ParamsError, TrimError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
