"""The control sequence of patap_ctrl, in Python, closed around the cycle plant (cold start, loss and false lock).

The RTL (rtl/patap_ctrl.sv and its modules patap_seq, patap_band_search, patap_lock_det) and this file describe the
same sequence, constants and verdicts, clk for clk: clk n here is the RTL's n-th rising clk edge after the release
of rst_n, so a cold start's lock clk, band and end code compare one for one. clk = clk_div = f_in / 8, so one clk is
8 reference cycles of the plant. smp[3:0] = (t2, t4, t6, t8) reaches the logic through a 2-flop synchroniser.

  RESET      rst_n synchronised by 2 flops: en = 0, cp_en = 0, lf_rst = 1
  OFF        1 clk (enable = 0 holds it)
  BIAS       en = 1, wait N_BIAS clk (a restart counts them again from 0)
  SEARCH     cp_en = 0, lf_rst = 1 (vctl at vmid); binary search of the band over 4 bits, MSB first: each trial
             band is held N_SETTLE clk, then the samplers are read N_READ times. The trial's verdict: where every
             read lies in the lock window (t2, t6) = (0, 1), long when more than half the reads have t8 = 0 (t8
             decides about 6.9 ps long of the detector's zero on transistors, t4 short of it: the lock's own pair,
             so a band whose D(vmid) lies between the two is kept); where any read lies outside, long when any read
             has t2 | t4 = 1 (t4 reads 1 for T < D < 2T and t2 for 2T < D < 4T; t8 folds there). A long trial
             clears its bit (a faster band); a short one keeps it. The search ends on the largest code read short;
             code 0 is tried once more; the search's end takes one clk more in SEARCH (patap_band_search's done).
             End codes: code 15 with its trial short (end_lo) or code 0 with its extra trial long (end_hi) is kept
             all the same: the band's fine tune may reach T on the other side of vmid, and the lock decides.
  TRIM       icp = table[16 x rate code + band] (rtl/icp_trim.memh; the rate code is CTRL's, from the system)
  RELEASE    lf_rst = 0, cp_en = 1
  WAIT_LOCK  in priority order: 1. a sampler fault -> FAIL (sampler_fault); 2. lock -> LOCKED; 3. after an end code,
             a timeout or a false lock -> FAIL (fail_lo after code 15: rate too low; fail_hi after code 0: rate too
             high); 4. a false lock -> false_lock (sticky), a retry; 5. a timeout -> no_lock (sticky), a retry.
  LOCKED     a sampler fault -> FAIL (sampler_fault); a loss of lock -> loss_of_lock (sticky), a retry. retries
             clears after N_HOLD consecutive clk in LOCKED.
  FAIL       cal_fail with exactly one reason (fail_lo, fail_hi, fail_retry, sampler_fault), pump off, preset on,
             until a restart or enable = 0.
A retry is an automatic search (SEARCH), or FAIL with fail_retry when retries reaches K_RETRY. retries clears at
reset, restart and enable = 0. The tests (patap_lock_det), on the synchronised samplers:
  win         (t2, t6) = (0, 1): 2T/3 < D < 4T/3
  pair test   n_long = consecutive clk with t8 = 0, n_short = consecutive clk with t4 = 0, each with the present
              read, saturating at N_BAL, counted in WAIT_LOCK and LOCKED and cleared on entering either; unbal =
              n_long == N_BAL or n_short == N_BAL. At lock the transistor loop reads 0111 (t8 constant): t4 = 1 says
              D > D4, t8 = 1 says D < D8, D4 < T < D8; a line held beyond either (railed, a dead pump, a zero-period
              pairing) is unbal within N_BAL clk. It subsumes the former end-code rule (the line seen across one
              period once): to lock, t4 and t8 must both read 1 within every N_BAL clk.
  lock        N_LOCK consecutive clk of win and not unbal, in WAIT_LOCK
  false lock  N_FALSE clk out of the window since the release, consecutive or not (a two-period lock reads its
              taps at random)
  timeout     N_ACQ clk of WAIT_LOCK without lock (N_ACQ = N_LOCK + 32: the lock count plus the pull-in)
  loss        in LOCKED, N_LOL consecutive clk out of the window, or unbal
  fault       (t2, t4, t6, t8) = 0010 or 1000 (t4 short and t8 long at once: no line reads that, given D4 < D8)
              for N_SF consecutive clk in SEARCH, WAIT_LOCK or LOCKED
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
N_BAL = 32
N_FALSE = 64
N_LOL = 4
N_ACQ = 96
N_SF = 32
K_RETRY = 4
N_HOLD = 1024
RESET_RATE_CODE = 2       # CTRL's rate code at reset
CYCLES_PER_CLK = 8
RETRIES_MAX = 7           # patap_seq's retries is 3 bits wide

RESET, OFF, BIAS, SEARCH, TRIM, RELEASE, WAIT_LOCK, LOCKED, FAIL = (
    "RESET", "OFF", "BIAS", "SEARCH", "TRIM", "RELEASE", "WAIT_LOCK", "LOCKED", "FAIL")
# the contradictory sampler patterns, as (t2, t4, t6, t8)
FAULT_PATTERNS = ((0, 0, 1, 0), (1, 0, 0, 0))


def _check_constants(n_bias, n_settle, n_read, n_lock, n_bal, n_false, n_lol, n_acq, n_sf, k_retry, n_hold, n_sync):
    """The relations that patap_ctrl's modules enforce at elaboration."""
    named = dict(n_bias=n_bias, n_settle=n_settle, n_read=n_read, n_lock=n_lock, n_bal=n_bal, n_false=n_false,
                 n_lol=n_lol, n_acq=n_acq, n_sf=n_sf, k_retry=k_retry, n_hold=n_hold, n_sync=n_sync)
    for k, v in named.items():
        if isinstance(v, bool) or int(v) != v or v < 1:
            raise ValueError(f"{k} {v!r}: an integer of at least 1 expected")
    if n_acq <= n_lock:
        raise ValueError(f"n_acq {n_acq} must exceed n_lock {n_lock}: no release could lock before its timeout")
    if n_lock <= n_bal:
        raise ValueError(f"n_lock {n_lock} must exceed n_bal {n_bal}: the pair test must be able to stop a lock")
    if k_retry > RETRIES_MAX:
        raise ValueError(f"k_retry {k_retry} above {RETRIES_MAX}: retries is 3 bits wide")


