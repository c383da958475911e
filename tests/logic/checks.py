"""The logic bench's measurements and verdicts, in plain Python (no simulator): used by the cocotb bench
(tests/logic/test_patap_ctrl.py) and by benches/logic.py, tested by tests/test_logic.py.

Names: a trace is the list of per-clk records that the bench keeps, one dict per clk with at least
  clk (count from the release of rst_n, 1 = the first rising edge after it), status (the STATUS word read at that
  edge), err_s (the plant's time error less its offset at the end of that clk's 8 reference cycles, or None while
  the pump is off).
"""
from __future__ import annotations

import json
import math
import os

CYCLES_PER_CLK = 8

# STATUS (register 1) fields, as patap_ctrl.sv's header gives them
ST_LOCKED = 1 << 0
ST_LOL = 1 << 1
ST_FALSE = 1 << 2
ST_CAL_FAIL = 1 << 3
S_OFF, S_BIAS, S_SEARCH, S_TRIM, S_RELEASE, S_WAIT_LOCK, S_LOCKED, S_FAIL = range(8)
# BAND/TRIM (register 2) fields
BT_FAIL_HI = 1 << 8
BT_FAIL_LO = 1 << 9
BT_END = 1 << 10          # the last search ended on an end code (15 short or 0 long at vmid)

FIGURES = ("failures", "cases", "out_of_range_flagged", "lock_time_us")


class BenchError(RuntimeError):
    """The bench could not run or its results can't be read: never a pass, never a zero."""


def status_fields(word):
    """The STATUS word as a dict (locked, loss_of_lock, false_lock, cal_fail, state, band, trim)."""
    if not isinstance(word, int) or not 0 <= word < 1 << 16:
        raise BenchError(f"STATUS word {word!r} is not a 16-bit value")
    return {
        "locked": word & 1, "loss_of_lock": (word >> 1) & 1, "false_lock": (word >> 2) & 1,
        "cal_fail": (word >> 3) & 1, "state": (word >> 4) & 15, "band": (word >> 8) & 15, "trim": (word >> 12) & 15,
    }


def clk_period_s(f_in_hz):
    return CYCLES_PER_CLK / f_in_hz


def search_outcomes(params, f_in_hz, aperture_s=0.0, tau8_s=0.0):
    """Every end that patap_ctrl's band search can reach at this rate, with the line at vmid: a band code, 'hi'
    (it ends on code 0 with band 0 longer than a period at vmid) or 'lo' (on code 15, band 15 shorter). At 'lo' and
    'hi' the logic releases the loop on that end code all the same and the lock decides (released_band). A trial
    whose reads all lie in the lock window (2T/3 < D < 4T/3) is long where most reads have t8 = 0; t8 decides at
    D8 = T - tau8_s (its time offset at the sampler; tau8_s = 0 the ideal plant) and its timing at the sampler is
    D - D8, so a sampler of aperture aperture_s reads either way within |D - D8| < aperture_s, long above, short
    below. Outside the window the trial is long where any read has t2 | t4, which is D > T there (far from every
    decision edge but the window's own, where both rules agree: long near 4T/3, short near 2T/3).
    The search: successive approximation over 4 bits, MSB first, a long trial clearing its bit; code 0 is tried
    once more (long: 'hi'); code 15 with its trial short is 'lo'."""
    t = 1.0 / f_in_hz
    d8 = t - tau8_s
    d = [params.delay(b, params.vmid_v) for b in range(16)]
    if any(b <= a for a, b in zip(d, d[1:])):
        raise BenchError("the delay at vmid does not rise with the band code: the search's premise fails")

    def reads(code):
        out = []
        if d[code] > d8 - aperture_s or d[code] >= d8:     # D = D8 exactly counts long
            out.append(True)
        if d[code] < d8 + aperture_s:
            out.append(False)
        return out

    ends = set()

    def walk(code, bit):
        trial = code | (1 << bit)
        for long_line in reads(trial):
            kept = code if long_line else trial
            if bit > 0:
                walk(kept, bit - 1)
            elif kept == 15:
                ends.add("lo")
            elif kept == 0:
                for long0 in reads(0):
                    ends.add("hi" if long0 else 0)
            else:
                ends.add(kept)

    walk(0, 3)
    return ends


def expected_band(params, f_in_hz, aperture_s=0.0, tau8_s=0.0):
    """(strict, acceptable): strict is the search's end with no trial within the aperture (the largest code whose
    delay at vmid is below t8's decision D8 = T - tau8_s, or 'hi' / 'lo'), acceptable every end it can reach
    (search_outcomes)."""
    strict = search_outcomes(params, f_in_hz, 0.0, tau8_s)
    if len(strict) != 1:
        raise BenchError(f"the band search has no single end at {f_in_hz / 1e9:.3f} GHz: {strict}")
    return next(iter(strict)), search_outcomes(params, f_in_hz, aperture_s, tau8_s)


