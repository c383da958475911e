"""Known-answer tests of model.sequencer, the twin of patap_ctrl's patap_lock_det, patap_band_search and patap_seq:
the pair test, the sampler fault, the search verdict, the retry limit, the timeout, the end codes and the restart,
on synthetic sampler streams (no simulator). Patterns are written (t2, t4, t6, t8), as the samplers are printed."""
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.sequencer import (BIAS, FAIL, K_RETRY, LOCKED, N_ACQ, N_BAL, N_BIAS, N_FALSE, N_HOLD, N_LOCK,  # noqa: E402
                             N_LOL, N_SF, N_SYNC, RELEASE, SEARCH, WAIT_LOCK, LockDet, Sequencer)

LOCK = (0, 1, 1, 1)       # T between t4's and t8's thresholds: the transistor loop's pattern at lock
LONG_IN = (0, 1, 1, 0)    # in the window, t8 = 0: longer than t8's threshold
SHORT_IN = (0, 0, 1, 1)   # in the window, t4 = 0: shorter than t4's threshold
BELOW = (0, 0, 0, 1)      # D < 2T/3: out of the window
FAR = (1, 0, 1, 0)        # 2T < D < 5T/2: out of the window, t2 = 1 (long)
F0010, F1000 = (0, 0, 1, 0), (1, 0, 0, 0)   # the contradictory patterns


# ---- patap_lock_det (LockDet) on synchronised reads: clk 1 is the first read of the stream -----------------------
def det_run(reads, srch=False, acq=False, trk=False, det=None):
    det = det or LockDet()
    return [det.clock(srch, acq, trk, r) for r in reads]


def first(hits, name):
    """The 1-based clk of the first hit of that name, or None."""
    return next((n for n, h in enumerate(hits, 1) if getattr(h, name)), None)


@pytest.mark.parametrize("held", [LONG_IN, SHORT_IN])
@pytest.mark.parametrize("phase", ["acq", "trk"])
def test_pair_test_unbal_exactly_at_n_bal(held, phase):
    # balanced reads first (the count must start at the line's change, not before), then t8 (or t4) held at 0:
    # unbal at the N_BAL-th read of it, not the (N_BAL - 1)-th, and on every read after it
    pre = [LOCK] * 10
    hits = det_run(pre + [held] * (N_BAL + 5), **{phase: True})
    assert first(hits, "unbal") == len(pre) + N_BAL
    assert all(h.unbal for h in hits[len(pre) + N_BAL - 1:])
    counts = [h.n_long if held == LONG_IN else h.n_short for h in hits]
    assert counts[len(pre)] == 1 and counts[len(pre) + N_BAL - 2] == N_BAL - 1 and counts[-1] == N_BAL
    if phase == "trk":
        # in LOCKED unbal is a loss of lock at once (in the window: the N_LOL count alone never sees it)
        assert first(hits, "lol_hit") == len(pre) + N_BAL


def test_pair_test_alternating_and_lock_pattern_never_unbal():
    for reads in ([LONG_IN, SHORT_IN] * 500, [LOCK] * 1000,
                  ([LONG_IN] * (N_BAL - 1) + [LOCK]) * 20, ([SHORT_IN] * (N_BAL - 1) + [LONG_IN]) * 20):
        for phase in ("acq", "trk"):
            assert first(det_run(reads, **{phase: True}), "unbal") is None


def test_pair_test_counts_only_in_wait_lock_and_locked_and_clears_on_entering_locked():
    assert first(det_run([LONG_IN] * 200), "unbal") is None             # TRIM, RELEASE: not counted
    assert first(det_run([LONG_IN] * 200, srch=True), "unbal") is None  # SEARCH: not counted
    det = LockDet()
    det_run([LONG_IN] * (N_BAL - 1), trk=True, det=det)
    hits = det_run([LONG_IN] * 3, det=det)          # left LOCKED: cleared
    hits += det_run([LONG_IN] * N_BAL, trk=True, det=det)
    assert first(hits, "unbal") == 3 + N_BAL
    # the lock clk itself clears the count: the first clk in LOCKED counts from 1
    det = LockDet()
    hits = det_run([LOCK] * (N_LOCK - N_BAL + 5) + [LONG_IN] * (N_BAL - 5), acq=True, det=det)
    assert first(hits, "lock_hit") == N_LOCK and not any(h.unbal for h in hits)
    hits = det_run([LONG_IN] * N_BAL, trk=True, det=det)
    assert first(hits, "unbal") == N_BAL


