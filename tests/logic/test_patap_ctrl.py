"""cocotb bench of patap_ctrl, closed around the loop model's cycle plant (model.plant.Plant), in Icarus.

At each rising edge of clk (= clk_div, 8 reference cycles) the bench reads the logic's outputs (band, icp, cp_en,
lf_rst, en), runs the plant 8 reference cycles with them, and presents the plant's samplers (t2, t4, t6, t8) on
smp[3:0] at a seeded random time anywhere in the clk, as the asynchronous inputs that they are. A change of a bit
within META_WINDOW_PS of a rising edge of clk (before it or after it) makes the synchroniser's first flop
metastable there: the bench deposits X on that bit of the first flop just after the edge and, half a clk later, a
seeded random 0 or 1 (the old or the new value), so that a synchroniser with one flop lets the X into the logic.

The register port runs on its own clock reg_clk (the host's; 100 MHz unless a case says otherwise), which runs in
reset too: the host drives reg_addr, reg_wdata and reg_we at reg_clk's falling edges, reads reg_rdata after each
rising edge (the word at reg_addr one reg_clk earlier) and reads STATUS at every edge where it has nothing else to
do, so that every verdict comes from the status word (and the macro's ports), not from inside the RTL. A write acts
in the loop's domain only after the crossing's handshake: the bench waits for its effect, bounded by the crossing's
worst case in clk (write_bound_clk). A value other than 0 or 1 on any output read fails the case.

The cases come from the JSON file named by PATAP_LOGIC_CONFIG (written by benches/logic.py); the verdicts go to
the results file it names, one record per case, with "complete" set only when every case has run. Each case is
self-checking and a failed check fails only its own case; every case runs. Limits are counts of clk.

The input-rate code (CTRL [13:12], which the trim table reads) is set as the system would set it: written with the
first CTRL write after reset (as soon as the register side leaves reset), again with every later write of CTRL, and
at once when the case changes the input rate. Its value is model.trim.rate_code of the rate (a rate on a class edge
takes the upper class: 4.0 GHz code 2; 4.8 GHz and above code 3, below 3.2 GHz code 0).
"""
from __future__ import annotations

import collections
import contextlib
import inspect
import json
import math
import os
import random
import sys
import traceback

import cocotb
from cocotb.triggers import Timer
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
# the project's root and this folder first; never benches/, whose model.py would stand for the model package
sys.path[:] = [p for p in sys.path if os.path.realpath(p or ".") not in
               {os.path.realpath(x) for x in (ROOT, HERE, os.path.join(ROOT, "benches"))}]
sys.path[:0] = [ROOT, HERE]

import checks  # noqa: E402
import model.plant as model_plant  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402
from model.plant import Plant, blend_params, straddle_samplers  # noqa: E402
from model.sequencer import cold_start as model_cold_start  # noqa: E402
from model.trim import index, load_table, rate_code  # noqa: E402

CTRL, STATUS, BANDTRIM, DIAG = 0, 1, 2, 3
C_ENABLE, C_RESTART, C_FORCE_BAND, C_FORCE_TRIM = 1, 2, 4, 8
C_RATE_SHIFT = 12
RESET_RATE_CODE = 2     # CTRL's rate code at reset
D_CLK_DEAD, D_SAMPLER_FAULT, D_NO_LOCK, D_UNBAL = 1, 2, 4, 8
BT_FAIL_RETRY = 1 << 11

MAX_CLK = 6000          # a case's sequence must end within this many clk
HOLD_CLK = 256          # clk held and checked after each lock
TOL_S = 1e-12           # settled: |time error - offset| below this
REG_RESET_CYCLES = 8    # reg_clk cycles with rst_n low before its release
REG_OUT_OF_RESET = 4    # reg_clk cycles after rst_n's release before the host writes (its reset synchroniser: 2)
META_WINDOW_PS = 10     # a change of smp this close to a rising edge of clk (either side) is metastable there
SYNC_FIRST_FLOP = "u_smp_sync.sync_meta"   # the samplers' synchroniser's first flop (patap_ctrl)
# patap_ctrl's constants (the defaults of its parameters; the bench builds with the defaults)
N_BIAS, N_LOCK, N_BAL, N_LOL, N_ACQ, N_SF, K_RETRY, N_DEAD = 16, 64, 32, 4, 96, 32, 4, 64
N_SYNC = 2              # the samplers' synchroniser's flops


class CaseFailure(AssertionError):
    pass


def need(cond, what):
    if not cond:
        raise CaseFailure(what)


