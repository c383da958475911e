"""Supply sensitivity of the delay line and the phase buffers, for the loop model's supply-ripple row.

supply_sensitivity(folder, band, vctl, period_s) runs the open-loop macro of meas/mismatch.py (spice/patap_top.spice
flattened with patap's ties, the PFD's reference pref on phb0, pump and filter left out, vctl held by a source,
every lane phase loaded with 20 fF) at the corner of
$SIGNOFF_HEADER / $SIGNOFF_NETLIST: first at the corner's vdd from every net at 0 V (COLD_PERIODS), then, each
from that run's settled state, with the macro's supply stepped by -DV and +DV (a stepped run whose operating point
from that state fails runs once more from every net at 0 V for COLD_PERIODS + RUN_PERIODS, deck NAME_cold). The clock drivers (kit buffers)
and iref stay on their own supply at the corner's vdd: the forwarded clock arrives from outside the macro.
Each run is measured over its last WINDOW periods, both edges, at half of its own supply.

Returns a dict (s/V, the slope of a least-squares line through the three supply points):
  line_s_per_v  the delay from the buffered input tap ph0 to the buffered last tap fbb (t8, in phase with ph),
                the buffers' common part excluded by the difference
  buf_s_per_v   a phase buffer's own delay, tap t_kn to ph_k, mean over k = 0..7
  tap_s_per_v   the time of the buffered last tap fbb against the clock input ck_p (what the lanes see)
and vdd_v, dv_v, points ({quantity: [values at vdd - DV, vdd, vdd + DV] in s}), folder.
The model turns them into the deterministic jitter of a supply ripple; this module only measures.
"""
import os

import numpy as np

from meas.edges import crossings
from meas.io import MeasError, read_waves
from meas.mismatch import deck_body, edge_chain, open_loop_macro, state_nets
from meas.spice import env_path, root, run_deck

DV = 0.010          # supply step, V
COLD_PERIODS = 9    # the first run from every net at 0 V: it only gives the stepped runs their start (the slope
                    # through the three points gives it no weight); 9 against 14 periods at tt (band 8, 0.3366 V,
                    # 3.2 GHz): line -313.417 / -313.414 ps/V, buffer -55.677 / -55.674, tap -343.986 / -343.983
RUN_PERIODS = 14    # each stepped run, from the first run's state: it settles over about 10 periods (at tt, band 8,
                    # 3.2 GHz: 5, 6, 7, 10 and 14 periods gave a line slope of -302.3, -309.5, -313.4, -318.3 and
                    # -319.6 ps/V; the last step 0.4 % of the slope, so 14 reads within about 0.2 % of settled)
WINDOW = 3          # periods measured at the end of a run
STEP = 4e-12        # largest time step
TAPS = [f"xdut.t{k}n" for k in range(8)]
PHS = [f"ph{k}" for k in range(8)]
PROBES = ["ck_p"] + TAPS + PHS + ["xdut.fbb"]


