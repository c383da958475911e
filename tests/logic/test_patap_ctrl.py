"""cocotb bench of patap_ctrl, closed around the loop model's cycle plant (model.plant.Plant), in Icarus.

At each rising edge of clk (= clk_div, 8 reference cycles) the bench reads the logic's outputs (band, icp, cp_en,
lf_rst, en), runs the plant 8 reference cycles with them, and presents the plant's samplers (t2, t4, t6, t8) on
smp[3:0] at a seeded random time between the edges, as the asynchronous inputs that they are. The register port
reads STATUS at every edge (reg_rdata is the word at reg_addr one clk earlier), so that every verdict comes from
the status word, not from inside the RTL. A value other than 0 or 1 on any output read fails the case.

The cases come from the JSON file named by PATAP_LOGIC_CONFIG (written by benches/logic.py); the verdicts go to
the results file it names, one record per case, with "complete" set only when every case has run. Each case is
self-checking and a failed check fails only its own case; every case runs. Limits are counts of clk.

The input-rate code (CTRL [13:12], which the trim table reads) is set as the system would set it: written with the
first CTRL write after reset (4 clk after rst_n, within BIAS), again with every later write of CTRL, and at once
when the case changes the input rate. Its value is model.trim.rate_code of the rate (a rate on a class edge takes
the upper class: 4.0 GHz code 2; 4.8 GHz and above code 3, below 3.2 GHz code 0).
"""
from __future__ import annotations

import json
import math
import os
import random
import sys
import traceback

import cocotb
from cocotb.triggers import Timer

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
# the project's root and this folder first; never benches/, whose model.py would stand for the model package
sys.path[:] = [p for p in sys.path if os.path.realpath(p or ".") not in
               {os.path.realpath(x) for x in (ROOT, HERE, os.path.join(ROOT, "benches"))}]
sys.path[:0] = [ROOT, HERE]

import checks  # noqa: E402
from model.params import Params  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.sequencer import cold_start as model_cold_start  # noqa: E402
from model.trim import index, load_table, rate_code  # noqa: E402

CTRL, STATUS, BANDTRIM = 0, 1, 2
C_ENABLE, C_RESTART, C_FORCE_BAND, C_FORCE_TRIM = 1, 2, 4, 8
C_RATE_SHIFT = 12
RESET_RATE_CODE = 2     # CTRL's rate code at reset
RATE_WRITE_CLK = 4      # the first CTRL write after rst_n (the registers leave reset two clk after it)

MAX_CLK = 6000          # a case's sequence must end within this many clk
N_EDGE = 96             # patap_ctrl's N_EDGE: an end-code release that has not locked by then fails
HOLD_CLK = 256          # clk held and checked after each lock
TOL_S = 1e-12           # settled: |time error - offset| below this
RESET_CLK = 4


class CaseFailure(AssertionError):
    pass


def need(cond, what):
    if not cond:
        raise CaseFailure(what)


