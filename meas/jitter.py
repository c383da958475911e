"""Random jitter that the delay line and the phase buffers add at the last tap: an estimate, not a noise transient.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter is estimated
from two simulated parts (impulse sensitivities, and cyclostationary device noise from frozen bias points),
combined here:

  1. impulse sensitivities, from ONE transient of the open-loop line (meas.linesweep's line copy: the clock through
     its kit buffers, the input stage xin, the line's eight stages, the dummy ninth, rbias, a loaded phase buffer on
     every tap side) with vctl held at the corner's 4 GHz lock point: about 40 small charge kicks (KICK_Q_C, a
     triangle KICK_W_S wide), each into one node at a chosen time of its cycle. A kick's sensitivity h = dt / dq
     (s/C) is the shift of the first edge of the lanes' last phase fbb = phase_buf(t8n) that its wavefront
     reaches, against a kick-free reference in the same run (a quadratic fit through the edges that no kick
     reaches: every FREE_EVERY-th edge of each kind). Each period carries two kicks, one reaching fbb's rising edge
     and one its falling edge. A short kick-free run before (PRE_PERIODS) gives the nodes' crossing times and their
     voltages, so that the kicks land where they are meant to. Kicked:
       - ISF_NODE (a middle stage's output t4p) on a grid across each of its two transitions (LINE_POINTS, a window
         from a little before its 10 % point to the next stage's crossing; outside the windows h is taken as 0):
         the shape of a stage output's sensitivity;
       - GAIN_NODES, other stage outputs of both sides, one kick a transition at one offset from their own
         crossing: each one's gain against ISF_NODE's there (stage_gains fills in the rest);
       - the three nodes of fbb's buffer (its inverters' outputs), on grids across both transitions (BUF_POINTS).
  2. device noise, from .noise (the default sparse solver: KLU breaks .noise) at the cycle's bias points: for each
     grid kick, a copy of the kicked node's cell frozen at the voltages that the kick-free run has at the kick's
     time (the cell's inputs and its other kicked nodes held by DC sources, the kicked node held at its level
     through a large inductor, which leaves it free at the analysis frequencies). The input-referred noise of a
     1 A ac current source into the kicked node is then the equivalent noise current of the devices on that node
     (A/sqrt(Hz)), with their currents at that point of the cycle; its square is fitted as S(f) = W + F / f.

  Combined, per transition window (tau the kick times, spacing dtau; S one-sided, so W / 2 on both sides):
      white    sigma_w^2 = sum h(tau)^2 W(tau) / 2 dtau     (each edge's own variance, the edges independent)
      flicker  G = sum h(tau) sqrt(F(tau)) dtau,  an edge's slow shift G n(t) with n of one-sided PSD 1 / f
  a line stage output's window: ISF_NODE's window of the same fbb edge times the output's squared gain; then
  through the loop at the same lock point (model.loop.e_of: E = 1 - H at the compare rate 1 / T, up to the edges'
  Nyquist frequency 1 / 2T; loop_means):
      the line's eight stages   white x mean of |E|^2 over 0..1/2T;  flicker G^2 x integral of |E|^2 / f
      the input stage xin       common to the PFD's two inputs, so uncorrected: white; G^2 x integral of 1 / f
      fbb's buffer              outside the loop: the same
      the PFD's buffers phb0, fb (taken as fbb's buffer: the same cell and load in the line copy): the loop follows
                                their slow noise, through H: white x mean of |H|^2, G^2 x integral of |H|^2 / f
  the flicker integrals from F_LOW_HZ (the span of an observation, printed with the result). rj at the last tap:
  the larger of fbb's two edges' root sums of squares (combine).

  Left out: rbias's noise on vbn / vbp (common to every stage), the loop's own blocks (pump, filter, detector), the
  clock's own jitter and its kit buffers, the dummy stage, the stages' inner nodes as kick points of their own
  (their devices' noise is counted at the output node they drive, as the Norton current there), the correlation
  between one device's slow noise over its two transitions and over the stages (each window's variance summed as
  independent), and a kick's small effect on the next period's edge (the reference's residual shows its size).

jitter_estimate(folder, band, vctl, period_s, e_fn, clamp, corner, vdd) runs the three decks and returns the result;
the pure functions (psd_fit, window_parts, loop_means, stage_gains, combine, reference_fit, kick_shifts, plan_kicks)
do the arithmetic and are tested on signals with known answers.
"""
import json
import math
import os
import re

import numpy as np

from meas.edges import crossings
from meas.io import MeasError, read_waves
from meas.spice import DONE_LINE, env_path, run_deck

KICK_Q_C = {"line": 0.1e-15, "fbb_y1": 0.01e-15, "fbb_y2": 0.05e-15, "fbb": 0.2e-15}
                         # kick charge per node: each a small part of its node's swing charge, so that its edge
                         # moves by well under a ps and stays in its linear range (the first inverter's output
                         # carries 1-fin devices: 0.2 fC there moved fbb by 6.4 ps at tt)
