"""The step bench's decks and measurement (bench step): the whole transistor loop's response to a 10 ps step of the
reference's phase, against the loop model's, and the loop's factors at the lock point in the macro.

The deck (step_deck) is the corner's whole macro patap_top on transistors, started near lock: the band, the pump
code and the preset vctl (.ic) are given by the caller (benches/step.py takes them from the loop model). The line's
clock ck_p/ck_n comes from two pulse sources with 15 ps edges through 100 ohm into kit buffers (BUFx4_ASAP7_75t_R)
on their own supply vddb, as in the loop bench (benches/loop.sp); the samplers' reference input ref_p/ref_n is tied
to it, as patap ties it. In patap the PFD's reference pref is phb0, the line's own buffered input tap, so a step of
the reference against the line's input does not exist there: the deck drives pref itself, the same kind of path as
phb0's last part. A PWL source with the clock's edges, ref_delay later than the clock's source, goes through its
own 100 ohm into a kit buffer on vddb and then one of the IP's phase_buf cells on vdd, loaded like phb0 (20 fF, a
sampler_load and {cwire}, and the PFD's input, which pref carries in the macro), into pref. The bench chooses
ref_delay so that pref meets phb0 at the lock vctl (align_deck, pref_offset): the loop then locks where patap
locks. From the cycle whose rising edge is the first after t_step, every edge of the reference's source is moved
by step_s (positive: the reference later; 0: the twin, the same deck without the step). The step is in the
source's edge times: nothing ideal sits inside the IP or between it and the PFD's reference. The line's input
stage xin lies inside the loop here (the clock reaches fb through it, pref does not), so the line's gain in these
decks is that of nine stages on vctl, xin's and the line's eight, where patap's is the eight's; the factor deck
measures it. The pump is released (cp_en) at t_release, after the circuit has come up from the run's start (uic)
with vctl held on the filter at its preset and, where the deck is given them (pump_ic, deck_ic), the pump's own
nets at their levels: the pump's parked operating point at the preset, where its servos stand once it has run
parked (from 0 V, A1's output needs some 30 cycles to come up, and the loop-factor deck's first plateau and the
step read that start: doc/failures/step-servos-from-zero-volts.md). The decks of one set differ only in the reference's PWL points from
the step on, so up to the step they are one simulation (the same time points).

The measurement, per cycle k (one fb edge paired with its nearest pref edge, meas.loop.phase_errors):
e(k) = t_fb - t_pref, the buffered last tap against the driven reference (positive = fb late). In a stepped run
(run_cycles), cycle 0 is the one whose pref edge is spaced furthest from one period after the pref edge before it:
that spacing must be period + step_s (within STEP_TOL of step_s), the edge must come within two periods after
t_step (pref lags its source by its path), and every other spacing from t_release on must be one
period (within SPACING_TOL), or the step is not where the deck put it and the run fails; in the twin no spacing may
move by STEP_TOL of the bench's step. Each sign's response is its run less the twin (twin_response): each cycle of
the run paired with the twin's cycle whose pref edge lies where the run's would be without the step,
y(k) = (e_run(k) - e_twin(k)) / (-step_s) from the step's cycle on: 1 at the step (the reference has moved, the line
not yet), falling to 0 as the loop follows (to c, the share that a static error moving with vctl leaves). What the
loop does besides the step, the same in both runs (its settling from the preset, the start-up, the static offset,
a ripple that the clock pattern puts on the error), cancels, and the loop need not be settled at the step. Before
the step the two runs must agree within TWIN_TOL of the step at every cycle from the release on, or they are no
twins and the measurement fails. A pref edge 10 ps later gives e 10 ps lower, so y is positive for either sign. The
pair's antisymmetric part, (y_up + y_dn) / 2, is given too (pair_response): the large-signal asymmetry cancels in it.

t90_10 (crossing_time_90_10): the time from the first cycle at which y has fallen to 0.9 to the first at which it
has fallen to 0.1, each interpolated linearly between the two cycles around it, in periods, times the period. It
fails when y does not start above 0.9 or never falls to 0.9; when y has not fallen to 0.1 by the run's end it
raises NotReached: the run's end then bounds the 90-10 time from below (agree_lower_bound). The same function is
applied to the model's sampled response, so both are read alike.

fit_gain: the per-cycle gain K of y(k) ~ A (1 - K)^k + c, least squares over the cycles from the step to the last
cycle at which y is still above FIT_FLOOR (the tail below it is ripple); c is the share of the step left
uncorrected (0 for a loop that integrates its error).

agree_pct = |t_model - t_tran| / t_tran x 100 for each sign (sign_agreement); the bench prints the worse of the two
(worst_agreement). A stepped run lasts until the model's response has settled (settle_cycles: the model's response
fallen to a small fraction of the step and a number of loop time constants 1 / K passed, whichever is later, from
the loop's physics, not from any row's limit). Each sign's figure (sign_figure) is the agreement where the
transistors' response falls to 10 % within the run, else the lower bound that the run's end gives, flagged as one
whatever its value; the worse of the two signs is a lower bound where either is one (worst_decided). No limit enters
the measurement: the verdict is signoff's.

The loop's factors (factor_deck, loop_factors): the same macro and sources, no step, the pump running at its code
and vctl forced by a PWL source to the lock vctl - FACTOR_DV, + FACTOR_DV and - FACTOR_DV again; on each plateau
the error and the pump's net charge per cycle (the source's charge), over each ramp the charge that moves vctl:
K_DL, K_PD and C_vctl at the lock point (see loop_factors).

The reference's alignment (align_deck, pref_offset): the same macro and sources with the reference's source at the
clock's timing (ref_delay 0), vctl forced to the lock vctl from the first period on, ALIGN_CYCLES long; pref_offset
gives phb0's rising edges less pref's over its last ALIGN_N cycles, the delay by which the reference's source must
follow the clock's for pref to meet phb0 there (the input stage's delay and the two phase_bufs' difference in input
edge). phb0 in these decks lacks the PFD's input that it carries in patap (16 fins of gate beside its 20 fF), so
pref is set to meet a phb0 that is that load's delay early (not measured here).
"""
import math
from dataclasses import dataclass