class Rig:
    """The DUT, the plant, and the clock, one clk at a time."""

    def __init__(self, dut, seed):
        self.dut = dut
        self.rng = random.Random(seed)
        self.plant = None
        self.params = None
        self.slip = False
        self.slips = 0
        self.clk = 0
        self.trace = []
        self.status = 0
        self.addr_at_edge = STATUS
        self.next_addr = STATUS
        self.write = None
        self.rdata = 0
        self.rdata_addr = None
        self.outs = None
        self.rc = RESET_RATE_CODE   # the rate code in CTRL

    def set_rate(self, f_in_hz):
        self.f = f_in_hz
        self.tc_ps = int(round(checks.clk_period_s(f_in_hz) * 1e12))

    async def reset(self):
        d = self.dut
        d.clk.value = 0
        d.rst_n.value = 0
        d.smp.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = STATUS
        d.reg_wdata.value = 0
        self.plant = None
        for _ in range(RESET_CLK):
            await self.step()
        # release between edges: clk 1 is the first rising edge after it
        d.rst_n.value = 1
        self.clk = 0
        self.trace = []

    def read_outputs(self):
        d = self.dut
        try:
            return (int(d.band.value), int(d.icp.value), int(d.cp_en.value), int(d.lf_rst.value),
                    int(d.en.value), int(d.reg_rdata.value))
        except ValueError as exc:
            raise CaseFailure(f"clk {self.clk}: an output is not 0/1 ({exc})") from None

    def _slip(self):
        """The detector's cycle slip (the two-period case only): an error beyond the PFD's range pairs the line's
        edge with the reference edge one period away, through the plant's own step_phase_s."""
        p = self.plant
        if not p.en or not math.isfinite(p.delay_s):
            return
        raw = p.delay_s - p.period_s - p.phase_s
        rng = p.pfd_range_s
        if raw > rng:
            p.step_phase_s(p.period_s)
            self.slips += 1
        elif raw < -rng and p.phase_s > 0.5 * p.period_s:
            p.step_phase_s(-p.period_s)
            self.slips += 1

    async def step(self):
        d = self.dut
        half = self.tc_ps // 2
        d.clk.value = 1
        await Timer(1, unit="ps")
        band, icp, cp_en, lf_rst, en, rdata = self.read_outputs()
        self.outs = (band, icp, cp_en, lf_rst, en)
        self.rdata, self.rdata_addr = rdata, self.addr_at_edge
        if self.rdata_addr == STATUS:
            self.status = rdata
        d.reg_we.value = 0
        if self.plant is not None:
            self.clk += 1
            for _ in range(checks.CYCLES_PER_CLK):
                self.plant.cycle(band, icp, cp_en, lf_rst, en)
                if self.slip:
                    self._slip()
            p = self.plant
            err = None
            if cp_en and not lf_rst and math.isfinite(p.error_s):
                err = p.error_s - self.params.offset(p.vctl)
            self.trace.append({"clk": self.clk, "status": self.status, "band": band, "icp": icp,
                               "cp_en": cp_en, "lf_rst": lf_rst, "en": en, "err_s": err,
                               "delay_s": p.delay_s, "vctl": p.vctl, "period_s": p.period_s, "phase_s": p.phase_s})
            smp = p.samplers()
            t_smp = self.rng.randint(max(2, half // 5), max(3, half - half // 5))
            await Timer(t_smp, unit="ps")
            d.smp.value = smp[0] | (smp[1] << 1) | (smp[2] << 2) | (smp[3] << 3)
            await Timer(half - t_smp - 1, unit="ps")
        else:
            await Timer(half - 1, unit="ps")
        d.clk.value = 0
        if self.write is not None:
            addr, data = self.write
            self.write = None
            d.reg_addr.value = addr
            d.reg_wdata.value = data
            d.reg_we.value = 1
            self.addr_at_edge = addr
        else:
            d.reg_addr.value = self.next_addr
            self.addr_at_edge = self.next_addr
        await Timer(self.tc_ps - half, unit="ps")

    async def write_reg(self, addr, data):
        self.write = (addr, data)
        await self.step()      # the write's inputs are driven at this clk's falling edge
        await self.step()      # and taken at the next rising edge
        if addr == CTRL:
            self.rc = (data >> C_RATE_SHIFT) & 3

    async def write_ctrl(self, bits):
        """A CTRL write as the system makes it: the given bits with the rate code of the input rate in force."""
        await self.write_reg(CTRL, bits | (rate_code(self.f) << C_RATE_SHIFT))

    def code(self, table, band):
        """The trim table's pump code for a band at the rate code in CTRL."""
        return table[index(self.rc, band)]

    async def until(self, cond, max_clk, what):
        for _ in range(max_clk):
            await self.step()
            if cond():
                return self.clk
        raise CaseFailure(f"{what}: not within {max_clk} clk (STATUS {checks.status_fields(self.status)})")

    def st(self):
        return checks.status_fields(self.status)


async def read_reg(rig, addr):
    """One register word through the port (two clk), then STATUS back on the port (two clk)."""
    rig.next_addr = addr
    await rig.step()
    rig.next_addr = STATUS
    await rig.step()
    need(rig.rdata_addr == addr, f"register read of {addr}: the port answered for {rig.rdata_addr}")
    word = rig.rdata
    await rig.step()
    await rig.step()
    return word


async def hold_locked(rig, res, band_ok, table, n=HOLD_CLK, tag=""):
    """n clk in lock: STATUS locked throughout, pump on, preset off, error within TOL_S, icp = the table's code
    for {rate code, band}."""
    worst = 0.0
    for _ in range(n):
        await rig.step()
        st = rig.st()
        band, icp, cp_en, lf_rst, en = rig.outs
        need(st["locked"] == 1 and st["state"] == checks.S_LOCKED, f"{tag}clk {rig.clk}: lock dropped: {st}")
        need(cp_en == 1 and lf_rst == 0 and en == 1, f"{tag}clk {rig.clk}: outputs in lock {rig.outs}")
        need(band in band_ok, f"{tag}band {band} not among {sorted(band_ok)}")
        need(icp == rig.code(table, band), f"{tag}icp {icp} is not the table's {rig.code(table, band)} for band "
                                           f"{band} at rate code {rig.rc}")
        e = rig.trace[-1]["err_s"]
        need(e is not None and abs(e) < TOL_S, f"{tag}clk {rig.clk}: error {e} s in lock")
        worst = max(worst, abs(e))
    res[f"{tag}hold_worst_error_ps"] = worst * 1e12


def band_sets(params, f_in_hz, aperture_s):
    """(strict, acceptable) bands of the lock: the search's ends (checks.expected_band) as the release takes them,
    an end code ('lo', 'hi') as band 15 / 0 where that band reaches the rate (checks.released_band)."""
    strict, ok = checks.expected_band(params, f_in_hz, aperture_s)
    ok = {checks.released_band(params, f_in_hz, b) for b in ok}
    return checks.released_band(params, f_in_hz, strict), {b for b in ok if isinstance(b, int)}


async def acquire(rig, res, table, f_in_hz, aperture_s, tag=""):
    """From the current clk to LOCKED; then the checks at lock and over HOLD_CLK."""
    strict, ok = band_sets(rig.params, f_in_hz, aperture_s)
    res[f"{tag}band_expected"] = strict
    res[f"{tag}bands_acceptable"] = sorted(ok)
    await rig.until(lambda: rig.st()["locked"] == 1 or rig.st()["cal_fail"] == 1, MAX_CLK, f"{tag}lock")
    st = rig.st()
    need(st["cal_fail"] == 0, f"{tag}calibration failed at an input rate in range: {st} (the model's tables "
                              f"give {strict!r} at {f_in_hz / 1e9:.3f} GHz)")
    need(isinstance(strict, int), f"{tag}locked where the model's tables give no band ({strict!r})")
    res[f"{tag}lock_clk"] = rig.clk
    res[f"{tag}band"] = st["band"]
    res[f"{tag}trim"] = st["trim"]
    e = rig.trace[-1]["err_s"]
    res[f"{tag}error_at_lock_ps"] = None if e is None else e * 1e12
    need(st["band"] in ok, f"{tag}locked on band {st['band']}, the model expects {sorted(ok)}")
    need(st["trim"] == rig.code(table, st["band"]),
         f"{tag}trim {st['trim']} is not the table's {rig.code(table, st['band'])} (rate code {rig.rc})")
    need(e is not None and abs(e) < TOL_S, f"{tag}STATUS says locked with a time error of {e} s")
    await hold_locked(rig, res, {st["band"]}, table, tag=tag)


def new_plant(rig, case, f_in_hz, vctl0):
    rig.params = Params.load(case["params"])
    rig.set_rate(f_in_hz)
    rig.plant = Plant(rig.params, f_in_hz, vctl0=vctl0, aperture_s=case["aperture_s"], seed=case["seed"])
    rig.slips = 0


async def set_rate_code(rig, bits=C_ENABLE):
    """The system's first CTRL write after reset: the rate code (with `bits`), RATE_WRITE_CLK clk after rst_n."""
    while rig.clk < RATE_WRITE_CLK:
        await rig.step()
    await rig.write_ctrl(bits)
    need(rig.st()["state"] == checks.S_BIAS, f"the rate code's write came too late: {rig.st()}")


async def change_rate(rig, f_in_hz):
    """The input rate jumps (the plant's period and the divided clock together); the system writes its rate code."""
    rig.plant.set_rate(f_in_hz)
    rig.set_rate(f_in_hz)
    await rig.write_ctrl(C_ENABLE)


# ---- the cases ------------------------------------------------------------------------------------------------
async def case_cold_start(rig, case, res, table):
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])      # the filter starts at the far end from vmid
    try:
        await set_rate_code(rig)
        await acquire(rig, res, table, f, case["aperture_s"])
    except CaseFailure:
        if "lock_clk" not in res:
            # no lock: run on to MAX_CLK, so that the span is a true lower bound of the lock time
            while rig.clk < MAX_CLK and rig.st()["locked"] == 0:
                await rig.step()
            res["unlocked_span_s"] = rig.clk * checks.clk_period_s(f)
        raise
    lock_clk = res["lock_clk"]
    res["lock_time_s"] = lock_clk * checks.clk_period_s(f)
    settle = checks.settle_clk(rig.trace, TOL_S)
    res["settle_time_s"] = None if settle is None else settle * checks.clk_period_s(f)
    st = rig.st()
    need(st["loss_of_lock"] == 0 and st["false_lock"] == 0, f"sticky flags set in a clean cold start: {st}")
    word = await read_reg(rig, BANDTRIM)
    need(word & 0xff == (st["band"] | (st["trim"] << 4)), f"BAND/TRIM {word:#06x} disagrees with STATUS {st}")
    need(word & (checks.BT_FAIL_HI | checks.BT_FAIL_LO) == 0, f"BAND/TRIM {word:#06x} reports a failure")
    res["rate_code"] = rig.rc
    res["end_code"] = bool(word & checks.BT_END)
    # the model's own sequence (model.sequencer) on the same plant start, for comparison only
    m = model_cold_start(params, f, table, vctl0=params.vctl_v[0], seed=case["seed"])
    res["model_sequencer"] = {"locked": m.locked, "band": m.band, "lock_time_s": m.lock_time_s,
                              "cal_fail": m.cal_fail, "end_code": m.end_code, "rate_code": m.rate_code}