class Rig:
    """The DUT, the plant, the loop's clock (stepped here, one clk at a time) and the host's register port (its own
    clock, a concurrent task)."""

    def __init__(self, dut, seed, reg_mhz=100.0):
        self.dut = dut
        self.rng = random.Random(seed)                 # smp's drive times
        self.meta_rng = random.Random(seed * 7919 + 17)  # the metastable flop's resolutions
        self.plant = None
        self.params = None
        self.clk = 0
        self.trace = []
        self.status = 0
        self.status_reads = 0
        self.outs = None
        self.rc = RESET_RATE_CODE   # the rate code in CTRL
        self.reg_ps = int(round(1e6 / reg_mhz))
        self.ops = collections.deque()
        self.host_addr = STATUS
        self.host_error = None
        self.host_on = False
        self.host_task = None
        self.clk_running = True
        self.t_release = None
        self.smp_word = 0
        self.prev_word = 0
        self.pending_meta = 0       # bits of smp changed just before the coming edge
        self.meta_events = []       # (clk, bits, resolved word of those bits, 1 where resolved to the new value)
        self.drift = None           # (params_a, params_b, clk0, clk1): the plant's params blended over the run
        self.stall_reason = None

    def set_rate(self, f_in_hz):
        self.f = f_in_hz
        self.tc_ps = int(round(checks.clk_period_s(f_in_hz) * 1e12))

    # ---- the host's register port (reg_clk) ---------------------------------------------------------------
    async def _host(self):
        d = self.dut
        half = self.reg_ps // 2
        cur = None          # the operation driven before the coming rising edge
        while self.host_on:
            d.reg_clk.value = 1
            await Timer(1, unit="ps")
            try:
                word = int(d.reg_rdata.value)
            except ValueError:
                word = None
                if self.t_release is not None and self.host_error is None:
                    self.host_error = f"reg_rdata {d.reg_rdata.value} is not 0/1 at a reg_clk edge"
            if word is not None and self.host_addr == STATUS:
                self.status = word
                self.status_reads += 1
            if cur is not None:
                cur["word"] = word
                cur["done"] = True
                cur = None
            await Timer(half - 1, unit="ps")
            d.reg_clk.value = 0
            d.reg_we.value = 0
            if self.ops and self.t_release is not None and \
                    get_sim_time("ps") >= self.t_release + REG_OUT_OF_RESET * self.reg_ps:
                cur = self.ops.popleft()
                d.reg_addr.value = cur["addr"]
                self.host_addr = cur["addr"]
                if cur["kind"] == "w":
                    d.reg_wdata.value = cur["data"]
                    d.reg_we.value = 1
            else:
                d.reg_addr.value = STATUS
                self.host_addr = STATUS
            await Timer(self.reg_ps - half, unit="ps")

    def start_host(self):
        d = self.dut
        d.reg_clk.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = STATUS
        d.reg_wdata.value = 0
        self.host_on = True
        self.host_task = cocotb.start_soon(self._host())

    async def stop_host(self):
        self.host_on = False
        if self.host_task is not None:
            await self.host_task
            self.host_task = None

    def write_bound_clk(self):
        """clk from a write's reg_clk edge to its command in the loop's domain, at worst: the round in flight (4
        clk + 4 reg_clk: two synchroniser flops and the answering flop on each side, with a phase each), one reg_clk
        to the next round's take, then that round's way to the loop (4 clk); two clk to spare."""
        return 8 + math.ceil(5 * self.reg_ps / self.tc_ps) + 2

    def status_bound_clk(self):
        """clk from an event in the loop's domain to STATUS at the bench, at worst: the round in flight may have
        captured the snapshot at the event's own edge, and the next capture follows within a round (at most 3 clk
        + 3 reg_clk, take to take, in patap_xfer's round); then the answer's way to the host's take (3 reg_clk: two
        synchroniser flops and the take) and reg_rdata's flop (1 reg_clk): 3 clk + 7 reg_clk; two clk to spare.
        (The bound before counted one round, 4 clk + 5 reg_clk, and left out the round in flight: a loss of lock
        flagged one clk after a capture reached STATUS 32 clk later at 4 GHz with the host at 100 MHz, over its 31.)"""
        return 3 + math.ceil(7 * self.reg_ps / self.tc_ps) + 2

    async def _op(self, op):
        self.ops.append(op)
        n = 0
        bound = 8 + math.ceil((len(self.ops) + REG_OUT_OF_RESET + 2) * self.reg_ps / self.tc_ps)
        while not op.get("done"):
            await self.step()
            n += 1
            need(n <= bound + 4 * math.ceil(self.reg_ps / self.tc_ps) + 64,
                 f"the host's register operation {op} did not complete")
        return op.get("word")

    async def write_reg(self, addr, data, wait=True):
        """A write through the port; then (wait) the crossing's bound, after which it acts in the loop's domain."""
        await self._op({"kind": "w", "addr": addr, "data": data})
        if addr == CTRL:
            self.rc = (data >> C_RATE_SHIFT) & 3
        if wait:
            for _ in range(self.write_bound_clk()):
                await self.step()

    async def read_reg(self, addr):
        word = await self._op({"kind": "r", "addr": addr})
        need(word is not None, f"register {addr} read as unknown")
        return word

    async def write_ctrl(self, bits, wait=True):
        """A CTRL write as the system makes it: the given bits with the rate code of the input rate in force."""
        await self.write_reg(CTRL, bits | (rate_code(self.f) << C_RATE_SHIFT), wait=wait)

    # ---- the loop's clock ---------------------------------------------------------------------------------
    async def reset(self):
        """rst_n low with clk stopped (rstb holds the divider) and reg_clk running; released between reg_clk's
        edges; clk's first rising edge half a clk after the release (clk 1)."""
        d = self.dut
        d.clk.value = 0
        d.rst_n.value = 0
        d.smp.value = 0
        self.smp_word = 0
        self.plant = None
        self.start_host()
        await Timer(REG_RESET_CYCLES * self.reg_ps + self.reg_ps // 4, unit="ps")
        d.rst_n.value = 1
        self.t_release = get_sim_time("ps")
        self.clk = 0
        self.trace = []
        await Timer(self.tc_ps // 2, unit="ps")

    def read_outputs(self):
        d = self.dut
        try:
            return (int(d.band.value), int(d.icp.value), int(d.cp_en.value), int(d.lf_rst.value),
                    int(d.en.value))
        except ValueError as exc:
            raise CaseFailure(f"clk {self.clk}: an output is not 0/1 ({exc})") from None

    def restart_now(self):
        """patap_regs' restart pulse in the loop's domain this clk (to time stimuli on a restart's arrival)."""
        try:
            return int(self.dut.u_regs.restart.value)
        except (AttributeError, ValueError):
            return 0

    def _first_flop(self):
        h = self.dut
        for part in SYNC_FIRST_FLOP.split("."):
            try:
                h = getattr(h, part)
            except AttributeError:
                raise CaseFailure(f"the synchroniser's first flop {SYNC_FIRST_FLOP} is not in the design: the "
                                  f"metastability driver can't run") from None
        return h

    def _deposit(self, bits, values):
        """Set `bits` of the first flop to `values` (a word; None: X), keeping its other bits."""
        h = self._first_flop()
        now = str(h.value)
        if len(now) != 4:
            raise CaseFailure(f"{SYNC_FIRST_FLOP} is {len(now)} bits wide, 4 expected")
        chars = list(now)
        for i in range(4):
            if bits >> i & 1:
                chars[3 - i] = "X" if values is None else str(values >> i & 1)
        h.value = LogicArray("".join(chars))

    def _resolve(self, meta):
        """meta: {bit: (old, new)} of the first flop's metastable bits: each resolves to a seeded random one."""
        bits = res = to_new = 0
        for i, (old, new) in sorted(meta.items()):
            v_new = self.meta_rng.random() < 0.5
            bits |= 1 << i
            res |= (new if v_new else old) << i
            to_new |= (1 if v_new else 0) << i
        self._deposit(bits, res)
        self.meta_events.append((self.clk, bits, res, to_new))

    async def step(self, stalled=False):
        """One clk: the rising edge, the outputs, the plant's 8 cycles, smp at a random time in the clk. A bit of
        smp that changed within META_WINDOW_PS before this edge, or changes within it after the edge, leaves the
        first flop X from just after the edge (or the change) to half a clk, where it resolves to the old or the
        new value at random. stalled: clk (and the input clock with it) stopped for one clk's time."""
        d = self.dut
        tc = self.tc_ps
        half = tc // 2
        if self.host_error:
            raise CaseFailure(self.host_error)
        if stalled:
            await Timer(tc, unit="ps")
            return
        d.clk.value = 1
        await Timer(1, unit="ps")
        now = 1
        self.outs = self.read_outputs()
        band, icp, cp_en, lf_rst, en = self.outs
        meta = {}
        for i in range(4):
            if self.pending_meta >> i & 1:
                meta[i] = (self.prev_word >> i & 1, self.smp_word >> i & 1)
        self.pending_meta = 0
        if meta:
            self._deposit(sum(1 << i for i in meta), None)
        word = self.smp_word
        if self.plant is not None:
            self.clk += 1
            if self.drift is not None:
                pa, pb, c0, c1 = self.drift
                if self.clk % 16 == 0 or self.clk == 1:
                    w = min(max((self.clk - c0) / float(c1 - c0), 0.0), 1.0)
                    self.params = blend_params(pa, pb, w)
                    self.plant.set_params(self.params)
            for _ in range(checks.CYCLES_PER_CLK):
                self.plant.cycle(band, icp, cp_en, lf_rst, en)
            p = self.plant
            err = None
            if cp_en and not lf_rst and math.isfinite(p.error_s):
                err = p.error_s - self.params.offset(p.vctl)
            smp = p.samplers()
            word = smp[0] | (smp[1] << 1) | (smp[2] << 2) | (smp[3] << 3)
            self.trace.append({"clk": self.clk, "status": self.status, "band": band, "icp": icp,
                               "cp_en": cp_en, "lf_rst": lf_rst, "en": en, "err_s": err, "smp": word,
                               "delay_s": p.delay_s, "vctl": p.vctl, "period_s": p.period_s,
                               "phase_s": p.phase_s, "pairing": p.pairing, "restart": self.restart_now()})
        t_smp = self.rng.randint(2, tc - 2)
        old = self.smp_word
        changed = word ^ old
        drive_done = False
        for t_ev in sorted({t_smp, half}):
            if t_ev > now:
                await Timer(t_ev - now, unit="ps")
                now = t_ev
            if t_ev == t_smp and not drive_done:
                d.smp.value = word
                self.prev_word, self.smp_word = old, word
                drive_done = True
                if changed and t_smp <= META_WINDOW_PS:
                    # just after the edge: the flop that took the old value may resolve to either
                    for i in range(4):
                        if changed >> i & 1:
                            meta[i] = (old >> i & 1, word >> i & 1)
                    self._deposit(changed, None)
                elif changed and t_smp >= tc - META_WINDOW_PS:
                    self.pending_meta = changed       # just before the next edge
            if t_ev == half:
                if meta:
                    self._resolve(meta)
                    meta = {}
                d.clk.value = 0
        await Timer(tc - now, unit="ps")

    async def steps(self, n):
        for _ in range(n):
            await self.step()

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
    """One register word through the port (the host's read on reg_clk)."""
    return await rig.read_reg(addr)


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
        need(rig.plant.pairing == 1, f"{tag}clk {rig.clk}: locked with the detector {rig.plant.pairing} periods back")
        worst = max(worst, abs(e))
    res[f"{tag}hold_worst_error_ps"] = worst * 1e12


def band_sets(rig, f_in_hz, aperture_s):
    """(strict, acceptable) bands of the lock: the search's ends (checks.expected_band, with t8's decision where
    the plant moves it) as the release takes them, an end code ('lo', 'hi') as band 15 / 0 where that band reaches
    the rate (checks.released_band)."""
    params = rig.params
    tau8 = rig.plant.tau_s[3] if rig.plant is not None else 0.0
    strict, ok = checks.expected_band(params, f_in_hz, aperture_s, tau8_s=tau8)
    ok = {checks.released_band(params, f_in_hz, b) for b in ok}
    return checks.released_band(params, f_in_hz, strict), {b for b in ok if isinstance(b, int)}


async def acquire(rig, res, table, f_in_hz, aperture_s, tag=""):
    """From the current clk to LOCKED; then the checks at lock and over HOLD_CLK."""
    strict, ok = band_sets(rig, f_in_hz, aperture_s)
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


def plant_settings(case, f_in_hz):
    """The plant's keyword settings of a case: the samplers (ideal, or the straddle of the transistors at the case's
    corner, from its measured thresholds t8_long_s and t4_short_s, which the plan gives each straddle case), the
    detector's pairing at the start, stuck samplers, the pump's scale. A straddle case without its figures, or
    with figures that the plant refuses, fails: never an ideal plant in its place."""
    kw = {}
    kind = case.get("plant", "ideal")
    if kind == "straddle":
        if not all(k in case for k in ("t8_long_s", "t4_short_s")):
            raise CaseFailure("a straddle case without its corner's measured thresholds (t8_long_s, t4_short_s)")
        try:
            kw["tau_s"], kw["duty"] = straddle_samplers(1.0 / f_in_hz, case["t8_long_s"], case["t4_short_s"])
        except ParamsError as exc:
            raise CaseFailure(f"the straddle plant refuses the corner's thresholds: {exc}") from None
    elif kind != "ideal":
        raise CaseFailure(f"plant {kind!r}: 'ideal' or 'straddle'")
    if "pairing" in case:
        kw["pairing"] = case["pairing"]
    if "stuck" in case:
        kw["stuck"] = {int(k): v for k, v in case["stuck"].items()}
    if "pump_scale" in case:
        kw["pump_scale"] = case["pump_scale"]
    return kw


def new_plant(rig, case, f_in_hz, vctl0):
    rig.params = Params.load(case["params"])
    rig.set_rate(f_in_hz)
    rig.plant = Plant(rig.params, f_in_hz, vctl0=vctl0, aperture_s=case["aperture_s"], seed=case["seed"],
                      **plant_settings(case, f_in_hz))


@contextlib.contextmanager
def twin_plant(settings):
    """model.sequencer.cold_start builds its own model.plant.Plant: for the comparison it must be the case's plant
    (the same samplers, pairing, stuck bits and pump), so the class it finds carries the case's settings."""
    if not settings:
        yield
        return
    base = model_plant.Plant

    class CasePlant(base):
        def __init__(self, *args, **kw):
            for k, v in settings.items():
                kw.setdefault(k, v)
            super().__init__(*args, **kw)

    model_plant.Plant = CasePlant
    try:
        yield
    finally:
        model_plant.Plant = base


def twin_cold_start(case, params, f, table, vctl0):
    settings = plant_settings(case, f)
    kw = {}
    if "aperture_s" in inspect.signature(model_cold_start).parameters:
        kw["aperture_s"] = case["aperture_s"]
    with twin_plant(dict(settings, aperture_s=case["aperture_s"])):
        return model_cold_start(params, f, table, vctl0=vctl0, seed=case["seed"], **kw)


async def set_rate_code(rig, bits=C_ENABLE):
    """The system's first CTRL write after reset: the rate code (with `bits`), as soon as the register side is out
    of reset; it acts in the loop's domain after the crossing. With a slow host it may arrive after TRIM: the pump
    code follows table[rate code, band] at once whenever the code changes, and every lock's check of icp reads
    the table at the written code, so a late arrival shows there."""
    await rig.write_ctrl(bits, wait=False)


async def change_rate(rig, f_in_hz):
    """The input rate jumps (the plant's period and the divided clock together); the system writes its rate code."""
    rig.plant.set_rate(f_in_hz)
    rig.set_rate(f_in_hz)
    await rig.write_ctrl(C_ENABLE, wait=False)


def first_unlocked_clk(trace, since_clk, from_clk=None):
    return checks.first_unlocked_clk(trace, since_clk, N_LOL, N_BAL, from_clk)


def locked_since(res, tag, since_clk):
    """The clk from which the pair test's and the window's counts run into a stimulus at since_clk: STATUS's first
    locked read of the acquisition `tag` (patap_lock_det clears its counts on entering LOCKED, one to the status
    bound of clk before that read). Exact where the stimulus comes at least N_BAL clk later: a streak that began
    before the read and ran to the stimulus would be N_BAL long and have been called unlocked already, which the
    counts from the read find too."""
    lock = res[f"{tag}lock_clk"]
    need(since_clk - lock >= N_BAL, f"the stimulus at clk {since_clk} came under N_BAL = {N_BAL} clk after the lock "
                                    f"at {lock}")
    return lock


def meta_between(rig, c0, c1):
    return sum(1 for e in rig.meta_events if c0 <= e[0] <= c1)


async def read_diag(rig):
    return await rig.read_reg(DIAG)


# ---- the cases ------------------------------------------------------------------------------------------------
async def forced_start(rig, band):
    """A start on a forced band: CTRL with force_band, band_val and restart in one write (the crossing brings the
    levels and the restart in one round, so the restart's BIAS takes band_val at its end); returns the clk of the
    restart's arrival in the loop's domain (patap_regs' restart pulse, read to time the stimulus)."""
    c0 = rig.clk
    await rig.write_ctrl(C_ENABLE | C_FORCE_BAND | (band << 4) | C_RESTART, wait=False)
    return await wait_restart_arrival(rig, c0, "the forced start's restart")


async def case_cold_start(rig, case, res, table):
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])      # the filter starts at the far end from vmid
    res["plant"] = case.get("plant", "ideal")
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
    need(word & (checks.BT_FAIL_HI | checks.BT_FAIL_LO | BT_FAIL_RETRY) == 0,
         f"BAND/TRIM {word:#06x} reports a failure")
    res["rate_code"] = rig.rc
    res["end_code"] = bool(word & checks.BT_END)
    res["metastable_events"] = len(rig.meta_events)
    # the model's own sequence (model.sequencer) on the same plant start and seed
    m = twin_cold_start(case, params, f, table, params.vctl_v[0])
    res["model_sequencer"] = {"locked": m.locked, "band": m.band, "lock_clk": m.lock_clk,
                              "lock_time_s": m.lock_time_s, "cal_fail": m.cal_fail, "end_code": m.end_code,
                              "rate_code": m.rate_code}
    compare_twin(rig, res, m, lock_clk)


