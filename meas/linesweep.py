"""Line delay against band and vctl, on transistors: the delay line as patap_top holds it.

line_delay_table(folder, bands, vctl, period_s=250e-12, name="linesweep") runs the line's decks in `folder` (a
command bench's run folder; the corner comes from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST, which must
hold dl_stage, rbias, phase_buf, sampler_load and BUFx4_ASAP7_75t_R) and returns a dict:

    "bands":   the band codes, in the order given
    "vctl":    the fine-tune voltages (V), in the order given
    "delay_s": delay_s[i][j], the line delay (s) of band bands[i] at vctl[j]: from the buffered input tap
               phb0 = phase_buf(t0p) to the buffered last tap fb = phase_buf(t8p), the edges that the PFD compares
    "stage_s": stage_s[i][j], the eight buffered tap-to-tap delays phb0->phb1, ..., phb7->fb (s), whose sum is
               delay_s[i][j]
    "period_s": the input period of each band's run (one value a band); "periods": the edges averaged at each point
    "bias_v":  per band, {"vbn", "vbp", "vmid"}: rbias's outputs (V) averaged over the run's last period
    "c_vctl":  per band (with capacitance=True; else None), [(v_mid, C)]: the capacitance on vctl of one line copy
               (F, its 10 dl_stages' fine tune and the deck's {cwire} on vctl) between consecutive vctl values, in
               the order given (line_capacitance; the deck's of a group's first band, per copy, where a deck holds
               several)

The circuit of each band (one copy of it per band, by default one deck a band):
  two pulse sources (15 ps edges, period_s) each through 100 ohm into a kit buffer BUFx4_ASAP7_75t_R on a supply of
  its own (vddb), giving ck_p/ck_n; the input stage xin (a dl_stage, as in patap_top); the line dl (8 stages,
  taps t1..t8); a dummy ninth stage on t8; rbias from 10 uA (from vddb) with en = 1, whose vbn/vbp feed every stage;
  on every tap t0..t8 and side a phase_buf (ph_k = phase_buf(t_kn), phb_k = phase_buf(t_kp), fb and fbb on t8)
  loaded with 20 fF, one sampler_load and {cwire}; the band bits are DC levels; ck_p/ck_n carry {cwire}. In
  patap_top phb0 and fb, the PFD's two inputs (pref is tied to phb0), each carry one PFD input besides: this copy
  leaves it out on both alike, so that the same load is missing at both ends of its delay phb0 -> fb.
  The lines of several bands in one deck share nothing but vdd, vddb and the vctl source (ideal sources).

How the delay is read:
  vctl is a PWL source that holds each value of `vctl` in turn, in the order given, ramping between them in 20 ps.
  The first value is held for SETTLE_FIRST periods more than the others: the run starts from uic (the kit
  buffers' operating point does not solve, doc/failures/bench-kit-buffer-operating-point.md) and the line, with its
  switched-off band nodes, settles with a time constant of about one period. At every value, each stage's delay is
  read on the buffered taps: from a rising edge (vdd/2 crossing) of phb_k to the first rising edge of the next
  buffered tap after it (phb_k+1, fb after phb7), for the first MEAS edges of phb_k that come at least SETTLE
  periods after the ramp's end and whose next-tap edge comes before the next ramp starts. A stage is far shorter
  than a period, so an edge is never paired with the wrong period even where the line is longer than one period;
  a next-tap edge more than half a period later raises LostEdge (the pulses collapse along the line: a band far
  slower than the input, which is run again at a longer period). The line delay at that value is the sum of the
  eight stages' mean delays, phb0 -> fb: in the line's periodic state this equals the delay of one wavefront from
  phb0 to fb, the edges that the PFD compares (the rising edges of the buffered t0p and t8p). "edge_spread_s" is
  the largest spread among a stage's MEAS edges (a check that the line had settled).
  The transient's largest step is MAX_STEP_S (5 ps: against 2 ps the line delay moved by at most 0.4 ps).
  Cost: about 20 to 30 s of one core for one band at five vctl values at 4 GHz (tt, schematic), in proportion to
  the period; one deck a band (two lines in one deck took longer than two decks).
  Options of line_delay_table for a shorter sweep (all off by default): clamp, rbias's outputs held at their
  operating point (bias_operating_point) for the run's first periods, against the start's kick of the biases
  (doc/failures/dl-sweep-start-bias-kick.md); settle_time_s, each band's settling from its period (settle_counts);
  check_drift, each reading against the same reading one period earlier (settle_drifts).
"""
import math
import os

import numpy as np

from meas.edges import crossings
from meas.io import MeasError, read_waves
from meas.spice import DONE_LINE, run_deck

SETTLE_FIRST = 6      # extra periods held at the first vctl value (start-up from uic: the line settles with a
                      # time constant of about one period; see doc/failures/dl-sweep-period-and-start.md)