def released_band(params, f_in_hz, end):
    """What a search end leads to: a band code as it is; 'lo' -> 15 and 'hi' -> 0 where that end band's fine tune
    reaches the period (the release on the end code locks), else 'lo' / 'hi' (the lock detector gives up:
    calibration failed, rate too low / too high)."""
    if isinstance(end, int):
        return end
    band = {"lo": 15, "hi": 0}[end]
    return band if params.lock_vctl(band, 1.0 / f_in_hz) is not None else end


def end_code_rate(params, side, aperture_s, guard_s=2e-12):
    """A rate at which the search ends on an end code whatever its samplers read ('lo': band 15 shorter than T at
    vmid by over 2 aperture_s + guard_s; 'hi': band 0 longer by as much) and that end band's fine tune reaches T
    with the same room to spare (the release on it locks): the middle of that span, to 10 MHz. None where the span
    is empty."""
    lo, hi = params.vctl_range()
    room = 2 * aperture_s + guard_s
    if side == "lo":
        a, b = params.delay(15, params.vmid_v) + room, params.delay(15, lo) - room
    elif side == "hi":
        a, b = params.delay(0, hi) + room, params.delay(0, params.vmid_v) - room
    else:
        raise BenchError(f"side {side!r}: 'lo' or 'hi'")
    if not a < b:
        return None
    f = round(2.0 / (a + b) / 1e7) * 1e7
    return f if a < 1.0 / f < b else None


def reachable_bands(params, f_in_hz):
    """Bands whose usable fine-tune range reaches one period at this rate."""
    return [b for b in range(16) if params.lock_vctl(b, 1.0 / f_in_hz) is not None]


def widest_vctl_range(params):
    """The widest vctl range that the plant may rail at: the union of the pump's compliance over the codes whose
    own range was measured (the plant clips vctl to the range of the code in use), within the delay table; the
    codes' overlap (Params.vctl_range()) where no code's range was measured."""
    ranges = [tuple(r) for r in (params.compliance_v or {}).values()]
    if not ranges:
        return params.vctl_range()
    lo = max(min(r[0] for r in ranges), params.vctl_v[0])
    hi = min(max(r[1] for r in ranges), params.vctl_v[-1])
    return lo, hi


def out_of_range_rates(params, margin=0.05, aperture_s=0.0, guard_s=2e-12, rail="widest"):
    """(f_low, f_high): input rates that no band reaches and at which the calibration fails whatever the samplers
    read: each beyond the reach of the slowest / fastest band's whole fine-tune range by `margin`, and by the
    samplers' ambiguity there (2 aperture_s, see search_outcomes) plus guard_s: the search ends on the end code
    and releases the loop on it, and the line, railed at the end of its fine tune, must stay clear of the aperture
    of tap 4 at D = T, or the lock detector would read it across one period (patap_lock_det). The rail is the
    widest range that any trim code's compliance gives (widest_vctl_range; rail="overlap": the codes' overlap,
    Params.vctl_range(), the rule before, under which the line at the end code's own wider compliance could rail
    inside the aperture). Rounded outwards to 0.1 GHz."""
    if rail not in ("widest", "overlap"):
        raise ValueError(f"rail {rail!r}: 'widest' or 'overlap'")
    lo, hi = widest_vctl_range(params) if rail == "widest" else params.vctl_range()
    t_low = max(params.delay(15, lo) * (1 + margin), params.delay(15, lo) + 2 * aperture_s + guard_s)
    t_high = min(params.delay(0, hi) / (1 + margin), params.delay(0, hi) - 2 * aperture_s - guard_s)
    f_low = math.floor(1e-8 / t_low) / 10 * 1e9
    f_high = math.ceil(1e-8 / t_high) / 10 * 1e9
    return f_low, f_high


def streak_end(trace, since_clk, bad, n, from_clk=None):
    """The first clk that completes n consecutive presented sampler words (a trace record's smp: t2 bit 0 .. t8
    bit 3) with bad(word), or None. The words are counted from the first record after from_clk (default since_clk):
    patap_lock_det's counters run on through a stimulus at since_clk, from the entry into the phase in which they
    count, so a streak that is running at since_clk completes early, and the clk returned may then lie at or before
    since_clk (the line called unlocked before the stimulus)."""
    if not isinstance(n, int) or n < 1:
        raise BenchError(f"streak length {n!r}: a count >= 1 expected")
    start = since_clk if from_clk is None else from_clk
    if start > since_clk:
        raise BenchError(f"streak from clk {start}, after the stimulus at clk {since_clk}")
    run = 0
    for r in trace:
        if r["clk"] <= start:
            continue
        run = run + 1 if bad(r["smp"]) else 0
        if run >= n:
            return r["clk"]
    return None


