# patap blocks and ports (first cut)

The project's copy of the blocks page; changes to a port or block are made here first, with their reason (see the last section).

The contract between blocks. A port or block that changes is changed here first, in the project's copy of this page (doc/blocks.md), with its reason. Leaf blocks are xschem schematics with their SPICE netlists; the levels above are hand-written SPICE. Signals are rail-to-rail CMOS unless marked analog. Supply `vdd` 0.7 V +-5 %, ground `vss`.

```
 ck_p/ck_n ──► xin (dl_stage) ──► t0 ──► dl: 8 x dl_stage (differential, current-starved, band caps + MOS-cap fine tune) ──► t8 ──► dummy stage
                taps t0 (after the input stage) .. t8, each side
                  │ phase_buf on every tap and side, every output loaded alike (20 fF + one sampler d input)
                  ├─ t0..t7 ──► ph0..ph7 / phb0..phb7 ──► the four lanes
                  phb0 = phase_buf(t0p) ──► pref (patap: pref = phb0) ─┐  fb = phase_buf(t8p) ─┐
                                                          pfd ◄────────┘ ◄──────────────────┘ ──up/dn──► cp ──► vctl (lf) ──► every dl_stage fine tune
 rbias ──► vbn/vbp (stage starving), cp bias vbcp, vmid (vctl preset)
 ref_p/ref_n ──► xrin (dl_stage, matched to xin) ──► r0 ──► refs = phase_buf(r0n) ──► clk of 4 x tspc_sampler (d = ph2, ph4, ph6, fbb: taps t2 t4 t6 t8) ──► smp[3:0] ──► patap_ctrl
 ck_p ──► tspc_div8 ──► clk_div ──► patap_ctrl ──► band[3:0] icp[3:0] cp_en lf_rst en
```

## Analog leaf blocks (each one file; listed in signoff as cells)

| block | ports (order) | function |
|---|---|---|
| `pfd` | ref fb up upb dn dnb vdd vss | static-CMOS phase-frequency detector; reset delayed by its own three-gate loop (NAND of the two outputs, the slave set pmos, the output inverter), so that up and dn overlap at zero error: no dead zone. up: ref leads fb (line too slow). In patap_top its ref input is the port pref (patap: phb0) |
| `cp` | up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd vss | matched current-steering charge pump; binary current trim icp[3:0]; en = 0 stops both currents. up raises vctl |
| `lf` | vctl rst vmid vdd vss | capacitor loop filter (C x cscale) with the preset switch: rst = 1 holds vctl at vmid |
| `dl_stage` | inp inn outp outn vctl b0 b1 b2 b3 vbn vbp vdd vss | one differential current-starved stage with its binary switched-capacitor band load (b[3:0], code 0 = least capacitance = fastest) and MOS-capacitor fine tune on vctl (vctl up = less delay) |
| `rbias` | iref en vbn vbp vbcp vmid vdd vss | the line's bias: a fixed-current mirror (iref) into diode-connected replicas of a stage's header and footer (1/32 of their fins) sets the starving gates vbn/vbp, a light starving limit that moves with the supply and the corner (14 to 29 uA through the header replica; no replica loop: cells/rbias.spice, doc/rbias.md); also the pump bias vbcp and the preset level vmid (3/5 vdd). iref: 10 uA reference current from the macro's bias block, where the design needs one |
| `phase_buf` | a y vdd vss | inverter phase buffer; one per tap per side |
| `tspc_sampler` | d clk q vdd vss | TSPC flip-flop that samples a tap on the reference's rising edge |
| `tspc_div8` | clk rstb q vdd vss | TSPC divide-by-8 of the input clock; clocks the logic |
| `sampler_load` | d vdd vss | the d-input stage of tspc_sampler alone (clock held low): the load of one sampler d input, on every buffered output that carries no real sampler |
| `div_load` | clk vdd vss | the clock-input gate of tspc_div8 alone (its nand2 with rstb high, and the inverter that it drives): the divider's load on ck_p, hung on ck_n |

## Levels above (hand-written SPICE, included by the benches, never listed as cells)