SETTLE = 1            # periods after a vctl ramp before a measured edge leaves a tap
MEAS = 2              # measured edges (periods) of each stage at each vctl value (line_delay_table's meas; the
                      # model bench takes 1: at tt, band 5, the two wavefronts of a vctl value gave line delays
                      # 0.4 ps apart, 0.15 % of the delay, and one wavefront saves a period at every value)
SLACK = 0.5           # periods held after the last measured edge (a stage is shorter than half a period)
RAMP_S = 20e-12       # vctl ramp between values
MAX_STEP_S = 5e-12    # the transient's largest time step (10 ps moved the line delay by 5 ps; 5 ps by 0.3 ps)
VBN_IC = 0.52            # start levels of the starving biases (uic), near rbias's operating point
VDD_MINUS_VBP_IC = 0.5
RETRIES = 3           # a band whose pulses collapse (LostEdge) is run again at a period RETRY_FACTOR longer
RETRY_FACTOR = 1.5
AUTO_MIN_S = 1 / 4.8e9   # period_s = "auto": each band at the period of the input rate it serves, the middle of
AUTO_MAX_S = 2 / 3.2e9   # its delay range within 1/4.8 GHz .. 2/3.2 GHz; a band run at a period more than AUTO_TOL
AUTO_TOL = 0.25          # away from that is run once more at it (a 50 % longer period moved the delay by 2 to 5 %)
AUTO_FIRST_S = 250e-12
BIAS_NETS = ("vbn", "vbp", "vmid")   # rbias's outputs in each line copy, printed by the deck
DECK_STAGES = 10      # dl_stages on vctl in one line copy (xin, the line's 8, xdummy); patap_top has 12 (also the
MACRO_STAGES = 12     #   reference stage xrin and its dummy xrdum), see line_capacitance
CLAMP_MODEL = ".model lsclamp sw vt=0.5 vh=0 ron=10 roff=1e12"   # the start-up clamp's switch (deck_body)
TAPS = ["phb0", "phb1", "phb2", "phb3", "phb4", "phb5", "phb6", "phb7", "fb"]

LINE_SUBCKT = """
* one copy of the line as in patap_top, with its clock drivers, bias and loaded phase buffers
.subckt lsline cks_p cks_n vctl b0 b1 b2 b3 vdd vddb vss
rckp cks_p ckp_r 100
rckn cks_n ckn_r 100
xdrvp vss vddb ckp_r ck_p BUFx4_ASAP7_75t_R
xdrvn vss vddb ckn_r ck_n BUFx4_ASAP7_75t_R
cwckp ck_p vss {cwire}
cwckn ck_n vss {cwire}
iref vddb iref dc 10u
xbias iref vdd vbn vbp vbcp vmid vdd vss rbias
xin ck_p ck_n t0p t0n vctl b0 b1 b2 b3 vbn vbp vdd vss dl_stage
xdl t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vctl b0 b1 b2 b3 vbn vbp vdd vss dl
xdummy t8p t8n d9p d9n vctl b0 b1 b2 b3 vbn vbp vdd vss dl_stage
%s
.ends lsline
"""


def _buffers():
    lines = []
    outs = [(f"t{k}n", f"ph{k}") for k in range(8)] + [(f"t{k}p", f"phb{k}") for k in range(8)]
    outs += [("t8p", "fb"), ("t8n", "fbb")]
    for tap, out in outs:
        lines.append(f"xb_{out} {tap} {out} vdd vss phase_buf")
        lines.append(f"cl_{out} {out} vss 20f")
        lines.append(f"cw_{out} {out} vss {{cwire}}")
        lines.append(f"xsl_{out} {out} vdd vss sampler_load")
    return "\n".join(lines)


def schedule(vctl, period_s, meas=MEAS, settle_first=SETTLE_FIRST, settle=SETTLE):
    """Hold times of the vctl values: a list of (t_start_hold, t_end_hold) in s (the ramp to value j ends at
    t_start_hold of j and the ramp to j+1 starts at t_end_hold of j), and the run's stop time. settle_first,
    settle: periods (any number >= 0) as SETTLE_FIRST and SETTLE."""
    if settle_first < 0 or settle < 0:
        raise MeasError(f"schedule: settling periods must be >= 0, got {settle_first}, {settle}")
    t = 0.0
    holds = []
    for j in range(len(vctl)):
        start = t if j == 0 else t + RAMP_S
        hold = (settle + meas + SLACK + (settle_first if j == 0 else 0)) * period_s
        holds.append((start, start + hold))
        t = start + hold
    return holds, t


def pwl_text(vctl, holds):
    pts = []
    for j, (a, b) in enumerate(holds):
        pts.append((a, vctl[j]))
        pts.append((b, vctl[j]))
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)