KICK_W_S = 2e-12         # the kick's width (a triangle; peak current 2 q / w)
PRE_PERIODS = 5          # the kick-free run: start-up (rbias clamped as the delay table's decks) and a measured period
START_PERIODS = 5        # periods of the kicked run before its first kick (the same start)
CLAMP_PERIODS = 2        # rbias's outputs held at their operating point for the first periods (meas.linesweep)
LINE_POINTS = 5          # kicks in each transition window of a line stage's output
BUF_POINTS = {"fbb_y1": 4, "fbb_y2": 2, "fbb": 1}
                         # kicks in each transition window of a node of fbb's buffer (faster edges, narrower
                         # windows): most at its first inverter's output, which carries 1-fin devices and most of
                         # the buffer's noise (at tt 140 .. 170 fs of the buffer's 150 .. 175 fs); fbb itself, whose
                         # 20 fF load makes its sensitivity small (about 20 fs), one
ISF_NODE = "t4p"         # the line stage output whose sensitivity's shape over its transitions stands for every
                         # stage output's (a middle stage: the same waveform as every other, a stage delay apart)
GAIN_NODES = ("t2p", "t6p", "t7p", "t8p", "t4n", "t6n", "t7n", "t8n")
                         # one kick a transition on each, at the offset from its own crossing of ISF_NODE's point
                         # nearest its crossing: each stage output's gain to fbb against ISF_NODE's. A wavefront
                         # kicked on one side reaches the other side only through the stages' cross-coupled pairs,
                         # so near the line's end the gain depends on the stage and on whether the kicked side
                         # leads to t8n (fbb's input) or to t8p (stage_gains); at tt t8n's was 1.5 .. 1.9 times
                         # t4p's and t8p's 0.14 .. 0.31
FREE_EVERY = 5           # every fifth edge of each kind is reached by no kick (the reference)
MAX_STEP_S = 2e-12       # the transient's largest step
PRE_WINDOW_LEAD = 0.10   # a window starts at the node's 10 % point of its transition ...
WINDOW_LEAD_S = 4e-12    # ... less this
L_FEED_H = 1e9           # the inductor that holds a node's bias in the noise deck (|Z| 6e12 ohm at 1 kHz)
NOISE_F = (1e3, 1e9)     # .noise range fitted (2 points a decade); above 1 GHz the node's capacitance shows
NOISE_PER_DEC = 2
F_LOW_HZ = 1e3           # the flicker integrals' lower end: an observation of 1 ms (4 million edges at 4 GHz)
FIT_TOL = 0.25           # psd_fit: every point within 25 % of W + F / f, else the fit (and the source) is refused

BUF_NODES = ("fbb_y1", "fbb_y2", "fbb")   # fbb's buffer: its inverters' outputs, in order
BUF_INPUT = "t8n"
ESTIMATE = ("an estimate from simulated impulse sensitivities (charge kicks in one transient of the open-loop line "
            "at the 4 GHz lock point) and device noise from .noise at the cycle's frozen bias points, combined with "
            "the loop's error transfer; not a noise transient")


# ---------------------------------------------------------------------------------------------- pure arithmetic