def compare_twin(rig, res, m, lock_clk):
    """The RTL against model.sequencer on the same plant and seed: the band and the end code exactly (where no
    metastable resolution fell in the search's clk; else the twin's band among the search's possible ends); the lock clk
    as STATUS shows it lags the loop's LOCKED by 1 to status_bound_clk clk (the crossing's round and reg_rdata's
    flop), and each metastable resolution of a changed sampler bit may move the RTL's view by one clk either way
    (the bit taken one clk late or early, which the twin does not model): lag within [1 - E, status_bound + E]."""
    need(m.locked, f"the twin (model.sequencer.cold_start) did not lock where the RTL did: {res['model_sequencer']}")
    e = meta_between(rig, 0, lock_clk)
    in_search = sum(1 for ev in rig.meta_events
                    if any(r["clk"] == ev[0] and r["lf_rst"] == 1 and r["en"] == 1 for r in rig.trace))
    res["metastable_in_search"] = in_search
    if in_search:
        # a trial read one clk late or early may turn a trial within the samplers' aperture: both ends are the
        # search's (the lock's checks hold the band to the acceptable set); exact otherwise
        need(m.band in res["bands_acceptable"], f"the twin's band {m.band} is not among {res['bands_acceptable']}")
    else:
        need(m.band == res["band"], f"band {res['band']}, the twin's {m.band}")
        need(bool(m.end_code) == bool(res["end_code"]), f"end code {res['end_code']}, the twin's {m.end_code}")
    lag = lock_clk - m.lock_clk
    res["twin_lag_clk"] = lag
    res["twin_lag_window"] = [1 - e, rig.status_bound_clk() + e]
    need(1 - e <= lag <= rig.status_bound_clk() + e,
         f"STATUS locked at clk {lock_clk}, the twin's LOCKED at {m.lock_clk}: lag {lag} outside "
         f"[{1 - e}, {rig.status_bound_clk() + e}] ({e} metastable events)")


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
    bound = MAX_CLK
    await rig.until(lambda: rig.st()["loss_of_lock"] == 1 or rig.st()["cal_fail"] == 1, bound,
                    "loss of lock flagged")
    need(rig.st()["loss_of_lock"] == 1, f"the jump ended in a failure, not a loss of lock: {rig.st()}")
    res["lol_flag_after_clk"] = rig.clk - jump_clk
    # the stated time: within N_LOL + 2 clk of N_LOL words out of the window, N_BAL + 2 of N_BAL words on one
    # side of the pair test (t4 = 0 or t8 = 0), plus the status path
    # the words counted from the lock: a streak of t8 = 0 (or t4 = 0) reads that runs at the jump counts whole, as
    # patap_lock_det counts it
    first = first_unlocked_clk(rig.trace, jump_clk, locked_since(res, "before_", jump_clk))
    need(first is not None, "loss of lock flagged where the samplers never called the line unlocked")
    need(first > jump_clk, f"the samplers called the line unlocked at clk {first}, before the jump at {jump_clk}")
    limit = first + 2 + rig.status_bound_clk() + meta_between(rig, jump_clk, rig.clk)
    res["unlocked_from_clk"] = first - jump_clk
    res["lol_flag_after_unlocked_clk"] = rig.clk - first
    need(rig.clk <= limit, f"loss of lock flagged at clk {rig.clk}, over the stated bound {limit} (the samplers "
                           f"called the line unlocked at {first})")
    need(rig.st()["locked"] == 0, "STATUS still says locked with loss_of_lock set")
    # the port's reaction (the pump off for the search) after the presented words that make the loss
    port = next((r["clk"] for r in rig.trace if r["clk"] > first and r["lf_rst"] == 1), None)
    res["port_reaction_clk"] = None if port is None else port - first
    res["metastable_near_loss"] = meta_between(rig, first - N_BAL, first + 8)
    # the word that completes the loss, presented in clk `first`, passes the synchroniser's two flops (taken at
    # the edges first + 1 and first + 2), where the lock detector's hit is combinational on its count, and the
    # sequencer's state flop turns the pump off at edge first + 3: N_SYNC + 1 clk (doc/blocks.md's N_LOL + 2 from
    # the first word out of the window). A metastable resolution near the loss may move it by one each way; an
    # earlier reaction than that means fewer flops between smp and the logic.
    want = N_SYNC + 1
    slack = res["metastable_near_loss"]
    need(port is not None and abs(res["port_reaction_clk"] - want) <= slack,
         f"the pump went off {res['port_reaction_clk']} clk after the words that make the loss, {want} expected "
         f"(two synchroniser flops and the state flop; {slack} metastable resolutions near it)")
    await acquire(rig, res, table, f2, case["aperture_s"], tag="after_")
    res["relock_after_clk"] = res["after_lock_clk"] - jump_clk
    need(rig.st()["loss_of_lock"] == 1, "loss_of_lock did not stay set (sticky) through the re-lock")
    await rig.write_reg(STATUS, 1 << 1, wait=False)             # write 1 to clear
    await rig.until(lambda: rig.st()["loss_of_lock"] == 0, rig.write_bound_clk() + rig.status_bound_clk(),
                    "loss_of_lock cleared by writing 1 to it")
    need(rig.st()["locked"] == 1, f"lock lost on clearing loss_of_lock: {rig.st()}")