import numpy as np

from meas.edges import crossings
from meas.io import MeasError
from meas.loop import phase_errors

SIGNALS = ("pref", "fb", "vctl")   # pref: the PFD's reference as the deck drives it
EDGE = 15e-12          # s: the sources' rise and fall time
R_SOURCE = 100.0       # ohm: each source's impedance into its kit buffer
HYST_FRAC = 0.1        # edge hysteresis as a share of vdd
STEP_TOL = 0.3         # the pref spacing at the step must be period + step_s within this share of step_s
SPACING_TOL = 0.05     # every other pref spacing within this share of the period
FIT_FLOOR = 0.1        # fit_gain uses the cycles down to where y falls under this
TWIN_TOL = 0.01        # before the step a run and its twin may differ by at most this share of the step
FACTOR_DV = 0.03       # V: the loop-factor deck's plateaus lie at the lock vctl -+ this
FACTOR_N = 8           # comparisons on each plateau: one period of the divider (tspc_div8), whose pattern moves the
                       # pump's net charge from cycle to cycle by up to 1 fC, more than K_PD x 2 FACTOR_DV x K_DL
# Each plateau starts FACTOR_SETTLE cycles after the release (cycle 9) or after its ramp: the pump's servos (A1 on
# dum, A3) take the pump's net charge a cycle to its new level with a time constant of about 7 cycles at the slow
# corners after a 60 mV move of vctl (CI's run of 3f96126, ss 0.665 V 0 C: the charge moved from -2.04 to +0.63 fC a
# cycle over the 11 cycles after the down ramp, by 0.44 to 0.14 fC a cycle), and plateaus 3 and 4 cycles after their
# ramps read K_PD < 0 at both ss corners there; 28 cycles is 4 time constants.
FACTOR_SETTLE = 28
FACTOR_LO1 = 9 + FACTOR_SETTLE                                 # each plateau: the FACTOR_N comparisons from this
FACTOR_UP = FACTOR_LO1 + FACTOR_N + 1                          # cycle on; vctl ramped up, then down, at the start
FACTOR_HI = FACTOR_UP + FACTOR_SETTLE                          # of FACTOR_UP and FACTOR_DN
FACTOR_DN = FACTOR_HI + FACTOR_N + 1
FACTOR_LO2 = FACTOR_DN + FACTOR_SETTLE
FACTOR_RAMP = 0.2      # periods of each ramp (the line's delay follows within about 3 periods)
FACTOR_CYCLES = FACTOR_LO2 + FACTOR_N + 1     # the loop-factor deck's length (120 cycles; 46 before)
HI, LO = 0.9, 0.1
PREF_LOAD_F = 20e-15   # the lanes' load on phb0, which the deck's pref carries too (unscaled, outside the IP)
ALIGN_CYCLES = 16      # the alignment deck's length: vctl forced from the first period, the bias up by cycle 9 at
                       # every corner (the release of the step decks, N_RELEASE in benches/step.py)
ALIGN_N = 4            # pref edges averaged at its end
ALIGN_TOL = 0.5e-12    # s: those edges' offsets from phb0 may spread by this at most (else the deck had not settled)


# ---------------------------------------------------------------------------------------------------- the deck

def _bits(code, n=4):
    if not 0 <= int(code) < 2 ** n or int(code) != code:
        raise MeasError(f"code {code}: not a whole number in 0..{2 ** n - 1}")
    return [(int(code) >> i) & 1 for i in range(n)]


def ref_pwl_points(period, n_cycles, n_step, step_s, edge=EDGE, delay=0.0):
    """(time, level) points of the reference's source, level 0 or 1 (times vdd in the deck): a clock like the
    line's p-side pulse source, delay later (rising edge from n T + delay to n T + delay + edge, falling from
    n T + T/2 + delay), every edge of cycles n >= n_step moved by step_s. Raises MeasError when the step would
    reorder edges or the delay lies outside 0 .. one period."""
    if not abs(step_s) < period / 2 - 2 * edge:
        raise MeasError(f"step {step_s * 1e12:.1f} ps: must be under half a period less two edges")
    if not 0 < n_step < n_cycles:
        raise MeasError(f"step cycle {n_step}: must lie within the run's {n_cycles} cycles")
    if not 0 <= delay < period:
        raise MeasError(f"the reference's delay {delay * 1e12:.2f} ps: must lie within 0 .. one period")
    pts = []
    for n in range(n_cycles):
        s = step_s if n >= n_step else 0.0
        t0 = n * period + delay + s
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
    klu: bool = False           # .options klu (KLU's sparse solver)
    force: object = None        # None, or [(t, V), ...]: vctl forced by a PWL source from the release on (the
                                # loop-factor deck) and its current written as ivf
    ref_delay: float = 0.0      # the reference's source this much later than the clock's (s, 0 .. one period):
                                # the bench's alignment of pref with phb0 (align_deck)
    pump_ic: object = None      # None, or {NET: V}: start levels of the pump's own nets (xdut.xcp.NET), its parked
                                # operating point at the preset (meas.pump.parked_levels and pump_levels)

    @property
    def t_release(self):
        return self.n_release * self.period

    @property
    def t_step(self):
        """The source's step time: a quarter period before its rising edge of cycle n_step, after the falling
        edge before it, so that the moved edges keep their order for either sign."""
        return (self.n_step - 0.25) * self.period + self.ref_delay

    @property
    def tstop(self):
        return self.n_cycles * self.period

    def params(self):
        """The measurement's parameters (written to the run folder by the bench)."""
        return {"period": self.period, "t_release": self.t_release, "t_step": self.t_step,
                "step_s": self.step_s, "tstop": self.tstop, "ref_delay": self.ref_delay}