def slope(x, y):
    """The slope of the least-squares line through the points (x, y). MeasError for fewer than two distinct x
    values, unequal lengths or a value that is not finite."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasError(f"slope: x and y must be 1-D of equal length (got {x.shape} and {y.shape})")
    if x.size < 2 or np.unique(x).size < 2:
        raise MeasError("slope: needs at least two distinct supply points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasError("slope: a value is not finite")
    xm = x - x.mean()
    return float(np.sum(xm * (y - y.mean())) / np.sum(xm * xm))


def _pair_delays(t, a, b, level_a, level_b, rising_a, rising_b, t_from, t_to):
    """Mean delay from each edge of a in [t_from, t_to] to the next edge of b (s)."""
    ea = crossings(t, a, level_a, rising=rising_a, hyst=0.1 * level_a)
    eb = crossings(t, b, level_b, rising=rising_b, hyst=0.1 * level_b)
    ea = ea[(ea >= t_from) & (ea <= t_to)]
    if ea.size == 0:
        raise MeasError("no edge in the measured window")
    out = []
    for x in ea:
        later = eb[eb > x]
        if later.size == 0:
            raise MeasError(f"no edge follows the one at {x:.6g} s")
        out.append(later[0] - x)
    return float(np.mean(out))


def timing(waves, vdd, vdd_clock, period, periods, window=WINDOW):
    """The three timings of one run, each the mean of its rising- and falling-edge values (s):
    line: ph0 -> fbb through the chain ph0, ph1, ..., ph7, fbb (about one period: the chain tells which fbb
    edge belongs to which ph0 edge); buf: t_kn -> ph_k, mean over k (ph_k is the inverse of t_kn); tap: ck_p ->
    fbb, as ck_p -> ph0 (the input stage and one buffer; ph0 is in phase with ck_p) plus line.
    Levels: half of the macro's supply; half of the clock drivers' supply for ck_p."""
    need = ["time", "ck_p"] + [n.split(".")[-1] for n in TAPS] + PHS + ["fbb"]
    missing = [n for n in need if n not in waves]
    if missing:
        raise MeasError(f"timing: no waveform for {', '.join(missing)}")
    t = waves["time"]
    last = periods * period - 1.3 * period
    first = last - window * period
    h, hc = vdd / 2, vdd_clock / 2
    line, buf, head = [], [], []
    for rising in (True, False):
        rows = edge_chain(waves, PHS + ["fbb"], h, rising, first, last, min_gap=1e-12)[-window:]
        line.append(float(np.mean(rows[:, -1] - rows[:, 0])))
        for tap, ph in zip([n.split(".")[-1] for n in TAPS], PHS):
            buf.append(_pair_delays(t, waves[tap], waves[ph], h, h, not rising, rising, first, last))
        head.append(_pair_delays(t, waves["ck_p"], waves["ph0"], hc, h, rising, rising, first, last))
    return {"line": float(np.mean(line)), "buf": float(np.mean(buf)),
            "tap": float(np.mean(head) + np.mean(line))}


def supply_sensitivity(folder, band, vctl, period_s=250e-12):
    """See the module text. Needs $SIGNOFF_HEADER, $SIGNOFF_NETLIST (with the cells dl_stage, rbias, phase_buf,
    tspc_sampler, sampler_load, pfd, tspc_div8 and the kit's BUFx4_ASAP7_75t_R) and $SIGNOFF_VDD."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasError("$SIGNOFF_VDD is not set or not a number: run through signoff") from None
    if not 0 <= band <= 15 or not 0 < vctl < vdd:
        raise MeasError(f"supply_sensitivity: band {band} or vctl {vctl} V out of range")
    flat, _, _ = open_loop_macro(env_path("SIGNOFF_NETLIST"), root())
    nets = state_nets(flat)
    names = ["ck_p"] + [n.split(".")[-1] for n in TAPS] + PHS + ["fbb"]
    points = {"line": [], "buf": [], "tap": []}
    state = None
    for tag, dv in (("supply_nom", 0.0), ("supply_dn", -DV), ("supply_up", +DV)):
        periods = COLD_PERIODS if state is None else RUN_PERIODS

        def run(name, ic, periods):
            return run_deck(name, deck_body(flat, band, vctl, f"{name}.txt", periods, period_s, STEP, ic=ic,
                                            snap_nets=nets if state is None else (), probes=PROBES,
                                            vdd_expr=f"{{vdd+{dv:.4f}}}"),
                            folder=folder, levels=(),
                            need=[f"state_{i}" for i in range(len(nets))] if state is None else ())
        try:
            vals, _ = run(tag, state, periods)
        except MeasError as exc:
            if state is None:
                raise
            # a stepped run whose operating point from the first run's state did not solve: once more from every
            # net at 0 V, as long as the first run and this one together (the note 'Model bench: a supply deck's
            # operating point from the nominal's state failed at ss 0 C')
            tag, periods = f"{tag}_cold", COLD_PERIODS + RUN_PERIODS
            try:
                vals, _ = run(tag, None, periods)
            except MeasError as exc2:
                raise MeasError(f"{exc}; from 0 V as well: {exc2}") from None
        if state is None:
            state = {n: vals[f"state_{i}"] for i, n in enumerate(nets)}
        waves = read_waves(os.path.join(folder, f"{tag}.txt"), names)
        r = timing(waves, vdd + dv, vdd, period_s, periods)
        for k in points:
            points[k].append((dv, r[k]))
    out = {"vdd_v": vdd, "dv_v": DV, "folder": folder, "points": {}}
    for k, pts in points.items():
        pts.sort()
        out[f"{k}_s_per_v"] = slope([vdd + p[0] for p in pts], [p[1] for p in pts])
        out["points"][k] = [p[1] for p in pts]
    return out