def clamp_lines(vbn, vbp, release_s):
    """The start-up clamp (inside lsline): ideal sources at vbn, vbp, each through a switch (CLAMP_MODEL) onto the
    copy's own vbn and vbp, closed from t = 0 and opened over RAMP_S at release_s."""
    if not (np.isfinite(vbn) and np.isfinite(vbp) and release_s > 0):
        raise MeasError(f"clamp: need finite levels and a release time > 0, got {vbn}, {vbp}, {release_s}")
    return "\n".join([f"vclbn clbn vss {vbn:.6f}", f"vclbp clbp vss {vbp:.6f}",
                      f"vclr clr vss pwl(0 1 {release_s:.6e} 1 {release_s + RAMP_S:.6e} 0)",
                      "sclbn vbn clbn clr vss lsclamp", "sclbp vbp clbp clr vss lsclamp"])


def deck_body(bands, vctl, period_s, meas=MEAS, settle_first=SETTLE_FIRST, settle=SETTLE, clamp=None):
    """The deck body of one run (see the module text) and its holds. clamp = (vbn, vbp, release periods): rbias's
    outputs in every copy held at vbn, vbp (V) through a switch from the start to that many periods
    (clamp_lines), against the start-up's kick of the biases; None: no clamp (the former start)."""
    holds, tstop = schedule(vctl, period_s, meas, settle_first, settle)
    sub = LINE_SUBCKT % _buffers()
    ic_bn, ic_bp = f"{VBN_IC}", f"{{vdd - {VDD_MINUS_VBP_IC}}}"
    if clamp is not None:
        cbn, cbp, rel = clamp
        if not 0 < rel <= settle_first + settle:
            raise MeasError(f"deck_body: the clamp's release ({rel} periods) must come before the first measured "
                            f"edges ({settle_first + settle} periods)")
        sub = sub.replace(".ends lsline", clamp_lines(float(cbn), float(cbp), rel * period_s) + "\n.ends lsline")
        ic_bn, ic_bp = f"{float(cbn):.6f}", f"{float(cbp):.6f}"
    lines = [sub,
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}",
             f"vckp cks_p 0 pulse(0 {{vdd}} 0 15p 15p {{{period_s:.6e}/2-15p}} {period_s:.6e})",
             f"vckn cks_n 0 pulse({{vdd}} 0 0 15p 15p {{{period_s:.6e}/2-15p}} {period_s:.6e})",
             f"vctl vctl 0 pwl({pwl_text(vctl, holds)})", "cwvctl vctl 0 {cwire}"]
    for c, band in enumerate(bands):
        bits = [(band >> b) & 1 for b in range(4)]
        for b, bit in enumerate(bits):
            lines.append(f"vb{c}_{b} c{c}_b{b} 0 {{vdd*{bit}}}")
        lines.append(f"x{c} cks_p cks_n vctl c{c}_b0 c{c}_b1 c{c}_b2 c{c}_b3 vdd vddb 0 lsline")
        lines.append(f".ic v(x{c}.vbn) = {ic_bn} v(x{c}.vbp) = {ic_bp}")
    if clamp is not None:
        lines.append(CLAMP_MODEL)
    lines += [".options method=trap", ".control", "set num_threads=1",
              f"tran 1p {tstop:.6e} 0 {MAX_STEP_S:.3e} uic",
              f"let tstop = {tstop:.6e}",
              "let tend = time[length(time)-1]",
              "if tend < tstop - 1e-12",
              '  echo "the run stopped early, at $&tend s"',
              "  quit 1",
              "end",
              "set wr_singlescale", "set wr_vecnames"]
    for c in range(len(bands)):
        for net in BIAS_NETS:       # the biases of rbias, averaged over the run's last period
            lines.append(f"meas tran {net}_c{c} avg v(x{c}.{net}) from={tstop - period_s:.6e} to={tstop:.6e}")
            lines.append(f'echo "{net}_c{c} = $&{net}_c{c}"')
    lines.append("let ivc = i(vctl)")
    for c in range(len(bands)):
        vecs = " ".join(f"v(x{c}.{n})" for n in TAPS) + (" ivc" if c == 0 else "")
        lines.append(f"wrdata line{c}.txt {vecs}")
    lines += [DONE_LINE, ".endc"]
    return "\n".join(lines) + "\n", holds


class LostEdge(MeasError):
    """An edge of a tap that does not reach the next tap within half a period: the pulses collapse along the line
    at this period (a band far slower than the input), or the line has not settled."""


def stage_pairs(e_in, e_out, lo, hi, period_s):
    """Delays from each rising edge of a tap (e_in, sorted) in [lo, hi) to the first rising edge of the next
    tap (e_out, sorted) after it, where that edge also comes before hi. An edge of the next tap that comes more
    than half a period later (a lost edge) raises MeasError."""
    out = []
    for t in e_in[(e_in >= lo) & (e_in < hi)]:
        i = np.searchsorted(e_out, t, side="right")
        if i >= e_out.size or e_out[i] >= hi:
            break
        d = e_out[i] - t
        if d > 0.5 * period_s:
            raise LostEdge(f"the edge after t = {t:.4e} s comes {d:.3e} s later, more than half a period "
                            "(a lost or missing edge)")
        out.append(d)
    return out