async def case_false_lock(rig, case, res, table):
    """A forced band on which the line locks to two periods (two_periods) or sits railed beyond 4T/3 (stuck)."""
    f, band = case["rate_hz"], case["band"]
    two = case["kind_detail"] == "two_periods"
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vmid_v)
    # force the band of a start (taken at the end of BIAS), with the rate code
    await set_rate_code(rig)
    arrived = await forced_start(rig, band)
    await rig.until(lambda: rig.outs[2] == 1 and rig.clk > arrived, 256, "release on the forced band")
    need(rig.outs[0] == band, f"the forced band {band} is not on the port ({rig.outs[0]})")
    rel = rig.clk
    await rig.until(lambda: rig.st()["false_lock"] == 1, 1024, "false lock flagged")
    res["false_lock_after_clk"] = rig.clk - rel
    rec = next(r for r in reversed(rig.trace) if r["cp_en"] == 1 and r["lf_rst"] == 0)
    ratio = rec["delay_s"] / rec["period_s"]
    res["delay_periods_at_flag"] = ratio
    if two:
        need(abs(rec["delay_s"] - 2 * rec["period_s"]) < 5e-12,
             f"the line was not locked at two periods before the flag (D = {ratio:.4f} T)")
        need(rig.plant.slips >= 1, "the detector never paired the line with the reference two periods back")
    else:
        need(ratio > 4 / 3, f"the stuck line read D = {ratio:.4f} T, inside the lock window")
    need(rig.st()["locked"] == 0, "STATUS says locked and false_lock together")
    # the logic recovers on its own: an automatic search and a lock on one period
    await acquire(rig, res, table, f, case["aperture_s"], tag="after_")
    need(rig.plant.pairing == 1, "re-locked with the detector still two periods back")
    need(rig.st()["false_lock"] == 1, "false_lock did not stay set (sticky) through the re-lock")
    # write 1 to clear false_lock (STATUS bit 2): it clears, and the lock stays
    await rig.write_reg(STATUS, 1 << 2, wait=False)
    await rig.until(lambda: rig.st()["false_lock"] == 0, rig.write_bound_clk() + rig.status_bound_clk(),
                    "false_lock cleared by writing 1 to it")
    need(rig.st()["locked"] == 1, f"lock lost on clearing false_lock: {rig.st()}")
    # a false lock again (the forced band, by a restart), then a restart clears it and locks again
    await forced_start(rig, band)
    await rig.until(lambda: rig.st()["false_lock"] == 1, 2048, "false lock flagged again after the restart")
    await rig.write_ctrl(C_ENABLE | C_RESTART, wait=False)
    await rig.until(lambda: rig.st()["false_lock"] == 0, rig.write_bound_clk() + rig.status_bound_clk(),
                    "restart clearing false_lock")
    await acquire(rig, res, table, f, case["aperture_s"], tag="restart_")