@dataclass
class Hits:
    """patap_lock_det's outputs at one clk (n_long, n_short: the pair counts with the present read)."""
    lock_hit: bool
    false_hit: bool
    timeout_hit: bool
    lol_hit: bool
    unbal: bool
    sf_hit: bool
    n_long: int
    n_short: int


class LockDet:
    """patap_lock_det, one clk at a time: clock(srch, acq, trk, smp_s) gives the hits of this clk (from the counters
    and the present synchronised read) and then advances the counters, as the RTL's combinational outputs and
    flops do at one edge. smp_s = (t2, t4, t6, t8) as read through the synchroniser."""

    def __init__(self, n_lock=N_LOCK, n_bal=N_BAL, n_false=N_FALSE, n_lol=N_LOL, n_acq=N_ACQ, n_sf=N_SF):
        self.n_lock, self.n_bal, self.n_false, self.n_lol, self.n_acq, self.n_sf = (
            n_lock, n_bal, n_false, n_lol, n_acq, n_sf)
        self.n_ok = 0             # consecutive win and not unbal in WAIT_LOCK
        self.n_bad = 0            # clk out of the window since the release
        self.n_wait = 0           # clk of WAIT_LOCK (the timeout's count)
        self.n_lost = 0           # consecutive clk out of the window in LOCKED
        self.long_q = 0           # consecutive t8 = 0 up to the last clk
        self.short_q = 0          # consecutive t4 = 0 up to the last clk
        self.n_fault = 0          # consecutive contradictory reads

    def clock(self, srch, acq, trk, smp_s):
        t2, t4, t6, t8 = (int(b) for b in smp_s)
        win = (t2, t6) == (0, 1)
        fault = (t2, t4, t6, t8) in FAULT_PATTERNS
        pair_on = acq or trk
        sf_on = srch or acq or trk
        n_long = 0 if t8 else min(self.long_q + 1, self.n_bal)
        n_short = 0 if t4 else min(self.short_q + 1, self.n_bal)
        unbal = bool(pair_on and (n_long == self.n_bal or n_short == self.n_bal))
        good = win and not unbal
        lock_hit = bool(acq and good and self.n_ok == self.n_lock - 1)
        hits = Hits(
            lock_hit=lock_hit,
            false_hit=bool(acq and not win and self.n_bad == self.n_false - 1),
            timeout_hit=bool(acq and not lock_hit and self.n_wait == self.n_acq - 1),
            lol_hit=bool(trk and ((not win and self.n_lost == self.n_lol - 1) or unbal)),
            unbal=unbal,
            sf_hit=bool(sf_on and fault and self.n_fault == self.n_sf - 1),
            n_long=n_long, n_short=n_short)
        if not acq:
            self.n_ok = self.n_bad = self.n_wait = 0
        else:
            self.n_wait = min(self.n_wait + 1, self.n_acq - 1)
            self.n_ok = min(self.n_ok + 1, self.n_lock - 1) if good else 0
            if not win:
                self.n_bad = min(self.n_bad + 1, self.n_false - 1)
        self.n_lost = 0 if (not trk or win) else min(self.n_lost + 1, self.n_lol - 1)
        if not pair_on or lock_hit:
            self.long_q = self.short_q = 0        # cleared outside WAIT_LOCK and LOCKED and on entering LOCKED
        else:
            self.long_q, self.short_q = n_long, n_short
        self.n_fault = 0 if (not sf_on or not fault) else min(self.n_fault + 1, self.n_sf - 1)
        return hits