def test_lock_needs_the_pair_balanced_and_times_out():
    # in the window but held long (t8 = 0): the window alone would lock at N_LOCK; the pair test stops it at N_BAL
    # and the acquisition times out at N_ACQ
    hits = det_run([LONG_IN] * (N_ACQ + 10), acq=True)
    assert first(hits, "lock_hit") is None and first(hits, "timeout_hit") == N_ACQ
    hits = det_run([LOCK] * (N_ACQ + 10), acq=True)
    assert first(hits, "lock_hit") == N_LOCK and first(hits, "timeout_hit") is None
    # a pull-in that ends at read 30 (t4 = 0 before it) locks N_LOCK reads of win later: clean reads count from 1
    hits = det_run([SHORT_IN] * 29 + [LOCK] * 200, acq=True)
    assert first(hits, "lock_hit") == N_LOCK
    hits = det_run([SHORT_IN] * 40 + [LOCK] * 200, acq=True)      # unbal at 32..40: the count starts at 41
    assert first(hits, "lock_hit") == 40 + N_LOCK and first(hits, "timeout_hit") == N_ACQ


@pytest.mark.parametrize("fault", [F0010, F1000])
@pytest.mark.parametrize("phase", ["srch", "acq", "trk"])
def test_sampler_fault_after_exactly_n_sf_reads(fault, phase):
    hits = det_run([LOCK] * 5 + [fault] * (N_SF + 3), **{phase: True})
    assert first(hits, "sf_hit") == 5 + N_SF
    # one good read in the run starts the count again
    hits = det_run([fault] * (N_SF - 1) + [LOCK] + [fault] * (N_SF - 1), **{phase: True})
    assert first(hits, "sf_hit") is None
    # outside SEARCH, WAIT_LOCK and LOCKED: not counted
    assert first(det_run([fault] * 100), "sf_hit") is None


def test_the_lock_pattern_and_real_lines_are_no_sampler_fault():
    for pat in (LOCK, LONG_IN, SHORT_IN, BELOW, FAR, (1, 0, 0, 1), (0, 1, 0, 0)):
        for phase in ("srch", "acq", "trk"):
            assert first(det_run([pat] * 200, **{phase: True}), "sf_hit") is None, (pat, phase)


def test_false_lock_and_loss_of_lock_counts_as_before():
    # false lock: N_FALSE reads out of the window since the release, consecutive or not
    reads = [BELOW, LOCK] * N_FALSE
    assert first(det_run(reads, acq=True), "false_hit") == 2 * N_FALSE - 1
    # loss of lock: N_LOL consecutive reads out of the window
    hits = det_run([LOCK] * 10 + [BELOW] * (N_LOL - 1) + [LOCK] + [BELOW] * N_LOL, trk=True)
    assert first(hits, "lol_hit") == 10 + N_LOL + N_LOL


# ---- the sequence (Sequencer): streams as the samplers present them (two clk through the synchroniser) ---------
def run_seq(smp_of, n=3000, until=(LOCKED, FAIL), seq=None, table=None, **kw):
    seq = seq or Sequencer(table or [7] * 64, **kw)
    for _ in range(n):
        seq.clock(smp_of(seq))
        if seq.state in until:
            break
    return seq


def entered(seq, state):
    return [clk for clk, s in seq.states if s == state]


def search_to(band, in_wait=LOCK):
    """A line whose D(vmid) reads long above `band` and short at or below it; in_wait after the search."""
    def smp(s):
        if s.state == SEARCH:
            return LONG_IN if s.band > band else SHORT_IN
        return in_wait
    return smp


def test_cold_start_clk_count_is_the_rtls():
    # reset synchroniser 2 + OFF 1 + BIAS 16 + four trials of 16 + the search's done 1 + TRIM 1 + RELEASE 1 +
    # N_LOCK 64: LOCKED at clk 150 (the RTL's edge; the logic bench reads it in STATUS one clk later)
    seq = run_seq(search_to(5))
    assert seq.state == LOCKED and seq.band == 5 and not seq.at_end
    assert [t[0] for t in seq.trials] == [8, 4, 6, 5]
    assert entered(seq, BIAS) == [3] and entered(seq, SEARCH) == [3 + N_BIAS]
    assert entered(seq, WAIT_LOCK) == [3 + N_BIAS + 64 + 3] and entered(seq, LOCKED) == [150]


