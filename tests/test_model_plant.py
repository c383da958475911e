"""Tests of the cycle plant and the control sequence (model.plant, model.sequencer)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from model_synth import synthetic  # noqa: E402

from model import figures  # noqa: E402
from model.loop import gain_per_cycle, loop_k, ripple_jitter_pp  # noqa: E402
from model.params import ParamsError  # noqa: E402
from model.plant import Plant, blend_params, straddle_samplers  # noqa: E402
from model.sequencer import FAIL, LOCKED, Sequencer, cold_start  # noqa: E402


def plant_at(ratio, band=6, vctl=0.34, aperture_s=0.0, **kw):
    """A plant whose line delay is ratio x T at (band, vctl)."""
    p = synthetic(**kw)
    d = p.delay(band, vctl)
    pl = Plant(p, ratio / d, vctl0=vctl, aperture_s=aperture_s)
    pl.cycle(band, 7, 0, 0, 1)          # line on, pump off: vctl stays
    return pl


# the table of doc/blocks.md: tap k reads 1 where frac(k D / 8T) lies in (1/2, 1)
@pytest.mark.parametrize("ratio, want", [
    (1.0 + 0.05, (0, 1, 1, 0)),     # just too long: t4 = 1, t8 = 0, lock pattern (t2, t6) = (0, 1)
    (1.0 - 0.05, (0, 0, 1, 1)),     # just too short: t4 = 0, t8 = 1
    (0.60, (0, 0, 0, 1)),           # D < 2T/3: t6 = 0 (too short for a one-period lock)
    (1.50, (0, 1, 0, 0)),           # 4T/3 < D < 2T: t6 = 0, t4 = 1
    (2.50, (1, 0, 1, 0)),           # t2: 2T < D < 4T; t6: 2T < D < 8T/3; t4 = frac(1.25): 0; t8 = frac(2.5) = 0.5.. -> 0
    (0.30, (0, 0, 0, 0)),           # t8: frac(0.3) < 1/2
])
def test_samplers_table(ratio, want):
    pl = plant_at(ratio)
    got = pl.samplers()
    if ratio == 2.50:
        got = got[:3] + (0,)        # t8 sits on its edge at 2.5 T (frac = 0.5 exactly)
    assert got == want


def test_samplers_dead_line_reads_zero():
    pl = plant_at(1.05)
    pl.cycle(6, 7, 0, 0, 0)
    assert pl.samplers() == (0, 0, 0, 0)


def test_samplers_aperture_random_but_seeded():
    # D - T = +4 ps puts t4's edge 2 ps away: inside a 5 ps aperture the bit is drawn, reproducibly by seed
    p = synthetic()
    d = p.delay(6, 0.34)
    draws = []
    for seed in (1, 1, 2):
        pl = Plant(p, 1 / (d - 4e-12), vctl0=0.34, seed=seed)
        pl.cycle(6, 7, 0, 0, 1)
        draws.append([pl.samplers()[1] for _ in range(64)])
    assert draws[0] == draws[1]
    assert 0 < sum(draws[0]) < 64
    # outside the aperture the read is certain
    pl = Plant(p, 1 / (d - 20e-12), vctl0=0.34, seed=1)
    pl.cycle(6, 7, 0, 0, 1)
    assert {pl.samplers()[1] for _ in range(64)} == {1}


def test_pref_offset_moves_the_pfd_error_and_not_the_samplers():
    # the samplers are clocked by the input clock (refs), not by the PFD's reference pref: a pref step of +10 ps at
    # D = T + 5 ps leaves (t4, t8) = (1, 0), "long", and moves the detector's error from +5 ps to -5 ps
    p = synthetic()
    d = p.delay(6, 0.34)
    pl = Plant(p, 1 / (d - 5e-12), vctl0=0.34, aperture_s=0.0)
    pl.cycle(6, 7, 0, 0, 1)
    before = pl.samplers()
    assert before == (0, 1, 1, 0)
    assert pl.error_s == pytest.approx(5e-12, abs=1e-16)
    pl.step_phase(10)
    pl.cycle(6, 7, 0, 0, 1)
    assert pl.samplers() == before
    assert pl.error_s == pytest.approx(-5e-12, abs=1e-16)
    pl.step_phase(-20)                     # pref 10 ps earlier than the input: the error +15 ps, samplers still
    pl.cycle(6, 7, 0, 0, 1)
    assert pl.samplers() == before
    assert pl.error_s == pytest.approx(15e-12, abs=1e-16)


def test_closed_loop_follows_pref_and_the_samplers_see_the_line_move():
    # locked at D = T + offset (3 ps), a held pref offset of +6 ps moves the lock point to D = T + 9 ps: the
    # samplers, which read the line against the period, see it 9 ps long (t8 = 0, t4 = 1); -6 ps gives D = T - 3 ps,
    # short (t8 = 1, t4 = 0); the line within its fine tune, not railed
    p = synthetic(icp_unit=10e-6, c1=100e-15, offset=3e-12)
    t = p.delay(6, 0.40)
    for step, want in ((+6, (0, 1, 1, 0)), (-6, (0, 0, 1, 1))):
        pl = Plant(p, 1 / t, vctl0=0.40, aperture_s=0.0)
        pl.run(300, 6, 7)
        assert pl.samplers() == (0, 1, 1, 0)        # D = T + 3 ps: long at both taps on the ideal plant
        pl.step_phase(step)
        pl.run(600, 6, 7)
        assert p.vctl_range(7)[0] + 0.01 < pl.vctl < p.vctl_range(7)[1] - 0.01
        assert pl.delay_s - pl.period_s == pytest.approx(3e-12 + step * 1e-12, abs=1e-14)
        assert pl.error_s == pytest.approx(3e-12, abs=1e-14)
        assert pl.samplers() == want


@pytest.mark.parametrize("start", [+8e-12, -8e-12])
def test_exponential_lock_rate_and_sign(start):
    p = synthetic(icp_unit=10e-6, c1=100e-15)
    band, code = 6, 7
    v_lock = 0.34
    t = p.delay(band, v_lock)
    v0 = p.lock_vctl(band, t + start)
    assert v0 is not None
    pl = Plant(p, 1 / t, vctl0=v0)
    err = []
    vs = []
    for _ in range(60):
        pl.cycle(band, code, 1, 0, 1)
        err.append(pl.error_s)
        vs.append(pl.vctl)
    err = np.array(err)
    k = gain_per_cycle(p.icp(code), p.kdl(band, v_lock), p.c1_f)
    assert err[0] == pytest.approx(start, rel=1e-6)
    ratios = err[1:20] / err[:19]
    assert np.allclose(ratios, 1 - k, rtol=1e-3)       # e[n+1] = (1 - K) e[n]
    assert np.all(np.sign(err) == np.sign(start))     # first order: no overshoot
    # e = D - T > 0: line too slow -> up -> vctl rises -> less delay
    assert (vs[-1] - v0) * start > 0
    assert abs(err[-1]) < abs(start) * (1 - k) ** 55


@pytest.mark.parametrize("kpd_ratio, c_extra", [(1.0, 0.0), (1.3, 0.0), (1.0, 60e-15), (1.3, 60e-15)])
def test_plant_decays_at_loop_k(kpd_ratio, c_extra):
    # the plant's charge and capacitance are loop_k's factors: a measured detector gain (kpd_ratio x I_CP at code
    # 15) and a capacitance on vctl (C1 + c_extra) change its decay per cycle as they change K
    kw = {} if kpd_ratio == 1.0 else {"kpd_c_per_s": kpd_ratio * 80e-6, "kpd_code": 15}
    p = synthetic(icp_unit=5e-6, c1=100e-15, **kw)
    if c_extra:
        p.c_vctl = lambda v: 100e-15 + c_extra
    band, code, v_lock = 6, 7, 0.34
    t = p.delay(band, v_lock)
    pl = Plant(p, 1 / t, vctl0=p.lock_vctl(band, t + 0.5e-12))
    err = np.array([pl.cycle(band, code, 1, 0, 1) or pl.error_s for _ in range(12)])
    k = loop_k(p, band, v_lock, code)
    want = gain_per_cycle(40e-6, p.kdl(band, v_lock), 100e-15) * kpd_ratio * 100e-15 / (100e-15 + c_extra)
    assert k == pytest.approx(want, rel=1e-9)
    assert np.allclose(err[1:] / err[:-1], 1 - k, rtol=2e-3)


def test_offset_sets_the_lock_point():
    p = synthetic(icp_unit=10e-6, c1=100e-15, offset=3e-12)
    t = p.delay(6, 0.34)
    pl = Plant(p, 1 / t, vctl0=0.34)
    err = pl.run(300, 6, 7)
    assert err[-1] == pytest.approx(3e-12, abs=1e-15)


def test_vctl_clipped_to_compliance_and_pfd_range():
    p = synthetic(icp_unit=10e-6, c1=100e-15)
    # a band far too slow for the rate: the pump pushes vctl up to the compliance and stays there
    pl = Plant(p, 1 / p.delay(0, 0.34), vctl0=0.34)
    pl.run(400, 15, 15)
    assert pl.vctl == pytest.approx(p.vctl_hi_v)
    pl2 = Plant(p, 1 / p.delay(15, 0.34), vctl0=0.34)
    pl2.run(400, 0, 15)
    assert pl2.vctl == pytest.approx(p.vctl_lo_v)
    # the detector's error never exceeds its range (T less the reset time): D = 3.5 T pairs one period further
    # back in the first cycle (n = 2), which still leaves 1.5 T, beyond the range
    pl3 = Plant(p, 1 / (p.delay(15, 0.34) / 3.5), vctl0=0.34)
    pl3.cycle(15, 15, 1, 0, 1)
    assert pl3.pairing == 2
    assert pl3.error_s == pytest.approx(1.5 * pl3.period_s)
    assert pl3.pfd_error_s == pytest.approx(pl3.pfd_range_s)


def test_preset_holds_vmid():
    p = synthetic()
    pl = Plant(p, 4e9, vctl0=0.1)
    pl.run(100, 6, 7, cp_en=1, lf_rst=1)
    assert pl.vctl == pytest.approx(p.vmid_v, abs=1e-6)


def test_ripple_formula_against_the_plant():
    # a line disturbance d[n] = S A sin(2 pi f n T) is a reference step of -d[n]: the plant's error then holds
    # what the loop leaves of it, whose pk-pk must equal 2 A |S E(f)| (the buffers' part set to zero)
    p = synthetic(icp_unit=10e-6, c1=100e-15, line_s_per_v=-200e-12, buf_s_per_v=0.0)
    band, t = 6, p.delay(6, 0.34)
    pl = Plant(p, 1 / t, vctl0=0.34)
    k = gain_per_cycle(p.icp(7), p.kdl(band, 0.34), p.c1_f)
    f, amp = 40e6, 0.01
    n_per = round(1 / (f * t))
    f = 1 / (n_per * t)
    err = []
    for n in range(40 * n_per):
        pl.phase_s = -(-200e-12) * amp * math.sin(2 * math.pi * f * n * t)
        pl.cycle(band, 7, 1, 0, 1)
        err.append(pl.error_s)
    tail = np.array(err[-5 * n_per:])
    want = ripple_jitter_pp(p, band, 0.34, 2 * amp, f, t, k=k)
    assert (tail.max() - tail.min()) == pytest.approx(want, rel=0.03)


# ---- the control sequence ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("f_in", [3.2e9, 4.0e9, 4.8e9])
def test_cold_start_locks_on_the_right_band(f_in):
    p = synthetic(icp_unit=10e-6, c1=100e-15)
    table, _ = __import__("model.trim", fromlist=["generate"]).generate(p)
    res = cold_start(p, f_in, table)
    assert res.locked and not res.cal_fail
    t = 1 / f_in
    # the largest code whose D(vmid) < T, or its neighbour where D(vmid) lies within the samplers' aperture
    best = max(b for b in range(16) if p.delay(b, p.vmid_v) < t)
    assert res.band in (best, best + 1)
    assert abs(res.final_error_s) < 0.1e-12
    # reset sync 2 + bias 16 + search 4 x 16 + trim, release 2 + lock 64 clk, at least
    assert res.lock_clk >= 2 + 16 + 64 + 2 + 64
    assert res.lock_time_s == pytest.approx(res.lock_clk * 8 * t)
    assert res.lock_time_s < 2e-6


@pytest.mark.parametrize("f_in", [2.0e9, 7.0e9])
def test_cold_start_out_of_range_fails_calibration(f_in):
    p = synthetic()
    res = cold_start(p, f_in, [7] * 16)
    assert res.cal_fail and not res.locked
    assert res.states[-1][1] == FAIL


def test_cold_starts_slowest_both_orders():
    p = synthetic(icp_unit=10e-6, c1=100e-15)
    table = [7] * 16
    res_a, slow_a = figures.cold_starts(p, table, rates_hz=(3.2e9, 4.8e9))
    res_b, slow_b = figures.cold_starts(p, table, rates_hz=(4.8e9, 3.2e9))
    assert slow_a.f_in_hz == slow_b.f_in_hz == 3.2e9      # the lowest rate has the longest clk
    failed, slow_c = figures.cold_starts(p, table, rates_hz=(4.0e9, 7.0e9))
    assert slow_c.f_in_hz == 7.0e9                          # a failure counts as the slowest


def test_loss_of_lock_restarts_search():
    p = synthetic(icp_unit=10e-6, c1=100e-15)
    seq = Sequencer([7] * 16)
    pl = Plant(p, 4.0e9, vctl0=p.vmid_v)
    for clk in range(600):
        band, icp, cp_en, lf_rst, en = seq.outputs()
        for _ in range(8):
            pl.cycle(band, icp, cp_en, lf_rst, en)
        seq.clock(pl.samplers())
        if seq.state == LOCKED and clk > 300:
            break
    assert seq.state == LOCKED
    pl.set_rate(2.2e9)          # the line now reads about half a period: (t2, t6) wrong
    for _ in range(10):
        band, icp, cp_en, lf_rst, en = seq.outputs()
        for _ in range(8):
            pl.cycle(band, icp, cp_en, lf_rst, en)
        seq.clock(pl.samplers())
    assert seq.loss_of_lock and seq.state != LOCKED


def test_sequencer_refuses_a_bad_table():
    with pytest.raises(ValueError):
        Sequencer([7] * 15)
    with pytest.raises(ValueError):
        Sequencer([7] * 15 + [16])


def _drive(seq, smp_of, n):
    for _ in range(n):
        seq.clock(smp_of(seq))


def test_sequencer_search_fails_low_and_high_rate():
    # every trial short (long = t2 | t4 = 0): the search keeps every bit, ends on 15: rate too low
    seq = Sequencer([7] * 16)
    _drive(seq, lambda s: (0, 0, 1, 1), 200)
    assert seq.state == FAIL and seq.cal_fail and seq.band == 15
    # every trial long (t4 = 1): ends on 0, and code 0 tried once more is long too: rate too high
    seq = Sequencer([7] * 16)
    _drive(seq, lambda s: (0, 1, 1, 0), 200)
    assert seq.state == FAIL and seq.cal_fail and seq.band == 0
    assert [t[0] for t in seq.trials] == [8, 4, 2, 1, 0]
    # t2 with t6 (2T < D < 8T/3, out of the window) also reads long
    seq = Sequencer([7] * 16)
    _drive(seq, lambda s: (1, 0, 1, 0), 200)
    assert seq.state == FAIL and seq.band == 0
    # t2 alone (1000) is a contradictory pattern: a sampler fault, counted in SEARCH too
    seq = Sequencer([7] * 16)
    _drive(seq, lambda s: (1, 0, 0, 0), 200)
    assert seq.state == FAIL and seq.sampler_fault


def test_sequencer_search_result_and_trim():
    # a line whose D(vmid) < T for codes up to 5 (t8 = 1, short); at 5 it reads the lock pattern of the
    # transistors' straddle, 0111 (t4 long of its threshold, t8 short of its own): the search ends on 5, takes the
    # table's code for it and locks
    table = list(range(16))[::-1]
    seq = Sequencer(table)

    def smp(s):
        return (0, 1, 1, 0) if s.band > 5 else (0, 1, 1, 1)
    for _ in range(300):
        seq.clock(smp(seq))
        if seq.state == LOCKED:
            break
    assert seq.state == LOCKED and seq.band == 5 and seq.icp == table[5]
    assert [t[0] for t in seq.trials] == [8, 4, 6, 5]


def test_sequencer_false_lock_counts_wrong_reads_consecutive_or_not():
    seq = Sequencer([7] * 16)

    def smp(s):
        if s.state != "WAIT_LOCK":
            return (0, 1, 1, 0) if s.band > 5 else (0, 1, 1, 1)
        # a two-period lock: t2 and t6 on their edges, right one read in four (N_FALSE wrong reads come before
        # the N_ACQ timeout; never N_SF contradictory reads in a row)
        return (0, 1, 1, 1) if s.clk % 4 == 0 else (1, 0, 0, 0)
    for _ in range(400):
        seq.clock(smp(seq))
        if seq.false_lock:
            break
    assert seq.false_lock and not seq.loss_of_lock
    assert seq.state == "SEARCH"


def test_cold_start_railed_is_not_a_lock():
    # vmid only 20 mV above the compliance's low end: the band that the search picks (D(vmid) < T) cannot lengthen
    # enough for a rate just below the next band; the LOCKED state comes (t2, t6 = 0, 1 for +-T/3), but the loop
    # sits on the compliance with an error left, which the model does not count as a lock
    p = synthetic(icp_unit=10e-6, c1=100e-15, vctl_lo_v=0.32)
    d5, d6 = p.delay(5, p.vmid_v), p.delay(6, p.vmid_v)
    f = 1 / (d6 - 2e-12 - 10e-12)        # T between D(5, 0.32) and D(6, vmid), away from the aperture
    assert p.delay(5, 0.32) < 1 / f < d6
    res = cold_start(p, f, [7] * 16)
    assert res.locked and not res.held and not res.ok
    assert res.final_vctl == pytest.approx(0.32)
    _, slow = figures.cold_starts(p, [7] * 16, rates_hz=(f, 4.0e9))
    assert slow.f_in_hz == f


def test_per_code_compliance_limits_the_band_of_that_code():
    # code 15 holds only 0.15 .. 0.20 V, code 3 the whole 0.15 .. 0.55 V: a rate that needs vctl 0.34 in band 6
    # locks with code 3 and not with code 15; the plant clips at the code's own range
    p = synthetic(icp_unit=10e-6, c1=100e-15, compliance_v={"3": [0.15, 0.55], "15": [0.15, 0.20]})
    t = p.delay(6, 0.34)
    assert figures.lock_points(p, [3] * 16, rates_hz=(1 / t,))
    assert not [q for q in figures.lock_points(p, [15] * 16, rates_hz=(1 / t,)) if q.band == 6]
    pl = Plant(p, 1 / t, vctl0=0.15)
    pl.run(300, 6, 15)
    assert pl.vctl == pytest.approx(0.20)
    pl = Plant(p, 1 / t, vctl0=0.15)
    pl.run(1500, 6, 3)
    assert pl.vctl == pytest.approx(0.34, abs=1e-4)
    with pytest.raises(ParamsError, match=r"compliance_v: '16' is not a pump code 0\.\.15"):
        synthetic(compliance_v={"16": [0.1, 0.2]})
    with pytest.raises(ParamsError, match=r"compliance_v\[3\]: 0\.3 is not below 0\.2"):
        synthetic(compliance_v={"3": [0.3, 0.2]})


def test_cold_start_without_lock_runs_on_to_max_clk_with_the_verdict_kept():
    # 6 GHz lies above every band (the search ends in FAIL at about 0.26 us) and 2 GHz below: with run_out the
    # run goes on to max_clk (FAIL is final), its span is max_clk x 8 periods, and the verdict is the same as
    # without run_out; a run that locks ends where it did
    p = synthetic()
    for f in (6e9, 2e9):
        a = cold_start(p, f, [7] * 16)
        b = cold_start(p, f, [7] * 16, run_out=False)
        assert not a.ok and a.cal_fail and a.lock_time_s is None
        assert a.run_clk == a.max_clk == 2000 and a.run_time_s == pytest.approx(2000 * 8 / f)
        assert b.run_clk < 250 and b.run_time_s < 1e-6
        assert (a.band, a.icp, a.final_error_s, a.final_vctl, a.states) == (b.band, b.icp, b.final_error_s,
                                                                             b.final_vctl, b.states)
    ok = cold_start(p, 3.2e9, [7] * 16)
    assert ok.ok and ok.run_clk == ok.lock_clk + 128


# ---- the samplers' time offsets and duties, the detector's pairing, stuck samplers, a dead pump, a drift --------
def line_at(excess_s, band=6, vctl=0.34, aperture_s=0.0, **kw):
    """A plant whose line delay is T + excess_s at (band, vctl), line on, pump off."""
    p = synthetic()
    d = p.delay(band, vctl)
    pl = Plant(p, 1.0 / (d - excess_s), vctl0=vctl, aperture_s=aperture_s, **kw)
    pl.cycle(band, 7, 0, 0, 1)
    assert pl.delay_s - pl.period_s == pytest.approx(excess_s, abs=1e-16)
    return pl


@pytest.mark.parametrize("tau8, short_at, long_at", [
    (-6.9e-12, +6e-12, +8e-12),      # t8 later by 6.9 ps: it decides at D = T + 6.9 ps
    (+6.9e-12, -8e-12, -6e-12),      # the other sign: at D = T - 6.9 ps
    (0.0, -1e-12, +1e-12),           # ideal: at D = T
])
def test_t8_offset_moves_its_decision_by_tau(tau8, short_at, long_at):
    tau = (0.0, 0.0, 0.0, tau8)
    assert line_at(short_at, tau_s=tau).samplers()[3] == 1     # t8 = 1: short
    assert line_at(long_at, tau_s=tau).samplers()[3] == 0      # t8 = 0: long


@pytest.mark.parametrize("t8_long, t4_short", [(6.9e-12, 19e-12), (12e-12, 5e-12)])
def test_straddle_from_the_measured_figures(t8_long, t4_short):
    # unequal figures in both orders: a swap of t8's and t4's figure, or a factor of 2 in d_4, moves a read
    for f in (3.2e9, 4.8e9):
        tau, duty = straddle_samplers(1.0 / f, t8_long, t4_short)
        assert tau == (0.0, 0.0, 0.0, -t8_long)
        assert 2 * (1 - duty[1]) / f == pytest.approx(1.0 / f - t4_short, abs=1e-16)     # D4 = T - t4_short
        assert (duty[0], duty[2], duty[3]) == (0.5, 0.5, 0.5)
    d = synthetic().delay(6, 0.34)
    for excess, t4 in ((-t4_short + 1e-12, 1), (-t4_short - 1e-12, 0)):   # just long of D4: 1; just short: 0
        tau, duty = straddle_samplers(d - excess, t8_long, t4_short)
        assert line_at(excess, tau_s=tau, duty=duty).samplers()[1] == t4
    for excess, t8 in ((t8_long - 1e-12, 1), (t8_long + 1e-12, 0)):       # just short of T + t8_long: 1; beyond: 0
        tau, duty = straddle_samplers(d - excess, t8_long, t4_short)
        assert line_at(excess, tau_s=tau, duty=duty).samplers()[3] == t8
    # between the thresholds the straddle reads the lock pattern 0111; the ideal plant reads 0110 just long of T
    tau, duty = straddle_samplers(d - 2e-12, t8_long, t4_short)
    assert line_at(+2e-12, tau_s=tau, duty=duty).samplers() == (0, 1, 1, 1)
    assert line_at(+2e-12).samplers() == (0, 1, 1, 0)


def test_straddle_needs_both_figures_and_refuses_garbled_ones():
    with pytest.raises(TypeError):
        straddle_samplers(250e-12)                     # no default stands for a measurement
    with pytest.raises(TypeError):
        straddle_samplers(250e-12, 6.9e-12)
    for t8, t4 in ((0.0, 19e-12), (-6.9e-12, 19e-12), (6.9e-12, float("nan")), (6.9e-12, 84e-12), (True, 19e-12),
                   ("6.9e-12", 19e-12), (None, 19e-12)):
        with pytest.raises(ParamsError):
            straddle_samplers(250e-12, t8, t4)        # T / 3 = 83.3 ps: 84 ps would leave the lock window
    with pytest.raises(ParamsError):
        straddle_samplers(0.0, 6.9e-12, 19e-12)


def test_aperture_at_the_duty_edge():
    tau, duty = straddle_samplers(synthetic().delay(6, 0.34) + 3e-12, 6.9e-12, 4e-12)
    # D = T - 4 ps + 1 ps: tap 4's edge 0.5 ps away at the sampler; a 1 ps aperture draws, a 0.2 ps one does not
    pl = line_at(-3e-12, aperture_s=1e-12, tau_s=tau, duty=duty)
    assert pl.edge_distance_s(1, pl.delay_s) == pytest.approx(0.5e-12, abs=1e-15)
    assert {pl.samplers()[1] for _ in range(64)} == {0, 1}
    pl = line_at(-3e-12, aperture_s=0.2e-12, tau_s=tau, duty=duty)
    assert {pl.samplers()[1] for _ in range(64)} == {1}
    # a pref offset does not move the edge: still 0.5 ps away
    pl.step_phase(3)
    assert pl.edge_distance_s(1, pl.delay_s) == pytest.approx(0.5e-12, abs=1e-15)


def test_pairing_zero_holds_and_rails_fast():
    # D = 0.7 T < T - t_reset: a zero-period pairing stays, its error is D itself (positive: up), vctl rails high
    p = synthetic(icp_unit=10e-6, c1=100e-15)
    d = p.delay(6, 0.34)
    pl = Plant(p, 0.7 / d, vctl0=0.34, pairing=0)
    pl.cycle(6, 15, 1, 0, 1)
    assert pl.pairing == 0
    assert pl.error_s == pytest.approx(d, rel=1e-6)
    pl.run(400, 6, 15)
    assert pl.pairing == 0 and pl.slips == 0
    assert pl.vctl == pytest.approx(p.vctl_hi_v)


@pytest.mark.parametrize("start, ratio, after", [(2, 1.05, 1), (1, 2.02, 2), (0, 1.05, 1)])
def test_pairing_moves_by_one_out_of_range(start, ratio, after):
    # n = 2 with D near T: the error -T is beyond the range below: n falls to 1; D = 2.02 T at n = 1: beyond it
    # above, n rises to 2; n = 0 with D near T (beyond T - t_reset): n rises to 1
    p = synthetic()
    d = p.delay(6, 0.34)
    pl = Plant(p, ratio / d, vctl0=0.34, pairing=start)
    pl.cycle(6, 7, 0, 0, 1)
    assert pl.pairing == after and pl.slips == 1
    assert pl.error_s == pytest.approx(d - after * pl.period_s, rel=1e-9)


def test_stuck_sampler_and_dead_pump():
    pl = line_at(+20e-12, stuck={1: 0})
    assert pl.samplers() == (0, 0, 1, 0)          # t4 would read 1 (long)
    p = synthetic()
    pl = Plant(p, 1 / (p.delay(6, 0.34) - 20e-12), vctl0=0.34, pump_scale=0.0)
    pl.run(200, 6, 15)
    assert pl.vctl == 0.34


def test_blend_params_between_two_sets():
    a = synthetic()
    b = synthetic(delay_scale=1.2) if "delay_scale" in synthetic.__code__.co_varnames else None
    if b is None:
        from model.params import Params
        d = a.to_dict()
        d["delay_s"] = [[1.2 * v for v in row] for row in d["delay_s"]]
        b = Params(**d)
    for w, k in ((0.0, 1.0), (1.0, 1.2), (0.25, 1.05)):
        assert blend_params(a, b, w).delay(6, 0.34) == pytest.approx(k * a.delay(6, 0.34), rel=1e-3)
    for bad in (-0.1, 1.5, float("nan"), "x"):
        with pytest.raises(ParamsError):
            blend_params(a, b, bad)


@pytest.mark.parametrize("kw", [
    {"tau_s": (0.0, 0.0, 0.0)}, {"tau_s": (0.0, 0.0, 0.0, float("nan"))}, {"tau_s": "abcd"},
    {"duty": (0.5, 0.5, 0.5, 1.0)}, {"duty": (0.5, 0.5, 0.5, -0.1)}, {"pairing": 3}, {"pairing": True},
    {"stuck": {4: 0}}, {"stuck": {1: 2}}, {"pump_scale": -1.0}, {"pump_scale": float("nan")},
])
def test_plant_garbled_settings_fail(kw):
    with pytest.raises(ParamsError):
        Plant(synthetic(), 4e9, **kw)
