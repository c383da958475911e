// patap_seq: the start-up sequencer of patap_ctrl (one clk = 8 reference cycles).
//   state     code  en cp_en lf_rst  what                                      leaves for
//   OFF        0    0   0     1      reset, or enable = 0                      BIAS when enabled
//   BIAS       1    1   0     1      biases up, vctl to vmid, N_BIAS clk       SEARCH (or TRIM with a forced band)
//   SEARCH     2    1   0     1      band search, pump off, vctl at vmid       TRIM when it ends; FAIL on sf_hit
//   TRIM       3    1   0     1      icp = table[rate, band] (or forced trim)  RELEASE after 1 clk
//   RELEASE    4    1   1     0      pump on, preset off                       WAIT_LOCK after 1 clk
//   WAIT_LOCK  5    1   1     0      lock detection                            see below
//   LOCKED     6    1   1     0      locked = 1                                see below
//   FAIL       7    1   0     1      cal_fail = 1 and one reason bit           BIAS on restart
// WAIT_LOCK, in priority order (patap_lock_det gives the hits):
//   1. sf_hit (a sampler fault) -> FAIL, reason sampler_fault;
//   2. lock_hit -> LOCKED;
//   3. after a search that ended on an end code (bs_end), timeout_hit or false_hit -> FAIL, reason fail_lo or
//      fail_hi (the side, from patap_band_search's end_lo / end_hi): the rate is out of the bands' reach;
//   4. false_hit -> false_lock set (fl_set), one retry more;
//   5. timeout_hit -> no_lock set (nolock_set), one retry more.
// LOCKED: sf_hit -> FAIL, reason sampler_fault; lol_hit -> loss_of_lock set (lol_set), one retry more.
// A retry is an automatic search (SEARCH), or FAIL with reason fail_retry when retries reaches K_RETRY: a loop
// that keeps failing to lock or to hold it on the bands its search finds is not retried for ever. retries
// clears after N_HOLD consecutive clk in LOCKED (a lock that held), at reset, restart and enable = 0.
// enable = 0 sends every state to OFF; restart (with enable = 1) sends every state to BIAS, which counts its
// N_BIAS clk again from 0. A forced band is taken at the end of BIAS only: a search that follows a false lock, a
// timeout or a loss of lock is always automatic. In FAIL, cal_fail is 1 with one reason bit: fail_retry or
// sampler_fault here, or (with both of those 0) the end-code side, which patap_ctrl flags from end_lo / end_hi;
// the reason bits hold as long as cal_fail. Outputs to the macro and the registers are flops, set from the next
// state.
`default_nettype none
module patap_seq #(
  parameter int N_BIAS  = 16,
  parameter int K_RETRY = 4,
  parameter int N_HOLD  = 1024
) (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        enable,
  input  wire        restart,      // one clk
  input  wire        force_band,
  // band search
  output logic       bs_start,
  output logic       bs_load,
  output logic       bs_active,
  input  wire        bs_done,
  input  wire        bs_end,       // the search ended on an end code (15 short or 0 long at vmid)
  // lock detection
  output logic       acq,
  output logic       trk,
  input  wire        lock_hit,
  input  wire        false_hit,
  input  wire        lol_hit,
  input  wire        timeout_hit,  // N_ACQ clk of WAIT_LOCK without lock
  input  wire        sf_hit,       // a sampler fault
  // to the macro and the registers
  output logic       en,
  output logic       cp_en,
  output logic       lf_rst,
  output logic       locked,
  output logic       cal_fail,
  output logic       lol_set,      // one clk
  output logic       fl_set,       // one clk
  output logic       nolock_set,   // one clk: an acquisition timed out
  output logic       fail_retry,   // FAIL's reason: K_RETRY retries without a lock that held
  output logic       sampler_fault,// FAIL's reason: a sampler fault
  output logic [2:0] retries,
  output logic [3:0] state
);
  if (N_BIAS < 1 || N_HOLD < 1) begin : g_bad_n
    $fatal(1, "patap_seq: N_BIAS and N_HOLD must be at least 1");
  end
  if (K_RETRY < 1 || K_RETRY > 7) begin : g_bad_k
    $fatal(1, "patap_seq: K_RETRY must lie in 1..7 (retries is 3 bits wide)");
  end
  localparam logic [3:0] S_OFF       = 4'd0;
  localparam logic [3:0] S_BIAS      = 4'd1;
  localparam logic [3:0] S_SEARCH    = 4'd2;
  localparam logic [3:0] S_TRIM      = 4'd3;
  localparam logic [3:0] S_RELEASE   = 4'd4;
  localparam logic [3:0] S_WAIT_LOCK = 4'd5;
  localparam logic [3:0] S_LOCKED    = 4'd6;
  localparam logic [3:0] S_FAIL      = 4'd7;
  // a counter of 0..N-1 takes $clog2(N) bits, at least one (N = 1 elaborates)
  localparam int BW = (N_BIAS > 1) ? $clog2(N_BIAS) : 1;
  localparam int HW = (N_HOLD > 1) ? $clog2(N_HOLD) : 1;
  localparam logic [BW-1:0] BIAS_LAST = BW'(N_BIAS - 1);
  localparam logic [HW-1:0] HOLD_LAST = HW'(N_HOLD - 1);
  localparam logic [2:0]    K_LAST    = 3'(K_RETRY - 1);

  logic [3:0]    state_d;
  logic [BW-1:0] n_bias;
  logic [HW-1:0] n_hold;     // clk in LOCKED, saturating at N_HOLD - 1
  logic [2:0]    retries_d;
  logic          start_d, load_d, lol_d, fl_d, nl_d, fr_d, sf_d;
  logic          retry;      // a failed acquisition or a lost lock: search again, or FAIL at K_RETRY

  // the retry's destination: FAIL fail_retry on the K_RETRY-th, else an automatic search
  logic          last_retry;
  assign last_retry = (retries == K_LAST);

  always_comb begin
    state_d = state;
    start_d = 1'b0;
    load_d  = 1'b0;
    lol_d   = 1'b0;
    fl_d    = 1'b0;
    nl_d    = 1'b0;
    fr_d    = 1'b0;
    sf_d    = 1'b0;
    retry   = 1'b0;
    retries_d = retries;
    if (!enable) begin
      state_d   = S_OFF;
      retries_d = 3'd0;
    end else if (restart) begin
      state_d   = S_BIAS;
      retries_d = 3'd0;
    end else begin
      case (state)
        S_OFF:       state_d = S_BIAS;
        S_BIAS:      if (n_bias == BIAS_LAST) begin
                       if (force_band) begin
                         state_d = S_TRIM;
                         load_d  = 1'b1;
                       end else begin
                         state_d = S_SEARCH;
                         start_d = 1'b1;
                       end
                     end
        S_SEARCH:    if (sf_hit) begin
                       state_d = S_FAIL;
                       sf_d    = 1'b1;
                     end else if (bs_done) begin
                       state_d = S_TRIM;
                     end
        S_TRIM:      state_d = S_RELEASE;
        S_RELEASE:   state_d = S_WAIT_LOCK;
        S_WAIT_LOCK: if (sf_hit) begin
                       state_d = S_FAIL;
                       sf_d    = 1'b1;
                     end else if (lock_hit) begin
                       state_d = S_LOCKED;
                     end else if (bs_end && (timeout_hit || false_hit)) begin
                       // an end code that did not lock: the rate is out of the bands' reach
                       state_d = S_FAIL;
                     end else if (false_hit) begin
                       fl_d    = 1'b1;
                       retry   = 1'b1;
                     end else if (timeout_hit) begin
                       nl_d    = 1'b1;
                       retry   = 1'b1;
                     end
        S_LOCKED:    if (sf_hit) begin
                       state_d = S_FAIL;
                       sf_d    = 1'b1;
                     end else if (lol_hit) begin
                       lol_d   = 1'b1;
                       retry   = 1'b1;
                     end else if (n_hold == HOLD_LAST) begin
                       retries_d = 3'd0;     // the lock held N_HOLD clk
                     end
        S_FAIL:      state_d = S_FAIL;
        default:     state_d = S_OFF;
      endcase
      if (retry) begin
        retries_d = retries + 3'd1;
        if (last_retry) begin
          state_d = S_FAIL;
          fr_d    = 1'b1;
        end else begin
          state_d = S_SEARCH;
          start_d = 1'b1;
        end
      end
    end
  end

  // the band search acts on the edge where the state changes, so that the band is in place one clk before
  // the trim is taken and two before the pump starts
  assign bs_start = start_d;
  assign bs_load  = load_d;
  assign bs_active = (state == S_SEARCH);

  // the pump runs and the preset is off only in RELEASE, WAIT_LOCK and LOCKED
  logic run_d;
  assign run_d = (state_d == S_RELEASE) || (state_d == S_WAIT_LOCK) || (state_d == S_LOCKED);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_OFF;
      n_bias   <= '0;
      n_hold   <= '0;
      retries  <= 3'd0;
      nolock_set    <= 1'b0;
      fail_retry    <= 1'b0;
      sampler_fault <= 1'b0;
      acq      <= 1'b0;
      trk      <= 1'b0;
      en       <= 1'b0;
      cp_en    <= 1'b0;
      lf_rst   <= 1'b1;
      locked   <= 1'b0;
      cal_fail <= 1'b0;
      lol_set  <= 1'b0;
      fl_set   <= 1'b0;
    end else begin
      state    <= state_d;
      // a restart in BIAS starts its count again from 0
      n_bias   <= (state_d == S_BIAS && state == S_BIAS && !restart) ? n_bias + 1'b1 : '0;
      if (state != S_LOCKED || state_d != S_LOCKED) n_hold <= '0;
      else if (n_hold != HOLD_LAST) n_hold <= n_hold + 1'b1;
      retries  <= retries_d;
      acq      <= (state_d == S_WAIT_LOCK);
      trk      <= (state_d == S_LOCKED);
      en       <= (state_d != S_OFF);
      cp_en    <= run_d;
      lf_rst   <= !run_d;
      locked   <= (state_d == S_LOCKED);
      cal_fail <= (state_d == S_FAIL);
      lol_set  <= lol_d;
      fl_set   <= fl_d;
      nolock_set <= nl_d;
      // the reasons: set on entering FAIL, held while in it
      fail_retry    <= (state_d == S_FAIL) && (fr_d || (state == S_FAIL && fail_retry));
      sampler_fault <= (state_d == S_FAIL) && (sf_d || (state == S_FAIL && sampler_fault));
    end
  end
endmodule
`default_nettype wire
