"""The control sequence of patap_ctrl, in Python, closed around the cycle plant (cold start, loss and false lock).

The RTL (rtl/patap_ctrl.sv and its modules) and this file describe the same sequence; clk = clk_div = f_in / 8, so one clk is 8 reference
cycles of the plant. smp[3:0] = (t2, t4, t6, t8) reaches the logic through a 2-flop synchroniser.

  RESET      rst_n synchronised by 2 flops: en = 0, cp_en = 0, lf_rst = 1
  BIAS       en = 1, wait N_BIAS clk
  SEARCH     cp_en = 0, lf_rst = 1 (vctl at vmid); binary search of the band over 4 bits, MSB first: each trial
             band is held N_SETTLE clk, then long = t2 | t4 is read N_READ times. t4 reads 1 for T < D < 2T and t2
             for 2T < D < 4T, so long = 1 means D > T for any D below four periods. The trial's verdict: where
             every read lies in the lock window (t2, t6) = (0, 1), long by majority (more than half the reads);
             else long where any read says long. A long trial clears its bit (a faster band); a short one keeps it.
             The search ends on the largest code whose D(vmid) < T; code 0 is tried once more. End codes: code 15
             with its trial short (end_lo) or code 0 with its extra trial long (end_hi) is kept all the same: the
             band's fine tune may reach T on the other side of vmid, and the lock decides.
  TRIM       icp = table[16 x rate code + band] (rtl/icp_trim.memh; the rate code is CTRL's, from the system)
  RELEASE    lf_rst = 0, cp_en = 1
  WAIT_LOCK  LOCKED when (t2, t6) = (0, 1) for N_LOCK consecutive clk, and, after an end code, once the line has
             been seen across one period (long read 1 once after end_lo, 0 once after end_hi). N_FALSE clk of a
             wrong (t2, t6) since the release, consecutive or not (a two-period lock reads its taps at random),
             set false_lock (sticky) and restart at SEARCH. After an end code: no LOCKED within N_EDGE clk, or
             N_FALSE wrong reads first, end in FAIL (cal_fail, with fail_lo after code 15: rate too low; fail_hi
             after code 0: rate too high), until a restart. N_EDGE = N_LOCK + 32 clk (its reason: patap_lock_det)
  LOCKED     (t2, t6) != (0, 1) for N_LOL consecutive clk sets loss_of_lock (sticky) and restarts at SEARCH
"""
from __future__ import annotations

import math
from collections import deque
from dataclasses import dataclass, field

from model.trim import N_RATE_CODES, expand_table, index
from model.trim import rate_code as rate_code_of

N_SYNC = 2
N_BIAS = 16
N_SETTLE = 8
N_READ = 8
N_LOCK = 64
N_LOL = 4
N_FALSE = 64
N_EDGE = 96
RESET_RATE_CODE = 2       # CTRL's rate code at reset
CYCLES_PER_CLK = 8

RESET, BIAS, SEARCH, TRIM, RELEASE, WAIT_LOCK, LOCKED, FAIL = (
    "RESET", "BIAS", "SEARCH", "TRIM", "RELEASE", "WAIT_LOCK", "LOCKED", "FAIL")