def delays_from_waves(waves, vdd, holds, period_s, meas=MEAS, settle_first=SETTLE_FIRST, settle=SETTLE):
    """Per vctl value: (line delay, stage delays (8,), spread of each stage's edges (8,)), from one copy's waves.
    settle_first, settle: as schedule's (the holds' own)."""
    return [(float(d.mean(axis=0).sum()), d.mean(axis=0), d.max(axis=0) - d.min(axis=0))
            for d in stage_samples(waves, vdd, holds, period_s, meas, settle_first, settle)]


def settle_drifts(waves, vdd, holds, period_s, settle_first=SETTLE_FIRST, settle=SETTLE):
    """Per vctl value: the line delay read from each stage's first edge after the measured window's start (as
    stage_samples) minus the same reading one period earlier (s, signed): how much the line still moved over its
    last period of settling. With an exponential settling of time constant tau (periods), the part left at the
    measured edges is drift / (exp(1 / tau) - 1), at most the drift for tau up to 1.44 periods. The earlier
    reading needs settle_first + settle >= 1 at the first value and settle >= 1 at the others; a value whose earlier
    edges are lost (the pulses not yet established) gives nan."""
    if settle < 1 or settle_first + settle < 1:
        raise MeasError(f"settle_drifts: need a period of settling before the measured edges, got {settle}")
    t = waves["time"]
    edges = [crossings(t, waves[n], 0.5 * vdd, rising=True, hyst=0.1 * vdd) for n in TAPS]
    out = []
    for j, (a, b) in enumerate(holds):
        lo = a + (settle_first * period_s if j == 0 else 0.0) + settle * period_s
        reads = []
        for start in (lo - period_s, lo):
            try:
                ds = [stage_pairs(edges[k], edges[k + 1], start, b, period_s) for k in range(len(TAPS) - 1)]
            except LostEdge:
                ds = None
            reads.append(float(sum(d[0] for d in ds)) if ds and all(ds) else float("nan"))
        out.append(reads[1] - reads[0])
    return out


def stage_samples(waves, vdd, holds, period_s, meas=MEAS, settle_first=SETTLE_FIRST, settle=SETTLE):
    """Per vctl value: an array (meas, 8) of the stage delays of its measured edges, in time order (the reading of
    delays_from_waves, which averages them)."""
    t = waves["time"]
    edges = [crossings(t, waves[n], 0.5 * vdd, rising=True, hyst=0.1 * vdd) for n in TAPS]
    out = []
    for j, (a, b) in enumerate(holds):
        lo = a + (settle_first * period_s if j == 0 else 0.0) + settle * period_s
        st = []
        for k in range(len(TAPS) - 1):
            try:
                d = stage_pairs(edges[k], edges[k + 1], lo, b, period_s)
            except LostEdge as exc:
                raise LostEdge(f"vctl point {j}, {TAPS[k]} -> {TAPS[k + 1]}: {exc}") from None
            if len(d) < meas:      # edges that die along the line: the pulses collapse at this period
                raise LostEdge(f"vctl point {j} (hold {a:.4e} to {b:.4e} s), {TAPS[k]} -> {TAPS[k + 1]}: "
                                f"{len(d)} edges, need {meas}")
            st.append(d[:meas])
        out.append(np.asarray(st).T)
    return out