async def run_to_failure(rig, what):
    await rig.until(lambda: rig.st()["cal_fail"] == 1 or rig.st()["locked"] == 1, MAX_CLK, what)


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
    await run_to_failure(rig, "calibration failure")
    res["fail_clk"] = rig.clk
    need(rig.st()["locked"] == 0, f"STATUS says locked at {f / 1e9:.3f} GHz, which no band reaches: {rig.st()}")
    # the search ends on the end code and releases the loop there; the lock detector gives up within N_ACQ
    end_band = 15 if side == "lo" else 0
    run = [r for r in rig.trace if r["cp_en"] == 1 and r["lf_rst"] == 0]
    need(run and all(r["band"] == end_band for r in run), f"the loop was not released on band {end_band} alone "
                                                          f"before the failure: {sorted({r['band'] for r in run})}")
    res["released_clk"] = len(run)
    need(len(run) <= N_ACQ + 2, f"the pump ran {len(run)} clk on the end code, over N_ACQ = {N_ACQ} (+2)")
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
    need(word & (checks.BT_FAIL_LO | checks.BT_FAIL_HI | BT_FAIL_RETRY) == want,
         f"BAND/TRIM {word:#06x}: the reason is not fail_{side} alone")
    need(word & checks.BT_END, f"BAND/TRIM {word:#06x}: the end-code bit is not set")
    need(st["band"] == (15 if side == "lo" else 0), f"band {st['band']} in FAIL")
    res["flagged"] = True
    # the rate comes back into range (the system writes its code with the restart): a restart locks
    f2 = case["recover_hz"]
    rig.plant.set_rate(f2)
    rig.set_rate(f2)
    await rig.write_ctrl(C_ENABLE | C_RESTART, wait=False)
    await rig.until(lambda: rig.st()["cal_fail"] == 0, rig.write_bound_clk() + rig.status_bound_clk(),
                    "restart clearing cal_fail")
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
    need(res["release_to_lock_clk"] <= N_ACQ + rig.status_bound_clk(),
         f"lock {res['release_to_lock_clk']} clk after the release, over N_ACQ and the status path")
    word = await read_reg(rig, BANDTRIM)
    res["bandtrim"] = word
    need(word & checks.BT_END, f"BAND/TRIM {word:#06x}: the end-code bit is not set")
    need(word & (checks.BT_FAIL_HI | checks.BT_FAIL_LO) == 0, f"BAND/TRIM {word:#06x} reports a failure")
    m = twin_cold_start(case, params, f, table, params.vctl_v[0])
    res["model_sequencer"] = {"locked": m.locked, "band": m.band, "end_code": m.end_code, "cal_fail": m.cal_fail}


async def case_registers(rig, case, res, table):
    """The register block on the host's clock: CTRL read-back, the unused and reserved words read 0 (writes to
    them ignored), a write that reaches the loop (the rate code and force_trim on the pump code, within the
    crossing's bound), enable = 0 holds OFF with the macro off, enable = 1 starts again and locks."""
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    res["reg_mhz"] = case.get("reg_mhz", 100.0)
    ctrl = await read_reg(rig, CTRL)
    want = C_ENABLE | (RESET_RATE_CODE << C_RATE_SHIFT)
    need(ctrl == want, f"CTRL after reset reads {ctrl:#06x}, not {want:#06x} (enable, rate code 2)")
    await set_rate_code(rig)
    await acquire(rig, res, table, f, case["aperture_s"])
    ctrl = await read_reg(rig, CTRL)
    want = C_ENABLE | (rate_code(f) << C_RATE_SHIFT)
    need(ctrl == want, f"CTRL reads {ctrl:#06x} after the rate code's write, not {want:#06x}")
    for addr in range(4, 16):
        await rig.write_reg(addr, 0xFFFF, wait=False)
        word = await read_reg(rig, addr)
        need(word == 0, f"register {addr} reads {word:#06x} after a write of 0xffff")
    need(rig.st()["locked"] == 1, f"writes to unused registers disturbed the lock: {rig.st()}")
    # the rate code reaches the pump code within the crossing's bound: every other code in turn, then back
    band = rig.st()["band"]
    own = rig.rc
    worst = 0
    for rc in [c for c in range(4) if c != own] + [own]:
        await rig.write_reg(CTRL, C_ENABLE | (rc << C_RATE_SHIFT), wait=False)
        c0 = rig.clk
        await rig.until(lambda: rig.outs[1] == table[index(rc, band)] and rig.outs[0] == band,
                        rig.write_bound_clk() + 2, f"rate code {rc}: icp {table[index(rc, band)]} on the port")
        worst = max(worst, rig.clk - c0)
    res["write_to_port_worst_clk"] = worst
    res["write_bound_clk"] = rig.write_bound_clk()
    # force_trim: the pump code follows trim_val, the band stays
    code = (rig.code(table, band) + 3) % 16
    await rig.write_ctrl(C_ENABLE | C_FORCE_TRIM | (code << 8), wait=False)
    await rig.until(lambda: rig.outs[1] == code and rig.outs[0] == band, rig.write_bound_clk() + 2,
                    f"force_trim {code} on the port")
    word = await read_reg(rig, CTRL)
    want = C_ENABLE | C_FORCE_TRIM | (code << 8) | (rig.rc << C_RATE_SHIFT)
    need(word == want, f"CTRL reads {word:#06x} after its write of {want:#06x}")
    await rig.write_ctrl(C_ENABLE, wait=False)
    await rig.until(lambda: rig.outs[1] == rig.code(table, band), rig.write_bound_clk() + 2,
                    "the table's code back after force_trim off")
    # enable = 0: OFF, the macro off
    await rig.write_ctrl(0)
    await rig.steps(rig.status_bound_clk())
    st = rig.st()
    band_, icp, cp_en, lf_rst, en = rig.outs
    need(st["state"] == checks.S_OFF and st["locked"] == 0, f"enable = 0: STATUS {st}")
    need(en == 0 and cp_en == 0 and lf_rst == 1, f"enable = 0: outputs {rig.outs}")
    await rig.write_ctrl(C_ENABLE, wait=False)
    await acquire(rig, res, table, f, case["aperture_s"], tag="enable_")


async def lock_for_held_offset(rig, case, res, table):
    """A cold start to LOCKED (acquire's checks), then at the lock on its band: the band's fine-tune room each way
    (more delay for a later pref, less for an earlier one) and the pair's room each way (checks.pair_rooms_s on the
    case's thresholds, the plant's offset at the lock and its aperture), in ps, recorded in res. Returns (band,
    (band up, band down, pair long, pair short))."""
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    await set_rate_code(rig)
    await acquire(rig, res, table, f, case["aperture_s"])
    band = rig.st()["band"]
    lo, hi = params.vctl_range()
    t = 1.0 / rig.f
    off = params.offset(rig.plant.vctl)
    band_up = (params.delay(band, lo) - t - params.offset_s) * 1e12     # more delay available (a later pref)
    band_dn = (t + params.offset_s - params.delay(band, hi)) * 1e12     # less delay available
    pair_long, pair_short = (x * 1e12 for x in checks.pair_rooms_s(case["t8_long_s"], case["t4_short_s"], off,
                                                                    rig.plant.aperture_s))
    res.update({"offset_ps": off * 1e12, "t8_long_ps": case["t8_long_s"] * 1e12,
                "t4_short_ps": case["t4_short_s"] * 1e12, "t4_bound": bool(case.get("t4_bound")),
                "band_room_up_ps": band_up, "band_room_dn_ps": band_dn, "pair_room_long_ps": pair_long,
                "pair_room_short_ps": pair_short})
    return band, (band_up, band_dn, pair_long, pair_short)


async def case_phase_step(rig, case, res, table):
    """A held offset of pref after lock (the step bench's stimulus; the samplers, on the input clock, never see it)
    on the straddle plant of the case's corner: its sign and size chosen from both rooms (checks.choose_phase_step:
    the band's fine-tune room and the pair's room toward t8's threshold for a later pref, toward t4's for an earlier
    one; the sign with the larger, the size min(step_ps, half of it)); the loop settles again within 1 ps, STATUS
    stays locked with no loss-of-lock flag - the detector must not be over-sensitive."""
    band, (up, dn, pl, ps) = await lock_for_held_offset(rig, case, res, table)
    step_ps, room_up, room_dn = checks.choose_phase_step(up, dn, pl, ps, case["step_ps"])
    res.update({"room_up_ps": room_up, "room_dn_ps": room_dn, "step_ps": step_ps})
    res["detail"] = (f"rooms: later pref min(band {up:.2f}, pair {pl:.2f}) = {room_up:.2f} ps, earlier pref "
                     f"min(band {dn:.2f}, pair {ps:.2f}) = {room_dn:.2f} ps (offset {res['offset_ps']:+.2f} ps, "
                     f"t8 {res['t8_long_ps']:.2f} ps long, t4 {res['t4_short_ps']:.2f} ps short); step "
                     f"{step_ps:+.2f} ps")
    need(abs(step_ps) >= 2.0, f"band {band}: under 4 ps of room either way at lock ({res['detail']})")
    rig.plant.step_phase(step_ps)
    step_clk = rig.clk
    for _ in range(HOLD_CLK):
        await rig.step()
        st = rig.st()
        need(st["locked"] == 1 and st["state"] == checks.S_LOCKED and st["loss_of_lock"] == 0,
             f"clk {rig.clk}: a {step_ps:+.2f} ps step dropped the lock: {st}")
    settle = checks.settle_clk([r for r in rig.trace if r["clk"] > step_clk], TOL_S)
    need(settle is not None, f"the error did not settle within 1 ps in {HOLD_CLK} clk after the step")
    res["resettle_clk"] = settle - step_clk
    res["peak_error_ps"] = max(abs(r["err_s"]) for r in rig.trace if r["clk"] > step_clk) * 1e12
    diag = await read_diag(rig)
    need(not diag & D_NO_LOCK and (diag >> 4) & 7 == 0, f"DIAG {diag:#06x} after the step: no_lock or a retry")


