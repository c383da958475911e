"""The step bench's deck and measurement (bench step): the whole transistor loop's response to a 10 ps step of the
reference's phase, against the loop model's.

The deck (step_deck) is the corner's whole macro patap_top on transistors, started near lock: the band, the pump
code and the preset vctl (.ic) are given by the caller (benches/step.py takes them from the loop model). The line's
clock ck_p/ck_n comes from two pulse sources with 15 ps edges through 100 ohm into kit buffers (BUFx4_ASAP7_75t_R)
on their own supply vddb, as in the loop bench (benches/loop.sp). The reference ref_p/ref_n comes from two PWL
sources with the same edges through its own 100 ohm and kit buffers; from the cycle whose rising edge is the first
after t_step, every edge of the reference's source is moved by step_s (positive: the reference later). The step is
in the source's edge times: nothing ideal sits inside the IP. The pump is released (cp_en) at t_release, after
the circuit has come up from the run's start (uic) with vctl held on the filter at its preset.

The measurement (analyse_step), per cycle k (one fb edge paired with its nearest ref edge, meas.loop.phase_errors):
e(k) = t_fb - t_ref, the buffered last tap against the buffered reference (positive = fb late). Cycle 0 is the one
whose ref edge is spaced furthest from one period after the ref edge before it: that spacing must be period +
step_s (within STEP_TOL of step_s), the edge must come within two periods after t_step (the buffered reference
lags its source by its path), and every other spacing from t_release on must be one period (within SPACING_TOL),
or the step is not where the deck put it and the run fails. The baseline is the mean of e over the n_base cycles
before cycle 0; they may vary by at most BASE_TOL of the step (the loop settled before its step), or the run
fails. The normalised response is y(k) = (e(k) - baseline) / (-step_s): 1 at the step (the reference has moved,
the line not yet), falling to 0 as the loop follows. A ref edge 10 ps later gives e 10 ps lower, so y is
positive for either sign of the step.

When a mirror run is given (waves_dn: the same deck with -step_s), the response is the pair's antisymmetric part,
y(k) = (e_up(k) - e_dn(k)) / (-2 step_s), cycle by cycle: what the two runs share (such as the residual settling
from the preset, the static offset, a ripple that the clock pattern puts on the error) cancels, and each run's own
response, from its own pre-step baseline, is given too.

t90_10 (crossing_time_90_10): the time from the first cycle at which y has fallen to 0.9 to the first at which it
has fallen to 0.1, each interpolated linearly between the two cycles around it, in periods, times the period. It
fails when y does not start above 0.9 or never falls to 0.9; when y has not fallen to 0.1 by the run's end it
raises NotReached, from which agree_lower_bound gives a lower bound on agree_pct (the 90-10 time is at least the
time from the 90 % crossing to the run's last cycle). The same function is applied to the model's sampled
response, so both are read alike.

fit_gain: the per-cycle gain K of y(k) ~ A (1 - K)^k + c, least squares over the cycles from the step to the last
cycle at which y is still above FIT_FLOOR (the tail below it is ripple); c is the share of the step left
uncorrected (0 for a loop that integrates its error).

agree_pct = |t_model - t_tran| / t_tran x 100; the bench compares each sign of the step with the model's response
to that sign (sign_agreement) and takes the worst (worst_agreement).
"""
from dataclasses import dataclass

import numpy as np

from meas.edges import crossings
from meas.io import MeasError
from meas.loop import phase_errors

SIGNALS = ("ref", "fb", "vctl")
EDGE = 15e-12          # s: the sources' rise and fall time
R_SOURCE = 100.0       # ohm: each source's impedance into its kit buffer
HYST_FRAC = 0.1        # edge hysteresis as a share of vdd
STEP_TOL = 0.3         # the ref spacing at the step must be period + step_s within this share of step_s
SPACING_TOL = 0.05     # every other ref spacing within this share of the period
FIT_FLOOR = 0.1        # fit_gain uses the cycles down to where y falls under this
BASE_TOL = 0.1         # the baseline's cycles may vary by at most this share of the step (settled before it)
HI, LO = 0.9, 0.1