def out_of_window(word):
    """A sampler word outside the lock window: not (t2, t6) = (0, 1)."""
    return not (not (word & 1) and (word >> 2) & 1)


def first_unlocked_clk(trace, since_clk, n_lol, n_bal, from_clk=None):
    """The earliest clk at which patap_ctrl's tests (doc/blocks.md, Sequence) must call the line unlocked, from the presented words: n_lol
    consecutive words out of the window, or n_bal with t4 = 0, or n_bal with t8 = 0; None where none is complete.
    from_clk: the words counted from there (see streak_end), so that a streak running at since_clk counts whole."""
    ends = [streak_end(trace, since_clk, out_of_window, n_lol, from_clk),
            streak_end(trace, since_clk, lambda w: not (w >> 1) & 1, n_bal, from_clk),
            streak_end(trace, since_clk, lambda w: not (w >> 3) & 1, n_bal, from_clk)]
    ends = [e for e in ends if e is not None]
    return min(ends) if ends else None


def first_locked_clk(trace):
    """The first clk whose STATUS reads locked, or None."""
    for rec in trace:
        if rec["status"] & ST_LOCKED:
            return rec["clk"]
    return None


def lock_time_s(trace, f_in_hz):
    """Release of reset to the first STATUS read that says locked (s), or None."""
    n = first_locked_clk(trace)
    return None if n is None else n * clk_period_s(f_in_hz)


def settle_clk(trace, tol_s=1e-12):
    """The first clk from which |err_s| stays below tol_s to the end of the trace (None if it never does, or if the
    pump never ran). A clk with the pump off (err_s None) counts as unsettled."""
    last_bad = None
    seen = False
    for rec in trace:
        e = rec.get("err_s")
        if e is None or not math.isfinite(e) or abs(e) >= tol_s:
            last_bad = rec["clk"]
        else:
            seen = True
    if not seen:
        return None
    if last_bad is None:
        return trace[0]["clk"]
    if last_bad >= trace[-1]["clk"]:
        return None
    return last_bad + 1