async def case_held_offset(rig, case, res, table):
    """A held pref offset beyond the pair's room (a later pref by step_ps, past t8's threshold, which the band's
    fine tune follows): the loop settles at D - T = step + offset, where t8 reads "too long" for sure, and the pair
    test must report a loss of lock within N_BAL + 2 clk of the words that make it, plus the status path - the pair
    test bounds a held offset by design. What follows (the searches and their end) is recorded."""
    band, (up, dn, pl, ps) = await lock_for_held_offset(rig, case, res, table)
    step_ps = case["step_ps"]
    res["step_ps"] = step_ps
    # beyond the pair's room by more than t8's own aperture (the room leaves one aperture short of the threshold)
    beyond = step_ps - pl - 2 * rig.plant.aperture_s * 1e12
    res["beyond_t8_ps"] = beyond
    res["detail"] = (f"held {step_ps:+.2f} ps: pair's room later {pl:.2f} ps (t8 {res['t8_long_ps']:.2f} ps long, "
                     f"offset {res['offset_ps']:+.2f} ps), {beyond:.2f} ps beyond t8's aperture; band's room "
                     f"{up:.2f} ps")
    need(step_ps > 0 and beyond > 0, f"the offset is not beyond t8's threshold and aperture ({res['detail']})")
    need(step_ps < up, f"band {band}'s fine tune can't follow the offset ({res['detail']})")
    rig.plant.step_phase(step_ps)
    step_clk = rig.clk
    await rig.until(lambda: rig.st()["loss_of_lock"] == 1 or rig.st()["cal_fail"] == 1, MAX_CLK,
                    "loss of lock flagged")
    flag = rig.clk
    need(rig.st()["loss_of_lock"] == 1 and rig.st()["cal_fail"] == 0,
         f"the held offset ended in a failure, not a loss of lock: {rig.st()}")
    need(rig.st()["locked"] == 0, "STATUS still says locked with loss_of_lock set")
    since = locked_since(res, "", step_clk)       # a streak running at the step counts whole
    first = first_unlocked_clk(rig.trace, step_clk, since)
    t8_end = checks.streak_end(rig.trace, step_clk, lambda w: not (w >> 3) & 1, N_BAL, since)
    need(first is not None and first > step_clk,
         f"the samplers called the line unlocked at clk {first}, before the step at {step_clk}")
    need(first is not None and t8_end == first,
         f"the words that make the loss are not t8's: first {first}, t8's streak {t8_end}")
    # the stated time: within N_BAL + 2 clk of the first of the N_BAL words with t8 long (the line leaving the
    # samplers' resolution), plus the status path
    left = first - N_BAL + 1
    limit = left + N_BAL + 2 + rig.status_bound_clk() + meta_between(rig, step_clk, flag)
    res.update({"lol_flag_after_step_clk": flag - step_clk, "left_resolution_after_step_clk": left - step_clk,
                "lol_flag_after_left_clk": flag - left, "bound_after_left_clk": limit - left})
    res["detail"] += (f"; t8 long for sure from clk {left - step_clk} after the step, loss of lock in STATUS "
                      f"{flag - left} clk later (bound N_BAL + 2 + status path = {limit - left})")
    need(flag <= limit, f"loss of lock flagged at clk {flag}, over the stated bound {limit} (the line left the "
                        f"samplers' resolution at clk {left})")
    # what follows with the offset still held: recorded, no verdict
    for _ in range(MAX_CLK):
        await rig.step()
        if rig.st()["cal_fail"]:
            break
    diag = await read_diag(rig)
    word = await read_reg(rig, BANDTRIM)
    res["after"] = {"status": rig.st(), "diag": diag, "bandtrim": word, "clk_after_step": rig.clk - step_clk}
    res["detail"] += (f"; then state {rig.st()['state']} at clk {rig.clk - step_clk} after the step (cal_fail "
                      f"{rig.st()['cal_fail']}, DIAG {diag:#06x}, BAND/TRIM {word:#06x})")


def search_start_clks(trace):
    """clk at which a search's first trial band (8) appears with the preset on, after a clk not in a search."""
    out = []
    prev = None
    for r in trace:
        trial = r["band"] == 8 and r["lf_rst"] == 1 and r["en"] == 1
        if trial and (prev is None or not prev):
            out.append(r["clk"])
        prev = trial
    return out


async def case_enable_restart(rig, case, res, table):
    """enable = 0 in the middle of the band search: OFF, the macro off; enable = 1: a new start (BIAS, then the
    search from its first trial); a restart in the middle of a search: BIAS again, then the search from its start,
    and a lock on the model's band."""
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    await set_rate_code(rig)
    await rig.until(lambda: rig.outs[0] != 8 and rig.outs[3] == 1 and rig.clk > N_BIAS + 20, 512,
                    "the search past its first trial")
    await rig.write_ctrl(0, wait=False)
    await rig.until(lambda: rig.outs[4] == 0, rig.write_bound_clk() + 2, "enable = 0 turning the macro off")
    await rig.steps(rig.status_bound_clk())
    st = rig.st()
    need(st["state"] == checks.S_OFF and st["locked"] == 0, f"enable = 0 mid-search: STATUS {st}")
    need(rig.outs[2] == 0 and rig.outs[3] == 1, f"enable = 0: outputs {rig.outs}")
    await rig.write_ctrl(C_ENABLE, wait=False)
    await rig.until(lambda: rig.outs[4] == 1, rig.write_bound_clk() + 2, "enable = 1 turning the macro on")
    on = rig.clk
    await rig.until(lambda: rig.outs[0] != 8 and rig.clk > on + N_BIAS + 20, 512, "the new search running")
    starts = [c for c in search_start_clks(rig.trace) if c >= on]
    need(starts and starts[0] - on >= N_BIAS, f"the search after enable = 1 began {starts[:1]} clk, "
                                              f"{(starts[0] - on) if starts else None} after the macro came on")
    # a restart mid-search
    await rig.write_ctrl(C_ENABLE | C_RESTART, wait=False)
    c0 = rig.clk
    await rig.until(lambda: len([c for c in search_start_clks(rig.trace) if c > c0]) >= 1,
                    rig.write_bound_clk() + N_BIAS + 8, "the search from its first trial after the restart")
    res["restart_to_search_clk"] = [c for c in search_start_clks(rig.trace) if c > c0][0] - c0
    await acquire(rig, res, table, f, case["aperture_s"])


async def wait_restart_arrival(rig, since_clk, what):
    await rig.until(lambda: any(r["restart"] for r in rig.trace if r["clk"] > since_clk),
                    rig.write_bound_clk() + 4, what)
    return next(r["clk"] for r in rig.trace if r["clk"] > since_clk and r["restart"])


def first_search_after(rig, clk):
    s = [c for c in search_start_clks(rig.trace) if c > clk]
    return s[0] if s else None