# ---------------------------------------------------------------------------------------------------- the deck

def _bits(code, n=4):
    if not 0 <= int(code) < 2 ** n or int(code) != code:
        raise MeasError(f"code {code}: not a whole number in 0..{2 ** n - 1}")
    return [(int(code) >> i) & 1 for i in range(n)]


def ref_pwl_points(period, n_cycles, n_step, step_s, edge=EDGE):
    """(time, level) points of the reference's p-side source, level 0 or 1 (times vdd in the deck): a clock like
    the line's pulse source (rising edge from n T to n T + edge, falling from n T + T/2 to n T + T/2 + edge),
    every edge of cycles n >= n_step moved by step_s. Raises MeasError when the step would reorder edges."""
    if not abs(step_s) < period / 2 - 2 * edge:
        raise MeasError(f"step {step_s * 1e12:.1f} ps: must be under half a period less two edges")
    if not 0 < n_step < n_cycles:
        raise MeasError(f"step cycle {n_step}: must lie within the run's {n_cycles} cycles")
    pts = []
    for n in range(n_cycles):
        s = step_s if n >= n_step else 0.0
        t0 = n * period + s
        pts += [(t0, 0.0), (t0 + edge, 1.0), (t0 + period / 2, 1.0), (t0 + period / 2 + edge, 0.0)]
    return pts