def test_search_verdict_in_the_window_is_t8s():
    # t4 says long (1) but t8 says short (1) in the window: short (the former t2 | t4 majority said long)
    seq = run_seq(lambda s: LOCK, n=40)
    assert seq.trials[0] == (8, 0)
    # t8 = 0 on 5 reads of 8: long; on 4 of 8 (not more than half): short
    def mix(k):
        def smp(s):
            # the reads of the first trial are presented at counts 7..14 (two clk ahead of counts 9..16)
            i = s.count - 7
            return (0, 1, 1, 0) if 0 <= i < k else LOCK
        return smp
    assert run_seq(mix(5), n=40).trials[0] == (8, 1)
    assert run_seq(mix(4), n=40).trials[0] == (8, 0)
    # outside the window (one read): long where any read has t2 | t4 = 1, even with t8 = 1 throughout
    def one_out(s):
        return (0, 1, 0, 1) if s.count == 10 else SHORT_IN
    assert run_seq(one_out, n=40).trials[0] == (8, 1)
    assert run_seq(lambda s: BELOW, n=40).trials[0] == (8, 0)


def test_timeout_on_a_band_inside_sets_no_lock_and_searches_again():
    # a line held long (t8 = 0) in the window after a search that ended inside: no lock; N_ACQ clk after the
    # release no_lock is set and the search runs again
    seq = run_seq(search_to(5, in_wait=LONG_IN), until=(), n=300)
    w = entered(seq, WAIT_LOCK)
    assert len(w) >= 2 and entered(seq, SEARCH)[1] - w[0] == N_ACQ
    assert seq.no_lock and not seq.false_lock and not entered(seq, LOCKED)


def test_retry_limit_fails_with_fail_retry_alone():
    seq = run_seq(search_to(5, in_wait=LONG_IN))
    w = entered(seq, WAIT_LOCK)
    assert seq.state == FAIL and len(w) == K_RETRY and seq.retries == K_RETRY
    assert entered(seq, FAIL)[0] - w[-1] == N_ACQ
    assert seq.cal_fail and seq.fail_retry and not (seq.fail_lo or seq.fail_hi or seq.sampler_fault)
    assert seq.no_lock
    # false locks count the same way
    seq = run_seq(search_to(5, in_wait=BELOW))
    assert seq.state == FAIL and seq.fail_retry and seq.false_lock and len(entered(seq, WAIT_LOCK)) == K_RETRY
    assert entered(seq, FAIL)[0] - entered(seq, WAIT_LOCK)[-1] == N_FALSE
    # FAIL holds until a restart, which clears the reason, the retries and the sticky flags
    for _ in range(200):
        seq.clock(LOCK)
    assert seq.state == FAIL and seq.fail_retry
    seq.restart()
    seq.clock(LOCK)
    assert seq.state == BIAS and not seq.cal_fail and not seq.fail_retry and seq.retries == 0
    assert not seq.false_lock


def _fail_then_lock(hold):
    """K_RETRY - 1 timeouts, a lock held `hold` clk, then out of the window for good."""
    def smp(s):
        if s.state == SEARCH:
            return LONG_IN if s.band > 5 else SHORT_IN
        if len(entered(s, WAIT_LOCK)) < K_RETRY:
            return LONG_IN
        locked = entered(s, LOCKED)
        if locked and s.clk - locked[0] + N_SYNC >= hold:
            return BELOW
        return LOCK
    return smp