async def case_restart_in_bias(rig, case, res, table):
    """A restart that reaches the loop 10 clk into BIAS (5 to N_BIAS - 2: the crossing's rounds set the arrival,
    and the bench tries again until one lands there): BIAS lasts N_BIAS clk again from it. The arrival of each
    restart in the loop's domain is read from patap_regs' restart pulse to time the stimulus; the verdict is the
    port's: the search's first trial (band 8, preset on) comes as long after the second restart's arrival as a
    single restart's does after its own."""
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    await set_rate_code(rig)
    await acquire(rig, res, table, f, case["aperture_s"])
    need(res["band"] != 8, "the lock band is 8, the search's first trial: the port can't show the search's start")
    # one restart: the time from its arrival to the search's first trial
    c0 = rig.clk
    await rig.write_ctrl(C_ENABLE | C_RESTART, wait=False)
    a1 = await wait_restart_arrival(rig, c0, "the restart's arrival")
    await rig.until(lambda: first_search_after(rig, a1) is not None, N_BIAS + 16, "the search after a restart")
    single = first_search_after(rig, a1) - a1
    res["restart_to_search_clk"] = single
    tries = []
    for _ in range(6):
        await acquire(rig, res, table, f, case["aperture_s"], tag="again_")
        c0 = rig.clk
        await rig.write_ctrl(C_ENABLE | C_RESTART, wait=False)
        a2 = await wait_restart_arrival(rig, c0, "the first restart's arrival")
        await rig.write_ctrl(C_ENABLE | C_RESTART, wait=False)
        a3 = await wait_restart_arrival(rig, a2, "the second restart's arrival")
        await rig.until(lambda: first_search_after(rig, a3) is not None, N_BIAS + 16, "the search after both")
        s = first_search_after(rig, a2)
        tries.append({"into_bias_clk": a3 - a2, "search_after_second_clk": s - a3, "search_after_first_clk": s - a2})
        if 5 <= a3 - a2 <= N_BIAS - 2:
            break
    res["tries"] = tries
    t = tries[-1]
    need(5 <= t["into_bias_clk"] <= N_BIAS - 2,
         f"no second restart landed 5 to {N_BIAS - 2} clk into BIAS in {len(tries)} tries: {tries}")
    need(t["search_after_second_clk"] == single,
         f"a restart {t['into_bias_clk']} clk into BIAS: the search began {t['search_after_second_clk']} clk after "
         f"it, {t['search_after_first_clk']} after the first; a restart's BIAS takes {single}")
    await acquire(rig, res, table, f, case["aperture_s"])


async def case_forced_band(rig, case, res, table):
    """force_band with band_val the model's band at this rate: no search, the release on it, a lock there."""
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    strict, _ = band_sets(rig, f, case["aperture_s"])
    need(isinstance(strict, int), f"no band at {f / 1e9:.3f} GHz to force")
    await set_rate_code(rig)
    arrived = await forced_start(rig, strict)
    await acquire(rig, res, table, f, case["aperture_s"])
    need(res["band"] == strict, f"locked on band {res['band']}, not the forced {strict}")
    trial_bands = {r["band"] for r in rig.trace if r["en"] == 1 and r["lf_rst"] == 1 and r["clk"] > arrived + 1}
    res["bands_after_restart"] = sorted(trial_bands)
    need(len(trial_bands) <= 2 and strict in trial_bands,
         f"bands {sorted(trial_bands)} on the port between the restart and the release: a search ran")


async def case_drift(rig, case, res, table):
    """A slow drift of the plant's parameters from one set to another over the run (temperature at ss 0.665 V, 0
    to 100 C) at a fixed rate: the logic must never stay LOCKED with the loop railed, and where the loop rails
    beyond the samplers' resolution, a loss of lock, then a relock or a failure with its reason, must follow. A case
    planned to rail (case["rails"]: the rate at which the model's cold-start lock point leaves the compliance at 100
    C, checks.pick_drift_rate) fails where the loop never rails, since it would then test nothing of the loss of
    lock."""
    f = case["rate_hz"]
    await rig.reset()
    pa, pb = Params.load(case["params"]), Params.load(case["params_to"])
    new_plant(rig, case, f, pa.vctl_v[0])
    n = case["drift_clk"]
    rig.drift = (pa, pb, 1, n)
    await set_rate_code(rig)
    railed_locked = 0
    worst_railed = 0
    lol = relock = fail = 0
    was_locked = False
    ever_railed = 0
    for _ in range(n + 512):
        await rig.step()
        st = rig.st()
        pl = rig.plant
        lo, hi = rig.params.vctl_range(pl.icp_code)
        rail = not (lo + 1e-3 < pl.vctl < hi - 1e-3) and rig.outs[2] == 1
        # railed, and beyond the samplers' resolution: t4 or t8 reading "too short" / "too long" for sure
        beyond = math.isfinite(pl.delay_s) and any(
            pl.tap_reads(i, pl.delay_s) == 0 and pl.edge_distance_s(i, pl.delay_s) >= pl.aperture_s for i in (1, 3))
        railed = rail and beyond
        if railed and not ever_railed:
            ever_railed = rig.clk
        if st["locked"] and railed:
            railed_locked += 1
            worst_railed = max(worst_railed, railed_locked)
        else:
            railed_locked = 0
        if st["loss_of_lock"] and not lol:
            lol = rig.clk
        if st["locked"] and not was_locked and lol:
            relock = rig.clk
        if st["cal_fail"] and not fail:
            fail = rig.clk
        was_locked = bool(st["locked"])
    res.update({"lol_clk": lol, "relock_clk": relock, "fail_clk": fail, "worst_railed_locked_clk": worst_railed,
                "railed_clk": ever_railed})
    if case.get("rails", True):
        need(ever_railed, "the drift ran from 0 to 100 C without railing the loop: the case tests no loss of lock")
    if ever_railed:
        need(lol or fail, "the drift railed the loop with neither a loss of lock nor a failure")
    bound = N_BAL + 2 + rig.status_bound_clk() + 2 * math.ceil(1 + len(rig.meta_events))
    need(worst_railed <= bound, f"STATUS said locked with the loop railed for {worst_railed} clk (bound {bound})")
    if fail:
        word = await read_reg(rig, BANDTRIM)
        diag = await read_diag(rig)
        res["fail_reason"] = {"bandtrim": word, "diag": diag}
        reasons = [bool(word & checks.BT_FAIL_HI), bool(word & checks.BT_FAIL_LO), bool(word & BT_FAIL_RETRY),
                   bool(diag & D_SAMPLER_FAULT)]
        need(sum(reasons) == 1, f"FAIL with {sum(reasons)} reason bits (BAND/TRIM {word:#06x}, DIAG {diag:#06x})")
    else:
        need(rig.st()["locked"] == 1, f"the drift ended neither locked nor failed: {rig.st()}")
        e = rig.trace[-1]["err_s"]
        need(e is not None and abs(e) < TOL_S, f"locked at the drift's end with an error of {e} s")


async def case_dead_pump(rig, case, res, table):
    """The plant's pump current zero: no lock; no_lock flagged; FAIL with fail_retry after K_RETRY acquisitions."""
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    await set_rate_code(rig)
    ever_locked = False
    nl_seen = False
    for _ in range(MAX_CLK):
        await rig.step()
        st = rig.st()
        ever_locked |= bool(st["locked"])
        if st["cal_fail"]:
            break
    res["fail_clk"] = rig.clk
    need(not ever_locked, "STATUS said locked with a dead pump")
    need(rig.st()["cal_fail"] == 1, f"no failure within {MAX_CLK} clk with a dead pump: {rig.st()}")
    diag = await read_diag(rig)
    word = await read_reg(rig, BANDTRIM)
    res["diag"], res["bandtrim"] = diag, word
    nl_seen = bool(diag & D_NO_LOCK)
    need(nl_seen, f"DIAG {diag:#06x}: no_lock not set")
    need(word & BT_FAIL_RETRY and not word & (checks.BT_FAIL_HI | checks.BT_FAIL_LO) and not diag & D_SAMPLER_FAULT,
         f"FAIL's reason is not fail_retry alone (BAND/TRIM {word:#06x}, DIAG {diag:#06x})")
    need((diag >> 4) & 7 == K_RETRY, f"DIAG retries {(diag >> 4) & 7}, K_RETRY = {K_RETRY} expected at fail_retry")
    releases = sum(1 for a, b in zip(rig.trace, rig.trace[1:]) if a["cp_en"] == 0 and b["cp_en"] == 1)
    res["releases"] = releases
    need(releases == K_RETRY, f"{releases} releases before fail_retry, K_RETRY = {K_RETRY}")