def _pwl_text(points, name, node, invert):
    vals = []
    for t, lev in points:
        lev = 1.0 - lev if invert else lev
        vals.append(f"{t * 1e12:.3f}p {'{vdd}' if lev else '0'}")
    lines = [f"{name} {node} 0 pwl("]
    for i in range(0, len(vals), 6):
        lines.append("+ " + " ".join(vals[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


@dataclass
class StepDeck:
    """What the deck is told: codes, preset, timing (s), and the wrdata file it writes."""
    band: int
    icp: int
    vctl0: float
    step_s: float
    period: float = 250e-12
    n_release: int = 6          # cycles before the pump is released (cp_en rises at n_release periods)
    n_step: int = 20            # the reference's source steps before its rising edge of cycle n_step
    n_cycles: int = 80          # cycles run in all (tstop = n_cycles periods)
    tstep: float = 2e-12        # the transient's step and largest step
    out: str = "step.txt"

    @property
    def t_release(self):
        return self.n_release * self.period

    @property
    def t_step(self):
        """The source's step time: a quarter period before the rising edge of cycle n_step, after the falling
        edge before it, so that the moved edges keep their order for either sign."""
        return (self.n_step - 0.25) * self.period

    @property
    def tstop(self):
        return self.n_cycles * self.period

    def params(self):
        """The measurement's parameters (written to the run folder by the bench)."""
        return {"period": self.period, "t_release": self.t_release, "t_step": self.t_step,
                "step_s": self.step_s, "tstop": self.tstop}


def step_deck(d):
    """The body of the step deck (run_deck adds the header, the cells and the levels above)."""
    if not d.n_release < d.n_step < d.n_cycles:
        raise MeasError("the deck needs n_release < n_step < n_cycles")
    b = _bits(d.band)
    i = _bits(d.icp)
    pts = ref_pwl_points(d.period, d.n_cycles + 1, d.n_step, d.step_s)
    T = d.period
    e_ps = EDGE * 1e12
    rel = d.t_release
    lines = [
        f"* patap step: the whole macro patap_top on transistors, band {d.band}, pump code {d.icp}, vctl preset "
        f"{d.vctl0:.4f} V, reference step {d.step_s * 1e12:+.1f} ps at {d.t_step * 1e9:.4f} ns",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "* the line's clock: two pulse sources with 15 ps edges, each through 100 ohm into a kit buffer on vddb",
        f"vckp ckp_s 0 pulse(0 {{vdd}} 0 {e_ps:.3f}p {e_ps:.3f}p {T / 2 * 1e12 - e_ps:.3f}p {T * 1e12:.3f}p)",
        f"vckn ckn_s 0 pulse({{vdd}} 0 0 {e_ps:.3f}p {e_ps:.3f}p {T / 2 * 1e12 - e_ps:.3f}p {T * 1e12:.3f}p)",
        f"rckp ckp_s ckp_r {R_SOURCE:g}",
        f"rckn ckn_s ckn_r {R_SOURCE:g}",
        "xdrvp 0 vddb ckp_r ck_p BUFx4_ASAP7_75t_R",
        "xdrvn 0 vddb ckn_r ck_n BUFx4_ASAP7_75t_R",
        "* the reference: PWL sources with the same edges, moved by the step from the step time on, through its own",
        "* 100 ohm and kit buffers",
        _pwl_text(pts, "vrefp", "refp_s", invert=False),
        _pwl_text(pts, "vrefn", "refn_s", invert=True),
        f"rrefp refp_s refp_r {R_SOURCE:g}",
        f"rrefn refn_s refn_r {R_SOURCE:g}",
        "xdrvrp 0 vddb refp_r ref_p BUFx4_ASAP7_75t_R",
        "xdrvrn 0 vddb refn_r ref_n BUFx4_ASAP7_75t_R",
        "* control levels: the band and pump codes as DC levels, the pump released once the circuit has come up",
    ]
    lines += [f"vband{k} band{k} 0 {'{vdd}' if v else '0'}" for k, v in enumerate(b)]
    lines += [f"vicp{k} icp{k} 0 {'{vdd}' if v else '0'}" for k, v in enumerate(i)]
    lines += [
        f"vcpen cp_en 0 pwl(0 0 {rel * 1e12:.3f}p 0 {rel * 1e12 + e_ps:.3f}p {{vdd}})",
        "vlfrst lf_rst 0 0",
        "ven en 0 {vdd}",
        "vrstb rstb 0 {vdd}",
        "iref vddb iref dc 10u",
        "xdut ck_p ck_n ref_p ref_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7",
        "+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 cp_en lf_rst en rstb smp0 smp1 smp2 smp3 clk_div iref vdd 0",
        "+ patap_top",
        "* the lanes' loads (20 fF on every phase, unscaled) and the divider's 5 fF",
    ]
    lines += [f"cph{k} ph{k} 0 20f" for k in range(8)]
    lines += [f"cphb{k} phb{k} 0 20f" for k in range(8)]
    lines += ["cdiv clk_div 0 5f", "* the wire load of the bench's own nets"]
    own = ["ck_p", "ck_n", "ref_p", "ref_n"] + [f"ph{k}" for k in range(8)] + [f"phb{k}" for k in range(8)] \
        + ["clk_div"]
    lines += [f"cw_{n} {n} 0 {{cwire}}" for n in own]
    lines += [
        "* vctl starts at the preset (the model's lock point); the kit buffers do not solve an operating point, so",
        "* the run starts from 0 V (uic) and the pump waits for the release",
        f".ic v(xdut.vctl) = {d.vctl0:.6f}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {d.tstep * 1e12:.3f}p {d.tstop * 1e12:.3f}p 0 {d.tstep * 1e12:.3f}p uic",
        "let tend = time[length(time)-1]",
        f"if tend < {d.tstop:.6e} - 1e-12",
        '  echo "the run stopped early, at $&tend s"',
        "  quit 1",
        "end",
        f"meas tran vctl_release avg v(xdut.vctl) from={rel - T:.6e} to={rel:.6e}",
        'echo "vctl_release_v = $&vctl_release"',
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {d.out} v(xdut.ref) v(xdut.fb) v(xdut.vctl)",
        'echo "deck_done = 1"',
        ".endc",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------- the measurement

class NotReached(MeasError):
    """The response fell to 90 % at cycle k_hi but not to 10 % within its n cycles (last value y_last)."""

    def __init__(self, k_hi, n, y_last, text):
        super().__init__(text)
        self.k_hi, self.n, self.y_last = k_hi, n, y_last


def agree_lower_bound(t_model, err, period):
    """When the transistors' response has not fallen to 10 % within the run (err: NotReached), its 90-10 time is
    at least (n - 1 - k_hi) periods; where that exceeds t_model, |t_model - t| / t >= 1 - t_model / that bound.
    Returns (bound on agree_pct, bound on t (s)); MeasError where the run's end does not bound it above t_model."""
    t_min = (err.n - 1 - err.k_hi) * period
    if not t_min > t_model > 0:
        raise MeasError(f"the transistors' response did not fall to 10 % within the run, and the run's end "
                        f"({t_min * 1e9:.3f} ns after its 90 %) does not exceed the model's {t_model * 1e9:.3f} ns: "
                        "no bound on the agreement")
    return (1.0 - t_model / t_min) * 100.0, t_min


def sign_agreement(t_model, t_tran, tran_short, period, what="the step"):
    """(agree, t, exact) for one sign of the step: agree_pct(t_model, t_tran) where the transistors' response fell
    to 10 % (exact = True), else agree_lower_bound's bound and the least 90-10 time (exact = False). MeasError
    where the model gives no time, or the transistors neither a time nor a NotReached."""
    if t_model is None:
        raise MeasError(f"the model's response to {what} does not fall to 10 %: no time to compare")
    if t_tran is not None:
        return agree_pct(t_model, t_tran), t_tran, True
    if tran_short is None:
        raise MeasError(f"the transistors' response to {what} gives no 90-10 time")
    bound, t_min = agree_lower_bound(t_model, tran_short, period)
    return bound, t_min, False


def worst_agreement(results, limit):
    """The row's figure from the per-sign results [(agree, t, exact), ...]: the largest agree. Where a sign gave
    only a lower bound, the figure is decided only if the largest value exceeds limit (a fail) or every sign is
    exact; otherwise MeasError (undecided)."""
    if not results:
        raise MeasError("no sign of the step was compared")
    worst = max(results, key=lambda r: r[0])
    if all(r[2] for r in results) or worst[0] > limit:
        return worst
    raise MeasError(f"a lower bound of {min(r[0] for r in results if not r[2]):.1f} % does not decide the row "
                    f"(limit {limit} %), and no sign gives more than that")


def crossing_time_90_10(y, hi=HI, lo=LO):
    """(k_hi, k_lo): the cycle (fractional, linear between cycles) at which y first falls to hi, and the first
    after it at which y falls to lo. y[0] is the cycle of the step. Raises MeasError when y[0] is not above hi,
    or y never falls to hi or to lo."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 2:
        raise MeasError("the response has fewer than two cycles")
    if not np.all(np.isfinite(y)):
        raise MeasError("the response holds a non-finite value")
    if not y[0] > hi:
        raise MeasError(f"the response starts at {y[0]:.3f} of the step, not above {hi}: no step seen "
                        "(a missing step, or one of the wrong sign)")

    def first_fall(level, start):
        for k in range(max(start, 1), y.size):
            if y[k] <= level < y[k - 1]:
                return k - 1 + (y[k - 1] - level) / (y[k - 1] - y[k])
        return None

    k_hi = first_fall(hi, 1)
    if k_hi is None:
        raise MeasError(f"the response never falls to {hi} of the step within the run's {y.size} cycles")
    k_lo = first_fall(lo, int(np.floor(k_hi)) + 1)
    if k_lo is None:
        raise NotReached(k_hi, y.size, float(y[-1]),
                         f"the response never falls to {lo} of the step within the run's {y.size} cycles "
                         f"(last cycle {y[-1]:.3f}): run longer")
    return k_hi, k_lo


def fit_gain(y, floor=FIT_FLOOR):
    """(K, A, c): least-squares fit of y(k) = A (1 - K)^k + c over k = 0 .. the last cycle at which y > floor.
    c is the share of the step that the loop leaves uncorrected (0 for a loop that integrates the error; a loop
    whose static error moves with vctl settles at c > 0). Raises MeasError with fewer than 4 such cycles or a fit
    that does not decay (K outside 0 < K < 1)."""
    from scipy.optimize import curve_fit

    y = np.asarray(y, dtype=float)
    above = np.nonzero(y > floor)[0]
    if above.size == 0:
        raise MeasError("no cycle of the response lies above the fit's floor")
    n = int(above[-1]) + 1
    if n < 4:
        raise MeasError(f"{n} cycles above the fit's floor: too few to fit a gain")
    k = np.arange(n, dtype=float)
    yy = y[:n]
    # start from the log-linear fit of the cycles above the floor
    good = yy > floor
    slope = np.polyfit(k[good], np.log(yy[good]), 1)[0]
    g0 = float(np.clip(np.exp(slope), 1e-3, 0.999))
    try:
        (a, g, c), _ = curve_fit(lambda kk, a, g, c: a * g ** kk + c, k, yy, p0=(1.0, g0, 0.0),
                                 bounds=([0.0, 1e-6, -1.0], [10.0, 1.0, 1.0]))
    except (RuntimeError, ValueError) as exc:
        raise MeasError(f"the gain fit failed: {exc}") from None
    K = 1.0 - float(g)
    if not 0 < K < 1:
        raise MeasError(f"the fitted per-cycle gain {K:.4f} is not between 0 and 1: the response does not decay")
    return K, float(a), float(c)


@dataclass
class StepRun:
    """One run's cycles around its step: e (s) per cycle, the step's cycle index, its baseline."""
    t_ref: np.ndarray
    e: np.ndarray
    k0: int
    baseline: float
    step_s: float
    step_seen_s: float
    base_spread: float = 0.0

    @property
    def y(self):
        """The run's own normalised response from cycle 0 on, from its pre-step baseline."""
        return (self.e[self.k0:] - self.baseline) / (-self.step_s)


def _param(params, name):
    if name not in params:
        raise MeasError(f"step parameters have no {name}")
    return float(params[name])


def step_cycles(waves, params, n_base=8, hyst_frac=HYST_FRAC):
    """The per-cycle error of one run and where its step is (see the module text).
    waves: {"time", "ref", "fb", ...}; params: vdd, period, t_release, t_step, step_s, tstop."""
    for n in ("time", "ref", "fb"):
        if n not in waves:
            raise MeasError(f"no waveform {n}")
    vdd = _param(params, "vdd")
    period = _param(params, "period")
    t_release = _param(params, "t_release")
    t_step = _param(params, "t_step")
    step_s = _param(params, "step_s")
    tstop = _param(params, "tstop")
    if step_s == 0 or not vdd > 0 or not period > 0:
        raise MeasError("step parameters: step_s must be non-zero, vdd and period positive")
    t = np.asarray(waves["time"], dtype=float)
    if t.size < 2:
        raise MeasError("fewer than two time samples")
    if t[-1] < tstop - (t[-1] - t[-2]) * (1 + 1e-6):
        raise MeasError(f"the run ended at {t[-1] * 1e9:.4f} ns, short of tstop = {tstop * 1e9:.4f} ns")
    level, hyst = vdd / 2, hyst_frac * vdd
    r = crossings(t, waves["ref"], level, rising=True, hyst=hyst)
    f = crossings(t, waves["fb"], level, rising=True, hyst=hyst)
    r = r[r >= t_release - 2 * period]
    f = f[f >= t_release - period / 2]
    if r.size < 4 or f.size < 4:
        raise MeasError(f"{r.size} ref and {f.size} fb rising edges after the release: too few")
    pe = phase_errors(r, f, period, t_end=float(t[-1]))
    # the step's ref edge: the one whose spacing from the edge before it is furthest from one period; the buffered
    # reference lags its source by the path's delay (kit buffer, matched stage, phase buffer), under two periods
    spacing = np.diff(r)
    late = np.nonzero(r[1:] > t_step)[0]
    if late.size == 0:
        raise MeasError(f"no ref edge after the source's step at {t_step * 1e9:.4f} ns")
    j0 = int(late[np.argmax(np.abs(spacing[late] - period))]) + 1
    seen = float(spacing[j0 - 1] - period)
    if abs(seen - step_s) > STEP_TOL * abs(step_s):
        raise MeasError(f"the reference moved by {seen * 1e12:+.2f} ps at most, not by {step_s * 1e12:+.2f} ps: "
                        "the step is not where the deck put it")
    if not t_step < r[j0] < t_step + 2 * period:
        raise MeasError(f"the reference's step comes at {r[j0] * 1e9:.4f} ns, not within two periods after the "
                        f"source's step at {t_step * 1e9:.4f} ns")
    judged = np.nonzero(r[:-1] >= t_release)[0]      # spacings from the release on (the start-up is not judged)
    rest = spacing[judged[judged != j0 - 1]]
    off = np.nonzero(np.abs(rest - period) > SPACING_TOL * period)[0]
    if off.size:
        raise MeasError(f"a ref spacing of {rest[off[0]] * 1e12:.2f} ps away from the step: a missing or "
                        "extra ref edge")
    hit = np.nonzero(pe.ref_index == j0)[0]
    if hit.size != 1:
        raise MeasError(f"the step's ref edge at {r[j0] * 1e9:.4f} ns has no fb edge paired with it")
    k0 = int(hit[0])
    if k0 < n_base:
        raise MeasError(f"{k0} cycles between the release and the step: the baseline needs {n_base}")
    before = pe.e[k0 - n_base:k0]
    base = float(np.mean(before))
    spread = float(before.max() - before.min())
    if spread > BASE_TOL * abs(step_s):
        raise MeasError(f"the error varies by {spread * 1e12:.2f} ps over the {n_base} cycles before the step "
                        f"(mean {base * 1e12:+.2f} ps), more than {BASE_TOL:.0%} of the step: the loop has not "
                        "settled before the step")
    return StepRun(t_ref=pe.t_ref, e=pe.e, k0=k0, baseline=base, step_s=step_s, step_seen_s=seen,
                   base_spread=spread)


def pair_response(plus, minus, period):
    """The antisymmetric part of a run and its mirror, cycle by cycle from the step on:
    (e_plus - e_minus) / (-2 step_s). Raises MeasError unless the steps are equal and opposite and the runs
    have their steps at the same cycle."""
    if not np.isclose(plus.step_s, -minus.step_s, rtol=1e-9, atol=0):
        raise MeasError(f"the pair's steps are {plus.step_s * 1e12:+.2f} and {minus.step_s * 1e12:+.2f} ps: "
                        "not a step and its mirror")
    if abs(plus.t_ref[plus.k0] - minus.t_ref[minus.k0] - (plus.step_s - minus.step_s)) > 0.25 * period:
        raise MeasError("the pair's steps are not at the same cycle")
    n = min(plus.e.size - plus.k0, minus.e.size - minus.k0)
    ep = plus.e[plus.k0:plus.k0 + n]
    em = minus.e[minus.k0:minus.k0 + n]
    return (ep - em) / (-2.0 * plus.step_s)


def t90_10(y, period):
    """The 90 % -> 10 % time of a normalised response (s) and its two crossings (cycles)."""
    k_hi, k_lo = crossing_time_90_10(y)
    return (k_lo - k_hi) * period, k_hi, k_lo


def agree_pct(t_model, t_tran):
    """|t_model - t_tran| / t_tran x 100. Raises MeasError for a non-positive transistor time."""
    if not t_tran > 0 or not t_model > 0:
        raise MeasError(f"90-10 times must be positive (model {t_model}, transistors {t_tran})")
    return abs(t_model - t_tran) / t_tran * 100.0


@dataclass
class StepResult:
    """What analyse_step found. y: the normalised response from the step's cycle on (the pair's where there is a
    mirror run, else the run's own); t90_10 in s; k_hi/k_lo its crossings (cycles after the step); gain,
    gain_amp, gain_floor: K, A and c of the fit y ~ A (1 - K)^k + c; up/dn: each run's cycles; t90_10_up/_dn:
    each run's own 90-10 time from its own
    baseline (None where that single run's response does not cross both levels); short: the NotReached error
    where the response did not fall to 10 % within the run (analyse_step's allow_short), else None;
    short_up/short_dn: the same for each run's own response."""
    y: np.ndarray
    t90_10: float
    k_hi: float
    k_lo: float
    gain: float
    gain_amp: float
    gain_floor: float
    period: float
    up: StepRun
    dn: object = None
    t90_10_up: object = None
    t90_10_dn: object = None
    short: object = None
    short_up: object = None
    short_dn: object = None


def analyse_step(waves_up, params, waves_dn=None, n_base=8, allow_short=False):
    """The transistor loop's step response (see the module text). params: vdd, period, t_release, t_step,
    step_s (of the up run; the mirror run, waves_dn, has -step_s), tstop. With allow_short, a response that has
    not fallen to 10 % by the run's end gives a result with t90_10 = k_lo = None and short = the NotReached
    error (for agree_lower_bound) instead of raising."""
    period = _param(params, "period")
    up = step_cycles(waves_up, params, n_base=n_base)
    dn = None
    own = {}
    if waves_dn is not None:
        p_dn = dict(params)
        p_dn["step_s"] = -_param(params, "step_s")
        dn = step_cycles(waves_dn, p_dn, n_base=n_base)
        y = pair_response(up, dn, period)
        for name, run in (("up", up), ("dn", dn)):
            try:
                own[name] = t90_10(run.y, period)[0]
            except NotReached as exc:
                own[name] = None
                own[f"short_{name}"] = exc
            except MeasError:
                own[name] = None
    else:
        y = up.y
    try:
        t, k_hi, k_lo = t90_10(y, period)
        short = None
    except NotReached as exc:
        if not allow_short:
            raise
        t, k_hi, k_lo, short = None, exc.k_hi, None, exc
    except MeasError as exc:
        runs = [("up", up)] + ([("dn", dn)] if dn is not None else [])
        raise MeasError(f"{exc}; the error before the step: "
                        + ", ".join(f"{n} run {r.baseline * 1e12:+.2f} ps (its last {n_base} cycles "
                                    f"{(r.e[r.k0 - n_base:r.k0].max() - r.e[r.k0 - n_base:r.k0].min()) * 1e12:.2f} ps"
                                    " apart)" for n, r in runs)
                        + " (a loop far from lock before its step gives no step response)") from None
    gain, amp, floor = fit_gain(y)
    return StepResult(y=y, t90_10=t, k_hi=k_hi, k_lo=k_lo, gain=gain, gain_amp=amp, gain_floor=floor,
                      period=period, up=up,
                      dn=dn, t90_10_up=own.get("up", t if dn is None else None), t90_10_dn=own.get("dn"),
                      short=short, short_up=own.get("short_up"), short_dn=own.get("short_dn"))


def cycle_means(waves, t_from, period, n):
    """vctl averaged over each of n whole cycles from t_from on (V): the pump's pulses within a cycle average out,
    wherever in the cycle they fall. Fails where the waveform does not cover the n cycles."""
    for key in ("time", "vctl"):
        if key not in waves:
            raise MeasError(f"no waveform {key}")
    t = np.asarray(waves["time"], dtype=float)
    v = np.asarray(waves["vctl"], dtype=float)
    if t.size < 2 or not np.all(np.diff(t) > 0):
        raise MeasError("the waveform's time does not rise")
    t_end = t_from + n * period
    if t_from < t[0] or t_end > t[-1] * (1 + 1e-9):
        raise MeasError(f"the waveform ({t[0] * 1e9:.4f} .. {t[-1] * 1e9:.4f} ns) does not cover the cycles "
                        f"{t_from * 1e9:.4f} .. {t_end * 1e9:.4f} ns")
    means = []
    for k in range(int(n)):
        a, b = t_from + k * period, t_from + (k + 1) * period
        inner = (t > a) & (t < b)
        tt = np.concatenate(([a], t[inner], [b]))
        vv = np.concatenate(([np.interp(a, t, v)], v[inner], [np.interp(b, t, v)]))
        means.append(float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / period))
    return np.asarray(means)


def drift_after_release(waves, t_release, period, skip, n):
    """(level, drift) of vctl after the pump's release: the cycle means of cycles skip .. n-1 after t_release
    (cycle_means), their mean level (V) and the slope of a straight line through them (V a cycle). The first skip
    cycles, while the pump's amplifiers take up their currents after the release, are left out."""
    if not 0 <= skip < n - 2:
        raise MeasError(f"drift_after_release needs at least 3 cycles after the first {skip} (n = {n})")
    m = cycle_means(waves, t_release + skip * period, period, n - skip)
    k = np.arange(m.size, dtype=float)
    slope = float(np.polyfit(k, m, 1)[0])
    return float(np.mean(m)), slope


def lock_level(points, max_gain=0.5):
    """The level at which vctl stops drifting, from (level, drift) pairs of decks started at different vctl
    (drift_after_release): a straight line drift = -g (level - v_lock) through them, least squares. The loop must
    restore (0 < g < max_gain a cycle), or the points do not give a lock and the function fails.
    Returns (v_lock, g)."""
    pts = [(float(a), float(b)) for a, b in points]
    if len(pts) < 2:
        raise MeasError("lock_level needs at least two decks")
    lv = np.array([p[0] for p in pts])
    dr = np.array([p[1] for p in pts])
    if not np.all(np.isfinite(lv)) or not np.all(np.isfinite(dr)):
        raise MeasError(f"lock_level: a level or drift is not a number ({pts})")
    if np.ptp(lv) < 1e-3:
        raise MeasError(f"the decks' levels lie within {np.ptp(lv) * 1e3:.2f} mV: no slope to find the lock from")
    slope, icpt = np.polyfit(lv, dr, 1)
    g = -float(slope)
    if not 0 < g < max_gain:
        raise MeasError(f"vctl's drift moves by {slope:+.4f} V a cycle per V of level: not a restoring loop "
                        f"(points {pts})")
    return float(icpt / g), g


def first_order_response(k, n):
    """The sampled first-order loop's error after a unit step of the reference: (1 - K)^k, k = 0 .. n-1
    (what 1 - H(z) of model.loop gives; here for the tests and the plot's reference line)."""
    if not 0 < k < 2:
        raise MeasError(f"K = {k}: outside 0 < K < 2")
    return (1.0 - k) ** np.arange(int(n), dtype=float)


def read_run(folder, name):
    """read_waves of folder/name.txt for SIGNALS."""
    import os
    from meas.io import read_waves
    return read_waves(os.path.join(folder, f"{name}.txt"), SIGNALS)


# ---------------------------------------------------------------------------------------------------- the plot

def plot_step(result, curves, path, title="step response"):
    """Write a PNG: each run's normalised response from its own baseline (transistors, per cycle) and the model's
    curves (curves: [(label, y per cycle from the step)]), against the time after the step (ns), with the 90 %
    and 10 % levels."""
    import os
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    T = result.period
    fig, ax = plt.subplots(1, 1, figsize=(6.4, 4.0), dpi=100)
    runs = [("transistors, +10 ps", result.up, result.t90_10_up, "C0")]
    if result.dn is not None:
        runs.append(("transistors, -10 ps", result.dn, result.t90_10_dn, "C3"))
    n = result.y.size
    for label, run, t, color in runs:
        y = run.y[:n]
        t_txt = "not reached" if t is None else f"{t * 1e9:.2f} ns"
        ax.plot(np.arange(y.size) * T * 1e9, y, ".", ms=3, color=color, label=f"{label} (90-10 {t_txt})")
    styles = ["-", "--", ":"]
    for i, (label, y) in enumerate(curves):
        y = np.asarray(y, dtype=float)[:n]
        ax.plot(np.arange(y.size) * T * 1e9, y, styles[i % 3], lw=1.1, color=["C0", "C3", "0.3"][i % 3],
                label=label)
    for lev in (HI, LO):
        ax.axhline(lev, color="0.5", lw=0.5, ls="--")
    ax.set_ylim(-0.2, 1.25)
    ax.set_xlabel("time after the reference's step (ns)")
    ax.set_ylabel("phase error / step")
    ax.set_title(title, fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path