class Sequencer:
    """patap_ctrl's sequence, one clk at a time: outputs() gives the levels for the next clk, clock(smp) advances."""

    def __init__(self, table, rate_code=RESET_RATE_CODE, n_bias=N_BIAS, n_settle=N_SETTLE, n_read=N_READ,
                 n_lock=N_LOCK, n_lol=N_LOL, n_false=N_FALSE, n_sync=N_SYNC, n_edge=N_EDGE):
        """table: the 64 codes of rtl/icp_trim.memh (or 16: a band-only table, model.trim.expand_table);
        rate_code: CTRL's input-rate code 0..3."""
        self.table = expand_table(table)
        if isinstance(rate_code, bool) or int(rate_code) != rate_code or not 0 <= int(rate_code) < N_RATE_CODES:
            raise ValueError(f"rate code {rate_code!r}: 0..{N_RATE_CODES - 1} expected")
        if n_edge <= n_lock:
            raise ValueError(f"n_edge {n_edge} must exceed n_lock {n_lock}: an end code could never lock")
        self.rate_code = int(rate_code)
        self.n_bias, self.n_settle, self.n_read = n_bias, n_settle, n_read
        self.n_lock, self.n_lol, self.n_false, self.n_sync = n_lock, n_lol, n_false, n_sync
        self.n_edge = n_edge
        self.state = RESET
        self.count = 0
        self.band = 0
        self.icp = 0
        self.bit = 3
        self.code = 0
        self.checking_zero = False
        self.ones = 0
        self.reads = 0
        self.all_win = True
        self.end_lo = False       # the search ended on code 15, short at vmid
        self.end_hi = False       # the search ended on code 0, long at vmid
        self.seen = False         # after an end code: the line seen across one period since the release
        self.acq = 0              # clk in WAIT_LOCK
        self.cross_acq = None     # after an end code: the clk of WAIT_LOCK in which the crossing was first read
        self.cal_fail = False
        self.fail_lo = False
        self.fail_hi = False
        self.false_lock = False
        self.loss_of_lock = False
        self.good = 0
        self.bad = 0
        self.clk = 0
        self.trials = []          # (trial code, t4 majority)
        self.states = []          # (clk, state entered)
        self._sync = deque([(0, 0, 0, 0)] * n_sync, maxlen=n_sync)

    def outputs(self):
        """(band, icp, cp_en, lf_rst, en) for the coming clk."""
        s = self.state
        en = 0 if s == RESET else 1
        if s in (RESET, BIAS, SEARCH, TRIM, FAIL):
            return self.band, self.icp, 0, 1, en
        return self.band, self.icp, 1, 0, en

    def _go(self, state):
        self.state = state
        self.count = 0
        self.states.append((self.clk, state))
        if state in (WAIT_LOCK, LOCKED):
            self.good = self.bad = 0
            self.acq = 0
            self.seen = False
        if state == FAIL:
            self.cal_fail = True
            self.fail_lo, self.fail_hi = self.end_lo, self.end_hi
        if state == SEARCH:
            self.bit = 3
            self.code = 0
            self.checking_zero = False
            self.band = 1 << 3
            self.ones = self.reads = 0
            self.all_win = True
            self.good = self.bad = 0
            self.end_lo = self.end_hi = False
            self.cross_acq = None

    @property
    def at_end(self):
        return self.end_lo or self.end_hi

    def clock(self, smp):
        """One clk edge: smp is the samplers' value at this edge (before the synchroniser)."""
        synced = self._sync[0]
        self._sync.append(tuple(int(b) for b in smp))
        self.clk += 1
        t2, t4, t6, _t8 = synced
        s = self.state
        if s in (RELEASE, WAIT_LOCK, LOCKED):
            # as patap_ctrl's pump-code flop: the table at the rate code in force (a new code acts at once)
            self.icp = self.table[index(self.rate_code, self.band)]
        self.count += 1
        if s == RESET:
            if self.count >= self.n_sync:
                self._go(BIAS)
        elif s == BIAS:
            if self.count >= self.n_bias:
                self._go(SEARCH)
        elif s == SEARCH:
            if self.count > self.n_settle:
                self.reads += 1
                self.ones += 1 if (t2 or t4) else 0
                self.all_win = self.all_win and (t2, t6) == (0, 1)
                if self.reads >= self.n_read:
                    # patap_band_search's verdict: majority where every read is in the lock window, else any
                    long_line = (2 * self.ones > self.n_read) if self.all_win else (self.ones > 0)
                    long_line = 1 if long_line else 0
                    self.trials.append((self.band, long_line))
                    self.count = 0
                    self.ones = self.reads = 0
                    self.all_win = True
                    if self.checking_zero:
                        self.end_hi = bool(long_line)      # code 0 still long: released all the same
                        self._go(TRIM)
                        return
                    if not long_line:
                        self.code = self.band
                    if self.bit == 0:
                        if self.code == 0:
                            self.checking_zero = True
                            self.band = 0
                        else:
                            self.end_lo = self.code == 15      # code 15 still short: released all the same
                            self.band = self.code
                            self._go(TRIM)
                        return
                    self.bit -= 1
                    self.band = self.code | (1 << self.bit)
        elif s == TRIM:
            self.icp = self.table[index(self.rate_code, self.band)]
            self._go(RELEASE)
        elif s == RELEASE:
            self._go(WAIT_LOCK)
        elif s == WAIT_LOCK:
            self.acq += 1
            long_line = bool(t2 or t4)
            if ((self.end_lo and long_line) or (self.end_hi and not long_line)) and not self.seen:
                self.seen = True
                self.cross_acq = self.acq
            if (t2, t6) == (0, 1):
                self.good += 1
                if self.good >= self.n_lock and (not self.at_end or self.seen):
                    self._go(LOCKED)
                    return
            else:
                self.bad += 1          # counted since the release, consecutive or not
                self.good = 0
            if self.at_end and (self.acq >= self.n_edge or self.bad >= self.n_false):
                self._go(FAIL)         # an end code that does not lock: the rate is out of the bands' reach
            elif self.bad >= self.n_false:
                self.false_lock = True
                self._go(SEARCH)
        elif s == LOCKED:
            if (t2, t6) != (0, 1):
                self.bad += 1
                if self.bad >= self.n_lol:
                    self.loss_of_lock = True
                    self._go(SEARCH)
            else:
                self.bad = 0