async def case_loss_of_lock(rig, case, res, table):
    f1, f2 = case["rate_hz"], case["jump_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f1, params.vctl_v[0])
    await set_rate_code(rig)
    await acquire(rig, res, table, f1, case["aperture_s"], tag="before_")
    # the input rate jumps: the plant's period and the divided clock change together; the system writes the code
    jump_clk = rig.clk
    await change_rate(rig, f2)
    await rig.until(lambda: rig.st()["loss_of_lock"] == 1, 64, "loss of lock flagged")
    res["lol_flag_after_clk"] = rig.clk - jump_clk
    need(rig.st()["locked"] == 0, "STATUS still says locked with loss_of_lock set")
    await acquire(rig, res, table, f2, case["aperture_s"], tag="after_")
    res["relock_after_clk"] = res["after_lock_clk"] - jump_clk
    need(rig.st()["loss_of_lock"] == 1, "loss_of_lock did not stay set (sticky) through the re-lock")
    await rig.write_reg(STATUS, 1 << 1)             # write 1 to clear
    await rig.step()
    await rig.step()
    st = rig.st()
    need(st["loss_of_lock"] == 0, f"loss_of_lock not cleared by writing 1 to it: {st}")
    need(st["locked"] == 1, f"lock lost on clearing loss_of_lock: {st}")


async def case_false_lock(rig, case, res, table):
    """A forced band on which the line locks to two periods (two_periods) or sits railed beyond 4T/3 (stuck)."""
    f, band = case["rate_hz"], case["band"]
    two = case["kind_detail"] == "two_periods"
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vmid_v)
    rig.slip = two
    # force the band of this start (taken at the end of BIAS), with the rate code
    await set_rate_code(rig, C_ENABLE | C_FORCE_BAND | (band << 4))
    await rig.until(lambda: rig.st()["state"] == checks.S_WAIT_LOCK, 64, "release on the forced band")
    need(rig.outs[0] == band, f"the forced band {band} is not on the port ({rig.outs[0]})")
    rel = rig.clk
    await rig.until(lambda: rig.st()["false_lock"] == 1, 1024, "false lock flagged")
    res["false_lock_after_clk"] = rig.clk - rel
    # where the line was in the last clk with the pump on before the flag: two periods (the two-period case) or
    # beyond 4T/3 (stuck)
    rec = next(r for r in reversed(rig.trace) if r["cp_en"] == 1 and r["lf_rst"] == 0)
    ratio = rec["delay_s"] / rec["period_s"]
    res["delay_periods_at_flag"] = ratio
    if two:
        need(abs(rec["delay_s"] - 2 * rec["period_s"]) < 5e-12,
             f"the line was not locked at two periods before the flag (D = {ratio:.4f} T)")
        need(rig.slips >= 1, "the detector never paired the line with the reference two periods back")
    else:
        need(ratio > 4 / 3, f"the stuck line read D = {ratio:.4f} T, inside the lock window")
    need(rig.st()["locked"] == 0, "STATUS says locked and false_lock together")
    # the logic recovers on its own: an automatic search and a lock on one period
    await acquire(rig, res, table, f, case["aperture_s"], tag="after_")
    need(rig.plant.phase_s == 0.0, "re-locked with the detector still two periods back")
    need(rig.st()["false_lock"] == 1, "false_lock did not stay set (sticky) through the re-lock")
    # a restart clears the sticky flags and locks again
    rig.slip = False
    await rig.write_ctrl(C_ENABLE | C_RESTART)
    await rig.step()
    await rig.step()
    need(rig.st()["false_lock"] == 0, f"restart did not clear false_lock: {rig.st()}")
    await acquire(rig, res, table, f, case["aperture_s"], tag="restart_")