def test_a_lock_that_holds_n_hold_clears_the_retries():
    seq = run_seq(_fail_then_lock(N_HOLD + 10), until=(FAIL,), n=4000)
    # the lock held N_HOLD clk: the count cleared, so the loss of lock is retry 1 and the next K_RETRY - 1
    # failures (the line stays out of the window: false locks) end in FAIL, not the first
    assert seq.state == FAIL and seq.fail_retry and seq.loss_of_lock
    assert len(entered(seq, LOCKED)) == 1
    assert len(entered(seq, WAIT_LOCK)) == K_RETRY + K_RETRY - 1
    # the clear comes exactly at the N_HOLD-th clk in LOCKED
    seq = run_seq(_fail_then_lock(10 ** 6), until=(), n=3000)
    lk = entered(seq, LOCKED)[0]
    s2 = Sequencer([7] * 64)
    smp = _fail_then_lock(10 ** 6)
    while s2.clk < lk + N_HOLD - 1:
        s2.clock(smp(s2))
    assert s2.state == LOCKED and s2.retries == K_RETRY - 1
    s2.clock(smp(s2))
    assert s2.retries == 0


def test_a_lock_that_does_not_hold_n_hold_counts_as_a_retry():
    seq = run_seq(_fail_then_lock(N_HOLD - 20), until=(FAIL,), n=4000)
    assert seq.state == FAIL and seq.fail_retry and seq.loss_of_lock
    assert len(entered(seq, WAIT_LOCK)) == K_RETRY        # the loss of lock was the K_RETRY-th


def test_sampler_fault_fails_from_search_and_locked():
    seq = run_seq(lambda s: F1000 if s.state == SEARCH else LOCK)
    s0 = entered(seq, SEARCH)[0]
    # presented from SEARCH's first clk: read two clk later; N_SF reads
    assert seq.state == FAIL and entered(seq, FAIL)[0] - s0 == N_SYNC + N_SF
    assert seq.sampler_fault and not (seq.fail_retry or seq.fail_lo or seq.fail_hi)

    def smp(s):
        if s.state == SEARCH:
            return LONG_IN if s.band > 15 else SHORT_IN      # ends on 15: an end code, whose side must not show
        lk = entered(s, LOCKED)
        return F0010 if lk and s.clk >= lk[0] + 20 else LOCK
    seq = run_seq(smp, until=(FAIL,))
    assert seq.end_lo and seq.state == FAIL and seq.sampler_fault
    assert not (seq.fail_lo or seq.fail_hi or seq.fail_retry)
    # 0010 in the window with t4 = 0: the pair test's N_BAL and the fault's N_SF end on the same clk; the fault
    # comes first (presented from the call at clk lk + 20: read from clk lk + 23)
    assert entered(seq, FAIL)[0] - (entered(seq, LOCKED)[0] + 20) == N_SYNC + N_SF
    assert not seq.loss_of_lock


def test_restart_in_bias_counts_n_bias_again():
    seq = Sequencer([7] * 64)
    while seq.state != BIAS:
        seq.clock(LOCK)
    b0 = seq.clk
    for _ in range(10):
        seq.clock(LOCK)
    seq.restart()
    seq.clock(LOCK)          # the restart's clk: BIAS from 0
    r = seq.clk
    while seq.state == BIAS:
        seq.clock(LOCK)
    assert entered(seq, BIAS) == [b0, r]
    assert seq.state == SEARCH and seq.clk - r == N_BIAS


def test_enable_0_holds_off_and_clears_retries():
    seq = run_seq(search_to(5, in_wait=LONG_IN), until=(), n=300)
    assert seq.retries >= 1
    seq.enable = False
    seq.clock(LOCK)
    assert seq.state == "OFF" and seq.retries == 0 and seq.outputs()[4] == 0
    seq.enable = True
    seq.clock(LOCK)
    assert seq.state == BIAS


# ---- the end codes ----------------------------------------------------------------------------------------------
def test_end_lo_released_and_locks_once_balanced():
    # short at every trial: code 15 (end_lo); after the release the line reaches one period (t4 and t8 dither)
    def smp(s):
        if s.state == WAIT_LOCK and s.acq >= 10:
            return LONG_IN if s.clk % 2 else SHORT_IN
        return SHORT_IN
    seq = run_seq(smp)
    assert [t[0] for t in seq.trials] == [8, 12, 14, 15]
    assert seq.state == LOCKED and seq.band == 15 and seq.end_lo and not seq.cal_fail
    # the lock needs N_LOCK clean reads: t4 = 0 from the release is under N_BAL, so from the release
    assert entered(seq, LOCKED)[0] - entered(seq, WAIT_LOCK)[0] == N_LOCK
    # the first t4 = 1: presented from clk 10 of WAIT_LOCK on every other clk, two clk through the synchroniser
    assert seq.cross_acq in (12, 13, 14)