| block | ports | holds |
|---|---|---|
| `dl` | inp inn t1p t1n .. t8p t8n vctl b0 b1 b2 b3 vbn vbp vdd vss | 8 x dl_stage |
| `patap_top` | ck_p ck_n ref_p ref_n pref ph0..ph7 phb0..phb7 band0..band3 icp0..icp3 cp_en lf_rst en rstb smp0..smp3 clk_div iref vdd vss | the whole analog macro; ref_p/ref_n is the samplers' reference input, through a stage matched to the line's input stage (refs, their clock); pref is the PFD's reference input, single-ended, so that a bench can drive it and step it against the line's input |
| `patap` | as patap_top, less ref_p/ref_n and pref | patap_top with ref_p/ref_n tied to ck_p/ck_n and pref tied to phb0: the macro as the lanes use it, its PFD comparing phb0 with fb |

## Logic (SystemVerilog, one module a file, top `patap_ctrl`; the loop's side on clk_div, the register port on the host's clock)

Ports: `clk` (clk_div), `rst_n` (the macro's rstb, which also holds the divider, so clk stops while it is low),
`smp[3:0]` (asynchronous: synchronised inside), `band[3:0]`, `icp[3:0]`, `cp_en`, `lf_rst`, `en`, and the register
port on the host's clock: `reg_clk`, `reg_addr[3:0]`, `reg_wdata[15:0]`, `reg_we`, `reg_rdata[15:0]`. It holds the
start-up sequencer, the band search, the pump-current trim, lock / loss-of-lock / false-lock detection, the sampler
fault, the retry limit and the register block.
Modules (rtl/, one a file): patap_rst_sync (two-flop reset synchroniser, one for each clock), patap_sync2 (two-flop
synchroniser, its first flops named sync_meta), patap_band_search (the band register and a 4-bit search, MSB first),
patap_lock_det (the window, the pair test, lock, false lock, loss of lock, the acquisition timeout and the sampler
fault), patap_seq (the state machine, the retries and the failure's reason), patap_icp_trim (the pump-code table as
a constant ROM, 64 codes indexed {rate code, band}, generated from rtl/icp_trim.memh by tools/trim_rom.py, `make
trim-rom`; the model reads the same table; no file is read at run time), patap_regs (the register block on
reg_clk) with patap_xfer (the handshake across the two clocks and the dead-clock monitor), patap_ctrl (top; its
parameters' relations are checked at elaboration: N_ACQ > N_LOCK > N_BAL, every count at least 1, K_RETRY 1..7).
Sequence (state code in STATUS[7:4]; en / cp_en / lf_rst): OFF 0 (0/0/1) -> BIAS 1 (1/0/1) for 16 clk (a restart
counts them again from 0) -> SEARCH 2 (1/0/1: vctl held at vmid, pump off; each trial band held 8 clk, then read 8
clk; where every read lies in the lock window, long when more than half the reads have t8 = 0, else long when any
read has t2 | t4 = 1; successive approximation MSB first, ending on the largest code read short; code 0 is tried
once more) -> TRIM 3 (icp = table[rate code, band]) -> RELEASE 4 (1/1/0) -> WAIT_LOCK 5 -> LOCKED 6 after 64
consecutive reads in the lock window (t2, t6) = (0, 1) with the pair test balanced. The pair test: t4 and t8
straddle the lock point (on transistors at tt the closed loop reads 0111 at lock, t8 constant; t8 decides about
6.9 ps long of the detector's zero, t4 short of it), so 32 consecutive reads of t8 = 0 (too long) or of t4 = 0 (too
short) are "unbal": a line held beyond either (railed, a dead pump, a zero-period pairing) is seen within 32 clk,
in the window or not. A sampler fault, (t2, t4, t6, t8) = 0010 or 1000 (t4 short and t8 long at once) for 32
consecutive reads in SEARCH, WAIT_LOCK or LOCKED, goes to FAIL at once. In WAIT_LOCK, after the fault and the lock:
false lock, 64 reads out of the window since the release (consecutive or not), sets false_lock; a timeout, 96 clk
(the lock count 64 plus 32 clk of pull-in from vmid) without lock, sets no_lock; either is a retry: a new search, or
after the 4th retry without a lock that held 1024 clk, FAIL with fail_retry. In LOCKED, 4 consecutive reads out of
the window or unbal set loss_of_lock and are a retry the same way. End codes: a band's fine tune reaches on both
sides of vmid, so a search that ends on code 15 still short at vmid (or on code 0 still long) does not fail: it
releases on that code (BAND/TRIM [10] end code), and the lock decides; to lock, t4 and t8 must both read 1 within
every 32 clk, which a band that can't reach one period does not, and where the timeout or the false-lock count
comes first the sequence goes to FAIL 7 (1/0/1) with cal_fail and the side (BAND/TRIM [9] rate too low after code
15, [8] rate too high after code 0). FAIL holds cal_fail with exactly one reason (the side, fail_retry or
sampler_fault) until a restart or enable = 0. Stated flag times: a loss of lock out of the window within 6 clk, a
line held beyond the pair's resolution within 34 clk when LOCKED (no_lock within 96 clk of a release), a sampler
fault within 34 clk (each to STATUS through the status path, at most 3 clk + 3 reg_clk more). Enable = 0 sends every state to OFF; restart goes to BIAS; both clear the retries. A forced
band is taken at the end of BIAS (no end-code rule).
Why (model, the logic bench's parameter sets): at ff_0p735v_0c band 15's delay at vmid (312.37 ps) lies under
the period of 3.2 GHz (312.5 ps) though its fine tune below vmid reaches 352 ps; the earlier rule, which failed on code 15,
reported 3.2 GHz too low.
Register map (on the host's clock reg_clk: writes on the reg_clk edge with reg_we = 1; reg_rdata is a reg_clk flop, the word at reg_addr one reg_clk earlier, and answers whether clk runs or not; CTRL reads back at once and acts in the loop's domain after the crossing; words 1, 2 and 3 but clk_dead are the loop domain's snapshot of the last completed crossing round):
| addr | name | bits |
|---|---|---|
| 0 | CTRL (r/w) | [0] enable (1 at reset), [1] restart (write 1; reads 0; clears loss_of_lock, false_lock, no_lock, cal_fail; writes within one round make one restart), [2] force_band, [3] force_trim, [7:4] band_val, [11:8] trim_val, [13:12] rate code (2 at reset), [15:14] 0 |
| 1 | STATUS | [0] locked (reads 0 while clk_dead), [1] loss_of_lock (sticky; write 1 to clear, or restart), [2] false_lock (sticky, cleared the same ways), [3] cal_fail, [7:4] state, [11:8] band, [15:12] trim (the icp code in use) |
| 2 | BAND/TRIM | [3:0] band, [7:4] icp, [8] fail_hi (rate too high: cal_fail after code 0), [9] fail_lo (rate too low: cal_fail after code 15), [10] end code (the last search ended on 15 short or 0 long at vmid), [11] fail_retry, [15:12] synchronised (t8, t6, t4, t2) |
| 3 | DIAG | [0] clk_dead (no crossing round completed within N_DEAD = 64 reg_clk; clears when rounds resume; the host's own, not in the snapshot), [1] sampler_fault, [2] no_lock (sticky: an acquisition timed out; write 1 to clear, or restart), [3] unbal (the pair test at this moment), [6:4] retries, [15:7] 0 |
| 8-15 | - | read 0 |
| 4-7 | reserved | for the per-lane phase interpolators: read 0, writes ignored |
Clocks and crossing: two clock domains. The loop's domain (sequencer, band search, lock detector, trim flop, the
sticky flags) runs on clk (clk_div, 400 to 600 MHz); the register port on the host's reg_clk (up to 250 MHz, any
ratio to clk, running while rst_n holds the divider and so stops clk). patap_xfer crosses them with a continuous
toggle handshake: the host side holds the command word (CTRL's levels and one toggle each for restart and the
three clears) stable while a round is open; the loop side passes req through two flops, applies the word (each
changed toggle one clk pulse), captures the status snapshot and toggles ack; the host side passes ack through two
flops, copies the snapshot and opens the next round on the same edge. A round lasts at most 3 clk + 3 reg_clk; a
CTRL write acts in the loop's domain at most 3 reg_clk + 6 clk after its edge (tests/logic/tb_regs.sv checks both
at reg_clk 25 to 250 MHz against clk 400 and 600 MHz). clk_dead is a reg_clk counter since the last completed
round. Each domain has its own reset synchroniser (patap_rst_sync u_rst_clk, u_rst_reg): rst_n asserts every
flop at once and releases through two flops of the domain's clock; at reset both sides hold the reset CTRL, so
the sequence starts without waiting for a round. Paths that cross clocks, for the flow's constraints (not timed
as single-cycle paths): smp -> clk at u_smp_sync.sync_meta (asynchronous: the reference clocks the samplers);
rst_n -> both domains' reset synchronisers (asynchronous assertion; recovery and removal met by their flops);
the handshake's req -> clk at u_regs.u_xfer.u_req_sync.sync_meta and ack -> reg_clk at
u_regs.u_xfer.u_ack_sync.sync_meta; the command word u_regs.u_xfer.cmd_q (reg_clk -> clk, into cmd_l) and the
snapshot u_regs.u_xfer.snap_q (clk -> reg_clk, into snap_h), multi-bit data held stable by the handshake while the
other side samples them (a max-delay of one clk period on these buses keeps the skew under the synchronisers'
two cycles).
Size on the kit's slow libraries (ASAP7 RVT, SS NLDM; before placement, no clock tree, no buffering): 1003 cells,
255 flip-flops (DFFASRHQNx1, every flop with its asynchronous reset), 153.79 um^2 of which 96.67 um^2 the
flip-flops (63 %), from `yosys -p "read_slang -D SYNTHESIS rtl/*.sv --top patap_ctrl; synth -top patap_ctrl -flatten;
dfflibmap -liberty L/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib; abc LIBS; opt_clean; stat LIBS"` with L =
$FLOW_HOME/platforms/asap7/lib/NLDM and LIBS = -liberty L/F for F in asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib,
asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz, asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz,
asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz and asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz (Yosys 0.69, on the RTL of the
commit that wrote this line).
Layout (bench flow: flow/run.sh, the kit's stock OpenROAD flow with flow/config.mk and flow/patap_ctrl.sdc; `make
flow`, that is `signoff sim signoff/patap.toml flow`, on the rtl/ and flow/ of commit 6cbfb80; CI's run of 1ac46a4 gave
the same figures): a square core of
402.4 um^2 at 45 % utilisation in a 24.25 x 24.25 um die, routed with 0 violations; 1705 logic cells of 217.6
um^2 (the bench's count), besides 148 tap cells and the fill; among them (the flow's own final report,
6_report.json, of the same run) 255 flip-flops, 257 tie cells (one for each flip-flop's unused set pin), 280
timing-repair buffers and 48 clock-tree cells. Timed on the routed block (6_final.odb and
.spef) with a 5 % derate early and late, each corner in its own session: setup slack 0.788 ns and hold slack
0.083 ns at the slow corner (the kit's WC libraries), 1.093 and 0.039 ns at the fast one (BC); the measured derate
5.000 % (the worst paths' data delays x1.05000 late and x0.95000 early against the same paths with it unset).
doc/plots/ctrl_layout.png draws it (tools/layout_plot.py, `make plots`).
Rate code (CTRL [13:12]; the first-cut register map foresees an 'input-rate code if the trim needs it' in CTRL): the input rate's class, set
by the system that knows its rate, with every CTRL write: 0 3.2..3.6, 1 3.6..4.0, 2 4.0..4.4, 3 4.4..4.8 GHz. A
rate on a class edge (3.6, 4.0, 4.4 GHz) may be given either code: the trim's generator holds each edge rate in
both classes and the model judges an edge rate with both codes; the model's cold starts and the logic bench give an
edge rate the upper class (4.0 GHz -> 2) and 4.8 GHz code 3, rates outside the range the nearer end class. Why: a
band-indexed table can't hold 15..45 MHz over the corners: within a band the bandwidth moves strongly with the rate
(the lock vctl moves along the varactors' C-V), and differently at each corner (the varactors' C-V and the
capacitors' cscale move with the corner). On the three parameter sets of the logic bench of that moment (model; C1
250 fF x cscale as those sets held it; the per-cycle gain from model.loop.loop_k as it stood on 2026-12-19), a
band-only table made by the same rule over 3.2..4.8 GHz (model.trim.pick_code per band) gave 13.1..52.7 MHz over
the three corners, the rate-class table 16.1..28.4 MHz at tt_0p70v_25c, 17.6..28.4 at ss_0p665v_100c and 20.5..39.2
at ff_0p735v_0c (`python3 benches/model.py --params` on each set with rtl/icp_trim.memh generated from them). The table
is generated over the five corners at both wire loads, the locked 0.15 fF (tests/cases/params_CORNER.json) and the
doubled 0.3 fF (tests/cases/wire2x/params_CORNER.json), both from `signoff sim signoff/patap.toml model --corner C
[--at cwire=0.3e-15]` on commit 28468b0 (the PFD's reference at phb0; run folders build/regen/model-C[-2x]),
so that the bandwidth keeps its margin whichever load the layout gives. On those ten sets (`python3 benches/model.py
--params SET` on each, model): 17.6..32.9 MHz at tt_0p70v_25c, 21.0..35.4 at ss_0p665v_100c, 17.5..33.5 at
ss_0p665v_0c, 21.7..35.1 at ff_0p735v_0c, 20.7..36.6 at ff_0p735v_100c with 0.15 fF, and 17.3..37.3, 21.5..35.1,
18.1..33.3, 21.8..35.6, 19.0..38.8 MHz with 0.3 fF. The table before it, generated the same way from the model
bench's runs of commit 986240d (before the PFD's reference moved to phb0, b91061d), gave on those runs' sets
17.7..32.8, 21.1..35.3, 17.6..33.5, 20.8..37.6, 20.4..36.6 MHz with 0.15 fF and 17.6..37.2, 21.6..35.0,
18.2..33.3, 23.1..37.9, 19.2..38.8 MHz with 0.3 fF. The table of commit 50f6c26 (generated over the same corners
and loads on the line before, whose fine tune's gain was 15 to 20 % lower) gave on 986240d's sets 15.9..36.5 MHz
at tt with 0.15 fF and 18.8..43.8 MHz at ff 100 C with 0.3 fF (the bench's own runs above), and the first table, generated from the 0.15
fF sets of an earlier measurement alone, 15.7..34.1 MHz at tt with 0.3 fF on the line before (4.7 % over
bandwidth_low's 15 MHz).
Trim table (rtl/icp_trim.memh, generated only by `python3 -m model.trim --params ... --write rtl/icp_trim.memh`,
whose command line stands in its header): 64 lines of one hex pump code, line 16 x rate code + band; per (class,
band) the code whose worst bandwidth over the class's rates (3.2..4.8 GHz in 50 MHz steps, edges in both classes)
that the band locks, over every corner given, lies nearest sqrt(15 x 45) MHz in the log sense (minimises the worst
|ln(f_3dB / 26 MHz)|); a band that locks no rate of the class gets the code over every rate it locks, a band that
locks none the code over its own range.
Lock detection on the transistors' samplers (the pair test's premise; doc/failures/lock-test-t8-constant-at-lock.md):
the closed transistor loop (schematic) reads (t2, t4, t6, t8) = 0111 at every one of its last 40 cycles at every
corner, so t8 is constant at a true lock and a test that wants it to read both values would call every lock
unlocked. Where each sampler changes against the detector's error fb - phb0 (tests/cases/sampler_thresholds.json,
`make sampler-thresholds`: the loop bench's own run, which pulls in from the long side, and a `make loop-point` run
from the short side on a faster band; `python3 tools/sampler_crossings.py` on each):

| corner | lock error (ps) | t8 decides (ps, long) | t4 decides (ps, short) | short run's band |
|---|---|---|---|---|
| tt_0p70v_25c | +0.01 | +6.92 | -19.07 | 5 |
| ss_0p665v_100c | -2.84 | +8.46 | beyond -12.88 (a bound) | 2 |
| ss_0p665v_0c | -1.87 | +6.90 | -26.54 | 2 |
| ff_0p735v_0c | +2.10 | +6.44 | -12.33 | 9 |
| ff_0p735v_100c | +2.57 | +7.12 | -13.16 | 8 |

(each the error of the first cycle after the change; the cycle before lay 0.2 to 0.8 ps farther out; the lock
error is the loop bench's final_error_ps, the mean over its last 40 cycles; every run on commit 667f2be, `make
sampler-thresholds`.) So the lock test resolves the line to about -12 .. +6.4 ps of the detector's zero
at every corner, with 4.3 ps (ff 0 C) to 11.3 ps (ss 100 C) of room on the long side and at least 10 ps on the
short side from the loop's rest. The logic bench's straddle plant takes these figures per corner.
Known limits:
- A line held inside the straddle (at most some 6 ps long or 12 ps short of the detector's zero) reads as balanced:
  the lock test can't tell a rail there from a lock. A line held beyond it, in the window or out, is flagged within
  N_BAL + 2 clk (loss of lock, or no lock at the timeout).
- The pair test needs the detector to rest inside the straddle. A loop whose detector and pump rest farther off
  (the mismatch bench's 54 to 67 ps of static error under the specification's 15 mV offsets, signoff/pending:
  static_phase_error_mismatch) never balances: it ends in FAIL with fail_retry after K_RETRY acquisitions.
- A held offset of the PFD's reference against the line's input (pref, which the step bench drives; patap ties it
  to phb0, so a lane never holds one) moves the lock point against the samplers, which the input clock clocks: one
  beyond the straddle's room reads as a loss of lock.
- The straddle's short side at ss 100 C is a bound (the short-side run started inside it).
- A crossing sampler stuck at its "in" value (t4 at 1, t8 at 1) takes away that side of the pair, which no sampler
  pattern shows; stuck at 0 it ends the calibration (sampler_fault or fail_retry, no side bit). With t4 stuck at 1
  the search still ends on the right band, since its in-window verdict is t8's, and the logic locks there (the logic
  bench's case at 260 ps; the first cut's sequence, model/sequencer.py of commit 769fe15 on the same plant, ended in
  FAIL with fail_hi there: every trial read long).

## Rules that every block keeps

- Each local net carries `{cwire}` to vss; every ideal capacitor is `{C*cscale}`. Both are corner parameters of the locked limits.
- Transistors are the kit's BSIM-CMG devices (instance names start with N: `Nm1 d g s b nmos_rvt nfin=2 l=21n`), drawn with the project's symbols sym/nfet.sym and sym/pfet.sym, whose netlist format gives every device its junctions by one per-fin rule: each source and each drain is, per fin, one fin pitch (27 nm) by one gate pitch (54 nm) of diffusion, so asej = adej = nfin x 1.458e-15 m2, and each fin's diffusion is counted as an island of its own for the sidewall, psej = pdej = nfin x 2 x (27 + 54) nm = nfin x 1.62e-7 m (no sharing of diffusion between neighbours is assumed: the rule errs on the heavy side).
- No ideal source, switch, delay or amplifier inside or between the blocks. Benches drive clocks through kit cells (for example BUFx4_ASAP7_75t_R) with real edges, and load each block with its next stage.
- Every tap sees the same load: where a sampler or the divider hangs on a phase, its twins hang on the others as dummies.
- Comments give the topology and the reason for each size.

## Changes and additions made in the project

- Register map: CTRL [13:12] holds the input-rate code, which the trim needs (the trim table is indexed {rate code,
  band}: see Logic, 'Rate code'); BAND/TRIM [10] says that the last search ended on an end code.
- Interfaces fixed for the first loop:
  - iref: 10 uA pushed into the rbias pin by the macro's bias block.
  - vbcp (rbias to cp): the gate voltage of a diode-connected nmos_rvt, nfin=2, l=42n, carrying 10 uA; the pump mirrors its currents from it.
  - vmid (rbias to lf): the vctl preset level at which the band search reads the line, 3/5 vdd (a stack of five equal diodes).
  - vctl: up = less delay; the range that the pump holds is its compliance at that corner (measured by meas/pump.py).
  - en (rbias) = 1 turns the biases on; cp en = 0 stops both pump currents; lf rst = 1 holds vctl at vmid (lf makes rst's inverse).
- Loads, so that every tap sees the same load: an input stage xin (a dl_stage on the same band, vctl and biases)
  drives t0, so that t0 has a stage's edges and not the clock buffers'; t8 drives a dummy ninth dl_stage. ph_k =
  phase_buf(t_kn) (in phase with t_kp), phb_k = phase_buf(t_kp), k = 0..7; fb = phase_buf(t8p), fbb = phase_buf(t8n).
  The samplers' reference goes through its own dl_stage xrin (loaded by a dummy stage, as t0 is by the line's first
  stage): refs = phase_buf(r0n) (the samplers' clock, matched to ph0 in its path; r0p carries the dummy's input
  alone, since the samplers need only a coarse edge). Every buffer output carries one sampler d input (the real
  samplers on ph2 ph4 ph6 fbb, clocked by refs; a sampler_load on every other buffer output); fb and fbb carry a
  20 fF replica of the lanes' load, an ideal capacitor of the IP and so 20 fF x cscale (the lanes' own 20 fF lie
  outside the IP and are not scaled).
- The PFD's reference (port pref, added to patap_top): patap ties it to phb0, the buffered input tap, so that the
  PFD compares phb0 with fb, the very nodes whose spacing the row static_phase_error measures, each a tap of the
  line through a phase_buf. Before, the reference came from a separate path, ref = phase_buf(r0p) after the
  matched stage xrin, whose devices sat outside the loop: under the mismatch bench's 15 mV offsets the reference
  and tap-0 paths alone gave 2.37 ps sigma and 5.29 ps worst of static error at tt (doc/static-error-budget.md).
  That buffer (xbref) and its loads (cl_ref, xsl_ref) are gone. phb0 now carries the PFD's reference input (16
  fins of gate) besides its lane load and sampler_load, as fb carries the PFD's other input besides its replica
  and sampler_load, so the two compared buffers see one load; phb1..phb7 do not carry it, so the spacing
  phb0 -> phb1 is the shorter by that load's delay on phb0 (and phb7 -> fb, as before, the longer). A bench may
  drive pref itself (the step bench: a source, 100 ohm, a kit buffer and an IP phase_buf loaded like phb0).
- Clock input: ck_p drives the input stage's p input (12 fins of gate: a 6-fin pmos and a 6-fin nmos) and the
  divider's clock-input gate (4 fins: a 2-fin pmos and a 2-fin nmos of its nand2), ck_n only the input stage's n
  input (12 fins); in patap, whose ref_p/ref_n are ck_p/ck_n, the samplers' reference stage adds 12 to each side:
  28 fins against 24. A div_load on ck_n, the divider's gate as it runs (rstb high) with the inverter that it drives,
  loads ck_n alike: 16 fins on each side in patap_top, 28 in patap. Input capacitance of the two clk pins, measured by running one ngspice deck that drives tspc_div8
  (rstb high) and div_load side by side from ideal 4 GHz pulse sources with 15 ps edges, on the tt corner's
  header of `signoff sim` (0.7 V, 25 C, cwire 0.15 fF), charge over one edge divided by vdd, schematic: 0.2210 fF
  each, rising and falling edges alike within 0.01 %. Before, ck_p carried that 0.22 fF more than ck_n.
- The samplers' pattern. At the rising edge of refs (the rising edge of ref_p, through the matched stage and a
  buffer; it coincides with the rising edge of ph0 when ref_p = ck_p), sampler i reads the phase of tap k = 2, 4, 6, 8,
  which is the forwarded clock as it was k D / 8 earlier (D the line's delay t0 -> t8). With the clock high for the
  first half period, tap k reads 1 where frac(k D / 8T) lies in (1/2, 1), else 0:
  | tap | reads 1 for | at D = T (one-period lock) | at D = 2T (two-period lock) |
  |---|---|---|---|
  | t2 (smp0) | 2T < D < 4T (and 6T..) | 0, steady for 0 < D < 2T | on its edge |
  | t4 (smp1) | T < D < 2T | on its edge: 0 for D < T, 1 for D > T (the band search's detector; after an end-code release, its read across T is the lock's condition) | on its edge |
  | t6 (smp2) | 2T/3 < D < 4T/3, 2T < D < 8T/3 | 1, steady for 2T/3 < D < 4T/3 | on its edge |
  | t8 (smp3) | T/2 < D < T, 3T/2 < D < 2T | on its edge: 1 for D < T, 0 for D > T | on its edge |
  One-period lock: (t2, t6) = (0, 1), with t4 and t8 toggling around the lock point. A line too short for a
  one-period lock (D < 2T/3) reads t6 = 0; a two-period lock puts t2 and t6 on their edges (wrong pattern or
  changing with the error); a line that the band search should shorten reads t4 = 1. t4 is unambiguous for
  0 < D < 2T, which covers every band at every rate 3.2 to 4.8 GHz; t8 folds at D < T/2.