@dataclass
class ColdStart:
    f_in_hz: float
    locked: bool
    cal_fail: bool
    false_lock: bool
    lock_clk: int | None
    lock_time_s: float | None           # release of reset to the LOCKED state
    settle_time_s: float | None         # release of reset to |error - final error| < settle_tol_s for good
    band: int
    icp: int
    final_error_s: float
    final_vctl: float
    trials: list = field(default_factory=list)
    states: list = field(default_factory=list)
    rate_code: int = 0
    end_code: bool = False              # the search ended on an end code (15 short or 0 long at vmid)
    fail_lo: bool = False               # cal_fail after code 15: rate too low
    fail_hi: bool = False               # cal_fail after code 0: rate too high
    cross_clk: int | None = None        # after an end code: clk of WAIT_LOCK until the line was read across T
    preset_tau_assumed: bool = False
    held: bool = False                  # the loop settled at its lock point: |error - offset| < settle_tol_s (a
                                        # LOCKED state with the loop railed away from it is not)
    at_rail: bool = False               # vctl ended within 1 mV of an end of the compliance (the pump's currents
                                        # fall off beyond it: a lock there is marginal)
    run_clk: int = 0                    # clk simulated in all (a run that does not lock and hold goes on to
                                        # max_clk after its verdict, so that its span bounds the lock time)
    max_clk: int = 0

    @property
    def run_time_s(self):
        """The span that the model simulated (s): release of reset to its last clk."""
        return self.run_clk * CYCLES_PER_CLK / self.f_in_hz

    @property
    def ok(self):
        """Locked in the sense of the specification: the LOCKED state, and the loop holding its lock point."""
        return self.locked and self.held


def cold_start(params, f_in_hz, table, vctl0=None, seed=1, max_clk=2000, after_lock_clk=128, settle_tol_s=1e-12,
               rate_code=None, run_out=True, **constants):
    """Release of reset at clk 0, the filter starting at vctl0 (default: the end of the delay table farther from
    vmid, the longest preset), then the sequence to LOCKED (or FAIL, or max_clk), then after_lock_clk more clk.
    rate_code: CTRL's rate code, by default the one the system gives the rate (model.trim.rate_code).
    The figures are those at that point (the verdict). run_out: a run whose verdict is not ok (FAIL, which the
    logic never leaves without a reset, or a LOCKED state with the loop railed) goes on to max_clk, the figures
    kept from the verdict, so that run_clk (its whole span) is the model's full run: the lock time of a run that
    did not lock is known only to exceed it."""
    from model.plant import Plant
    ends = (params.vctl_v[0], params.vctl_v[-1])
    v0 = max(ends, key=lambda v: abs(v - params.vmid_v)) if vctl0 is None else vctl0
    plant = Plant(params, f_in_hz, vctl0=v0, seed=seed)
    rc = rate_code_of(f_in_hz) if rate_code is None else rate_code
    seq = Sequencer(table, rate_code=rc, **constants)
    errors = []
    lock_clk = None
    clk = 0
    verdict = None
    while clk < max_clk:
        band, icp, cp_en, lf_rst, en = seq.outputs()
        for _ in range(CYCLES_PER_CLK):
            plant.cycle(band, icp, cp_en, lf_rst, en)
            errors.append(plant.error_s if cp_en else math.nan)
        seq.clock(plant.samplers())
        clk += 1
        if verdict is not None:
            continue
        if seq.state == LOCKED and lock_clk is None:
            lock_clk = clk
        if seq.state == FAIL or (lock_clk is not None and clk >= lock_clk + after_lock_clk):
            verdict = _verdict(params, plant, seq, errors, lock_clk, f_in_hz, settle_tol_s, rc)
            if verdict.ok or not run_out:
                break
    if verdict is None:
        verdict = _verdict(params, plant, seq, errors, lock_clk, f_in_hz, settle_tol_s, rc)
    verdict.run_clk = clk
    verdict.max_clk = max_clk
    return verdict


def _verdict(params, plant, seq, errors, lock_clk, f_in_hz, settle_tol_s, rc):
    """The ColdStart of a run at its present clk (copies of the sequencer's lists: the run may go on)."""
    period = 1.0 / f_in_hz
    err = [e for e in errors if not math.isnan(e)]
    settle = None
    if lock_clk is not None and err:
        final = err[-1]
        last_out = None
        for n, e in enumerate(errors):
            if math.isnan(e) or abs(e - final) >= settle_tol_s:
                last_out = n
        settle = (last_out + 1) * period if last_out is not None else 0.0
    lo, hi = params.vctl_range(seq.icp)
    held = bool(err) and abs(err[-1] - params.offset(plant.vctl)) < settle_tol_s
    at_rail = not lo + 1e-3 < plant.vctl < hi - 1e-3
    return ColdStart(
        held=held, at_rail=at_rail, f_in_hz=f_in_hz, locked=lock_clk is not None, cal_fail=seq.cal_fail, false_lock=seq.false_lock,
        lock_clk=lock_clk, lock_time_s=None if lock_clk is None else lock_clk * CYCLES_PER_CLK * period,
        settle_time_s=settle, band=seq.band, icp=seq.icp, final_error_s=err[-1] if err else math.nan,
        final_vctl=plant.vctl, trials=list(seq.trials), states=list(seq.states), preset_tau_assumed=plant.preset_tau_assumed,
        rate_code=rc, end_code=seq.at_end, fail_lo=seq.fail_lo, fail_hi=seq.fail_hi, cross_clk=seq.cross_acq)
