"""bench model: patap's blocks measured on transistors at the corner, then the sampled z-domain loop model.

Run by signoff once per corner (command bench): $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR give the
corner's models, the cells' netlists (schematic) and the run folder. Every simulation goes through meas/spice.py's
run_deck. Steps:
  1. C1: lf's capacitor from the corner's netlist, times cscale (model.measure.c1_from_netlist)
  2. vmid and the preset's time constant: rbias + lf, rst = 1 (model.measure.preset)
  3. the pump's compliance at every pump code of the trim table (meas.pump.pump_currents on a 20 mV grid,
     meas.pump.compliance_range): each band locks within the range of its own code; the overlap over the codes is
     the range of the table's generator. With no trim table yet: at the nominal code 7 first, then, once this
     corner's own table is generated, at its codes too
  4. pump currents, every code, at the middle of the compliance (meas.pump.pump_currents; the compliance holds
     them within COMPLIANCE_TOL over its range)
  5. the detector + pump static offset at the middle of the compliance (meas.pump.detector_offset), with the
     PFD's up/dn overlap there (its reset time) and the charge per second of error
  6. the line's delay, every band, at VCTL_POINTS points spanning the compliance and vmid, each band at the period of the
     rate it serves (meas.linesweep.line_delay_table, period "auto")
  7. the supply sensitivity of line and buffers at the lock point of the longest delay (meas.supply.supply_sensitivity):
     the line's part (buffered input tap to buffered last tap), which the loop corrects, and the part outside the
     loop, the last tap against the clock input less the line (the input stage and the tap's buffer)
  -> $SIGNOFF_DIR/params_<corner>.json (model.params.Params), then the model (model.figures):
  bw_min_mhz, bw_max_mhz    least / greatest closed-loop -3 dB bandwidth of H(z) over every input rate 3.2..4.8 GHz
                            (0.1 GHz steps) and every band whose fine-tune range within the compliance reaches T,
                            with the trim table's pump code of the band (rtl/icp_trim.memh), each band within the
                            compliance of its own code
  dj_ripple_ps              last tap, pk-pk, 20 mVpp 5 MHz supply ripple: the line's part through 1 - H, the
                            part outside the loop uncorrected, at the worst lock point
  lock_time_us              release of reset to LOCKED (model.sequencer) at the slowest of 3.2, 3.6, 4.0, 4.4, 4.8 GHz;
                            a LOCKED state with the loop railed at the compliance (not holding its lock point), a
                            failed search or no lock counts as no lock: printed as a bound past the limit
All figures are the model's, on block measurements of the schematic.

    python3 benches/model.py                       the bench (through signoff)
    python3 benches/model.py --params FILE         the model alone on a parameter file (no simulation)
    python3 benches/model.py --params FILE [--table MEMH] --plot PNG
                                                   also plot the bandwidth of every lock point against the rate
    python3 benches/model.py --copy RUN_DIR --to tests/cases/params_CORNER.json
                                                   copy a run's parameter file, naming the run that made it
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time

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
OFFSET_POINTS = 1           # the detector's transients are the slowest block runs after the line's
COMPLIANCE_TOL = 0.05       # the pump's currents within 5 % of their middle value, up and down within 5 %
COMPLIANCE_GRID = tuple(round(0.05 + 0.02 * k, 3) for k in range(31))   # 0.05 .. 0.65 V in 20 mV steps
OFFSET_SHIFTS_S = (-5e-12, 0.0, 5e-12)
NOMINAL_CODE = 7
COLD_MAX_CLK = 2000         # model.sequencer.cold_start's max_clk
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
    scales the line's part to every other lock point by its delay (model.loop.supply_sensitivity_at)."""
    pts = figures.lock_points(params, table)
    if not pts:
        raise MeasError("no band locks any input rate 3.2..4.8 GHz: no lock point for the supply sensitivity")
    return [max(pts, key=lambda p: (params.delay(p.band, p.vctl), -p.vctl))]