async def case_out_of_range(rig, case, res, table):
    f = case["rate_hz"]
    side = case["side"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    res["reachable_bands"] = checks.reachable_bands(params, f)
    need(not res["reachable_bands"], f"bands {res['reachable_bands']} reach {f / 1e9:.3f} GHz: not out of range")
    strict, ends = checks.expected_band(params, f, case["aperture_s"])
    need(strict == side and ends == {side}, f"the model's tables put {f / 1e9:.3f} GHz at {strict!r} "
                                            f"(search ends {ends}), not {side!r} alone")
    res["flagged"] = False
    await set_rate_code(rig)
    await rig.until(lambda: rig.st()["cal_fail"] == 1 or rig.st()["locked"] == 1, MAX_CLK, "calibration failure")
    res["fail_clk"] = rig.clk
    # the search ends on the end code and releases the loop there; the lock detector must give up within N_EDGE
    end_band = 15 if side == "lo" else 0
    run = [r for r in rig.trace if r["cp_en"] == 1 and r["lf_rst"] == 0]
    need(run and all(r["band"] == end_band for r in run), f"the loop was not released on band {end_band} alone "
                                                          f"before the failure: {sorted({r['band'] for r in run})}")
    res["released_clk"] = len(run)
    need(len(run) <= N_EDGE + 2, f"the pump ran {len(run)} clk on the end code, over N_EDGE = {N_EDGE} (+2)")
    for _ in range(128):
        await rig.step()
        st = rig.st()
        band, icp, cp_en, lf_rst, en = rig.outs
        need(st["cal_fail"] == 1 and st["state"] == checks.S_FAIL and st["locked"] == 0,
             f"clk {rig.clk}: STATUS {st} after the failure")
        need(cp_en == 0 and lf_rst == 1, f"clk {rig.clk}: pump on or preset off in FAIL: {rig.outs}")
    word = await read_reg(rig, BANDTRIM)
    res["bandtrim"] = word
    want = checks.BT_FAIL_LO if side == "lo" else checks.BT_FAIL_HI
    need(word & (checks.BT_FAIL_LO | checks.BT_FAIL_HI) == want, f"BAND/TRIM {word:#06x}: the side is not {side}")
    need(word & checks.BT_END, f"BAND/TRIM {word:#06x}: the end-code bit is not set")
    need(st["band"] == (15 if side == "lo" else 0), f"band {st['band']} in FAIL")
    res["flagged"] = True
    # the rate comes back into range (the system writes its code with the restart): a restart locks
    f2 = case["recover_hz"]
    rig.plant.set_rate(f2)
    rig.set_rate(f2)
    await rig.write_ctrl(C_ENABLE | C_RESTART)
    await rig.step()
    await rig.step()
    need(rig.st()["cal_fail"] == 0, f"restart did not clear cal_fail: {rig.st()}")
    await acquire(rig, res, table, f2, case["aperture_s"], tag="recover_")


async def case_end_code(rig, case, res, table):
    """A rate at which the search ends on an end code (15 still short at vmid, or 0 still long) whose band reaches
    the rate by its fine tune: the logic releases on it and locks there, BAND/TRIM saying end code, no failure."""
    f, side = case["rate_hz"], case["side"]
    band = 15 if side == "lo" else 0
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    strict, ends = checks.expected_band(params, f, case["aperture_s"])
    need(strict == side and ends == {side}, f"the model's tables put {f / 1e9:.3f} GHz at {strict!r} "
                                            f"(search ends {ends}), not {side!r} alone")
    need(checks.released_band(params, f, side) == band, f"band {band} does not reach {f / 1e9:.3f} GHz")
    await set_rate_code(rig)
    await acquire(rig, res, table, f, case["aperture_s"])
    need(res["band"] == band, f"locked on band {res['band']}, not the end code {band}")
    run = [r for r in rig.trace if r["cp_en"] == 1 and r["lf_rst"] == 0]
    res["release_to_lock_clk"] = res["lock_clk"] - run[0]["clk"] + 1
    need(res["release_to_lock_clk"] <= N_EDGE + 2, f"lock {res['release_to_lock_clk']} clk after the release")
    word = await read_reg(rig, BANDTRIM)
    res["bandtrim"] = word
    need(word & checks.BT_END, f"BAND/TRIM {word:#06x}: the end-code bit is not set")
    need(word & (checks.BT_FAIL_HI | checks.BT_FAIL_LO) == 0, f"BAND/TRIM {word:#06x} reports a failure")
    m = model_cold_start(params, f, table, vctl0=params.vctl_v[0], seed=case["seed"])
    res["model_sequencer"] = {"locked": m.locked, "band": m.band, "end_code": m.end_code, "cal_fail": m.cal_fail}


async def case_registers(rig, case, res, table):
    """The register block: CTRL read-back, the unused and reserved words read 0 (writes to them ignored), enable =
    0 holds OFF with the macro off, enable = 1 starts again and locks, force_trim acts at once."""
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    for _ in range(RATE_WRITE_CLK):
        await rig.step()
    ctrl = await read_reg(rig, CTRL)
    want = C_ENABLE | (RESET_RATE_CODE << C_RATE_SHIFT)
    need(ctrl == want, f"CTRL after reset reads {ctrl:#06x}, not {want:#06x} (enable, rate code 2)")
    await rig.write_ctrl(C_ENABLE)
    need(rig.st()["state"] == checks.S_BIAS, f"the rate code's write came too late: {rig.st()}")
    await acquire(rig, res, table, f, case["aperture_s"])
    ctrl = await read_reg(rig, CTRL)
    want = C_ENABLE | (rate_code(f) << C_RATE_SHIFT)
    need(ctrl == want, f"CTRL reads {ctrl:#06x} after the rate code's write, not {want:#06x}")
    for addr in range(3, 16):
        await rig.write_reg(addr, 0xFFFF)
        word = await read_reg(rig, addr)
        need(word == 0, f"register {addr} reads {word:#06x} after a write of 0xffff")
    need(rig.st()["locked"] == 1, f"writes to unused registers disturbed the lock: {rig.st()}")
    # the rate code acts on the pump code at once: every other code in turn, then back
    band = rig.st()["band"]
    own = rig.rc
    for rc in [c for c in range(4) if c != own] + [own]:
        await rig.write_reg(CTRL, C_ENABLE | (rc << C_RATE_SHIFT))
        await rig.step()
        need(rig.outs[1] == table[index(rc, band)] and rig.outs[0] == band,
             f"rate code {rc}: icp {rig.outs[1]}, the table's {table[index(rc, band)]} for band {band}")
    # force_trim: the pump code follows trim_val at once, the band stays
    code = (rig.code(table, band) + 3) % 16
    await rig.write_ctrl(C_ENABLE | C_FORCE_TRIM | (code << 8))
    await rig.step()
    need(rig.outs[1] == code and rig.outs[0] == band, f"force_trim {code}: outputs {rig.outs}")
    word = await read_reg(rig, CTRL)
    want = C_ENABLE | C_FORCE_TRIM | (code << 8) | (rig.rc << C_RATE_SHIFT)
    need(word == want, f"CTRL reads {word:#06x} after its write of {want:#06x}")
    await rig.write_ctrl(C_ENABLE)
    await rig.step()
    need(rig.outs[1] == rig.code(table, band),
         f"the table's code {rig.code(table, band)} not back after force_trim off: {rig.outs}")
    # enable = 0: OFF, the macro off
    await rig.write_ctrl(0)
    for _ in range(8):
        await rig.step()
    st = rig.st()
    band_, icp, cp_en, lf_rst, en = rig.outs
    need(st["state"] == checks.S_OFF and st["locked"] == 0, f"enable = 0: STATUS {st}")
    need(en == 0 and cp_en == 0 and lf_rst == 1, f"enable = 0: outputs {rig.outs}")
    await rig.write_ctrl(C_ENABLE)
    await acquire(rig, res, table, f, case["aperture_s"], tag="enable_")


async def case_phase_step(rig, case, res, table):
    """A reference phase step of up to step_ps after lock (the step bench's stimulus): the loop settles again
    within 1 ps, STATUS stays locked with no loss-of-lock flag - the detector must not be over-sensitive."""
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    await set_rate_code(rig)
    await acquire(rig, res, table, f, case["aperture_s"])
    # the step's sign: towards the side where the locked band has more fine-tune range left, so that the new lock
    # point (D = T + step + offset) stays within the band; its size: step_ps, or half that room where it is less
    band = rig.st()["band"]
    lo, hi = params.vctl_range()
    t = 1.0 / f
    room_up = params.delay(band, lo) - t - params.offset_s        # more delay available (a later reference)
    room_dn = t + params.offset_s - params.delay(band, hi)        # less delay available
    room = max(room_up, room_dn) * 1e12
    size = min(case["step_ps"], 0.5 * room)
    step_ps = size if room_up >= room_dn else -size
    res["step_ps"] = step_ps
    need(abs(step_ps) >= 2.0, f"band {band} has under 4 ps of fine-tune range left either way at lock")
    rig.plant.step_phase(step_ps)
    step_clk = rig.clk
    for _ in range(HOLD_CLK):
        await rig.step()
        st = rig.st()
        need(st["locked"] == 1 and st["loss_of_lock"] == 0, f"clk {rig.clk}: a {step_ps:.1f} ps step "
                                                             f"dropped the lock: {st}")
    settle = checks.settle_clk([r for r in rig.trace if r["clk"] > step_clk], TOL_S)
    need(settle is not None, f"the error did not settle within 1 ps in {HOLD_CLK} clk after the step")
    res["resettle_clk"] = settle - step_clk
    res["peak_error_ps"] = max(abs(r["err_s"]) for r in rig.trace if r["clk"] > step_clk) * 1e12


async def case_unbuildable(rig, case, res, table):
    raise CaseFailure(f"the case could not be built from the tables: {case['reason']}")


KINDS = {"unbuildable": case_unbuildable, "registers": case_registers, "phase_step": case_phase_step, "cold_start": case_cold_start, "loss_of_lock": case_loss_of_lock, "false_lock": case_false_lock,
         "out_of_range": case_out_of_range, "end_code": case_end_code}


def events(trace):
    """The trace where STATUS or an output changes: [clk, STATUS, band, icp, cp_en, lf_rst, en, D/T]."""
    out, last = [], None
    for r in trace:
        key = (r["status"], r["band"], r["icp"], r["cp_en"], r["lf_rst"], r["en"])
        if key != last:
            d = r["delay_s"] / r["period_s"] if math.isfinite(r["delay_s"]) else None
            out.append([r["clk"], f"{r['status']:#06x}", *key[1:], None if d is None else round(d, 4)])
            last = key
    return out


def write_results(path, data):
    tmp = path + ".tmp"
    with open(tmp, "w", encoding="utf-8") as fh:
        json.dump(data, fh, indent=1, default=str)
    os.replace(tmp, path)


@cocotb.test()
async def patap_ctrl_cases(dut):
    cfg_path = os.environ.get("PATAP_LOGIC_CONFIG")
    assert cfg_path and os.path.isfile(cfg_path), f"PATAP_LOGIC_CONFIG {cfg_path!r}: no case file"
    with open(cfg_path, encoding="utf-8") as fh:
        cfg = json.load(fh)
    table = load_table(cfg["table"])
    out = {"complete": False, "planned": len(cfg["cases"]), "table": table, "cases": []}
    write_results(cfg["results"], out)
    for n, case in enumerate(cfg["cases"]):
        rig = Rig(dut, seed=case["seed"])
        rig.set_rate(case["rate_hz"])
        res = {"name": case["name"], "kind": case["kind"], "params": case["params"],
               "rate_hz": case["rate_hz"], "passed": False, "probe": bool(case.get("probe"))}
        try:
            await KINDS[case["kind"]](rig, case, res, table)
            res["passed"] = True
        except CaseFailure as exc:
            res["reason"] = str(exc)
        except Exception as exc:   # a crash of the case is a failed case; the others still run
            res["reason"] = f"crash: {exc!r}"
            res["traceback"] = traceback.format_exc(limit=6)
        res["events"] = events(rig.trace)
        if rig.trace:
            r = rig.trace[-1]
            res["last"] = {"clk": r["clk"], "vctl_v": r["vctl"], "err_ps": None if r["err_s"] is None else
                           r["err_s"] * 1e12, "delay_periods": r["delay_s"] / r["period_s"]
                           if math.isfinite(r["delay_s"]) else None}
        res["status_end"] = rig.status
        res["clk_run"] = rig.clk
        res["run_time_s"] = rig.clk * checks.clk_period_s(case["rate_hz"])
        dut._log.info("case %d %s: %s %s", n, case["name"], "pass" if res["passed"] else "FAIL",
                      res.get("reason", ""))
        out["cases"].append(res)
        write_results(cfg["results"], out)
    out["complete"] = True
    write_results(cfg["results"], out)