async def case_no_clock(rig, case, res, table):
    """The input clock stops (clk with it) while locked: DIAG clk_dead within the stated bound and STATUS locked 0;
    the clock back: clk_dead clears and STATUS says locked again."""
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    await set_rate_code(rig)
    await acquire(rig, res, table, f, case["aperture_s"])
    # the stated bound, in periods of the stopped clk: N_DEAD reg_clk from the last completed round, plus the
    # round in flight (4 reg_clk and 4 clk) and reg_rdata's flop, two to spare
    bound = math.ceil((N_DEAD + 5) * rig.reg_ps / rig.tc_ps) + 6
    res["clk_dead_bound_clk"] = bound
    seen = None
    for n in range(1, bound + 65):
        await rig.step(stalled=True)
        if rig.status & 1 == 0:
            seen = n
            break
    res["locked_cleared_after_clk"] = seen
    need(seen is not None and seen <= bound, f"STATUS locked still 1 after {bound} clk periods with clk stopped")
    diag = await _read_stalled(rig, DIAG, bound)
    need(diag & D_CLK_DEAD, f"DIAG {diag:#06x}: clk_dead not set with clk stopped")
    st_word = await _read_stalled(rig, STATUS, bound)
    need(st_word & 1 == 0, f"STATUS {st_word:#06x}: locked with clk stopped")
    # the clock back: rounds resume
    await rig.until(lambda: rig.st()["locked"] == 1, rig.status_bound_clk() + 8, "STATUS locked again")
    diag = await read_diag(rig)
    need(not diag & D_CLK_DEAD, f"DIAG {diag:#06x}: clk_dead still set with clk running")


async def _read_stalled(rig, addr, bound):
    op = {"kind": "r", "addr": addr}
    rig.ops.append(op)
    for _ in range(bound + 64):
        await rig.step(stalled=True)
        if op.get("done"):
            need(op["word"] is not None, f"register {addr} unknown")
            return op["word"]
    raise CaseFailure(f"the read of register {addr} did not complete with clk stopped")


async def case_zero_pairing(rig, case, res, table):
    """The detector starts paired with the edge that launched the line (n = 0) on a forced band that is short of
    T - t_reset: the pump drives the line to its fast rail; the logic must not lock there: no_lock (within N_ACQ of
    the release), then a search, and a lock on one period, or a failure with its reason."""
    f, band = case["rate_hz"], case["band"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vmid_v)
    await set_rate_code(rig)
    arrived = await forced_start(rig, band)
    # from the release on, the detector pairs the line's edge with the edge that launched it (n = 0): set before the
    # release, while the pump is off and vctl held at vmid, so that no cycle of the release pumps on the normal
    # pairing (a clk of it, set after, moved D past T - t_reset on the tt block measurements of the logic bench's
    # run on commit ab4b8b8, 3 ps inside it at vmid); with D short of T - t_reset the pairing holds (model.plant)
    rig.plant.pairing = 0
    await rig.until(lambda: rig.outs[2] == 1 and rig.clk > arrived, 256, "release on the forced band")
    rel = rig.clk
    await rig.steps(4)
    need(rig.plant.pairing == 0, f"the zero-period pairing did not hold (n = {rig.plant.pairing})")
    await rig.until(lambda: rig.outs[2] == 0 or rig.st()["locked"] == 1, N_ACQ + rig.status_bound_clk() + 8,
                    "the acquisition on the zero-period pairing given up")
    need(rig.st()["locked"] == 0, f"STATUS said locked on the zero-period pairing: {rig.st()}")
    res["given_up_after_clk"] = rig.clk - rel
    await rig.steps(rig.status_bound_clk())          # the snapshot of the loop after its verdict
    diag = await read_diag(rig)
    res["diag"] = diag
    res["false_lock"] = rig.st()["false_lock"]
    need(diag & D_NO_LOCK or rig.st()["false_lock"],
         f"DIAG {diag:#06x}, STATUS {rig.st()}: neither no_lock nor false_lock set after the zero-period pairing")
    await rig.until(lambda: rig.st()["locked"] == 1 or rig.st()["cal_fail"] == 1, MAX_CLK, "lock or failure")
    if rig.st()["locked"]:
        need(rig.plant.pairing == 1, f"locked with the detector {rig.plant.pairing} periods back")
        res["relocked"] = True
    else:
        word = await read_reg(rig, BANDTRIM)
        need(word & BT_FAIL_RETRY, f"FAIL without fail_retry: BAND/TRIM {word:#06x}")
        res["relocked"] = False


async def case_sampler_stuck(rig, case, res, table):
    """One sampler stuck at 0 (t4 or t8) from the start: the logic ends in sampler_fault (FAIL, DIAG bit 1, no
    other reason) or never locks (no_lock, fail_retry); STATUS never says locked; the side bits fail_hi and fail_lo
    stay clear."""
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    await set_rate_code(rig)
    ever = False
    for _ in range(MAX_CLK):
        await rig.step()
        ever |= bool(rig.st()["locked"])
        if rig.st()["cal_fail"]:
            break
    need(not ever, f"STATUS said locked with sampler {case['stuck']} stuck")
    need(rig.st()["cal_fail"] == 1, f"no failure within {MAX_CLK} clk: {rig.st()}")
    word = await read_reg(rig, BANDTRIM)
    diag = await read_diag(rig)
    res["bandtrim"], res["diag"] = word, diag
    need(not word & (checks.BT_FAIL_HI | checks.BT_FAIL_LO), f"a side bit set: BAND/TRIM {word:#06x}")
    sf, retry = bool(diag & D_SAMPLER_FAULT), bool(word & BT_FAIL_RETRY)
    need(sf != retry, f"FAIL's reason: sampler_fault {sf}, fail_retry {retry}: exactly one expected")
    if retry:
        need(diag & D_NO_LOCK, f"fail_retry without no_lock: DIAG {diag:#06x}")
    res["reason"] = "sampler_fault" if sf else "fail_retry"


async def case_sampler_stuck_high(rig, case, res, table):
    """t4 stuck at 1 from the start, at an input rate in range. The first cut read t2 | t4 in the window too, so every
    trial read long, the search ended on code 0 and the release there failed as a rate above the range (fail_hi, a
    sampler fault reported as the rate's). The search's in-window verdict is t8's now: the logic locks on the
    model's band and holds it, and no failure bit is set. (A t4 stuck at 1 takes away the pair test's short side,
    which no sampler pattern shows: doc/blocks.md, Lock detection.)"""
    f = case["rate_hz"]
    await rig.reset()
    params = Params.load(case["params"])
    new_plant(rig, case, f, params.vctl_v[0])
    await set_rate_code(rig)
    await acquire(rig, res, table, f, case["aperture_s"])
    word = await read_reg(rig, BANDTRIM)
    res["bandtrim"] = word
    need(not word & (checks.BT_FAIL_HI | checks.BT_FAIL_LO | BT_FAIL_RETRY),
         f"a failure's bit set with t4 stuck at 1: BAND/TRIM {word:#06x}")


async def case_unbuildable(rig, case, res, table):
    raise CaseFailure(f"the case could not be built from the tables: {case['reason']}")


KINDS = {"unbuildable": case_unbuildable, "registers": case_registers, "phase_step": case_phase_step,
         "held_offset": case_held_offset,
         "cold_start": case_cold_start, "loss_of_lock": case_loss_of_lock, "false_lock": case_false_lock,
         "out_of_range": case_out_of_range, "end_code": case_end_code, "enable_restart": case_enable_restart,
         "restart_in_bias": case_restart_in_bias, "forced_band": case_forced_band, "drift": case_drift,
         "dead_pump": case_dead_pump, "no_clock": case_no_clock, "zero_pairing": case_zero_pairing,
         "sampler_stuck": case_sampler_stuck, "sampler_stuck_high": case_sampler_stuck_high}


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
        rig = Rig(dut, seed=case["seed"], reg_mhz=case.get("reg_mhz", 100.0))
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
        await rig.stop_host()
        res["metastable_events"] = len(rig.meta_events)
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