def deck_ic(d):
    """The .ic card of a deck: vctl at its preset and, where the deck carries them (d.pump_ic), the pump's own nets
    at their levels (xdut.xcp.NET): the pump's parked operating point at the preset, where its servos stand once the
    pump has run parked, so that the pump is released from its working state, not from 0 V."""
    cards = [f"v(xdut.vctl) = {d.vctl0:.6f}"]
    for net, v in sorted((d.pump_ic or {}).items()):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and -0.1 < v < 1.0):
            raise MeasError(f"the pump's start level of {net} is not a voltage: {v!r}")
        cards.append(f"v(xdut.xcp.{net}) = {v:.6f}")
    return ".ic " + " ".join(cards)


def step_deck(d):
    """The body of the step deck (run_deck adds the header, the cells and the levels above)."""
    if not d.n_release < d.n_step < d.n_cycles:
        raise MeasError("the deck needs n_release < n_step < n_cycles")
    b = _bits(d.band)
    i = _bits(d.icp)
    pts = ref_pwl_points(d.period, d.n_cycles + 1, d.n_step, d.step_s, delay=d.ref_delay)
    T = d.period
    e_ps = EDGE * 1e12
    rel = d.t_release
    lines = [
        f"* patap step: the whole macro patap_top on transistors, band {d.band}, pump code {d.icp}, vctl preset "
        f"{d.vctl0:.4f} V, reference step {d.step_s * 1e12:+.1f} ps at {d.t_step * 1e9:.4f} ns, the reference's "
        f"source {d.ref_delay * 1e12:.3f} ps after the clock's",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "* the line's clock: two pulse sources with 15 ps edges, each through 100 ohm into a kit buffer on vddb",
        f"vckp ckp_s 0 pulse(0 {{vdd}} 0 {e_ps:.3f}p {e_ps:.3f}p {T / 2 * 1e12 - e_ps:.3f}p {T * 1e12:.3f}p)",
        f"vckn ckn_s 0 pulse({{vdd}} 0 0 {e_ps:.3f}p {e_ps:.3f}p {T / 2 * 1e12 - e_ps:.3f}p {T * 1e12:.3f}p)",
        f"rckp ckp_s ckp_r {R_SOURCE:g}",
        f"rckn ckn_s ckn_r {R_SOURCE:g}",
        "xdrvp 0 vddb ckp_r ck_p BUFx4_ASAP7_75t_R",
        "xdrvn 0 vddb ckn_r ck_n BUFx4_ASAP7_75t_R",
        "* the PFD's reference pref (phb0 in patap): a PWL source with the clock's edges, ref_delay later, moved by",
        "* the step from the step time on, through 100 ohm into a kit buffer on vddb, then an IP phase_buf loaded",
        "* like phb0 (20 fF, a sampler_load, {cwire}; the PFD's input is the macro's)",
        _pwl_text(pts, "vpref", "pref_s", invert=False),
        f"rpref pref_s pref_r {R_SOURCE:g}",
        "xdrvr 0 vddb pref_r pref_a BUFx4_ASAP7_75t_R",
        "xbpref pref_a pref vdd 0 phase_buf",
        f"cpref pref 0 {PREF_LOAD_F * 1e15:g}f",
        "xslpref pref vdd 0 sampler_load",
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
        "* the macro: the samplers' reference input on the clock (as in patap), the PFD's reference on pref",
        "xdut ck_p ck_n ck_p ck_n pref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7",
        "+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 cp_en lf_rst en rstb smp0 smp1 smp2 smp3 clk_div iref vdd 0",
        "+ patap_top",
        "* the lanes' loads (20 fF on every phase, unscaled) and the divider's 5 fF",
    ]
    lines += [f"cph{k} ph{k} 0 20f" for k in range(8)]
    lines += [f"cphb{k} phb{k} 0 20f" for k in range(8)]
    lines += ["cdiv clk_div 0 5f", "* the wire load of the bench's own nets"]
    own = ["ck_p", "ck_n", "pref_a", "pref"] + [f"ph{k}" for k in range(8)] + [f"phb{k}" for k in range(8)] \
        + ["clk_div"]
    lines += [f"cw_{n} {n} 0 {{cwire}}" for n in own]
    if d.force is None:
        lines += [
            "* vctl starts at the preset (the model's lock point); the kit buffers do not solve an operating point,",
            "* so the run starts from 0 V (uic) and the pump waits for the release; the pump's own nets, where given,",
            "* start at its parked operating point at the preset (its servos' working state)",
            deck_ic(d),
        ]
    else:
        pts = " ".join(f"{t * 1e12:.3f}p {v:.6f}" for t, v in d.force)
        lines += [
            "* vctl forced by an ideal source (the loop opened at vctl) from the release on: its current is the",
            "* charge that the line, C1, the pump and the preset switch take, and the pump's net charge each cycle.",
            "* Until the release vctl floats from its .ic as in the step decks (a switch of 1 ohm / 1e15 ohm)",
            deck_ic(d),
            f"vforce vfrc 0 pwl({pts})",
            "sforce xdut.vctl vfrc swon 0 swforce",
            f"vswon swon 0 pwl(0 0 {rel * 1e12:.3f}p 0 {rel * 1e12 + e_ps:.3f}p 1)",
            ".model swforce sw(vt=0.5 vh=0 ron=1 roff=1e15)",
        ]
    lines += [".options method=trap" + (" klu" if d.klu else ""), ".control"]
    lines += [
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
    ]
    if d.force is None:
        lines += [f"wrdata {d.out} v(pref) v(xdut.fb) v(xdut.vctl) v(phb0)"]
    else:
        lines += ["let ivf = i(vforce)", f"wrdata {d.out} v(pref) v(xdut.fb) v(xdut.vctl) v(phb0) ivf"]
    lines += [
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
    Returns (bound on agree_pct, bound on t (s)); MeasError where the run's end does not bound it above t_model.
    The bench prints the bound as agree_pct, flagged as a bound (sign_figure)."""
    t_min = (err.n - 1 - err.k_hi) * period
    if not t_min > t_model > 0:
        raise MeasError(f"the transistors' response did not fall to 10 % within the run, and the run's end "
                        f"({t_min * 1e9:.3f} ns after its 90 %) does not exceed the model's {t_model * 1e9:.3f} ns: "
                        "no bound on the agreement")
    return (1.0 - t_model / t_min) * 100.0, t_min


def settle_cycles(y, k_loop, frac, n_tau, tail, late):
    """Cycles after the step that a stepped run lasts: until the model's response y (normalised, y[0] the step's
    cycle) has fallen to frac of the step (its first fall to frac after its 90 % crossing, linear between cycles)
    and n_tau loop time constants, n_tau / K cycles (K, the model's loop constant per cycle), have passed, whichever
    comes later, rounded up, plus tail (the cycle that a crossing interpolates to, the fb edge that the pairing
    drops at a run's end) and late (cycles by which the transistors' response may lag the model's). MeasError for a
    K outside 0 .. 1, a frac outside 0 .. 0.1 (the run must carry the model past its own 10 % crossing), an n_tau
    that is not positive, a garbled response, or one that never falls to frac within its cycles."""
    if not (isinstance(k_loop, (int, float)) and 0 < k_loop < 1):
        raise MeasError(f"the model's loop constant {k_loop!r}: 0 < K < 1 a cycle expected")
    if not 0 < frac < LO:
        raise MeasError(f"the settling fraction {frac!r}: 0 .. {LO} expected")
    if not n_tau > 0:
        raise MeasError(f"the loop time constants to run {n_tau!r}: a positive number expected")
    try:
        _, k_frac = crossing_time_90_10(y, HI, frac)
    except NotReached as exc:
        raise MeasError(f"the model's response never falls to {frac:g} of the step within its {exc.n} cycles "
                        f"(last {exc.y_last:.3f}): no settled end to run to") from None
    return int(math.ceil(max(k_frac, n_tau / k_loop))) + int(tail) + int(late)


def sign_figure(t_model, resp, period, what="the step"):
    """(agree, is_bound, t_tran) for one sign: agree_pct(t_model, t_tran) where the transistors' response (resp: a
    TwinResponse) falls to 10 % within the run; where it does not, the lower bound that the run's end gives
    (agree_lower_bound: t_tran is then the bound on the 90-10 time), flagged as a bound whatever its value. MeasError
    where the model gives no time, the response gives neither a time nor a bound, or the run's end gives no bound
    (it does not reach past the model's 90-10 time)."""
    if t_model is None:
        raise MeasError(f"the model's response to {what} does not fall to 10 %: no time to compare")
    if resp.t90_10 is not None:
        return agree_pct(t_model, resp.t90_10), False, resp.t90_10
    if resp.short is None:
        raise MeasError(f"the transistors' response to {what} gives no 90-10 time and no bound")
    bound, t_min = agree_lower_bound(t_model, resp.short, period)
    return bound, True, t_min


def worst_decided(per_sign):
    """(sign, agree, is_bound) of {sign: (agree, is_bound)}: the larger agree (the row's worse sign), and whether
    the result is a lower bound, which it is where any sign is a bound (that sign's figure may be larger still).
    MeasError where there is none."""
    if not per_sign:
        raise MeasError("no sign of the step was compared")
    tag = max(per_sign, key=lambda s: per_sign[s][0])
    return tag, float(per_sign[tag][0]), any(bool(v[1]) for v in per_sign.values())


def sign_agreement(t_model, t_tran, what="the step"):
    """agree_pct(t_model, t_tran) for one sign of the step. MeasError where the model or the transistors give no
    90-10 time (a response that did not fall to 10 % within the run leaves the figure undecided)."""
    if t_model is None:
        raise MeasError(f"the model's response to {what} does not fall to 10 %: no time to compare")
    if t_tran is None:
        raise MeasError(f"the transistors' response to {what} gives no 90-10 time within the run: the figure is "
                        "undecided")
    return agree_pct(t_model, t_tran)


def worst_agreement(per_sign):
    """(sign, agree) of the larger agreement figure among {sign: agree}. MeasError where there is none."""
    if not per_sign:
        raise MeasError("no sign of the step was compared")
    tag = max(per_sign, key=lambda s: per_sign[s])
    return tag, per_sign[tag]


def crossing_time_90_10(y, hi=HI, lo=LO):
    """(k_hi, k_lo): the cycle (fractional, linear between cycles) at which y first falls to hi, and the first
    after it at which y falls to lo. y[0] is the cycle of the step. Raises MeasError when y[0] is not above hi,
    or y never falls to hi, and NotReached when it never falls to lo."""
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
                         f"(last cycle {y[-1]:.3f})")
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
class Cycles:
    """One run's cycles from the release on: each cycle's pref edge t_ref (s) and error e (s); k0, the step's
    cycle (None in the twin, which has no step); the step that the deck gave and the one seen on the reference."""
    t_ref: np.ndarray
    e: np.ndarray
    k0: object
    step_s: float
    step_seen_s: float = 0.0


def _param(params, name):
    if name not in params:
        raise MeasError(f"step parameters have no {name}")
    return float(params[name])


def run_cycles(waves, params, step_s, hyst_frac=HYST_FRAC):
    """The per-cycle error of one run and where its step is (see the module text). step_s: the step of this run
    (0 for the twin). waves: {"time", "pref", "fb", ...}; params: vdd, period, t_release, t_step, tstop."""
    for n in ("time", "pref", "fb"):
        if n not in waves:
            raise MeasError(f"no waveform {n}")
    vdd = _param(params, "vdd")
    period = _param(params, "period")
    t_release = _param(params, "t_release")
    t_step = _param(params, "t_step")
    tstop = _param(params, "tstop")
    step_s = float(step_s)
    if not vdd > 0 or not period > 0:
        raise MeasError("step parameters: vdd and period must be positive")
    t = np.asarray(waves["time"], dtype=float)
    if t.size < 2:
        raise MeasError("fewer than two time samples")
    if t[-1] < tstop - (t[-1] - t[-2]) * (1 + 1e-6):
        raise MeasError(f"the run ended at {t[-1] * 1e9:.4f} ns, short of tstop = {tstop * 1e9:.4f} ns")
    level, hyst = vdd / 2, hyst_frac * vdd
    r = crossings(t, waves["pref"], level, rising=True, hyst=hyst)
    f = crossings(t, waves["fb"], level, rising=True, hyst=hyst)
    r = r[r >= t_release - 2 * period]
    f = f[f >= t_release - period / 2]
    if r.size < 4 or f.size < 4:
        raise MeasError(f"{r.size} pref and {f.size} fb rising edges after the release: too few")
    pe = phase_errors(r, f, period, t_end=float(t[-1]))
    spacing = np.diff(r)
    judged = np.nonzero(r[:-1] >= t_release)[0]      # spacings from the release on (the start-up is not judged)
    j0, seen = None, 0.0
    if step_s != 0:
        # the step's pref edge: the one whose spacing from the edge before it is furthest from one period; pref
        # lags its source by the path's delay (kit buffer, phase buffer)
        late = np.nonzero(r[1:] > t_step)[0]
        if late.size == 0:
            raise MeasError(f"no pref edge after the source's step at {t_step * 1e9:.4f} ns")
        j0 = int(late[np.argmax(np.abs(spacing[late] - period))]) + 1
        seen = float(spacing[j0 - 1] - period)
        if abs(seen - step_s) > STEP_TOL * abs(step_s):
            raise MeasError(f"the reference moved by {seen * 1e12:+.2f} ps at most, not by {step_s * 1e12:+.2f} "
                            "ps: the step is not where the deck put it")
        if not t_step < r[j0] < t_step + 2 * period:
            raise MeasError(f"the reference's step comes at {r[j0] * 1e9:.4f} ns, not within two periods after "
                            f"the source's step at {t_step * 1e9:.4f} ns")
        judged = judged[judged != j0 - 1]
    rest = spacing[judged]
    off = np.nonzero(np.abs(rest - period) > SPACING_TOL * period)[0]
    if off.size:
        raise MeasError(f"a pref spacing of {rest[off[0]] * 1e12:.2f} ps"
                        + (" away from the step" if step_s else " in a run without a step")
                        + ": a missing or extra pref edge")
    if step_s == 0 and "step_s" in params and rest.size:
        # a run without a step: no spacing may move by as much as a share STEP_TOL of the bench's step
        worst = float(np.max(np.abs(rest - period)))
        if worst > STEP_TOL * abs(float(params["step_s"])):
            raise MeasError(f"the reference moved by {worst * 1e12:.2f} ps in a run that should have no step")
    k0 = None
    if j0 is not None:
        hit = np.nonzero(pe.ref_index == j0)[0]
        if hit.size != 1:
            raise MeasError(f"the step's pref edge at {r[j0] * 1e9:.4f} ns has no fb edge paired with it")
        k0 = int(hit[0])
    return Cycles(t_ref=np.asarray(pe.t_ref, dtype=float), e=np.asarray(pe.e, dtype=float), k0=k0, step_s=step_s,
                  step_seen_s=seen)


@dataclass
class TwinResponse:
    """One stepped run against its twin: y, the normalised response from the step's cycle on,
    (e_run - e_twin) / (-step_s); pre_max_s, the largest |e_run - e_twin| over the cycles before the step (s);
    n_pre, how many such cycles; t90_10 (s) and k_hi/k_lo (cycles after the step), with t90_10 = k_lo = None and
    short = the NotReached error where y did not fall to 10 % within the run; e_twin_at_step_s, the twin's error
    at the step's cycle; t_ref, the run's pref edges from the step on."""
    y: np.ndarray
    pre_max_s: float
    n_pre: int
    step_s: float
    t90_10: object
    k_hi: object
    k_lo: object
    short: object
    e_twin_at_step_s: float
    t_ref: np.ndarray


def twin_response(run, twin, period, tol=TWIN_TOL):
    """The stepped run less its twin, cycle by cycle (see the module text): each cycle of the run is paired with
    the twin's cycle whose pref edge lies where the run's would be without the step (its own time before the step,
    step_s earlier from the step on), within a quarter period, on consecutive cycles. Before the step the two runs
    are one simulation (the same deck up to the step, at the same time step): they must agree within tol of the
    step at every cycle from the release on, or they are no twins and the function fails. Fails too where the twin
    has a step, the run has none, or the run has fewer than 2 cycles before its step."""
    if run.k0 is None or run.step_s == 0:
        raise MeasError("the stepped run has no step")
    if twin.k0 is not None or twin.step_s != 0:
        raise MeasError("the twin has a step: it must be the same deck without one")
    if run.k0 < 2:
        raise MeasError(f"{run.k0} cycles before the step: the twin check needs at least 2")
    want = run.t_ref - np.where(np.arange(run.t_ref.size) >= run.k0, run.step_s, 0.0)
    j = np.searchsorted(twin.t_ref, want)
    j = np.clip(j, 1, twin.t_ref.size - 1)
    j = np.where(np.abs(twin.t_ref[j - 1] - want) <= np.abs(twin.t_ref[j] - want), j - 1, j)
    ok = np.abs(twin.t_ref[j] - want) <= 0.25 * period
    if not ok[:run.k0 + 1].all():
        raise MeasError("the twin has no cycle where the run has one before or at the step: not the same deck")
    # the run's last cycles may outlast the twin's by one (the pairing drops an fb edge near the run's end)
    last = run.t_ref.size if ok.all() else int(np.nonzero(~ok)[0][0])
    if ok[last:].any():
        raise MeasError("the twin misses a cycle of the run in the middle of the run")
    j = j[:last]
    if np.any(np.diff(j) != 1):
        raise MeasError("the twin's cycles paired with the run's are not consecutive")
    d = run.e[:last] - twin.e[j]
    pre = d[:run.k0]
    pre_max = float(np.max(np.abs(pre)))
    if pre_max > tol * abs(run.step_s):
        raise MeasError(f"before the step the run and its twin differ by up to {pre_max * 1e12:.3f} ps, more than "
                        f"{tol:.0%} of the step: they are not the same simulation up to the step")
    y = d[run.k0:] / (-run.step_s)
    try:
        k_hi, k_lo = crossing_time_90_10(y)
        t, short = (k_lo - k_hi) * period, None
    except NotReached as exc:
        t, k_hi, k_lo, short = None, exc.k_hi, None, exc
    return TwinResponse(y=y, pre_max_s=pre_max, n_pre=int(pre.size), step_s=run.step_s, t90_10=t, k_hi=k_hi,
                        k_lo=k_lo, short=short, e_twin_at_step_s=float(twin.e[j[run.k0]]),
                        t_ref=run.t_ref[run.k0:last])


def pair_response(up, dn):
    """The antisymmetric part of the two signs' responses, (y_up + y_dn) / 2 = (e_up - e_dn) / (-2 step_s) over
    the cycles that both hold: what the two signs share (the large-signal asymmetry) cancels. MeasError unless
    the steps are equal and opposite."""
    if not np.isclose(up.step_s, -dn.step_s, rtol=1e-9, atol=0):
        raise MeasError(f"the pair's steps are {up.step_s * 1e12:+.2f} and {dn.step_s * 1e12:+.2f} ps: "
                        "not a step and its mirror")
    n = min(up.y.size, dn.y.size)
    return 0.5 * (up.y[:n] + dn.y[:n])


def t90_10(y, period):
    """The 90 % -> 10 % time of a normalised response (s) and its two crossings (cycles)."""
    k_hi, k_lo = crossing_time_90_10(y)
    return (k_lo - k_hi) * period, k_hi, k_lo


def agree_pct(t_model, t_tran):
    """|t_model - t_tran| / t_tran x 100. Raises MeasError for a non-positive time."""
    if t_tran is None or t_model is None or not t_tran > 0 or not t_model > 0:
        raise MeasError(f"90-10 times must be positive (model {t_model}, transistors {t_tran})")
    return abs(t_model - t_tran) / t_tran * 100.0


@dataclass
class TwinResult:
    """What analyse_twin found: per sign ("up": +step_s, "dn": -step_s) its TwinResponse; the twin's cycles;
    pair, the antisymmetric part (pair_response), its 90-10 time t90_10_pair (None where it does not fall to
    10 %) and the fit (K, A, c) of fit_gain on it (None where it does not fit)."""
    signs: dict
    twin: Cycles
    period: float
    pair: np.ndarray
    t90_10_pair: object
    fit_pair: object


def analyse_twin(waves_twin, waves_up, waves_dn, params, tol=TWIN_TOL):
    """The transistor loop's response to each sign of the step (see the module text). params: vdd, period,
    t_release, t_step, step_s (of the up run; the dn run has -step_s, the twin none), tstop, and where the runs
    differ in length tstop_twin, tstop_up and tstop_dn (each run's own; the twin at least as long as either)."""
    period = _param(params, "period")
    step_s = _param(params, "step_s")
    if step_s == 0:
        raise MeasError("step parameters: step_s must be non-zero")
    def own(tag):
        # each run's own end where the runs differ in length (tstop_twin, tstop_up, tstop_dn), else tstop
        key = f"tstop_{tag}"
        return dict(params, tstop=_param(params, key)) if key in params else params

    twin = run_cycles(waves_twin, own("twin"), 0.0)
    signs = {}
    for tag, w, s in (("up", waves_up, step_s), ("dn", waves_dn, -step_s)):
        try:
            signs[tag] = twin_response(run_cycles(w, own(tag), s), twin, period, tol=tol)
        except MeasError as exc:
            raise MeasError(f"the {s * 1e12:+.0f} ps run: {exc}") from None
    pair = pair_response(signs["up"], signs["dn"])
    try:
        t_pair = t90_10(pair, period)[0]
    except MeasError:
        t_pair = None
    try:
        fit = fit_gain(pair)
    except MeasError:
        fit = None
    return TwinResult(signs=signs, twin=twin, period=period, pair=pair, t90_10_pair=t_pair, fit_pair=fit)


# ------------------------------------------------------------------------------ the loop's factors at the lock point

def factor_force(v_lock, period, dv=FACTOR_DV):
    """The PWL points of the loop-factor deck's vctl source: v_lock - dv, up to v_lock + dv at the start of cycle
    FACTOR_UP, back to v_lock - dv at the start of cycle FACTOR_DN, each ramp FACTOR_RAMP periods long."""
    if not 0 < dv < 0.1 or not 0 < v_lock - dv or not v_lock + dv < 1.0:
        raise MeasError(f"loop factors: vctl {v_lock} +- {dv} V lies outside 0 .. 1 V")
    lo, hi = v_lock - dv, v_lock + dv
    a, b, r = FACTOR_UP * period, FACTOR_DN * period, FACTOR_RAMP * period
    return [(0.0, lo), (a, lo), (a + r, hi), (b, hi), (b + r, lo), ((FACTOR_CYCLES + 1) * period, lo)]


def factor_deck(band, icp, v_lock, period, tstep, out="factors.txt", klu=False, n_release=9, ref_delay=0.0,
                pump_ic=None):
    """The loop-factor deck: the step deck's macro and sources, no step, vctl floating from its .ic (v_lock) up
    to the release, as in the step decks, and forced from then on (factor_force); the reference's source ref_delay
    after the clock's, as in the step decks."""
    return StepDeck(band=band, icp=icp, vctl0=v_lock, step_s=0.0, period=period, n_release=n_release,
                    n_step=FACTOR_CYCLES - 1, n_cycles=FACTOR_CYCLES, tstep=tstep, out=out, klu=klu,
                    force=factor_force(v_lock, period), ref_delay=ref_delay, pump_ic=pump_ic)


def align_deck(band, icp, v_lock, period, tstep, out="align.txt", klu=False, pump_ic=None):
    """The reference's alignment deck: the step deck's macro and sources, no step, the reference's source at the
    clock's timing (ref_delay 0), vctl forced to v_lock from the end of the first period (the force switch closes
    there, and the pump is released there too, which the forced vctl makes no matter), ALIGN_CYCLES long."""
    end = (ALIGN_CYCLES + 1) * period
    return StepDeck(band=band, icp=icp, vctl0=v_lock, step_s=0.0, period=period, n_release=1,
                    n_step=ALIGN_CYCLES - 1, n_cycles=ALIGN_CYCLES, tstep=tstep, out=out, klu=klu,
                    force=[(0.0, v_lock), (end, v_lock)], pump_ic=pump_ic)


def pref_offset(waves, vdd, period, t_from, t_to, settle_tol=None, hyst_frac=HYST_FRAC):
    """The mean over pref's rising edges in [t_from, t_to] of the nearest rising edge of phb0 less the pref edge
    (s): how much later the reference's source must come for pref to meet phb0 there (negative: earlier).
    settle_tol: the offsets may spread by at most this (None: not checked). MeasError on a missing signal, fewer
    than two pref edges in the window, a pref edge with no phb0 edge within a third of a period, or a spread over
    settle_tol (the deck had not settled)."""
    for n in ("time", "pref", "phb0"):
        if n not in waves:
            raise MeasError(f"pref offset: no waveform {n}")
    t = np.asarray(waves["time"], dtype=float)
    hyst = hyst_frac * vdd
    r = crossings(t, waves["pref"], vdd / 2, rising=True, hyst=hyst)
    q = crossings(t, waves["phb0"], vdd / 2, rising=True, hyst=hyst)
    r = r[(r >= t_from) & (r <= t_to)]
    if r.size < 2 or q.size == 0:
        raise MeasError(f"pref offset: {r.size} pref edges between {t_from * 1e9:.4f} and {t_to * 1e9:.4f} ns and "
                        f"{q.size} phb0 edges: too few")
    d = np.array([q[int(np.argmin(np.abs(q - x)))] - x for x in r])
    far = np.nonzero(np.abs(d) > period / 3)[0]
    if far.size:
        raise MeasError(f"pref offset: the pref edge at {r[far[0]] * 1e9:.4f} ns has no phb0 edge within a third of "
                        "a period")
    if settle_tol is not None and float(np.ptp(d)) > settle_tol:
        raise MeasError(f"pref offset: phb0 less pref moves by {np.ptp(d) * 1e12:.3f} ps over the window, more than "
                        f"{settle_tol * 1e12:.2f} ps: not settled")
    return float(np.mean(d))


def align_delay(waves, vdd, period):
    """The reference's source delay (s, 0 .. one period) from the alignment deck's waves: pref_offset over its last
    ALIGN_N cycles (within ALIGN_TOL), taken modulo the period (a periodic drive: a source one period later is the
    same drive after the start)."""
    t_end = ALIGN_CYCLES * period - period / 2     # each pref edge's phb0 edge inside the run
    off = pref_offset(waves, vdd, period, t_end - ALIGN_N * period, t_end, settle_tol=ALIGN_TOL)
    return float(np.mod(off, period)), off


def _window_charge(t, i_in, a, b):
    """The charge (C) that i_in (A, sampled at t) delivers over a .. b (trapezoids, the ends interpolated)."""
    inner = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inner], [b]))
    ii = np.concatenate(([np.interp(a, t, i_in)], i_in[inner], [np.interp(b, t, i_in)]))
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def loop_factors(waves, vdd, period, v_lock, dv=FACTOR_DV, hyst_frac=HYST_FRAC):
    """The loop's three factors at a lock point, from the loop-factor deck (the macro with vctl forced to
    v_lock - dv, v_lock + dv, v_lock - dv; the pump running at its code):
      e over each plateau's FACTOR_N comparisons (from cycles FACTOR_LO1, FACTOR_HI, FACTOR_LO2 on: those whose
      cycle, the period centred on the pref edge, starts there; the last one's cycle must end before the next
      ramp) and the charge that the source delivers into vctl each cycle there (q_in, the integral of
      -i(vforce) over those whole cycles, over their number: one period of the divider's pattern). The two low plateaus are averaged, so that a drift of the circuit that is
      linear in time cancels;
      K_DL = -(e_hi - e_lo) / (2 dv): the line's gain in the macro (the buffered last tap against the driven
      reference pref, which no stage on vctl delays: the input stage xin's gain and the line's eight stages');
      K_PD = (q_pump_hi - q_pump_lo) / (e_hi - e_lo), q_pump = -q_in: the pump's net charge per cycle per second
      of the error, at that code and vctl, with what else on vctl draws charge as vctl moves;
      C = (Q_up - Q_dn) / (4 dv): Q, the source's charge over a ramp's window (the two cycles from the end of
      the last comparison's cycle before the ramp at FACTOR_UP, and the same at FACTOR_DN) plus the pump's
      charge of the two comparisons in it (q_pump of the low
      plateau + K_PD x each fb edge's error less e_lo): the whole capacitance on vctl (C1, the line's and the
      samplers' reference stage's fine tune, the pump's output, the preset switch, the wires);
      K = K_PD K_DL / C.
    waves: time, pref, fb, ivf. MeasError on missing signals, a run short of its plateaus, or a factor that is
    not positive."""
    for n in ("time", "pref", "fb", "ivf"):
        if n not in waves:
            raise MeasError(f"loop factors: no waveform {n}")
    t = np.asarray(waves["time"], dtype=float)
    if t.size < 10 or t[-1] < FACTOR_CYCLES * period * (1 - 1e-6):
        raise MeasError(f"loop factors: the run ends at {t[-1] * 1e9:.3f} ns, short of "
                        f"{FACTOR_CYCLES * period * 1e9:.3f} ns")
    hyst = hyst_frac * vdd
    r = crossings(t, waves["pref"], vdd / 2, rising=True, hyst=hyst)
    f = crossings(t, waves["fb"], vdd / 2, rising=True, hyst=hyst)
    r = r[r >= (FACTOR_LO1 - 2) * period]
    f = f[f >= (FACTOR_LO1 - 1) * period]
    if r.size < 4 or f.size < 4:
        raise MeasError(f"loop factors: {r.size} pref and {f.size} fb edges on the plateaus: too few")
    pe = phase_errors(r, f, period, t_end=float(t[-1]))
    tr = np.asarray(pe.t_ref, dtype=float)
    i_in = -np.asarray(waves["ivf"], dtype=float)
    # each comparison's cycle is the period centred on its pref edge: the pump's pulses (from the earlier edge to
    # the PFD's reset) lie well inside it, wherever the reference's path puts the edges against the sources
    e, q = {}, {}
    for name, a, b in (("lo1", FACTOR_LO1, FACTOR_UP), ("hi", FACTOR_HI, FACTOR_DN), ("lo2", FACTOR_LO2, FACTOR_CYCLES)):
        sel = np.nonzero(tr - period / 2 >= a * period - 1e-15)[0][:FACTOR_N]
        if sel.size < FACTOR_N or tr[sel[-1]] + period / 2 > b * period + 1e-15:
            raise MeasError(f"loop factors: the plateau {name} has not {FACTOR_N} comparisons between cycles {a} and "
                            f"{b}")
        e[name] = float(np.mean(pe.e[sel]))
        q[name] = _window_charge(t, i_in, tr[sel[0]] - period / 2, tr[sel[-1]] + period / 2) / sel.size
    e_lo = 0.5 * (e["lo1"] + e["lo2"])
    q_lo = 0.5 * (q["lo1"] + q["lo2"])
    de = e["hi"] - e_lo
    k_dl = -de / (2 * dv)
    k_pd = (-q["hi"] + q_lo) / de if de != 0 else math.nan
    # the ramps: the source's charge over two whole cycles from the last comparison's cycle end before the ramp
    # plus the pump's charge of the two comparisons in them (each one's error, on the line through the low
    # plateau at K_PD) is C dv
    q_p_lo = -q_lo

    def ramp_charge(a):
        before = np.nonzero(tr + period / 2 <= a * period + 1e-15)[0]
        if before.size == 0 or before[-1] + 2 >= tr.size:
            raise MeasError(f"loop factors: no two comparisons after the ramp at cycle {a}")
        j = int(before[-1])
        t0 = tr[j] + period / 2
        sel = pe.e[j + 1:j + 3]
        if not (t0 < tr[j + 1] < tr[j + 2] < t0 + 2 * period):
            raise MeasError(f"loop factors: the comparisons after the ramp at cycle {a} are not one a period")
        pump = float(np.sum(q_p_lo + k_pd * (sel - e_lo)))
        return _window_charge(t, i_in, t0, t0 + 2 * period) + pump

    c = (ramp_charge(FACTOR_UP) - ramp_charge(FACTOR_DN)) / (4 * dv)
    for name, val in (("K_DL", k_dl), ("K_PD", k_pd), ("C", c)):
        if not (math.isfinite(val) and val > 0):
            raise MeasError(f"loop factors: {name} = {val!r} is not positive (e {e}, q_in {q})")
    return {"kdl_s_per_v": k_dl, "kpd_c_per_s": k_pd, "c_f": c, "k": k_pd * k_dl / c, "e_s": e, "q_in_c": q,
            "drift_s": e["lo2"] - e["lo1"]}