def measure(folder, offset_given_s=None):
    """Every block measurement of the corner -> Params (also written to folder/params_<corner>.json).
    offset_given_s (development runs only, --offset-ps): the detector offset is not simulated but taken as given,
    and the parameter file's source says so."""
    from meas.linesweep import line_delay_table
    from meas.pump import detector_offset, pump_currents
    from meas.spice import env_path
    from model.measure import c1_from_netlist, preset

    corner, vdd, temp, cscale = corner_env()
    netlist = env_path("SIGNOFF_NETLIST")
    env_path("SIGNOFF_HEADER")
    src = {"bench": f"python3 benches/model.py at {corner}, run folder {_rel(folder)}"}
    clock = time.monotonic
    t0 = clock()

    c1 = c1_from_netlist(netlist, cscale)
    say(f"C1 = {c1 * 1e15:.1f} fF (lf's C1 x cscale {cscale})")
    pre = preset(folder, c1)
    say(f"vmid = {pre['vmid_v']:.4f} V, preset tau {pre['preset_tau_s'] * 1e9:.2f} ns ({clock() - t0:.0f} s)")

    table, where = trim_table()
    codes = sorted(set(table)) if table else [NOMINAL_CODE]
    comp = compliance(folder, codes)
    lo, hi = _overlap(comp)
    say(f"compliance {lo:.3f} .. {hi:.3f} V over codes {codes} ("
        + ", ".join(f"{c}: {a:.2f}..{b:.2f}" for c, (a, b) in sorted(comp.items())) + f"; {clock() - t0:.0f} s)")

    mid = 0.5 * (lo + hi)
    cur = pump_currents(folder, list(range(16)), [round(mid, 4)], name="pump_currents_mid")
    icp = [0.5 * (cur["i_up"][c][0] + cur["i_dn"][c][0]) for c in range(16)]
    say(f"pump currents, 16 codes at {mid:.3f} V: " + " ".join(f"{i * 1e6:.1f}" for i in icp)
        + f" uA ({clock() - t0:.0f} s)")

    opts = [round(mid, 4)] if OFFSET_POINTS == 1 else linspace(lo + 0.1 * (hi - lo), hi - 0.1 * (hi - lo),
                                                                 OFFSET_POINTS)
    off_code = int(sorted(table)[len(table) // 2]) if table else NOMINAL_CODE
    if offset_given_s is None:
        det = detector_offset(folder, opts, off_code, PERIOD_S, shifts_s=OFFSET_SHIFTS_S)
        say(f"detector offset {', '.join(f'{o * 1e12:+.2f}' for o in det['offset_s'])} ps at "
            f"{', '.join(f'{v:.3f}' for v in opts)} V, code {off_code} ({clock() - t0:.0f} s)")
    else:
        det = {"offset_s": [offset_given_s] * len(opts), "charge_per_s": [math.nan] * len(opts),
               "overlap_s": [math.nan]}
        src["offset"] = f"NOT MEASURED: given on the command line (--offset-ps {offset_given_s * 1e12:g})"
        say(f"detector offset NOT MEASURED: taken as {offset_given_s * 1e12:+.2f} ps (--offset-ps)")
    offset_mid = _interp(mid, opts, det["offset_s"])

    # the table spans the compliance and vmid (where the band search holds vctl), whichever reaches farther
    u_lo, u_hi = min(a for a, _ in comp.values()), max(b for _, b in comp.values())
    vctl = linspace(max(0.05, min(u_lo, pre["vmid_v"]) - VCTL_MARGIN_V),
                    min(vdd - 0.05, max(u_hi, pre["vmid_v"]) + VCTL_MARGIN_V), VCTL_POINTS)
    if not lo <= pre["vmid_v"] <= hi:
        say(f"vmid {pre['vmid_v']:.3f} V lies outside the pump's compliance {lo:.3f}..{hi:.3f} V")
    line = line_delay_table(folder, list(range(N_BANDS)), vctl, "auto")
    if line["bands"] != list(range(N_BANDS)) or any(len(r) != len(vctl) for r in line["delay_s"]):
        raise MeasError("the delay table does not hold every band at every vctl point")
    say(f"delay table, 16 bands x {len(vctl)} vctl ({clock() - t0:.0f} s)")

    params = Params(
        corner=corner, vdd=vdd, temp=temp, cscale=cscale, c1_f=c1, vctl_v=vctl, delay_s=line["delay_s"],
        vctl_lo_v=lo, vctl_hi_v=hi, vmid_v=pre["vmid_v"], icp_a=icp, offset_s=offset_mid,
        kpd_c_per_s=None if offset_given_s is not None else _interp(mid, opts, det["charge_per_s"]),
        kpd_code=None if offset_given_s is not None else off_code,
        compliance_v={str(c): list(r) for c, r in comp.items()}, preset_tau_s=pre["preset_tau_s"],
        pfd_reset_s=None if offset_given_s is not None else min(det["overlap_s"]), source=src)
    if len(opts) > 1:
        params.offset_vctl_v, params.offset_s_table = opts, det["offset_s"]
    if table is None:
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

    # the supply sensitivity at the lock points that bound the ripple jitter
    table_now, _ = trim_table(params)
    rows = []
    supply = _supply_function()
    for p in supply_points(params, table_now):
        s = supply(folder, p.band, p.vctl, 1.0 / p.f_in_hz)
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
    params.save(os.path.join(folder, f"params_{corner}.json"))
    say(f"block measurements done in {clock() - t0:.0f} s: {os.path.join(folder, f'params_{corner}.json')}")
    return params


def compliance(folder, codes):
    """{code: (vlo, vhi)}: the pump's compliance at each code (meas.pump.compliance_range) from one run of
    meas.pump.pump_currents at those codes on COMPLIANCE_GRID."""
    from meas.pump import compliance_range, pump_currents
    tab = pump_currents(folder, list(codes), COMPLIANCE_GRID, name="pump_compliance_" + "_".join(map(str, codes)))
    return {c: compliance_range(tab["vctl"], tab["i_up"][i], tab["i_dn"][i], tol=COMPLIANCE_TOL)
            for i, c in enumerate(tab["codes"])}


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


def _interp(x, xs, ys):
    import numpy as np
    return float(np.interp(x, xs, ys))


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
        # no lock: the figure is the whole time that the model ran, a bound that the row's limit must see fail
        ran = max(COLD_MAX_CLK * 8 / slow.f_in_hz, 2.5e-6)
        say(f"cold start at {slow.f_in_hz / 1e9:.1f} GHz did not lock (and hold) in the model's run: lock_time_us "
            f"is printed as {ran * 1e6:.2f} us, a bound past the limit")
        print(f"lock_time_us = {ran * 1e6:.3f}")
    else:
        print(f"lock_time_us = {slow.lock_time_s * 1e6:.4f}")
    print(f"lock_time_rate_ghz = {slow.f_in_hz / 1e9:.2f}")
    settles = [r.settle_time_s for r in res if r.settle_time_s is not None]
    if settles:
        print(f"settle_time_us = {max(settles) * 1e6:.4f}")
    print(f"cold_start_failures = {sum(1 for r in res if not r.ok)}")
    print(f"cold_start_at_rail = {sum(1 for r in res if r.ok and r.at_rail)}")
    say(f"model run {time.monotonic() - t:.1f} s")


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


def copy_params(run_dir, dest):
    """Copy the parameter file of a bench run, recording the run (command and corner) in its source field."""
    names = [n for n in os.listdir(run_dir) if n.startswith("params_") and n.endswith(".json")] \
        if os.path.isdir(run_dir) else []
    if len(names) != 1:
        raise ParamsError(f"{run_dir}: one params_<corner>.json expected, found {names}")
    path = os.path.join(run_dir, names[0])
    p = Params.load(path)
    p.source = {k: v.replace(ROOT + os.sep, "") for k, v in p.source.items()}
    p.source["params"] = (f"copied by `python3 benches/model.py --copy {_rel(run_dir)} --to {_rel(dest)}` from the "
                          f"run of bench model at corner {p.corner}")
    p.save(dest)
    print(f"wrote {dest} (corner {p.corner}, from {path})")


def main(argv=None):
    ap = argparse.ArgumentParser(description="bench model (see the module text)")
    ap.add_argument("--params", help="run the model on this parameter file, with no simulation")
    ap.add_argument("--copy", help="a run folder of this bench whose parameter file is copied")
    ap.add_argument("--to", help="where --copy writes")
    ap.add_argument("--plot", help="with --params: also write this plot (PNG)")
    ap.add_argument("--table", help="with --params: this trim table instead of rtl/icp_trim.memh")
    ap.add_argument("--offset-ps", type=float,
                    help="development runs only: take the detector offset as given instead of simulating it "
                         "(the parameter file and the output say so)")
    args = ap.parse_args(argv)
    if args.copy:
        if not args.to:
            raise ParamsError("--copy needs --to")
        copy_params(args.copy, args.to)
        return 0
    if args.params:
        params = Params.load(args.params)
        say(f"model alone on {args.params} (corner {params.corner}); no simulation in this run")
    else:
        from meas.spice import run_folder
        params = measure(run_folder(), None if args.offset_ps is None else args.offset_ps * 1e-12)
    if args.table:
        if not args.params:
            raise ParamsError("--table goes with --params (the bench itself reads rtl/icp_trim.memh)")
        table, where = load_table(args.table), args.table
    else:
        table, where = trim_table(params)
    if "offset" in params.source:
        say(f"offset: {params.source['offset']}")
        print("offset_measured = 0")
    run_model(params, table, where)
    if args.plot:
        plot(params, table, where, args.plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, ParamsError, TrimError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