def read_json(path, what, why_missing):
    """A JSON file's content; BenchError where it is missing (why_missing says what that means) or not JSON."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no {what} ({why_missing})")
    try:
        with open(path, encoding="utf-8") as fh:
            return json.load(fh)
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise BenchError(f"{path}: not a {what} ({exc})") from None


def load_results(results_path, min_cases=1):
    """The case records of the results file that the cocotb run wrote. BenchError when the file is missing or
    garbled, the run did not complete, fewer cases ran than were planned, or a case lacks its verdict."""
    data = read_json(results_path, "results file", "the simulation did not run or crashed")
    if not isinstance(data, dict) or data.get("complete") is not True:
        raise BenchError(f"{results_path}: the run did not complete")
    cases = data.get("cases")
    if not isinstance(cases, list) or len(cases) < min_cases:
        raise BenchError(f"{results_path}: {0 if not isinstance(cases, list) else len(cases)} cases, "
                         f"at least {min_cases} expected")
    planned = data.get("planned")
    if not isinstance(planned, int) or planned != len(cases):
        raise BenchError(f"{results_path}: {len(cases)} cases ran of {planned!r} planned")
    for c in cases:
        if not isinstance(c, dict) or not isinstance(c.get("passed"), bool) or "kind" not in c:
            raise BenchError(f"{results_path}: a case without its verdict: {c!r:.120}")
    return cases


def summarise(results_path, min_cases=1):
    """The bench's figures (FIGURES) from the results file (load_results' checks first)."""
    cases = load_results(results_path, min_cases)
    failures = 0
    lock_times = []
    oor = []
    cases = [c for c in cases if not c.get("probe")]     # probes of known limits: printed, never counted
    for c in cases:
        if not c["passed"]:
            failures += 1
        if c["kind"] == "cold_start":
            t = c.get("lock_time_s")
            if not (isinstance(t, (int, float)) and math.isfinite(t) and t > 0):
                # never locked: the simulated span is a lower bound of its lock time
                t = c.get("run_time_s")
                if not (isinstance(t, (int, float)) and math.isfinite(t) and t > 0):
                    raise BenchError(f"{results_path}: cold start {c.get('name')!r} has neither lock time nor span")
            lock_times.append(t)
        if c["kind"] == "out_of_range":
            oor.append(1 if c.get("flagged") is True else 0)
    if not lock_times:
        raise BenchError(f"{results_path}: no cold-start case")
    if not oor:
        raise BenchError(f"{results_path}: no out-of-range case")
    worst = max(lock_times)
    return {
        "failures": failures,
        "cases": len(cases),
        "out_of_range_flagged": 1 if all(oor) else 0,
        "lock_time_us": worst * 1e6,
    }


# ---- the bench's plan: which rates, bands and jumps make each case ------------------------------------------
RATES_HZ = (3.2e9, 4.0e9, 4.8e9)
WINDOW_MARGIN = 0.05      # a rail must lie this far (share of the window's edge) outside the lock window
END_APERTURE_S = 1e-12    # the sampler aperture of the end-code cases


def pfd_range_s(params, f_in_hz):
    from model.plant import Plant
    return Plant(params, f_in_hz).pfd_range_s


def pick_loss_of_lock(params, rates_hz=RATES_HZ, step_hz=0.1e9, span=2.0):
    """(f1, f2): lock at f1 (an end of the rated range), then jump to f2, a rate at which the band locked at f1
    ends railed outside the lock window (2T/3, 4T/3) - so that the samplers must see the loss - and at which the
    search finds a band again. Of the candidates upward from the top rate and downward from the bottom one, the
    jump of the least ratio. None where no rate within a factor `span` qualifies."""
    lo, hi = params.vctl_range()
    best = None
    f1 = min(rates_hz)
    b1 = released_band(params, f1, expected_band(params, f1)[0])
    if isinstance(b1, int):
        d_min = params.delay(b1, hi)             # the fastest the line gets on that band
        f2 = max(rates_hz)
        while f2 <= f1 * span:
            t2 = 1.0 / f2
            b2 = released_band(params, f2, expected_band(params, f2)[0])
            if d_min > (4 / 3) * (1 + WINDOW_MARGIN) * t2 and isinstance(b2, int) and reachable_bands(params, f2):
                best = (f2 / f1, f1, f2)
                break
            f2 += step_hz
    f1 = max(rates_hz)
    b1 = released_band(params, f1, expected_band(params, f1)[0])
    if isinstance(b1, int):
        d_max = params.delay(b1, lo)
        f2 = min(rates_hz)
        while f2 >= f1 / span:
            t2 = 1.0 / f2
            b2 = released_band(params, f2, expected_band(params, f2)[0])
            if d_max < (2 / 3) * (1 - WINDOW_MARGIN) * t2 and isinstance(b2, int) and reachable_bands(params, f2):
                if best is None or f1 / f2 < best[0]:
                    best = (f1 / f2, f1, f2)
                break
            f2 -= step_hz
    return None if best is None else (best[1], round(best[2] / 1e6) * 1e6)


def pick_two_period_band(params, f_in_hz, margin_s=3e-12):
    """A band on which a start at vmid pairs the line with the reference two periods back (D(vmid) beyond 2T less
    the PFD's reset, so the detector's first error exceeds its range) and whose fine-tune range holds 2T + offset;
    of those, the one whose D(vmid) is nearest 2T. None where no band qualifies."""
    t = 1.0 / f_in_hz
    rng = pfd_range_s(params, f_in_hz)
    best = None
    for b in range(16):
        d = params.delay(b, params.vmid_v)
        if d - t <= rng + margin_s:
            continue
        if params.lock_vctl(b, 2 * t + params.offset_s) is None:
            continue
        if best is None or abs(d - 2 * t) < abs(params.delay(best, params.vmid_v) - 2 * t):
            best = b
    return best


def pick_stuck_band(params, f_in_hz, margin_s=3e-12):
    """A band whose whole fine-tune range lies beyond 4T/3 (by the window margin) and whose delay at vmid stays
    within the detector's range (no two-period pairing): the loop pulls it down to its rail, outside the lock
    window. The fastest such band, or None."""
    t = 1.0 / f_in_hz
    rng = pfd_range_s(params, f_in_hz)
    lo, hi = params.vctl_range()
    for b in range(16):
        if params.delay(b, hi) > (4 / 3) * (1 + WINDOW_MARGIN) * t and \
                params.delay(b, lo) - t < rng - margin_s:
            return b
    return None


def pick_zero_pairing_band(params, f_in_hz, margin_s=3e-12):
    """A band on which a zero-period pairing holds (D at vmid short of the PFD's range T - t_reset, by margin_s)
    and whose delay at vmid lies in the lock window (beyond 2T/3), so that only the pair test can refuse it: the
    slowest such band, or None."""
    t = 1.0 / f_in_hz
    rng = pfd_range_s(params, f_in_hz)
    best = None
    for b in range(16):
        d = params.delay(b, params.vmid_v)
        if (2 / 3) * t < d < rng - margin_s:
            best = b
    return best


def mid_gap_rate(params, aperture_s, near_hz=4.0e9, guard_s=2e-12):
    """A rate whose period lies midway between two neighbouring bands' delays at vmid, with both more than tap 4's
    resolution (2 aperture_s in D, see search_outcomes' rule before) plus guard_s away: a line left at vmid on the
    band the search picks reads short beyond every sampler's doubt (a dead pump can't look locked). Of those, the
    one nearest near_hz, to 10 MHz; None where no gap is wide enough."""
    d = [params.delay(b, params.vmid_v) for b in range(16)]
    best = None
    for a, b in zip(d, d[1:]):
        if (b - a) / 2 > 2 * aperture_s + guard_s:
            f = round(2.0 / (a + b) / 1e7) * 1e7
            if best is None or abs(f - near_hz) < abs(best - near_hz):
                best = f
    return best


STRADDLE_APERTURE_S = 1e-12   # the straddle plant's sampler aperture (see plan_cases)
DRIFT_RATE_HZ = 3.57e9
DRIFT_CLK = 3000
TRIM_TABLE = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "rtl",
                          "icp_trim.memh")


def pick_drift_rate(p_cold, p_hot, table, aperture_s, near_hz=DRIFT_RATE_HZ, step_hz=10e6):
    """A rate at which a drift from p_cold to p_hot rails the loop whichever band the search ends on: every end that
    the band search can reach on p_cold at that rate (search_outcomes, with the samplers' aperture_s; an end code
    'hi' or 'lo' counts as band 0 or 15) has, at the trim table's code for it, no lock point on p_hot within that
    code's compliance (model.loop.lock_point): the rate of 3.2 .. 4.8 GHz (step_hz apart) nearest near_hz, or None.
    The drift case at a fixed rate holds the logic to its rule whether the loop rails or not; at this one it rails,
    so the loss of lock is tested."""
    from model.loop import lock_point
    from model.trim import code_of, rate_code
    rates = [3.2e9 + k * step_hz for k in range(int(round(1.6e9 / step_hz)) + 1)]
    for f in sorted(rates, key=lambda r: (abs(r - near_hz), r)):
        ends = {0 if e == "hi" else 15 if e == "lo" else int(e) for e in search_outcomes(p_cold, f, aperture_s)}
        if all(lock_point(p_hot, b, 1.0 / f, code=int(code_of(table, rate_code(f), b))) is None for b in ends):
            return round(f / 1e7) * 1e7
    return None
THRESHOLDS_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cases",
                               "sampler_thresholds.json")
PHASE_STEP_PS = 10.0      # the phase step's largest size (the step bench's), cut to half the room it has
HELD_OFFSET_PS = 10.0     # the held pref offset beyond the pair's room at tt (t8 decides 6.9 ps long there)


def load_sampler_thresholds(path=THRESHOLDS_PATH):
    """The samplers' measured thresholds per corner, from the file that tools/sampler_thresholds.py generates from
    closed transistor loops: {corner: {"t8_long_s", "t4_short_s", "t4_bound", "long_run", "short_run"}}. t8_long_s:
    t8 decides that far long of the PFD's zero; t4_short_s: t4 decides that far short of it (t4_bound: a bound, at
    least that far short, which gives the narrower straddle and is used as it is). BenchError where the file is
    missing or garbled: a corner's figure that is not a positive time below 1 ns, a bound flag that is not true or
    false, or a figure that names no run."""
    data = read_json(path, "samplers' thresholds file", "make sampler-thresholds")
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict) or not corners:
        raise BenchError(f"{path}: no corners")
    out = {}
    for corner, rec in corners.items():
        if not isinstance(rec, dict):
            raise BenchError(f"{path}: corner {corner!r} is not a record")
        fig = {}
        for key in ("t8_long_s", "t4_short_s"):
            v = rec.get(key)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or not 0 < v < 1e-9:
                raise BenchError(f"{path}: {corner} {key} = {v!r}, not a positive time below 1 ns")
            fig[key] = float(v)
        if not isinstance(rec.get("t4_bound"), bool):
            raise BenchError(f"{path}: {corner} t4_bound = {rec.get('t4_bound')!r}, not true or false")
        fig["t4_bound"] = rec["t4_bound"]
        for key in ("long_run", "short_run"):
            if not isinstance(rec.get(key), str) or not rec[key].strip():
                raise BenchError(f"{path}: {corner} names no {key}")
            fig[key] = rec[key].strip()
        out[corner] = fig
    return out


def pair_rooms_s(t8_long_s, t4_short_s, offset_s, aperture_s):
    """(long, short): how far a held pref offset may move the lock point, each way, with the pair of crossing
    samplers still reading it for sure (outside each one's aperture). The loop settles at D - T = phase + offset, so
    a later pref (positive phase) moves the lock point long toward t8's threshold (t8_long_s long of the PFD's
    zero) and an earlier one short toward t4's (t4_short_s short of it): long = t8_long_s - offset - aperture;
    short = t4_short_s + offset - 2 aperture (tap 4 holds the clock D / 2 earlier, so its aperture at the sampler
    is twice that in D; the offset's sign moves the lock point toward one threshold and away from the other)."""
    return t8_long_s - offset_s - aperture_s, t4_short_s + offset_s - 2.0 * aperture_s


def choose_phase_step(band_up_ps, band_dn_ps, pair_long_ps, pair_short_ps, step_ps):
    """(step, room_up, room_dn), ps: a positive step (pref later) has room min(band's fine-tune room up, pair's room
    long) and a negative one min(band's room down, pair's room short); the sign with the larger room (positive on a
    tie), the size min(step_ps, half of that room)."""
    room_up = min(band_up_ps, pair_long_ps)
    room_dn = min(band_dn_ps, pair_short_ps)
    room = max(room_up, room_dn)
    size = min(step_ps, 0.5 * room)
    return (size if room_up >= room_dn else -size), room_up, room_dn


def plan_cases(tt_path, extra_paths, aperture_s, recover_hz=4.0e9, drift_paths=None,
               thresholds_path=THRESHOLDS_PATH):
    """The bench's cases. Cold starts at 3.2, 4.0 and 4.8 GHz on every parameter set, on the ideal plant and on the
    straddle plant of the set's corner (model.plant.straddle_samplers on that corner's measured thresholds, read
    once from the samplers' thresholds file, load_sampler_thresholds: t8 deciding t8_long_s long of the PFD's zero,
    t4 t4_short_s short of it, where a bound the bound, the narrower straddle; a corner missing from the file makes
    its straddle cases fail, a garbled file fails the plan). The straddle plant's aperture STRADDLE_APERTURE_S is
    not measured: the transistor loops read t4 and t8 constant at every cycle of their lock, 6.4 to 8.5 ps (t8) and
    12 to 27 ps (t4, in D) from the thresholds, so it lies below those; 1 ps keeps the band search's verdicts
    clean. Then, on the typical set: loss of lock on rate jumps (the least one that leaves the band railed outside
    the lock window, and 3.2 -> 4.8 and 4.8 -> 3.2 GHz, which leave it railed inside the window, where the pair
    test must see it), false lock at two periods and on a band that can't reach (with false_lock's
    write-1-to-clear), a phase step of pref (on the straddle plant, within both the band's and the pair's room)
    that must not drop the lock, a held pref offset beyond the pair's room that must be a loss of lock (the pair
    test bounds a held offset by design), the register block with the host at 100, 250 and 25 MHz, the rates out of
    range below and above (and 8.7 and 8.9 GHz, the rates of the rules before), the end codes' release, enable = 0
    and a restart mid-search, a restart 10 clk into BIAS, a forced band, a slow drift from ss 0 C to ss 100 C at
    3.57 GHz and at the rate nearest it where the drift rails the loop (pick_drift_rate), a dead pump, no input clock, a zero-period pairing, t4 or t8 stuck at 0, and t4 stuck at 1 at 260 ps. Returns (cases, notes): a
    case that can't be built from the tables is planned as a case of kind 'unbuildable' that fails with its reason;
    notes are lines for the bench's output (each corner's thresholds and their runs)."""
    from model.params import Params
    cases, notes = [], []
    seed = 1
    thresholds = load_sampler_thresholds(thresholds_path)
    for corner, th in sorted(thresholds.items()):
        bound = " (a bound: t4 decides at least that far short; the bound is used, the narrower straddle)"
        notes.append(f"straddle plant at {corner}: t8 decides {th['t8_long_s'] * 1e12:.3f} ps long of the PFD's "
                     f"zero ({th['long_run']}), t4 {th['t4_short_s'] * 1e12:.3f} ps short of it"
                     f"{bound if th['t4_bound'] else ''} ({th['short_run']})")

    def straddle(corner):
        """The case keys of a corner's straddle plant, or None where the file lacks the corner."""
        th = thresholds.get(corner)
        if th is None:
            return None
        return {"plant": "straddle", "aperture_s": STRADDLE_APERTURE_S, "t8_long_s": th["t8_long_s"],
                "t4_short_s": th["t4_short_s"], "t4_bound": th["t4_bound"]}

    def add(**kw):
        nonlocal seed
        kw.setdefault("aperture_s", aperture_s)
        kw["seed"] = seed
        seed += 1
        cases.append(kw)

    for plant in ("ideal", "straddle"):
        for path in [tt_path] + list(extra_paths):
            p = Params.load(path)
            for f in RATES_HZ:
                name = f"cold_start_{p.corner}_{f / 1e9:.1f}GHz{'' if plant == 'ideal' else '_straddle'}"
                if plant == "ideal":
                    add(name=name, kind="cold_start", params=path, rate_hz=f, plant=plant)
                elif straddle(p.corner) is None:
                    add(name=name, kind="unbuildable", params=path, rate_hz=f,
                        reason=f"corner {p.corner} has no measured thresholds in {thresholds_path}")
                else:
                    add(name=name, kind="cold_start", params=path, rate_hz=f, **straddle(p.corner))
    p = Params.load(tt_path)
    lol = pick_loss_of_lock(p)
    if lol is None:
        add(name=f"loss_of_lock_{p.corner}", kind="unbuildable", params=tt_path, rate_hz=RATES_HZ[0],
            reason="no rate jump within a factor 2 leaves the locked band railed outside the lock window")
    else:
        add(name=f"loss_of_lock_{p.corner}_{lol[0] / 1e9:.1f}_to_{lol[1] / 1e9:.1f}GHz", kind="loss_of_lock",
            params=tt_path, rate_hz=lol[0], jump_hz=lol[1])
    # rate jumps within the rated range: the line ends railed inside the lock window (2T/3, 4T/3), where only the
    # pair test (t4 = 0 or t8 = 0 for N_BAL clk) can see the loss
    lo_f, hi_f = min(RATES_HZ), max(RATES_HZ)
    for f1, f2 in ((lo_f, hi_f), (hi_f, lo_f)):
        add(name=f"loss_of_lock_in_range_{p.corner}_{f1 / 1e9:.1f}_to_{f2 / 1e9:.1f}GHz", kind="loss_of_lock",
            params=tt_path, rate_hz=f1, jump_hz=f2)
    for detail, pick in (("two_periods", pick_two_period_band), ("stuck", pick_stuck_band)):
        made = False
        for f in sorted(RATES_HZ, reverse=True):
            b = pick(p, f)
            if b is not None:
                add(name=f"false_lock_{detail}_{p.corner}_{f / 1e9:.1f}GHz_band{b}", kind="false_lock",
                    kind_detail=detail, params=tt_path, rate_hz=f, band=b)
                made = True
                break
        if not made:
            add(name=f"false_lock_{detail}_{p.corner}", kind="unbuildable", params=tt_path, rate_hz=RATES_HZ[-1],
                reason=f"no band gives a {detail.replace('_', ' ')} start at 3.2 .. 4.8 GHz")
    # the step bench's stimulus, a held offset of pref (which the samplers never see), on the straddle plant: within
    # the band's and the pair's rooms it must hold the lock (its counterpart beyond the pair's room is the last case)
    held = [(f"phase_step_{p.corner}_4.0GHz_straddle_upto{PHASE_STEP_PS:.0f}ps", "phase_step", PHASE_STEP_PS),
            (f"held_offset_beyond_pair_{p.corner}_4.0GHz_{HELD_OFFSET_PS:+.0f}ps_loss_of_lock", "held_offset",
             HELD_OFFSET_PS)]

    def add_held(name, kind, step):
        if straddle(p.corner) is None:
            add(name=name, kind="unbuildable", params=tt_path, rate_hz=4.0e9,
                reason=f"corner {p.corner} has no measured thresholds in {thresholds_path}")
        else:
            add(name=name, kind=kind, params=tt_path, rate_hz=4.0e9, step_ps=step, **straddle(p.corner))
    add_held(*held[0])
    for mhz in (100.0, 250.0, 25.0):
        add(name=f"registers_{p.corner}_4.0GHz_host{mhz:.0f}MHz", kind="registers", params=tt_path, rate_hz=4.0e9,
            reg_mhz=mhz)
    f_low, f_high = out_of_range_rates(p, aperture_s=aperture_s)
    for side, f in (("lo", f_low), ("hi", f_high)):
        add(name=f"out_of_range_{side}_{p.corner}_{f / 1e9:.1f}GHz", kind="out_of_range", side=side,
            params=tt_path, rate_hz=f, recover_hz=recover_hz)
    # the out-of-range rates of the rules before: 5 % beyond the reach with no allowance for the samplers'
    # aperture (8.7 GHz on the typical set), and the codes' overlap of the compliance as the rail (8.9 GHz); under
    # the old lock test a line railed within tap 4's aperture of one period read as locked there. Counted cases
    # now: the pair test must refuse such a line.
    seen = {f_low, f_high}
    for rule, rates in (("margin_only", out_of_range_rates(p)),
                        ("overlap", out_of_range_rates(p, aperture_s=aperture_s, rail="overlap"))):
        for side, f in zip(("lo", "hi"), rates):
            if f not in seen:
                seen.add(f)
                add(name=f"out_of_range_{rule}_{side}_{p.corner}_{f / 1e9:.1f}GHz", kind="out_of_range",
                    side=side, params=tt_path, rate_hz=f, recover_hz=recover_hz)
    # the end codes' release: a rate at which the search ends on code 15 (code 0) with that band short (long) at
    # vmid but reaching T by its fine tune; with a sampler aperture of END_APERTURE_S, so that the search's
    # verdict at vmid is clean (band 0 reaches only about 10 ps beyond its delay at vmid)
    for side in ("lo", "hi"):
        f = end_code_rate(p, side, END_APERTURE_S)
        if f is None:
            add(name=f"end_code_{side}_{p.corner}", kind="unbuildable", params=tt_path, rate_hz=RATES_HZ[0],
                reason=f"no rate gives a clean end-code release on the {side} side")
        else:
            add(name=f"end_code_{side}_{p.corner}_{f / 1e9:.2f}GHz", kind="end_code", side=side, params=tt_path,
                rate_hz=f, aperture_s=END_APERTURE_S)
    # directed cases of the sequence and the register block
    add(name=f"enable_restart_mid_search_{p.corner}_4.0GHz", kind="enable_restart", params=tt_path, rate_hz=4.0e9)
    # a restart 10 clk into BIAS: the host at 250 MHz, whose crossing rounds (about 12 clk) can land a second
    # restart within BIAS; at 4.8 GHz the lock band (4) is not the search's first trial (8)
    add(name=f"restart_in_bias_{p.corner}_4.8GHz_host250MHz", kind="restart_in_bias", params=tt_path,
        rate_hz=4.8e9, reg_mhz=250.0)
    add(name=f"forced_band_{p.corner}_4.0GHz", kind="forced_band", params=tt_path, rate_hz=4.0e9)
    if drift_paths is None:
        here = os.path.dirname(os.path.abspath(__file__))
        cases_dir = os.path.join(os.path.dirname(here), "cases")
        drift_paths = (os.path.join(cases_dir, "params_ss_0p665v_0c.json"),
                       os.path.join(cases_dir, "params_ss_0p665v_100c.json"))
    if all(os.path.isfile(x) for x in drift_paths):
        add(name=f"drift_ss_0p665v_0c_to_100c_{DRIFT_RATE_HZ / 1e9:.2f}GHz", kind="drift", params=drift_paths[0],
            params_to=drift_paths[1], rate_hz=DRIFT_RATE_HZ, drift_clk=DRIFT_CLK, rails=False)
        from model.trim import load_table
        f = pick_drift_rate(Params.load(drift_paths[0]), Params.load(drift_paths[1]), load_table(TRIM_TABLE),
                            aperture_s)
        if f is None:
            add(name="drift_ss_0p665v_0c_to_100c_railing", kind="unbuildable", params=tt_path, rate_hz=DRIFT_RATE_HZ,
                reason="no rate of 3.2 .. 4.8 GHz at which the cold start's band and code lose their lock point "
                       "within the compliance at 100 C")
        else:
            add(name=f"drift_ss_0p665v_0c_to_100c_{f / 1e9:.2f}GHz_railing", kind="drift", params=drift_paths[0],
                params_to=drift_paths[1], rate_hz=f, drift_clk=DRIFT_CLK, rails=True)
    else:
        add(name="drift_ss_0p665v_0c_to_100c", kind="unbuildable", params=tt_path, rate_hz=DRIFT_RATE_HZ,
            reason=f"the drift's parameter sets are missing: {drift_paths}")
    # a dead pump leaves the line at vmid: at a rate midway between two bands, so that it reads short clearly
    f = mid_gap_rate(p, aperture_s)
    if f is None:
        add(name=f"dead_pump_{p.corner}", kind="unbuildable", params=tt_path, rate_hz=4.0e9,
            reason="no two bands' delays at vmid are far enough apart for a rate between them")
    else:
        add(name=f"dead_pump_{p.corner}_{f / 1e9:.2f}GHz", kind="dead_pump", params=tt_path, rate_hz=f,
            pump_scale=0.0)
    add(name=f"no_input_clock_{p.corner}_4.0GHz", kind="no_clock", params=tt_path, rate_hz=4.0e9)
    b = pick_zero_pairing_band(p, 4.0e9)
    if b is None:
        add(name=f"zero_pairing_{p.corner}", kind="unbuildable", params=tt_path, rate_hz=4.0e9,
            reason="no band at 4.0 GHz lies in the lock window and short of the PFD's range at vmid")
    else:
        add(name=f"zero_pairing_{p.corner}_4.0GHz_band{b}", kind="zero_pairing", params=tt_path, rate_hz=4.0e9,
            band=b, pairing=0)
    for tap, name in ((1, "t4"), (3, "t8")):
        add(name=f"sampler_stuck_{name}_at_0_{p.corner}_4.0GHz", kind="sampler_stuck", params=tt_path,
            rate_hz=4.0e9, stuck={str(tap): 0})
    # a held pref offset beyond the pair's room (a later pref, past t8's threshold): the pair test bounds a held
    # offset by design, so this is a loss of lock within N_BAL and the status path (planned last, so that the
    # other cases keep their seeds)
    add_held(*held[1])
    # t4 stuck at 1 at T = 260 ps, a rate in range (planned after the others, so that they keep their seeds): the
    # logic must lock on the model's band, never read the stuck sampler as a rate out of range
    add(name=f"sampler_stuck_t4_at_1_{p.corner}_3.85GHz", kind="sampler_stuck_high", params=tt_path,
        rate_hz=1.0 / 260e-12, stuck={"1": 1})
    return cases, notes
