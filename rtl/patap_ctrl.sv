// patap_ctrl: the control logic of patap. The loop's domain runs on clk (clk_div, the input clock / 8: 1.67 to
// 2.5 ns); the register port runs on the host's clock reg_clk (up to 250 MHz, any ratio to clk, running while
// rst_n holds the divider and so clk). It holds the start-up sequencer (patap_seq), the band search
// (patap_band_search), the pump-current trim (patap_icp_trim, a constant ROM generated from the table
// rtl/icp_trim.memh), lock, false-lock and loss-of-lock detection (patap_lock_det), the register block
// (patap_regs, with the crossing patap_xfer), a reset synchroniser for each clock (patap_rst_sync) and the
// samplers' synchroniser (patap_sync2).
// Asynchronous paths (for the flow's constraints): smp -> u_smp_sync.sync_meta (clk); rst_n -> u_rst_clk and
// u_rst_reg (each releases through two flops of its clock); the handshake's req -> u_regs.u_xfer.u_req_sync
// (clk) and ack -> u_regs.u_xfer.u_ack_sync (reg_clk); the command word cmd_q (reg_clk -> clk) and the snapshot
// snap_q (clk -> reg_clk) in patap_xfer are multi-bit data held stable by the handshake while the other side
// samples them.
//
// Samplers: smp = (t2, t4, t6, t8) = smp[0..3], the line's taps 2, 4, 6 and 8 read at the reference's rising
// edge; tap k reads 1 where frac(k D / 8T) lies in (1/2, 1) (D the line delay, T the input period). They are
// asynchronous to clk and pass two flops. The logic uses:
//   long   = t2 | t4          D > T (for D < 4T): the band search's test outside the lock window
//   win_ok = !t2 & t6         2T/3 < D < 4T/3: the lock window
//
// Sequence (patap_seq; constants as parameters below, in clk):
//   OFF -> BIAS (en = 1, vctl preset, N_BIAS = 16; a restart counts it again from 0) -> SEARCH (pump off, vctl
//   at vmid; trials of N_SETTLE = 8 plus N_READ = 8 clk: in the lock window long when more than half the reads
//   have t8 = 0, outside it long when any read has t2 | t4 = 1) -> TRIM (icp = table[rate code, band]) ->
//   RELEASE (pump on, preset off) -> WAIT_LOCK -> LOCKED after N_LOCK = 64 consecutive clk of win_ok with the
//   pair test balanced (patap_lock_det: t8 = 0 or t4 = 0 for N_BAL = 32 consecutive clk is unbal; at lock the
//   transistor loop reads 0111, t8 constant, its threshold about 6.9 ps long of the detector's zero and t4's
//   short of it). In WAIT_LOCK, first to come: a sampler fault (0010 or 1000 for N_SF = 32 consecutive clk, also
//   counted in SEARCH and LOCKED) -> FAIL sampler_fault; the lock; after a search that ended on an end code (15
//   still short at vmid, 0 still long: released all the same, the fine tune may reach T) a timeout (N_ACQ = 96
//   clk without lock) or a false lock -> FAIL fail_lo / fail_hi (rate too low / too high); a false lock (N_FALSE
//   = 64 clk without win_ok since the release, consecutive or not) -> false_lock set; a timeout -> no_lock set.
//   In LOCKED: a sampler fault -> FAIL; N_LOL = 4 consecutive clk without win_ok, or unbal -> loss_of_lock set.
//   After a false lock, a timeout or a loss of lock the search runs again, or after K_RETRY = 4 of them without
//   a lock that held N_HOLD = 1024 clk, FAIL fail_retry. FAIL (pump off, preset on) holds cal_fail with exactly
//   one reason until restart or enable = 0.
//
// Register map (reg_addr, 16-bit words, on reg_clk: writes on the reg_clk edge with reg_we = 1; reg_rdata is a
// reg_clk flop, the word at reg_addr one reg_clk earlier; it answers whether clk runs or not). CTRL is held on
// the host's side and reads back at once; it acts in the loop's domain after the crossing (patap_xfer: at most
// 3 reg_clk + 6 clk after the write). Words 1, 2 and 3 (but clk_dead) are the loop domain's snapshot taken at
// the last completed crossing round (a round lasts at most 3 clk + 3 reg_clk).
//   0 CTRL (read/write)
//       [0]     enable       1 at reset: the sequence starts on its own after reset; 0 holds OFF
//       [1]     restart      write 1: start again from BIAS (clears loss_of_lock, false_lock, no_lock, cal_fail);
//                            reads 0; writes of 1 within one round make one restart
//       [2]     force_band   1: the next start (reset, enable or restart) takes band_val instead of searching;
//                            a search after a false lock or a loss of lock is automatic whatever this bit
//       [3]     force_trim   1: icp = trim_val instead of the table
//       [7:4]   band_val
//       [11:8]  trim_val
//       [13:12] rate         the input rate's class, for the trim table: 0 3.2..3.6, 1 3.6..4.0, 2 4.0..4.4,
//                            3 4.4..4.8 GHz (a rate on an edge may take either); 2 at reset. Set by the system
//                            with every write of CTRL (the pump code is table[rate, band])
//       [15:14] 0
//   1 STATUS (read; bits 1 and 2 write 1 to clear)
//       [0]     locked       reads 0 while DIAG clk_dead
//       [1]     loss_of_lock sticky: cleared by writing 1 to it or by a restart
//       [2]     false_lock   sticky: cleared by writing 1 to it or by a restart
//       [3]     cal_fail     the calibration failed; until restart or enable = 0. The reason is in BAND/TRIM
//                            [11:8] and DIAG [1]
//       [7:4]   state        0 OFF, 1 BIAS, 2 SEARCH, 3 TRIM, 4 RELEASE, 5 WAIT_LOCK, 6 LOCKED, 7 FAIL
//       [11:8]  band
//       [15:12] trim (the icp code in use)
//   2 BAND/TRIM read-back (read)
//       [3:0]   band
//       [7:4]   icp
//       [8]     fail_hi      cal_fail after band 0 (long at vmid) did not lock: the rate is above the range
//       [9]     fail_lo      cal_fail after band 15 (short at vmid) did not lock: the rate is below the range
//       [10]    end_code     the last search ended on an end code (15 short or 0 long at vmid): the lock decides
//       [11]    fail_retry   cal_fail after K_RETRY automatic searches
//       [15:12] the synchronised samplers (t8, t6, t4, t2)
//   3 DIAG (read; bit 2 write 1 to clear)
//       [0]     clk_dead     no crossing round completed within N_DEAD reg_clk (clk stopped or far too slow);
//                            the host's own, not in the snapshot; clears when rounds resume
//       [1]     sampler_fault cal_fail on a contradictory sampler pattern
//       [2]     no_lock      sticky: an acquisition timed out; cleared by writing 1 to it or by a restart
//       [3]     unbal        the pair test at this moment
//       [6:4]   retries
//       [15:7]  0
//   4-7     reserved for the per-lane phase interpolators: read 0, writes ignored
//   8-15    0
`default_nettype none
module patap_ctrl #(
  parameter int N_BIAS   = 16,
  parameter int N_SETTLE = 8,
  parameter int N_READ   = 8,
  parameter int N_LOCK   = 64,
  parameter int N_BAL    = 32,
  parameter int N_FALSE  = 64,
  parameter int N_LOL    = 4,
  parameter int N_ACQ    = 96,
  parameter int N_SF     = 32,
  parameter int K_RETRY  = 4,
  parameter int N_HOLD   = 1024,
  parameter int N_DEAD   = 64
) (
  input  wire         clk,
  input  wire         rst_n,
  input  wire  [3:0]  smp,
  output logic [3:0]  band,
  output logic [3:0]  icp,
  output logic        cp_en,
  output logic        lf_rst,
  output logic        en,
  input  wire         reg_clk,
  input  wire  [3:0]  reg_addr,
  input  wire  [15:0] reg_wdata,
  input  wire         reg_we,
  output logic [15:0] reg_rdata
);
  // the parameters' relations, checked at elaboration
  if (N_BIAS < 1 || N_SETTLE < 1 || N_READ < 1 || N_LOCK < 1 || N_BAL < 1 || N_FALSE < 1 || N_LOL < 1 ||
      N_ACQ < 1 || N_SF < 1 || K_RETRY < 1 || N_HOLD < 1 || N_DEAD < 1) begin : g_bad_n
    $fatal(1, "patap_ctrl: every N and K_RETRY must be at least 1");
  end
  if (N_ACQ <= N_LOCK) begin : g_bad_acq
    $fatal(1, "patap_ctrl: N_ACQ must exceed N_LOCK");
  end
  if (N_LOCK <= N_BAL) begin : g_bad_bal
    $fatal(1, "patap_ctrl: N_LOCK must exceed N_BAL");
  end

  logic       rst_c, rst_r;    // clk's and reg_clk's synchronised resets
  logic [3:0] smp_s;
  logic       long_s, win_ok;

  logic       enable, restart, force_band, force_trim;
  logic [3:0] band_val, trim_val;
  logic [1:0] rate_code;
  logic       bs_start, bs_load, bs_active, bs_done, end_hi, end_lo, fail_hi, fail_lo;
  logic       acq, trk, lock_hit, false_hit, lol_hit, timeout_hit, sf_hit;
  logic       locked, cal_fail, lol_set, fl_set;
  logic       fail_retry, sampler_fault;
  logic       unbal, nolock_set;
  logic [2:0] retries;
  logic [3:0] state;
  logic [3:0] icp_tab;

  patap_rst_sync u_rst_clk (.clk(clk),     .rst_n(rst_n), .rst_n_sync(rst_c));
  patap_rst_sync u_rst_reg (.clk(reg_clk), .rst_n(rst_n), .rst_n_sync(rst_r));

  // smp -> clk: asynchronous (the reference clocks the samplers); u_smp_sync.sync_meta is the crossing's flop
  patap_sync2 #(.W(4)) u_smp_sync (.clk(clk), .rst_n(rst_c), .d(smp), .q(smp_s));
  assign long_s = smp_s[0] | smp_s[1];
  assign win_ok = !smp_s[0] && smp_s[2];

  patap_regs #(.N_DEAD(N_DEAD)) u_regs (
    .reg_clk(reg_clk), .rrst_n(rst_r),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .clk(clk), .crst_n(rst_c),
    .enable(enable), .restart(restart), .force_band(force_band), .force_trim(force_trim),
    .band_val(band_val), .trim_val(trim_val), .rate_code(rate_code),
    .locked(locked), .lol_set(lol_set), .fl_set(fl_set), .nolock_set(nolock_set), .cal_fail(cal_fail),
    .fail_hi(fail_hi), .fail_lo(fail_lo), .fail_retry(fail_retry), .sampler_fault(sampler_fault),
    .end_code(end_hi | end_lo), .unbal(unbal), .retries(retries),
    .state(state), .band(band), .icp(icp), .smp_sync(smp_s)
  );

  patap_seq #(.N_BIAS(N_BIAS), .K_RETRY(K_RETRY), .N_HOLD(N_HOLD)) u_seq (
    .clk(clk), .rst_n(rst_c),
    .enable(enable), .restart(restart), .force_band(force_band),
    .bs_start(bs_start), .bs_load(bs_load), .bs_active(bs_active), .bs_done(bs_done), .bs_end(end_hi | end_lo),
    .acq(acq), .trk(trk), .lock_hit(lock_hit), .false_hit(false_hit), .lol_hit(lol_hit),
    .timeout_hit(timeout_hit), .sf_hit(sf_hit),
    .en(en), .cp_en(cp_en), .lf_rst(lf_rst), .locked(locked), .cal_fail(cal_fail),
    .lol_set(lol_set), .fl_set(fl_set), .nolock_set(nolock_set), .fail_retry(fail_retry),
    .sampler_fault(sampler_fault), .retries(retries), .state(state)
  );

  patap_band_search #(.N_SETTLE(N_SETTLE), .N_READ(N_READ)) u_search (
    .clk(clk), .rst_n(rst_c),
    .start(bs_start), .active(bs_active), .load(bs_load), .load_band(band_val), .long_i(long_s), .win_i(win_ok),
    .t8_i(smp_s[3]),
    .band(band), .done(bs_done), .end_hi(end_hi), .end_lo(end_lo)
  );
  // the side of a failed calibration: the end code that did not lock; a FAIL for another reason (fail_retry,
  // sampler_fault) flags no side, so that cal_fail has exactly one reason bit
  assign fail_hi = cal_fail && end_hi && !fail_retry && !sampler_fault;
  assign fail_lo = cal_fail && end_lo && !fail_retry && !sampler_fault;

  patap_lock_det #(.N_LOCK(N_LOCK), .N_BAL(N_BAL), .N_FALSE(N_FALSE), .N_LOL(N_LOL), .N_ACQ(N_ACQ),
                   .N_SF(N_SF)) u_lock (
    .clk(clk), .rst_n(rst_c),
    .srch(bs_active), .acq(acq), .trk(trk), .smp_s(smp_s),
    .lock_hit(lock_hit), .false_hit(false_hit), .lol_hit(lol_hit), .timeout_hit(timeout_hit),
    .unbal(unbal), .sf_hit(sf_hit)
  );

  patap_icp_trim u_trim (.rate(rate_code), .band(band), .icp(icp_tab));

  // the pump code is a flop: the table (or the forced code) one clk after the band
  always_ff @(posedge clk or negedge rst_c) begin
    if (!rst_c) icp <= 4'd0;
    else        icp <= force_trim ? trim_val : icp_tab;
  end
endmodule
`default_nettype wire