def psd_fit(f, s, tol=FIT_TOL):
    """(W, F): the one-sided PSD s (A^2/Hz) at frequencies f fitted as W + F / f, least squares in relative error
    (each point weighted by 1 / s). MeasError for fewer than 3 points, a value that is not finite and positive, a
    negative W or F, or a point more than tol from the fit."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 3:
        raise MeasError(f"psd_fit: need at least 3 frequencies with one value each (got {f.shape}, {s.shape})")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s)) and np.all(f > 0) and np.all(s > 0)):
        raise MeasError("psd_fit: a frequency or a noise value is not a positive number")
    a = np.stack([1.0 / s, 1.0 / (f * s)], axis=1)
    (w, fl), *_ = np.linalg.lstsq(a, np.ones_like(s), rcond=None)
    if w < 0:
        w = 0.0
        fl = float(np.sum(1.0 / (f * s)) / np.sum(1.0 / (f * s) ** 2))
    if fl < 0:
        fl = 0.0
        w = float(np.sum(1.0 / s) / np.sum(1.0 / s ** 2))
    model = w + fl / f
    worst = float(np.max(np.abs(model / s - 1.0)))
    if worst > tol:
        raise MeasError(f"psd_fit: the noise is not W + F/f within {tol:.0%} (worst point {worst:.0%} off)")
    return float(w), float(fl)


def window_parts(h, white, flick, dtau):
    """(white variance s^2, flicker gain G) of one transition window: h (s/C) at uniformly spaced kick times
    (spacing dtau, s), white W and flicker F of the equivalent noise current at the same times (A^2/Hz and
    A^2). sigma_w^2 = sum h^2 W / 2 dtau (a one-sided PSD is W / 2 on both sides), G = sum h sqrt(F) dtau.
    MeasError for unequal lengths, an empty window, a value that is not finite, a negative W or F, or dtau <= 0."""
    h, w, fl = (np.asarray(x, dtype=float) for x in (h, white, flick))
    if h.ndim != 1 or h.size == 0 or h.shape != w.shape or h.shape != fl.shape:
        raise MeasError(f"window_parts: h, W and F need one value per kick (got {h.shape}, {w.shape}, {fl.shape})")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(w)) and np.all(np.isfinite(fl))):
        raise MeasError("window_parts: a value is not finite")
    if np.any(w < 0) or np.any(fl < 0) or not (math.isfinite(dtau) and dtau > 0):
        raise MeasError("window_parts: a negative noise level or a spacing that is not positive")
    return float(np.sum(h * h * w / 2.0) * dtau), float(np.sum(h * np.sqrt(fl)) * dtau)


def log_integral(g, f_lo, f_hi, points=4000):
    """integral of g(f) / f df from f_lo to f_hi (on a log grid; g a vectorised function of f in Hz)."""
    if not (0 < f_lo < f_hi):
        raise MeasError(f"log_integral: need 0 < f_lo < f_hi, got {f_lo}, {f_hi}")
    u = np.linspace(math.log(f_lo), math.log(f_hi), points)
    return float(np.trapezoid(np.asarray(g(np.exp(u)), dtype=float), u))


def mean_over(g, f_hi, points=4000):
    """The mean of g(f) over 0..f_hi (a white sequence's PSD is flat up to its Nyquist frequency)."""
    f = np.linspace(0.0, f_hi, points)
    return float(np.trapezoid(np.asarray(g(f), dtype=float), f) / f_hi)


def loop_means(e_fn, period_s, f_lo=F_LOW_HZ):
    """The factors of each transfer on the per-edge noise, for white (mean of |X|^2 up to 1 / 2T) and flicker
    (integral of |X|^2 / f from f_lo to 1 / 2T), X = E (the line), H = 1 - E (the PFD's buffers), 1 (outside):
    {"line": (white, flicker), "pfd": ..., "open": ...}. e_fn(f) gives E at f (complex)."""
    f_n = 0.5 / period_s
    e2 = lambda f: np.abs(e_fn(f)) ** 2            # noqa: E731
    h2 = lambda f: np.abs(1.0 - e_fn(f)) ** 2      # noqa: E731
    one = lambda f: np.ones_like(f)                # noqa: E731
    return {"line": (mean_over(e2, f_n), log_integral(e2, f_lo, f_n)),
            "pfd": (mean_over(h2, f_n), log_integral(h2, f_lo, f_n)),
            "open": (1.0, log_integral(one, f_lo, f_n))}


def combine(parts, factors, gains):
    """The sources and rj (s) from the windows' parts. parts: {"line": [(edge, white var, G), ...] (ISF_NODE's two
    transitions; edge "rise"/"fall", the fbb edge that the window reaches), "buffer": [(edge, white var, G), ...]
    (fbb's buffer, every node and transition)}; factors: loop_means' dict; gains: stage_gains' dict. Each edge's
    variance: ISF_NODE's window of that edge times the line's summed squared gains through E (the line's stages)
    and times the input stage's, uncorrected; fbb's buffer its windows of that edge, uncorrected; the PFD's two
    buffers twice those through H. Returns (sources, rj_rise, rj_fall): sources a list of {"name", "block", "kind",
    "rms_ps", "edge"} at the worse edge (rise where both are equal). MeasError when a part, a factor or a gain is
    missing."""
    for key in ("line", "buffer"):
        if not parts.get(key):
            raise MeasError(f"combine: no {key} windows")
        if any(p[0] not in ("rise", "fall") for p in parts[key]):
            raise MeasError(f"combine: a {key} window reaches neither edge")
    for key in ("line", "pfd", "open"):
        if key not in factors:
            raise MeasError(f"combine: no loop factor {key}")
    if any(e not in gains for e in ("rise", "fall")):
        raise MeasError("combine: no stage gains for an edge")

    def per_edge(key, i, edge):
        return sum((p[1] if i == 0 else p[2] ** 2) for p in parts[key] if p[0] == edge)

    table = []      # (name, block, kind, variance at rise, variance at fall)
    for kind, i in (("white", 0), ("flicker", 1)):
        table.append(("line_stages", "line", kind, *[per_edge("line", i, e) * gains[e][0] * factors["line"][i]
                                                      for e in ("rise", "fall")]))
        table.append(("input_stage", "line", kind, *[per_edge("line", i, e) * gains[e][1] * factors["open"][i]
                                                      for e in ("rise", "fall")]))
    for name, fac, n in (("last_tap_buffer", "open", 1), ("pfd_buffers", "pfd", 2)):
        for kind, i in (("white", 0), ("flicker", 1)):
            table.append((name, "buffer", kind, *[n * per_edge("buffer", i, e) * factors[fac][i]
                                                  for e in ("rise", "fall")]))
    rise = sum(r[3] for r in table)
    fall = sum(r[4] for r in table)
    worst = 3 if rise >= fall else 4
    sources = [{"name": f"{r[0]}_{r[2]}", "block": r[1], "kind": r[2], "rms_ps": math.sqrt(r[worst]) * 1e12,
                "edge": "rise" if worst == 3 else "fall"} for r in table]
    return sources, math.sqrt(rise), math.sqrt(fall)


def reference_fit(n, t, period_s):
    """The kick-free edges of one kind, as t = a + n T + b n + c n^2 (a quadratic drift on the period; n the edge
    index): a function of n. MeasError for fewer than 4 edges."""
    n = np.asarray(n, dtype=float)
    t = np.asarray(t, dtype=float)
    if n.size < 4 or n.shape != t.shape:
        raise MeasError(f"reference_fit: {n.size} kick-free edges, need 4 or more")
    coef = np.polyfit(n, t - n * period_s, 2)
    resid = t - n * period_s - np.polyval(coef, n)
    return (lambda m: np.polyval(coef, np.asarray(m, dtype=float)) + np.asarray(m, dtype=float) * period_s), \
        float(np.sqrt(np.mean(resid ** 2)))


def kick_shifts(edges, kicks, period_s, t0):
    """The shift (s) of each kick's target edge against the kick-free reference. edges: {"rise": times, "fall":
    times} of fbb; kicks: [{"t": kick time, "edge": "rise"/"fall"}, ...]; t0: the time from which edges count.
    Each kick reaches the first edge of its kind after its time; the edges that no kick reaches are the reference
    (reference_fit). Returns (shifts, {edge: reference rms residual}). MeasError for two kicks on one edge or a
    kick with no edge after it."""
    out = [None] * len(kicks)
    resid = {}
    for kind in ("rise", "fall"):
        e = np.asarray(edges[kind], dtype=float)
        e = e[e >= t0]
        if e.size < 4:
            raise MeasError(f"kick_shifts: {e.size} {kind} edges of fbb after {t0:.4g} s")
        n = np.round((e - e[0]) / period_s).astype(int)
        if np.unique(n).size != n.size:
            raise MeasError(f"kick_shifts: two {kind} edges of fbb within one period")
        hit = {}
        for j, k in enumerate(kicks):
            if k["edge"] != kind:
                continue
            after = np.nonzero(e > k["t"])[0]
            if not after.size:
                raise MeasError(f"kick_shifts: no {kind} edge after the kick at {k['t']:.4g} s")
            i = int(after[0])
            if i in hit:
                raise MeasError(f"kick_shifts: kicks {hit[i]} and {j} reach the same {kind} edge")
            hit[i] = j
        free = [i for i in range(e.size) if i not in hit]
        ref, resid[kind] = reference_fit(n[free], e[free], period_s)
        for i, j in hit.items():
            out[j] = float(e[i] - ref(n[i]))
    return out, resid


# ------------------------------------------------------------------------------------------------- the decks

def phase_buf_variant(netlist_text):
    """The netlist's phase_buf as jphase_buf, its two inner nodes y1, y2 brought out as ports (the same devices:
    the kicks and the frozen bias points reach them). MeasError when the cell or those nodes are not there."""
    m = re.search(r"^\.subckt\s+phase_buf\s+a\s+y\s+vdd\s+vss\s*$(.*?)^\.ends\b", netlist_text, re.M | re.S | re.I)
    if not m:
        raise MeasError("the cells' netlist has no .subckt phase_buf a y vdd vss")
    body = m.group(1)
    if not (re.search(r"\sy1\s", body) and re.search(r"\sy2\s", body)):
        raise MeasError("phase_buf has no inner nodes y1 and y2 (its chain of three inverters)")
    return ".subckt jphase_buf a y vdd vss y1 y2" + body + ".ends jphase_buf\n"


def kick_charge(node):
    """The kick charge (C) of a node: KICK_Q_C's, the line's for a stage output t_kp."""
    return KICK_Q_C["line" if node.startswith("t") else node]


def _pwl(kicks, q, w=KICK_W_S):
    pts = ["0 0"]
    ipk = 2.0 * q / w
    for t in sorted(kicks):
        pts += [f"{t:.6e} 0", f"{t + w / 2:.6e} {ipk:.6e}", f"{t + w:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def line_deck(band, vctl, period_s, tstop, clamp, kicks=None, variant=""):
    """The line copy of meas.linesweep (fbb's buffer as jphase_buf) at one band and vctl, with kick sources
    ({node: [times]}) inside the copy, and the waves written to jitter_NAME.txt by the caller's wrdata."""
    from meas import linesweep as ls
    bufs = ls._buffers().replace("xb_fbb t8n fbb vdd vss phase_buf", "xb_fbb t8n fbb vdd vss fbb_y1 fbb_y2 jphase_buf")
    if "jphase_buf" not in bufs:
        raise MeasError("the line copy has no buffer xb_fbb on t8n")
    sub = ls.LINE_SUBCKT % bufs
    cbn, cbp = clamp
    extra = [ls.clamp_lines(cbn, cbp, CLAMP_PERIODS * period_s)]
    for j, (node, times) in enumerate(sorted((kicks or {}).items())):
        extra.append(f"ikick{j} 0 {node} {_pwl(times, kick_charge(node))}")
    sub = sub.replace(".ends lsline", "\n".join(extra) + "\n.ends lsline")
    bits = [(band >> b) & 1 for b in range(4)]
    lines = [variant, sub, "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}",
             f"vckp cks_p 0 pulse(0 {{vdd}} 0 15p 15p {{{period_s:.6e}/2-15p}} {period_s:.6e})",
             f"vckn cks_n 0 pulse({{vdd}} 0 0 15p 15p {{{period_s:.6e}/2-15p}} {period_s:.6e})",
             f"vctl vctl 0 {vctl:.6f}", "cwvctl vctl 0 {cwire}"]
    lines += [f"vb_{b} c_b{b} 0 {{vdd*{bit}}}" for b, bit in enumerate(bits)]
    lines += ["x0 cks_p cks_n vctl c_b0 c_b1 c_b2 c_b3 vdd vddb 0 lsline",
              f".ic v(x0.vbn) = {cbn:.6f} v(x0.vbp) = {cbp:.6f}", ls.CLAMP_MODEL,
              ".options method=trap", ".control", "set num_threads=1",
              f"tran 0.5p {tstop:.6e} 0 {MAX_STEP_S:.3e} uic",
              "let tend = time[length(time)-1]",
              f"if tend < {tstop - 1e-12:.6e}", '  echo "the run stopped early, at $&tend s"', "  quit 1", "end",
              "set wr_singlescale", "set wr_vecnames"]
    return "\n".join(lines)


WAVE_NETS = ["ck_p"] + [f"t{k}{s}" for k in range(9) for s in "pn"] + list(BUF_NODES) + ["vbn", "vbp"]


def run_line(folder, name, band, vctl, period_s, tstop, clamp, variant, kicks=None, nets=WAVE_NETS):
    body = line_deck(band, vctl, period_s, tstop, clamp, kicks, variant)
    body += "\nwrdata " + f"{name}.txt " + " ".join(f"v(x0.{n})" for n in nets) + f"\n{DONE_LINE}\n.endc\n"
    run_deck(name, body, folder=folder)
    return read_waves(os.path.join(folder, f"{name}.txt"), nets)


def _cross(t, v, level, rising):
    return crossings(t, v, level, rising=rising, hyst=0.1 * level)


def node_windows(waves, vdd, period_s, t_end, line_nodes):
    """Per kicked node and transition, from the kick-free run's last whole period: {(node, "rise"/"fall"):
    {"start", "end", "cross", "edge"}} (absolute times in that period): the window runs from the node's
    PRE_WINDOW_LEAD point of the transition, less WINDOW_LEAD_S, to the crossing of the node that it drives (its
    own crossing for fbb); "edge" is the fbb edge kind that the transition's wavefront reaches. line_nodes: the
    stage outputs t_kp to take (k 1..7)."""
    t = waves["time"]
    lo = t_end - 2.0 * period_s
    out = {}
    chain = {n: (f"t{int(n[1]) + 1}p" if n == ISF_NODE else None) for n in line_nodes}
    chain.update({"fbb_y1": "fbb_y2", "fbb_y2": "fbb", "fbb": None})
    flips = ("fbb_y1", "fbb_y2")     # an inverter's output drives the next in the other direction
    inverted = ("fbb_y2",)           # in antiphase with fbb; t_kp, fbb_y1 and fbb are in phase with it, t_kn not
    for node, nxt in chain.items():
        v = waves[node]
        for rising in (True, False):
            c = _cross(t, v, vdd / 2, rising)
            c = c[(c > lo) & (c <= t_end - 0.5 * period_s)]
            if not c.size:
                raise MeasError(f"no {'rising' if rising else 'falling'} crossing of {node} in the kick-free run")
            tc = float(c[-1])
            lead_level = vdd * (PRE_WINDOW_LEAD if rising else 1.0 - PRE_WINDOW_LEAD)
            cl = _cross(t, v, lead_level, rising)
            cl = cl[(cl < tc) & (cl > tc - 0.5 * period_s)]
            start = (float(cl[-1]) if cl.size else tc) - WINDOW_LEAD_S
            if nxt is None:
                end = tc     # fbb's own window ends at its crossing; a gain node's is not used
            else:
                cn = _cross(t, waves[nxt], vdd / 2, (not rising) if node in flips else rising)
                cn = cn[cn > tc]
                if not cn.size:
                    raise MeasError(f"no crossing of {nxt} after {node}'s in the kick-free run")
                end = float(cn[0])
            same = "rise" if rising else "fall"
            flip = node in inverted or (node.startswith("t") and node.endswith("n"))
            edge = ({"rise": "fall", "fall": "rise"}[same]) if flip else same
            out[(node, same)] = {"start": start, "end": end, "cross": tc, "edge": edge}
    return out


def kick_grid(windows, isf_node, gain_nodes):
    """The kicks' places: for each window of isf_node and of fbb's buffer, its grid of points (LINE_POINTS across
    a line window, BUF_POINTS across a buffer's; uniform, the first at the window's start, the last a step before
    its end); on each gain node one kick a transition at the offset from its own crossing of isf_node's point
    nearest its crossing in the window of the same fbb edge (a side-n node's rising transition is a side-p node's
    falling one). A list of {"node", "window", "edge", "dtau", "point", "tk" (time in the kick-free run's last
    period), "offset" (from the node's crossing), "ref" (a gain kick's isf_node window)}; gain kicks have point
    -1."""
    grids = []
    for (node, win), w in sorted(windows.items()):
        if node in gain_nodes:
            continue
        pts = LINE_POINTS if node == isf_node else BUF_POINTS[node]
        dtau = (w["end"] - w["start"]) / pts
        if not dtau > 0:
            raise MeasError(f"the window of {node} ({win}) is empty")
        for i in range(pts):
            grids.append({"node": node, "window": win, "edge": w["edge"], "dtau": dtau, "point": i,
                          "tk": w["start"] + i * dtau, "offset": w["start"] + i * dtau - w["cross"]})
    for node in gain_nodes:
        for win in ("rise", "fall"):
            w = windows[(node, win)]
            ref_win = next(x for x in ("rise", "fall") if windows[(isf_node, x)]["edge"] == w["edge"])
            ref = min((g for g in grids if g["node"] == isf_node and g["window"] == ref_win),
                      key=lambda g: abs(g["offset"]))
            grids.append({"node": node, "window": win, "edge": w["edge"], "dtau": ref["dtau"], "point": -1,
                          "tk": w["cross"] + ref["offset"], "offset": ref["offset"], "ref": ref_win})
    return grids


def stage_gains(ratios):
    """{edge: (line, input)}: the sums of squared gains (against ISF_NODE's window of that fbb edge) over the
    line's eight stages, both sides (line), and over the input stage xin's two outputs t0p, t0n (input). ratios:
    {(k, side, edge): gain} measured (ISF_NODE itself 1). A stage output t_k<side> leads straight to t8n when its
    side is p and k is odd or its side is n and k even (each stage swaps the sides), else to t8p; within each of
    the two classes the gain is taken as a function of the distance 8 - k from the line's end, linear between the
    measured ones and flat beyond the last (far from the end both classes approach one value). MeasError when a
    class has no gain for an edge."""
    out = {}
    for edge in ("rise", "fall"):
        cls = {True: [], False: []}
        for (k, side, e), g in ratios.items():
            if e == edge:
                cls[(side == "p") == (k % 2 == 1)].append((8 - k, abs(float(g))))
        if not cls[True] or not cls[False]:
            lack = "t8p" if cls[True] else "t8n"
            raise MeasError(f"stage_gains: no gain of a stage output leading to {lack} for the {edge} edge")

        def gain(k, side):
            d, g = zip(*sorted(cls[(side == "p") == (k % 2 == 1)]))
            return float(np.interp(8 - k, d, g))
        line = sum(gain(k, s) ** 2 for k in range(1, 9) for s in "pn")
        out[edge] = (line, gain(0, "p") ** 2 + gain(0, "n") ** 2)
    return out


def plan_kicks(grids, fbb_edges, period_s, t_first):
    """Each grid point's kick time: the points reaching each fbb edge kind take that kind's edges in turn, every
    FREE_EVERY-th edge left free (the reference), from the first edge a period after t_first. fbb_edges: {"rise":
    t, "fall": t}, one edge of each kind in the kick-free run's last period (the pattern repeats with the period).
    The kick lands at its target edge less its latency (the time from its point to the first edge of its kind after
    it, in the kick-free run). Returns the grid points with "t" added, in time order."""
    out = []
    for kind in ("rise", "fall"):
        te = fbb_edges[kind]
        base = te + math.ceil((t_first + period_s - te) / period_s) * period_s
        n = 0
        for g in (g for g in grids if g["edge"] == kind):
            lat = (te - g["tk"]) % period_s
            if lat < 1e-13:
                lat += period_s
            n += 1
            if n % FREE_EVERY == 0:
                n += 1
            out.append(dict(g, t=base + n * period_s - lat))
    return sorted(out, key=lambda k: k["t"])


def _frozen(waves, t):
    tt = waves["time"]
    return {n: float(np.interp(t, tt, waves[n])) for n in waves if n != "time"}


COPIES = {   # the noise deck's frozen copies: (cell line, its nets, the kicked net)
    "line": ("xn_line n_line_inp n_line_inn n_line_outp n_line_outn vctl b0 b1 b2 b3 vbn vbp vdd 0 dl_stage",
             ("inp", "inn", "outp", "outn"), "outp"),
    "fbb_y1": ("xn_y1 n_y1_a n_y1_y vdd 0 n_y1_y1 n_y1_y2 jphase_buf", ("a", "y1", "y2", "y"), "y1"),
    "fbb_y2": ("xn_y2 n_y2_a n_y2_y vdd 0 n_y2_y1 n_y2_y2 jphase_buf", ("a", "y1", "y2", "y"), "y2"),
    "fbb": ("xn_y n_y_a n_y_y vdd 0 n_y_y1 n_y_y2 jphase_buf", ("a", "y1", "y2", "y"), "y"),
}
_COPY_TAG = {"line": "line", "fbb_y1": "y1", "fbb_y2": "y2", "fbb": "y"}


def frozen_nets(node, v):
    """The copy that a kicked node's point uses and its nets' voltages there, from the kick-free run's voltages v
    ({net: V}): a line stage's output t_kp: its inputs t_(k-1)p/n and its outputs t_kp/n; a node of fbb's buffer:
    its input t8n and its three nodes."""
    if node.startswith("t"):
        k = int(node[1])
        return "line", {"inp": v[f"t{k - 1}p"], "inn": v[f"t{k - 1}n"], "outp": v[f"t{k}p"], "outn": v[f"t{k}n"]}
    if node not in _COPY_TAG:
        raise MeasError(f"no frozen copy for node {node}")
    return node, {"a": v[BUF_INPUT], "y1": v["fbb_y1"], "y2": v["fbb_y2"], "y": v["fbb"]}


def noise_deck(points, band, vctl, bias, variant):
    """The .noise deck body (see the module text): one frozen copy of each kicked cell (a dl_stage, and fbb's
    buffer once for each of its three kicked nodes), its nets held by DC sources, its kicked net through
    L_FEED_H with a 1 A ac source into it; for each point the copy's sources are set (alter) to the point's
    voltages and a noise analysis is run on it. points: [{"node", "v": {net: V}}]. Prints jn<i>_<j>, the
    input-referred noise current density (A/sqrt(Hz)) of point i at frequency j, and jf_<j>, the frequencies."""
    bits = [(band >> b) & 1 for b in range(4)]
    lines = [variant, "vdd vdd 0 {vdd}", f"vctl vctl 0 {vctl:.6f}", f"vbn vbn 0 {bias[0]:.6f}",
             f"vbp vbp 0 {bias[1]:.6f}"] + [f"vb_{b} b{b} 0 {{vdd*{bit}}}" for b, bit in enumerate(bits)]
    first = {}
    for i, p in enumerate(points):
        first.setdefault(frozen_nets(p["node"], p["v"])[0], i)
    for copy, i in first.items():
        cell, nets, kicked = COPIES[copy]
        tag = _COPY_TAG[copy]
        vals = frozen_nets(points[i]["node"], points[i]["v"])[1]
        for net in nets:
            if net == kicked:
                lines += [f"vf_{tag} n_{tag}_f 0 {vals[net]:.6f}", f"lf_{tag} n_{tag}_f n_{tag}_{net} {L_FEED_H:g}",
                          f"ik_{tag} 0 n_{tag}_{net} dc 0 ac 1"]
            else:
                lines.append(f"vh_{tag}_{net} n_{tag}_{net} 0 {vals[net]:.6f}")
        lines.append(cell)
    ctl = [".control", "set num_threads=1"]
    for i, p in enumerate(points):
        copy, vals = frozen_nets(p["node"], p["v"])
        _, nets, kicked = COPIES[copy]
        tag = _COPY_TAG[copy]
        for net in nets:
            ctl.append(f"alter {'vf_' + tag if net == kicked else f'vh_{tag}_{net}'} dc = {vals[net]:.6f}")
        ctl += [f"noise v(n_{tag}_{kicked}) ik_{tag} dec {NOISE_PER_DEC} {NOISE_F[0]:g} {NOISE_F[1]:g}",
                f"setplot noise{2 * i + 1}"]
        for j in range(_n_freq()):
            ctl += [f"let jv = inoise_spectrum[{j}]", f'echo "jn{i}_{j} = $&jv"']
            if i == 0:
                ctl += [f"let jv = frequency[{j}]", f'echo "jf_{j} = $&jv"']
    return "\n".join(lines + ctl + [DONE_LINE, ".endc"]) + "\n"


def _n_freq():
    return int(round(math.log10(NOISE_F[1] / NOISE_F[0]) * NOISE_PER_DEC)) + 1


def jitter_estimate(folder, band, vctl, period_s, e_fn, clamp, corner, vdd, say=print):
    """Both decks at one lock point, the sensitivities and sources combined (module text). e_fn(f): the loop's
    error transfer E at the lock point (complex). clamp: rbias's (vbn, vbp) operating point. Returns a dict with
    rj_s, rj_rise_s, rj_fall_s, sources, the kicks (with their shifts, sensitivities and noise), the reference's
    residuals and the check stages' ratios."""
    netlist = env_path("SIGNOFF_NETLIST")
    with open(netlist, encoding="utf-8") as fh:
        variant = phase_buf_variant(fh.read())
    t_pre = PRE_PERIODS * period_s
    pre = run_line(folder, "jitter_pre", band, vctl, period_s, t_pre, clamp, variant)
    windows = node_windows(pre, vdd, period_s, t_pre, (ISF_NODE,) + GAIN_NODES)
    fe = {}
    for kind, rising in (("rise", True), ("fall", False)):
        c = _cross(pre["time"], pre["fbb"], vdd / 2, rising)
        c = c[c > t_pre - 2 * period_s]
        if not c.size:
            raise MeasError(f"no {kind} edge of fbb in the kick-free run's last periods")
        fe[kind] = float(c[0])
    t_first = START_PERIODS * period_s
    kicks = plan_kicks(kick_grid(windows, ISF_NODE, GAIN_NODES), fe, period_s, t_first)
    stop = max(k["t"] for k in kicks) + 2.0 * period_s
    by_node = {}
    for k in kicks:
        by_node.setdefault(k["node"], []).append(k["t"])
    run = run_line(folder, "jitter_kicks", band, vctl, period_s, stop, clamp, variant, kicks=by_node,
                   nets=["fbb", "vbn", "vbp"])
    edges = {kind: _cross(run["time"], run["fbb"], vdd / 2, rising)
             for kind, rising in (("rise", True), ("fall", False))}
    shifts, resid = kick_shifts(edges, kicks, period_s, t_first)
    for k, s in zip(kicks, shifts):
        k["shift_s"] = s
        k["h_s_per_c"] = s / kick_charge(k["node"])
    # the frozen bias points: the kick-free run's voltages at each kick's time of its cycle
    noisy = [k for k in kicks if k["point"] >= 0]     # the gain kicks take ISF_NODE's sources
    pts = [{"node": k["node"], "v": _frozen(pre, windows[(k["node"], k["window"])]["cross"] + k["offset"])}
           for k in noisy]
    bias = (float(np.mean(pre["vbn"][pre["time"] > t_pre - period_s])),
            float(np.mean(pre["vbp"][pre["time"] > t_pre - period_s])))
    nf = _n_freq()
    vals, _ = run_deck("jitter_noise", noise_deck(pts, band, vctl, bias, variant), folder=folder,
                       need=[f"jn{i}_{j}" for i in range(len(pts)) for j in range(nf)]
                       + [f"jf_{j}" for j in range(nf)])
    f = np.array([vals[f"jf_{j}"] for j in range(nf)])
    for i, k in enumerate(noisy):
        k["white"], k["flicker"] = psd_fit(f, np.array([vals[f"jn{i}_{j}"] for j in range(nf)]) ** 2)
    parts = {"line": [], "buffer": []}
    for (node, win), w in sorted(windows.items()):
        if node in GAIN_NODES:
            continue
        mine = sorted((k for k in kicks if k["node"] == node and k["window"] == win), key=lambda k: k["point"])
        wv, g = window_parts([k["h_s_per_c"] for k in mine], [k["white"] for k in mine],
                             [k["flicker"] for k in mine], mine[0]["dtau"])
        parts["line" if node == ISF_NODE else "buffer"].append((w["edge"], wv, g, node, win))
    ratios = {(int(ISF_NODE[1]), "p", windows[(ISF_NODE, w)]["edge"]): 1.0 for w in ("rise", "fall")}
    for k in kicks:
        if k["point"] == -1:
            ref = min((x for x in kicks if x["node"] == ISF_NODE and x["window"] == k["ref"]),
                      key=lambda x: abs(x["offset"] - k["offset"]))
            if not ref["h_s_per_c"]:
                raise MeasError(f"jitter: {ISF_NODE}'s sensitivity is zero where {k['node']}'s gain is read")
            # a magnitude: a side-n output's transition moves fbb's edge the other way round
            ratios[(int(k["node"][1]), k["node"][-1], k["edge"])] = abs(k["h_s_per_c"] / ref["h_s_per_c"])
    gains = stage_gains(ratios)
    factors = loop_means(e_fn, period_s)
    sources, rj_rise, rj_fall = combine({"line": [p[:3] for p in parts["line"]],
                                         "buffer": [p[:3] for p in parts["buffer"]]}, factors, gains)
    return {"corner": corner, "rj_s": max(rj_rise, rj_fall), "rj_rise_s": rj_rise, "rj_fall_s": rj_fall,
            "sources": sources, "kicks": kicks, "residual_s": resid, "factors": factors, "stop_s": stop,
            "ratios": {f"t{k}{side}/{e}": v for (k, side, e), v in ratios.items()}, "gains": gains,
            "parts": parts, "bias": bias}


def write_json(path, result):
    """$SIGNOFF_DIR/jitter_sources.json (the fields of the model bench's jitter file)."""
    doc = {"corner": result["corner"], "rj_ps": result["rj_s"] * 1e12, "estimate": "rj_ps is " + ESTIMATE + ".",
           "sources": [{k: s[k] for k in ("name", "block", "kind", "rms_ps")} for s in result["sources"]]}
    check_json(doc)
    with open(path, "w", encoding="utf-8") as fh:
        json.dump(doc, fh, indent=1)
        fh.write("\n")
    return doc


def check_json(doc):
    """MeasError unless doc has the jitter file's fields: corner (str), rj_ps (a finite number >= 0), estimate (a
    sentence), sources (a non-empty list of {name, block line|buffer, kind white|flicker, rms_ps >= 0})."""
    if not isinstance(doc, dict):
        raise MeasError("jitter file: not an object")
    if not isinstance(doc.get("corner"), str) or not doc["corner"]:
        raise MeasError("jitter file: no corner")
    for key in ("rj_ps",):
        v = doc.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise MeasError(f"jitter file: {key} is not a number >= 0: {v!r}")
    if not isinstance(doc.get("estimate"), str) or "estimate" not in doc["estimate"]:
        raise MeasError("jitter file: no sentence saying that rj_ps is an estimate")
    src = doc.get("sources")
    if not isinstance(src, list) or not src:
        raise MeasError("jitter file: no sources")
    for s in src:
        if not isinstance(s, dict) or not isinstance(s.get("name"), str) or s.get("block") not in ("line", "buffer") \
                or s.get("kind") not in ("white", "flicker"):
            raise MeasError(f"jitter file: a garbled source: {s!r}")
        v = s.get("rms_ps")
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise MeasError(f"jitter file: source {s['name']}'s rms_ps is not a number >= 0: {v!r}")
    return doc


def load_json(path):
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as fh:
            doc = json.load(fh)
    except (OSError, ValueError) as exc:
        raise MeasError(f"{path}: not a JSON file ({exc})") from None
    return check_json(doc)


def report_lines(result):
    """The bench's lines for a result of jitter_estimate: a comment saying what rj_ps is, then rj_ps, each edge's
    rj, the blocks' parts (line and buffer, white and flicker, each the root sum of its sources' squares) and each
    source, in ps, and the checks (the reference's residual, the stages' ratios). MeasError when rj is not a
    finite number or a source is missing."""
    if not (isinstance(result.get("rj_s"), float) and math.isfinite(result["rj_s"])):
        raise MeasError("jitter: rj is not a number")
    if not result.get("sources"):
        raise MeasError("jitter: no sources")
    out = [f"# rj_ps is {ESTIMATE}; the flicker integrals from {F_LOW_HZ:g} Hz",
           f"rj_ps = {result['rj_s'] * 1e12:.4f}",
           f"rj_rise_ps = {result['rj_rise_s'] * 1e12:.4f}",
           f"rj_fall_ps = {result['rj_fall_s'] * 1e12:.4f}"]
    for block in ("line", "buffer"):
        for kind in ("white", "flicker"):
            v = math.sqrt(sum(s["rms_ps"] ** 2 for s in result["sources"]
                              if s["block"] == block and s["kind"] == kind))
            out.append(f"rj_{'buf' if block == 'buffer' else block}_{kind}_ps = {v:.4f}")
    out += [f"rj_{s['name']}_ps = {s['rms_ps']:.4f}" for s in result["sources"]]
    if "residual_s" in result:
        out.append(f"rj_reference_residual_fs = {max(result['residual_s'].values()) * 1e15:.2f}")
    if result.get("ratios"):
        vals = [v for v in result["ratios"].values() if math.isfinite(v)]
        if len(vals) != len(result["ratios"]):
            raise MeasError(f"jitter: a stage's sensitivity ratio is not a number: {result['ratios']}")
        out += [f"rj_stage_ratio_min = {min(vals):.3f}", f"rj_stage_ratio_max = {max(vals):.3f}"]
    return out
