// patap_seq: the start-up sequencer of patap_ctrl (one clk = 8 reference cycles).
//   state     code  en cp_en lf_rst  what                                      leaves for
//   OFF        0    0   0     1      reset, or enable = 0                      BIAS when enabled
//   BIAS       1    1   0     1      biases up, vctl to vmid, N_BIAS clk       SEARCH (or TRIM with a forced band)
//   SEARCH     2    1   0     1      band search, pump off, vctl at vmid       TRIM when it ends
//   TRIM       3    1   0     1      icp = table[rate, band] (or forced trim)  RELEASE after 1 clk
//   RELEASE    4    1   1     0      pump on, preset off                       WAIT_LOCK after 1 clk
//   WAIT_LOCK  5    1   1     0      lock detection                            LOCKED on lock_hit; after a search
//                                                                              that ended on an end code (bs_end):
//                                                                              FAIL on edge_hit or false_hit; else
//                                                                              SEARCH on false_hit (false_lock set)
//   LOCKED     6    1   1     0      locked = 1                                SEARCH on lol_hit (loss_of_lock set)
//   FAIL       7    1   0     1      cal_fail = 1; stays until restart         BIAS on restart
// enable = 0 sends every state to OFF; restart (with enable = 1) sends every state to BIAS. A forced band is
// taken at the end of BIAS only: a search that follows a false lock or a loss of lock is always automatic.
// Outputs to the macro and the registers are flops, set from the next state.
`default_nettype none
module patap_seq #(
  parameter int N_BIAS = 16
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
  input  wire        edge_hit,
  // to the macro and the registers
  output logic       en,
  output logic       cp_en,
  output logic       lf_rst,
  output logic       locked,
  output logic       cal_fail,
  output logic       lol_set,      // one clk
  output logic       fl_set,       // one clk
  output logic [3:0] state
);
  localparam logic [3:0] S_OFF       = 4'd0;
  localparam logic [3:0] S_BIAS      = 4'd1;
  localparam logic [3:0] S_SEARCH    = 4'd2;
  localparam logic [3:0] S_TRIM      = 4'd3;
  localparam logic [3:0] S_RELEASE   = 4'd4;
  localparam logic [3:0] S_WAIT_LOCK = 4'd5;
  localparam logic [3:0] S_LOCKED    = 4'd6;
  localparam logic [3:0] S_FAIL      = 4'd7;
  localparam int BW = $clog2(N_BIAS);
  localparam logic [BW-1:0] BIAS_LAST = BW'(N_BIAS - 1);

  logic [3:0]    state_d;
  logic [BW-1:0] n_bias;
  logic          start_d, load_d, lol_d, fl_d;

  always_comb begin
    state_d = state;
    start_d = 1'b0;
    load_d  = 1'b0;
    lol_d   = 1'b0;
    fl_d    = 1'b0;
    if (!enable) begin
      state_d = S_OFF;
    end else if (restart) begin
      state_d = S_BIAS;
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
        S_SEARCH:    if (bs_done) state_d = S_TRIM;
        S_TRIM:      state_d = S_RELEASE;
        S_RELEASE:   state_d = S_WAIT_LOCK;
        S_WAIT_LOCK: if (lock_hit) begin
                       state_d = S_LOCKED;
                     end else if (bs_end && (edge_hit || false_hit)) begin
                       // an end code that did not lock: the rate is out of the bands' reach
                       state_d = S_FAIL;
                     end else if (false_hit) begin
                       state_d = S_SEARCH;
                       start_d = 1'b1;
                       fl_d    = 1'b1;
                     end
        S_LOCKED:    if (lol_hit) begin
                       state_d = S_SEARCH;
                       start_d = 1'b1;
                       lol_d   = 1'b1;
                     end
        S_FAIL:      state_d = S_FAIL;
        default:     state_d = S_OFF;
      endcase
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
      n_bias   <= (state_d == S_BIAS && state == S_BIAS) ? n_bias + 1'b1 : '0;
      acq      <= (state_d == S_WAIT_LOCK);
      trk      <= (state_d == S_LOCKED);
      en       <= (state_d != S_OFF);
      cp_en    <= run_d;
      lf_rst   <= !run_d;
      locked   <= (state_d == S_LOCKED);
      cal_fail <= (state_d == S_FAIL);
      lol_set  <= lol_d;
      fl_set   <= fl_d;
    end
  end
endmodule
`default_nettype wire