def line_capacitance(t, i_src, holds, vctl, period_s, copies=1):
    """The capacitance on vctl of one line copy (F) between consecutive vctl values, from the current of the vctl
    source (i_src, ngspice's i(vctl): negative while the source delivers charge into the circuit).

    q(t) = the charge delivered into vctl from t = 0 (trapezoid integral of -i_src). At each value j the level is
    Q_j, the mean of q over the hold's last period [b_j - T, b_j], and the drift I_j = (q(b_j) - q(b_j - T)) / T,
    the mean current over that period (the gates' leakage; the charge that the switching moves in and out sums to
    zero over a whole period). Between values j and j+1: C = (Q_j+1 - Q_j - (I_j + I_j+1) / 2 x (t_j+1 - t_j)) /
    (vctl_j+1 - vctl_j) / copies, t_j the middle of the window. A chord capacitance over the step (large signal),
    at the steady switching of the line at its period. Returns [(v_mid, C)], one per step in the order of the values.
    MeasError for unequal tables, fewer than two values, a hold shorter than a period or outside the run, equal
    neighbouring values, a non-finite value or a capacitance that is not positive."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_src, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 4:
        raise MeasError("line capacitance: time and current must be tables of equal length (4 rows or more)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise MeasError("line capacitance: a value is not finite")
    if len(holds) != len(vctl) or len(vctl) < 2:
        raise MeasError("line capacitance: one hold a vctl value, at least two values")
    if not period_s > 0 or copies < 1:
        raise MeasError("line capacitance: the period and the copies must be positive")
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))]) * -1.0
    lev, drift, mid = [], [], []
    for j, (a, b) in enumerate(holds):
        if b - a < period_s or b > t[-1] + 1e-15 or b - period_s < t[0]:
            raise MeasError(f"line capacitance: hold {j} ({a:.4e} .. {b:.4e} s) is shorter than a period or outside "
                            f"the run (to {t[-1]:.4e} s)")
        g = np.linspace(b - period_s, b, 201)
        qg = np.interp(g, t, q)
        lev.append(float(np.trapezoid(qg, g) / period_s))
        drift.append(float((qg[-1] - qg[0]) / period_s))
        mid.append(b - 0.5 * period_s)
    out = []
    for j in range(len(vctl) - 1):
        dv = float(vctl[j + 1]) - float(vctl[j])
        if dv == 0:
            raise MeasError(f"line capacitance: vctl values {j} and {j + 1} are equal")
        dq = lev[j + 1] - lev[j] - 0.5 * (drift[j] + drift[j + 1]) * (mid[j + 1] - mid[j])
        c = dq / dv / copies
        if not np.isfinite(c) or c <= 0:
            raise MeasError(f"line capacitance: {c:.4g} F between {vctl[j]} and {vctl[j + 1]} V is not positive")
        out.append((0.5 * (float(vctl[j]) + float(vctl[j + 1])), float(c)))
    return out


def settle_counts(period_s, settle_first=SETTLE_FIRST, settle=SETTLE, settle_time_s=None):
    """(settle_first, settle) in periods for a run at period_s: the given counts, or with settle_time_s =
    (first_s, later_s) at least that long, rounded up to half a period: the first value's measured edges come
    max(settle_first + settle, first_s / period) periods after the start, the others' max(settle, later_s / period)
    periods after their ramp (a line settles partly in time, its biases and followers, and partly in cycles, its
    switched-off band nodes)."""
    if settle_time_s is None:
        return settle_first, settle
    t_first, t_later = (float(x) for x in settle_time_s)
    if not (period_s > 0 and t_first >= 0 and t_later >= 0):
        raise MeasError(f"settle_counts: need a period > 0 and times >= 0, got {period_s}, {settle_time_s}")
    half = lambda x: math.ceil(2 * x - 1e-6) / 2       # noqa: E731  (up to half a period)
    later = max(settle, half(t_later / period_s))
    first = max(settle_first + settle, half(t_first / period_s))
    return first - later, later


def _auto_period(bands, delay, g):
    """The period for band bands[g] under period_s = "auto": the middle of its delay range as predicted from
    the bands already run (the last one plus the last step; the first band: AUTO_FIRST_S), within
    AUTO_MIN_S .. AUTO_MAX_S."""
    done = [(bands[i], 0.5 * (min(delay[i]) + max(delay[i]))) for i in range(g) if delay[i] is not None]
    if not done:
        guess = AUTO_FIRST_S
    elif len(done) == 1:
        guess = done[0][1]
    else:
        (b1, m1), (b2, m2) = done[-2], done[-1]
        guess = m2 + (m2 - m1) / (b2 - b1) * (bands[g] - b2) if b2 != b1 else m2
    return min(max(guess, AUTO_MIN_S), AUTO_MAX_S)


def _run_group(folder, name, group, vctl, per, vdd, header, netlist, meas=MEAS, capacitance=False,
               settle_first=SETTLE_FIRST, settle=SETTLE, clamp=None, check_drift=False):
    """One deck: the bands of `group` at every vctl, period per; [per band: (delays_from_waves's list, rbias's
    outputs, line_capacitance's list or None, settle_drifts's list or None)]. clamp: (vbn, vbp, release
    periods) or None (deck_body)."""
    dname = f"{name}_" + "_".join(f"b{b}" for b in group)
    for c in range(len(group)):      # no waveform of an earlier deck may stand in for this one's
        if os.path.exists(os.path.join(folder, f"line{c}.txt")):
            os.remove(os.path.join(folder, f"line{c}.txt"))
    body, holds = deck_body(group, vctl, per, meas, settle_first, settle, clamp)
    need = [f"{n}_c{c}" for c in range(len(group)) for n in BIAS_NETS]
    values, _ = run_deck(dname, body, folder=folder, header=header, netlist=netlist, need=need)
    out = []
    for c in range(len(group)):
        src = os.path.join(folder, f"line{c}.txt")
        dst = os.path.join(folder, f"{dname}_band{group[c]}.txt")
        if not os.path.isfile(src):
            raise MeasError(f"deck {dname}: no waveform file line{c}.txt")
        os.replace(src, dst)
        waves = read_waves(dst, TAPS + (["ivc"] if c == 0 else []))
        try:
            samples = stage_samples(waves, vdd, holds, per, meas, settle_first, settle)
        except LostEdge as exc:
            raise LostEdge(f"band {group[c]} at period {per:.4e} s: {exc}") from None
        pts = [(float(d.mean(axis=0).sum()), d.mean(axis=0), d.max(axis=0) - d.min(axis=0)) for d in samples]
        drifts = settle_drifts(waves, vdd, holds, per, settle_first, settle) if check_drift else None
        if c == 0:
            cap = line_capacitance(waves["time"], waves["ivc"], holds, vctl, per, copies=len(group)) \
                if capacitance and len(vctl) > 1 else None
        out.append((pts, {n: values[f"{n}_c{c}"] for n in BIAS_NETS}, cap, drifts))
    return out


SPARSE_GUESS_MARGIN = 0.15   # sparse_outside: a band predicted (from the bands run before it) within 15 % of the
SPARSE_MARGIN = 0.03         # period range gets every point; one whose two ends reach within 3 % is run again at
                             # every point


def _predicted_range(bands, delay, g):
    """(least, greatest) delay of band bands[g] predicted from the last band run before it, scaled by the step
    between the last two (None before the first band; unscaled after the first band alone: see _scaled)."""
    done = [(bands[i], min(delay[i]), max(delay[i])) for i in range(g) if delay[i] is not None]
    if not done:
        return None
    b2, lo2, hi2 = done[-1]
    r = 1.0
    if len(done) > 1:
        b1, lo1, hi1 = done[-2]
        if b1 != b2:
            r = ((lo2 + hi2) / (lo1 + hi1)) ** ((bands[g] - b2) / (b2 - b1))
    return lo2 * r, hi2 * r


def _scaled(bands, delay, g):
    """Whether _predicted_range has two bands run before bands[g] to scale by (else its guess is the last band's
    range itself: at tt, schematic, band 1 from band 0 alone came out 11 % short)."""
    done = [bands[i] for i in range(g) if delay[i] is not None]
    return len(done) > 1 and done[-1] != done[-2]


def _reaches(rng, t_lo, t_hi, margin):
    """Whether a delay range (least, greatest), widened by `margin` on each side, meets t_lo .. t_hi."""
    lo, hi = rng
    return lo / (1 + margin) <= t_hi and hi * (1 + margin) >= t_lo


def _fill_ends(vctl, pts):
    """A band's points at every vctl from its two end points (delays_from_waves's tuples): linear in vctl."""
    (d0, s0, e0), (d1, s1, e1) = pts
    out = []
    for v in vctl:
        w = (v - vctl[0]) / (vctl[-1] - vctl[0])
        out.append((float(d0 + w * (d1 - d0)), s0 + w * (s1 - s0), np.maximum(e0, e1)))
    return out


def _shape_fill(delay, stage, filled, bands):
    """The filled bands' inner points (filled: {band: [vctl indices]}) again, on the shape of the nearest band of the
    table that was run at every point (of two as near, the next band code, the slower one): the band's own two ends,
    with the inner delays set where the reference band's delays lie between its own two ends (the same share of the
    way at each vctl), each stage's delay alike. A band's chord lies on the wrong side of a bowed curve, by some ps
    mid-range (ff_0p735v_0c band 3: 148.3 ps at vmid against the measured band 4's 147.7), so the table's delay at
    vmid did not rise with the band code. delay, stage: line_delay_table's lists, changed in place; a filled band
    with no band run at every point, or a reference band whose ends are equal, keeps its chord."""
    full = [i for i, b in enumerate(bands) if b not in filled]
    for i, b in enumerate(bands):
        if b not in filled or not full:
            continue
        r = min(full, key=lambda j: (abs(j - i), j < i))
        d_r = np.asarray(delay[r], dtype=float)
        span_r = d_r[-1] - d_r[0]
        if span_r == 0:
            continue
        w = (d_r - d_r[0]) / span_r
        d0, d1 = delay[i][0], delay[i][-1]
        s0, s1 = np.asarray(stage[i][0], dtype=float), np.asarray(stage[i][-1], dtype=float)
        for k in filled[b]:
            delay[i][k] = float(d0 + w[k] * (d1 - d0))
            stage[i][k] = (s0 + w[k] * (s1 - s0)).tolist()


def line_delay_table(folder, bands, vctl, period_s=250e-12, name="linesweep",
                     per_deck=None, header=None, netlist=None, vdd=None, sparse_outside=None, meas=MEAS,
                     capacitance=False, settle_first=SETTLE_FIRST, settle=SETTLE, clamp=None,
                     check_drift=False, settle_time_s=None, guess_margin=SPARSE_GUESS_MARGIN):
    """The line delay of every band at every vctl (see the module text). bands: band codes 0..15; vctl: volts.
    period_s: the input period (s), one value or one a band. per_deck: the bands simulated in one deck (default 1).
    header, netlist: the corner's header and the cells' netlist (default $SIGNOFF_HEADER, $SIGNOFF_NETLIST);
    vdd: the corner's supply (default $SIGNOFF_VDD).
    A band whose pulses collapse along the line at its period (LostEdge: a band far slower than the input) is run
    again at a period RETRY_FACTOR longer, at most RETRIES times; the table's "period_s" gives each band's period.
    At lock a band runs at a period equal to its delay, so a longer period is nearer its use than the first one.
    The delay depends on the period where the two differ (the edges of one period have not settled when the next
    comes: ss_0p665v_100c band 1 at vctl 0.15 V, 376 ps at a 208 ps period, 397 ps at 312.5 ps; 6 ps apart at its
    fast end), so period_s = "auto" runs each band at the period of the input rate it serves: the middle of its
    delay range, within 1/4.8 GHz .. 2/3.2 GHz (see _auto_period): the fast bands at 4.8 GHz, a band that serves
    3.2 GHz at 3.2 GHz, and a band slower than any input rate at its own delay (up to 625 ps), where its pulses
    survive. meas: the measured edges of each stage at each value (default MEAS). capacitance: also the line's
    capacitance on vctl ("c_vctl", line_capacitance; None a band without it).
    sparse_outside = (t_lo, t_hi), s: a band whose delay, predicted from the band run before it (_predicted_range),
    stays more than SPARSE_GUESS_MARGIN away from t_lo .. t_hi is run at the first and last vctl value only; where
    those two reach within SPARSE_MARGIN of t_lo .. t_hi it is run again at every value, else its other points are
    filled on the shape of the nearest band run at every value (_shape_fill; linearly in vctl where there is none),
    and "filled" ({band: [vctl indices]}) names them. guess_margin: the
    margin of that prediction where it is scaled from two bands (_scaled; default SPARSE_GUESS_MARGIN, which an
    unscaled prediction always gets): a tighter one runs a band that locks no rate at its ends only, and costs a
    second run of a band whose ends come within SPARSE_MARGIN after all (the figures are the same). For a model whose
    input periods are t_lo .. t_hi: such a band locks none of them, and its table only tells which side of a
    period it lies on (the band search).
    settle_first, settle: the periods of settling before the measured edges (default SETTLE_FIRST and SETTLE,
    see schedule). clamp: (vbn, vbp, release periods), rbias's outputs held there from the start (deck_body; for
    example at bias_operating_point's levels), or None. check_drift: "drift_s"[i][j], settle_drifts's figure
    (how much the reading moved over the last period before the measured edges; nan where unknown, 0 at a
    filled point), the check that a shorter settling settled; without it "drift_s" is None. settle_time_s =
    (first_s, later_s): each band's settling from its period (settle_counts; settle_first and settle are then the
    least counts); "settle_periods" gives each band's (periods before the first value's measured edges, periods
    after each later ramp). "simulated_s": the sum of the stop times of every deck run (a count of the cost)."""
    bands = [int(b) for b in bands]
    vctl = [float(v) for v in vctl]
    if not bands or not vctl:
        raise MeasError("line_delay_table: no bands or no vctl values")
    if any(b < 0 or b > 15 for b in bands):
        raise MeasError(f"line_delay_table: band codes must be 0..15, got {bands}")
    if vdd is None:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasError("line_delay_table: vdd unknown ($SIGNOFF_VDD not set)")
    per_deck = per_deck or 1
    auto = isinstance(period_s, str)
    if auto and period_s != "auto":
        raise MeasError(f"line_delay_table: period_s must be a number, a list or 'auto', got {period_s!r}")
    if auto:
        per_deck = 1
        periods = [None] * len(bands)
    else:
        periods = list(period_s) if np.ndim(period_s) else [float(period_s)] * len(bands)
        if len(periods) != len(bands) or not all(p > 0 for p in periods):
            raise MeasError(f"line_delay_table: period_s must be > 0, one value or one a band, got {period_s}")
    delay = [None] * len(bands)
    stage = [None] * len(bands)
    jitter = [None] * len(bands)
    bias = [None] * len(bands)
    cline = [None] * len(bands)
    drift = [None] * len(bands)
    if sparse_outside is not None:
        t_lo, t_hi = (float(x) for x in sparse_outside)
        if not 0 < t_lo < t_hi or len(vctl) < 3:
            raise MeasError(f"line_delay_table: sparse_outside {sparse_outside} needs 0 < lo < hi and 3 vctl values")
    filled = {}
    ends = [0, len(vctl) - 1]
    counts = [None]
    settled = [None] * len(bands)
    simulated = [0.0]
    if not 0 <= float(guess_margin) <= SPARSE_GUESS_MARGIN:
        raise MeasError(f"line_delay_table: guess_margin {guess_margin!r} must lie in 0 .. {SPARSE_GUESS_MARGIN}")

    def run(group, per, idx):
        vsub = [vctl[k] for k in idx]
        pts_all = None
        for attempt in range(RETRIES + 2):
            sf, st = settle_counts(per, settle_first, settle, settle_time_s)
            simulated[0] += schedule(vsub, per, meas, sf, st)[1]
            try:
                pts_all = _run_group(folder, name, group, vsub, per, vdd, header, netlist, meas, capacitance,
                                     sf, st, clamp, check_drift)
            except LostEdge:
                if attempt >= RETRIES:
                    raise
                per *= RETRY_FACTOR
                continue
            if not auto:
                break
            mid = 0.5 * (min(p[0] for p in pts_all[0][0]) + max(p[0] for p in pts_all[0][0]))
            want = min(max(mid, AUTO_MIN_S), AUTO_MAX_S)
            if abs(want - per) <= AUTO_TOL * per or attempt > 0:
                break
            per = want
        counts[0] = (sf + st, st)
        return pts_all, per

    for g in range(0, len(bands), per_deck):
        group = bands[g:g + per_deck]
        if auto:
            per = _auto_period(bands, delay, g)
        else:
            per = periods[g]
            if any(p != per for p in periods[g:g + per_deck]):
                raise MeasError("line_delay_table: the bands of one deck need one period")
        idx = list(range(len(vctl)))
        if sparse_outside is not None:
            pred = _predicted_range(bands, delay, g)
            margin = float(guess_margin) if _scaled(bands, delay, g) else SPARSE_GUESS_MARGIN
            if pred is None or not _reaches(pred, t_lo, t_hi, margin):
                idx = ends
        pts_all, per = run(group, per, idx)
        if sparse_outside is not None and idx == ends and any(
                _reaches((min(p[0] for p in pa[0]), max(p[0] for p in pa[0])), t_lo, t_hi, SPARSE_MARGIN)
                for pa in pts_all):
            idx = list(range(len(vctl)))         # a band that serves a rate after all: every point
            pts_all, per = run(group, per, idx)
        for c, (pts, biasv, cap, dr) in enumerate(pts_all):
            bias[g + c] = biasv
            cline[g + c] = cap
            if sparse_outside is not None and idx == ends:
                filled[group[c]] = list(range(1, len(vctl) - 1))
                pts = _fill_ends(vctl, pts)
                dr = None if dr is None else [dr[0]] + [0.0] * (len(vctl) - 2) + [dr[-1]]
            delay[g + c] = [p[0] for p in pts]
            stage[g + c] = [p[1].tolist() for p in pts]
            jitter[g + c] = [float(p[2].max()) for p in pts]
            periods[g + c] = per
            drift[g + c] = dr
            settled[g + c] = counts[0]
    if filled:
        _shape_fill(delay, stage, filled, bands)
    return {"bands": bands, "vctl": vctl, "delay_s": delay, "stage_s": stage, "period_s": periods,
            "periods": meas, "edge_spread_s": jitter,
            "bias_v": bias, "c_vctl": cline, "filled": filled,
            "drift_s": drift if check_drift else None, "settle_periods": settled, "simulated_s": simulated[0]}


def bias_operating_point(folder, header=None, netlist=None, name="rbias_op"):
    """rbias's outputs at its operating point, {"vbn", "vbp", "vmid"} (V): rbias alone from 10 uA (from vdd, en =
    vdd, as in the line's decks), an .op deck (no kit buffer, so the operating point solves). The levels of
    deck_body's clamp: the line's runs average within 1 mV of them (tt_0p70v_25c: 0.6114 / 0.1310 V here, 0.6109 /
    0.1318 V in the line's runs; ss_0p665v_100c: 0.5797 / 0.1124 against 0.5794 / 0.1130)."""
    body = "\n".join(["vdd vdd 0 {vdd}", "iref vdd iref dc 10u", "xbias iref vdd vbn vbp vbcp vmid vdd 0 rbias",
                      ".control", "set num_threads=1", "op"]
                     + [x for n in BIAS_NETS for x in (f"let {n}_op = v({n})", f'echo "{n} = $&{n}_op"')]
                     + [DONE_LINE, ".endc"]) + "\n"
    values, _ = run_deck(name, body, folder=folder, header=header, netlist=netlist, need=list(BIAS_NETS))
    out = {n: float(values[n]) for n in BIAS_NETS}
    if not all(np.isfinite(v) and v > 0 for v in out.values()):
        raise MeasError(f"rbias's operating point is not a set of positive levels: {out}")
    return out