def first_order_response(k, n):
    """The sampled first-order loop's error after a unit step of the reference: (1 - K)^k, k = 0 .. n-1
    (what 1 - H(z) of model.loop gives; here for the tests and the plot's reference line)."""
    if not 0 < k < 2:
        raise MeasError(f"K = {k}: outside 0 < K < 2")
    return (1.0 - k) ** np.arange(int(n), dtype=float)


def read_run(folder, name, signals=SIGNALS):
    """read_waves of folder/name.txt for signals (SIGNALS; the loop-factor deck adds ivf, the alignment phb0)."""
    import os
    from meas.io import read_waves
    return read_waves(os.path.join(folder, f"{name}.txt"), signals)


# ---------------------------------------------------------------------------------------------------- the plot

def plot_step(result, curves, path, title="step response"):
    """Write a PNG: each sign's response, the stepped run less its twin (transistors, per cycle; result: a
    TwinResult), and the model's curves (curves: [(label, y per cycle from the step)] or [(label, y, (line style,
    colour))]), against the time after the step (ns), with the 90 % and 10 % levels."""
    import os
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    T = result.period
    fig, ax = plt.subplots(1, 1, figsize=(6.4, 4.0), dpi=100)
    runs = [(f"transistors, {r.step_s * 1e12:+.0f} ps", r, r.t90_10, c)
            for r, c in ((result.signs["up"], "C0"), (result.signs["dn"], "C3"))]
    n = max(r.y.size for _, r, _, _ in runs)
    for label, run, t, color in runs:
        y = run.y[:n]
        if t is not None:
            t_txt = f"{t * 1e9:.2f} ns"
        elif run.short is not None:
            t_txt = f"at least {(run.short.n - 1 - run.short.k_hi) * T * 1e9:.2f} ns: not at 10 % at the run's end"
        else:
            t_txt = "not reached"
        ax.plot(np.arange(y.size) * T * 1e9, y, ".", ms=3, color=color, label=f"{label} (90-10 {t_txt})")
    styles = ["-", "--", ":"]
    for i, curve in enumerate(curves):
        label, y = curve[0], np.asarray(curve[1], dtype=float)[:n]
        ls, color = curve[2] if len(curve) > 2 else (styles[i % 3], ["C0", "C3", "0.3"][i % 3])
        ax.plot(np.arange(y.size) * T * 1e9, y, ls, lw=1.1, color=color, label=label)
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