def test_end_lo_never_balanced_fails_after_n_acq():
    seq = run_seq(lambda s: SHORT_IN)
    assert seq.state == FAIL and seq.cal_fail and seq.fail_lo and not seq.fail_hi and seq.band == 15
    assert not (seq.fail_retry or seq.sampler_fault or seq.no_lock)
    # the window alone (every read in it) is not a lock: t4 = 0 for N_BAL clk is unbal; N_ACQ clk, then FAIL
    assert entered(seq, FAIL)[0] - entered(seq, WAIT_LOCK)[0] == N_ACQ
    assert not entered(seq, LOCKED) and not seq.false_lock


def test_end_hi_released_fails_or_locks():
    # long at every trial: code 0, tried once more, still long: released on 0; t8 = 0 for good: FAIL (hi)
    seq = run_seq(lambda s: LONG_IN)
    assert [t[0] for t in seq.trials] == [8, 4, 2, 1, 0]
    assert seq.state == FAIL and seq.fail_hi and not seq.fail_lo and seq.band == 0
    assert entered(seq, FAIL)[0] - entered(seq, WAIT_LOCK)[0] == N_ACQ
    # long but for one short read after the release: still unbal within every N_BAL clk, no lock
    seq = run_seq(lambda s: SHORT_IN if s.state == WAIT_LOCK and s.acq == 20 else LONG_IN)
    assert seq.state == FAIL and seq.fail_hi
    # balanced after the release: a lock on band 0, no failure
    seq = run_seq(lambda s: LOCK if s.state in (WAIT_LOCK, LOCKED) else LONG_IN)
    assert seq.state == LOCKED and seq.band == 0 and seq.end_hi and not seq.cal_fail
    assert entered(seq, LOCKED)[0] - entered(seq, WAIT_LOCK)[0] == N_LOCK


def test_end_hi_out_of_window_fails_on_the_false_lock_count():
    # band 0 beyond 2T (t2 = 1, t6 = 1, t8 = 0): never in the window; the false-lock count comes first (N_FALSE =
    # 64 < N_ACQ) and ends in FAIL, not in another search
    seq = run_seq(lambda s: FAR)
    assert seq.state == FAIL and seq.fail_hi and not seq.false_lock
    assert entered(seq, FAIL)[0] - entered(seq, WAIT_LOCK)[0] == N_FALSE
    assert len(entered(seq, SEARCH)) == 1


def test_release_state_order():
    seq = run_seq(search_to(5))
    names = [s for _, s in seq.states]
    assert names == ["OFF", BIAS, SEARCH, "TRIM", RELEASE, WAIT_LOCK, LOCKED]


def test_sequencer_rate_code_and_table_checked():
    table = [c // 16 for c in range(64)]            # the code is the rate code: 0, 1, 2, 3
    for rc in range(4):
        seq = run_seq(search_to(5), table=table, rate_code=rc)
        assert seq.state == LOCKED and seq.icp == rc
    seq.rate_code = 1                               # a new rate code acts on the pump code at once
    seq.clock(LOCK)
    assert seq.icp == 1
    for bad in ([7] * 63, [7] * 63 + [16]):
        with pytest.raises(ValueError):
            Sequencer(bad)
    for rc in (-1, 4, 1.5, True):
        with pytest.raises(ValueError):
            Sequencer([7] * 64, rate_code=rc)


@pytest.mark.parametrize("kw", [dict(n_acq=N_LOCK), dict(n_lock=N_BAL), dict(n_bal=0), dict(n_lol=0),
                                dict(k_retry=0), dict(k_retry=8), dict(n_hold=0), dict(n_sf=1.5),
                                dict(n_bias=True)])
def test_sequencer_constants_checked(kw):
    with pytest.raises(ValueError):
        Sequencer([7] * 64, **kw)


def test_sequencer_constants_of_one_run():
    # every count at 1 (and N_LOCK 2, N_ACQ 3 for the relations) runs: the hits on the first read
    seq = run_seq(search_to(5), n_bias=1, n_settle=1, n_read=1, n_lock=2, n_bal=1, n_false=1, n_lol=1, n_acq=3,
                  n_sf=1, k_retry=1, n_hold=1)
    assert seq.state in (LOCKED, FAIL)