class Sequencer:
    """patap_ctrl's sequence, one clk at a time: outputs() gives the levels for the next clk, clock(smp) advances.
    enable (an attribute) and restart() stand for CTRL's enable level and restart pulse; both act at the next clk,
    as the register block's outputs do in the RTL."""

    def __init__(self, table, rate_code=RESET_RATE_CODE, n_bias=N_BIAS, n_settle=N_SETTLE, n_read=N_READ,
                 n_lock=N_LOCK, n_lol=N_LOL, n_false=N_FALSE, n_sync=N_SYNC, n_acq=N_ACQ, n_bal=N_BAL, n_sf=N_SF,
                 k_retry=K_RETRY, n_hold=N_HOLD):
        """table: the 64 codes of rtl/icp_trim.memh (or 16: a band-only table, model.trim.expand_table);
        rate_code: CTRL's input-rate code 0..3."""
        self.table = expand_table(table)
        if isinstance(rate_code, bool) or int(rate_code) != rate_code or not 0 <= int(rate_code) < N_RATE_CODES:
            raise ValueError(f"rate code {rate_code!r}: 0..{N_RATE_CODES - 1} expected")
        _check_constants(n_bias, n_settle, n_read, n_lock, n_bal, n_false, n_lol, n_acq, n_sf, k_retry, n_hold, n_sync)
        self.rate_code = int(rate_code)
        self.n_bias, self.n_settle, self.n_read = n_bias, n_settle, n_read
        self.n_lock, self.n_lol, self.n_false, self.n_sync = n_lock, n_lol, n_false, n_sync
        self.n_acq, self.n_bal, self.n_sf, self.k_retry, self.n_hold = n_acq, n_bal, n_sf, k_retry, n_hold
        self.enable = True
        self._restart = False
        self.state = RESET
        self.count = 0            # clk in the present state (SEARCH: in the present trial)
        self.band = 0
        self.icp = 0
        # the band search (patap_band_search)
        self.bit = 3
        self.code = 0
        self.checking_zero = False
        self.search_done = False  # the search has ended: SEARCH's last clk (patap_band_search's done)
        self.long8 = 0            # reads of this trial with t8 = 0
        self.any_long = False     # a read of this trial with t2 | t4 = 1
        self.reads = 0
        self.all_win = True
        self.end_lo = False       # the search ended on code 15, short at vmid
        self.end_hi = False       # the search ended on code 0, long at vmid
        self.det = LockDet(n_lock, n_bal, n_false, n_lol, n_acq, n_sf)
        self.unbal = False        # the pair test at the last clk
        # patap_seq
        self.retries = 0
        self.held_clk = 0         # clk in LOCKED (retries clears at n_hold)
        self.acq = 0              # clk in WAIT_LOCK so far
        self.cross_acq = None     # after an end code: the clk of WAIT_LOCK in which the line was first read on the
        #                           far side of its end's threshold (t4 = 1 after end_lo, t8 = 1 after end_hi)
        self.cal_fail = False
        self.fail_lo = False
        self.fail_hi = False
        self.fail_retry = False
        self.sampler_fault = False
        self.false_lock = False   # sticky flags, as the register block holds them (cleared by a restart)
        self.loss_of_lock = False
        self.no_lock = False
        self.clk = 0
        self.trials = []          # (trial code, verdict: 1 long)
        self.states = []          # (clk, state entered)
        self._sync = deque([(0, 0, 0, 0)] * n_sync, maxlen=n_sync)

    def outputs(self):
        """(band, icp, cp_en, lf_rst, en) for the coming clk."""
        s = self.state
        en = 0 if s in (RESET, OFF) else 1
        if s in (RESET, OFF, BIAS, SEARCH, TRIM, FAIL):
            return self.band, self.icp, 0, 1, en
        return self.band, self.icp, 1, 0, en

    def restart(self):
        """CTRL's restart: acts at the next clk (a restart with enable = 0 does nothing)."""
        self._restart = True

    @property
    def at_end(self):
        return self.end_lo or self.end_hi

    @property
    def locked(self):
        return self.state == LOCKED

    def _go(self, state):
        self.state = state
        self.count = 0
        self.states.append((self.clk, state))
        if state == WAIT_LOCK:
            self.acq = 0
        if state == SEARCH:
            # patap_band_search's start: the MSB's trial, the end flags cleared
            self.bit = 3
            self.code = 0
            self.checking_zero = False
            self.search_done = False
            self.band = 1 << 3
            self.long8 = self.reads = 0
            self.any_long = False
            self.all_win = True
            self.end_lo = self.end_hi = False
            self.cross_acq = None

    def _fail(self, reason):
        """FAIL with exactly one reason: 'end' (the side from the end code), 'retry' or 'sampler'."""
        self._go(FAIL)
        self.cal_fail = True
        self.fail_lo = reason == "end" and self.end_lo
        self.fail_hi = reason == "end" and self.end_hi
        self.fail_retry = reason == "retry"
        self.sampler_fault = reason == "sampler"

    def _leave_fail(self):
        self.cal_fail = self.fail_lo = self.fail_hi = self.fail_retry = self.sampler_fault = False

    def _retry(self):
        """A failed acquisition or a lost lock: search again, or FAIL (fail_retry) at the K_RETRY-th."""
        self.retries += 1
        if self.retries >= self.k_retry:
            self._fail("retry")
        else:
            self._go(SEARCH)

    def _search_clk(self, t2, t4, t6, t8):
        """One clk of patap_band_search in SEARCH."""
        if self.search_done:
            self._go(TRIM)
            return
        self.count += 1
        if self.count <= self.n_settle:
            return
        self.reads += 1
        self.long8 += 1 if not t8 else 0
        self.any_long = self.any_long or bool(t2 or t4)
        self.all_win = self.all_win and (t2, t6) == (0, 1)
        if self.reads < self.n_read:
            return
        # the verdict: t8 by majority where every read is in the lock window, else t2 | t4 by any read
        long_line = (2 * self.long8 > self.n_read) if self.all_win else self.any_long
        long_line = 1 if long_line else 0
        self.trials.append((self.band, long_line))
        self.count = 0
        self.long8 = self.reads = 0
        self.any_long = False
        self.all_win = True
        if self.checking_zero:
            self.end_hi = bool(long_line)      # code 0 still long: released all the same
            self.search_done = True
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
                self.search_done = True
            return
        self.bit -= 1
        self.band = self.code | (1 << self.bit)

    def clock(self, smp):
        """One clk edge: smp is the samplers' value at this edge (before the synchroniser)."""
        synced = self._sync[0]
        self._sync.append(tuple(int(b) for b in smp))
        self.clk += 1
        t2, t4, t6, t8 = synced
        s = self.state
        if s in (RELEASE, WAIT_LOCK, LOCKED):
            # as patap_ctrl's pump-code flop: the table at the rate code in force (a new code acts at once)
            self.icp = self.table[index(self.rate_code, self.band)]

        # ---- patap_lock_det: the hits of this clk, then its counters at this edge
        h = self.det.clock(s == SEARCH, s == WAIT_LOCK, s == LOCKED, synced)
        self.unbal = h.unbal
        sf_hit, lock_hit, false_hit, timeout_hit, lol_hit = h.sf_hit, h.lock_hit, h.false_hit, h.timeout_hit, h.lol_hit

        # ---- patap_seq
        if s == RESET:
            self.count += 1
            if self.count >= self.n_sync:
                self._go(OFF)
            return
        restart, self._restart = self._restart, False
        if not self.enable:
            self.retries = 0
            self._leave_fail()
            if s != OFF:
                self._go(OFF)
            return
        if restart:
            # the register block clears the sticky flags on a restart; BIAS counts N_BIAS again from 0
            self.retries = 0
            self.false_lock = self.loss_of_lock = self.no_lock = False
            self._leave_fail()
            self._go(BIAS)
            return
        if s == OFF:
            self._go(BIAS)
        elif s == BIAS:
            self.count += 1
            if self.count >= self.n_bias:
                self._go(SEARCH)
        elif s == SEARCH:
            if sf_hit:
                self._fail("sampler")
            else:
                self._search_clk(t2, t4, t6, t8)
        elif s == TRIM:
            self.icp = self.table[index(self.rate_code, self.band)]
            self._go(RELEASE)
        elif s == RELEASE:
            self._go(WAIT_LOCK)
        elif s == WAIT_LOCK:
            self.acq += 1
            if self.cross_acq is None and ((self.end_lo and t4) or (self.end_hi and t8)):
                self.cross_acq = self.acq
            if sf_hit:
                self._fail("sampler")
            elif lock_hit:
                self.held_clk = 0
                self._go(LOCKED)
            elif self.at_end and (timeout_hit or false_hit):
                self._fail("end")          # an end code that does not lock: the rate is out of the bands' reach
            elif false_hit:
                self.false_lock = True
                self._retry()
            elif timeout_hit:
                self.no_lock = True
                self._retry()
        elif s == LOCKED:
            if sf_hit:
                self._fail("sampler")
            elif lol_hit:
                self.loss_of_lock = True
                self._retry()
            else:
                self.held_clk += 1
                if self.held_clk >= self.n_hold:
                    self.retries = 0       # the lock held N_HOLD clk
                    self.held_clk = self.n_hold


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
    cross_clk: int | None = None        # after an end code: clk of WAIT_LOCK until the line was read on the far side
                                        # of its end's threshold (t4 = 1 after code 15, t8 = 1 after code 0)
    fail_retry: bool = False            # cal_fail after K_RETRY failed acquisitions or losses of lock
    sampler_fault: bool = False         # cal_fail on a contradictory sampler pattern
    no_lock: bool = False               # an acquisition timed out (sticky, as DIAG's no_lock)
    retries: int = 0                    # patap_seq's retries at the verdict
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
        rate_code=rc, end_code=seq.at_end, fail_lo=seq.fail_lo, fail_hi=seq.fail_hi, cross_clk=seq.cross_acq,
        fail_retry=seq.fail_retry, sampler_fault=seq.sampler_fault, no_lock=seq.no_lock, retries=seq.retries)
