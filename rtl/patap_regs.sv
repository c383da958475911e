// patap_regs: the register block of patap_ctrl (map in patap_ctrl.sv), on the host's clock reg_clk.
// The host's side holds CTRL (it reads back at once) and one pending flag for each toggle command (restart,
// clear loss_of_lock, clear false_lock, clear no_lock); patap_xfer carries the command word to the loop's domain
// (clk) and the loop's status snapshot back. The loop's side applies the command (the CTRL levels, and each toggle
// that changed as a one-clk pulse) and keeps the sticky flags, which are set by their events there: a sticky flag
// set and cleared in one domain needs no crossing of its own. reg_rdata is a reg_clk flop, the word at reg_addr
// one reg_clk earlier; it answers whether clk runs or not (STATUS, BAND/TRIM and DIAG then hold the last
// completed round's snapshot, DIAG[0] clk_dead is 1 and STATUS[0] locked reads 0).
// Pending toggles: a write sets the flag; the next round's take sends it (the word's toggle bit flips) and clears
// it, so two writes of restart within one round make one restart, never none (a bare toggle flipped twice would).
`default_nettype none
module patap_regs #(
  parameter int N_DEAD = 64
) (
  // the host's side (reg_clk)
  input  wire         reg_clk,
  input  wire         rrst_n,      // reg_clk's synchronised reset
  input  wire  [3:0]  reg_addr,
  input  wire  [15:0] reg_wdata,
  input  wire         reg_we,
  output logic [15:0] reg_rdata,
  // the loop's side (clk): CTRL, to the sequencer
  input  wire         clk,
  input  wire         crst_n,      // clk's synchronised reset
  output logic        enable,
  output logic        restart,     // one clk, at the round that brings the write
  output logic        force_band,
  output logic        force_trim,
  output logic [3:0]  band_val,
  output logic [3:0]  trim_val,
  output logic [1:0]  rate_code,   // the input rate's class, for the trim table
  // status, from the sequencer, the lock detector, the band search and the samplers (clk)
  input  wire         locked,
  input  wire         lol_set,     // one clk: loss of lock
  input  wire         fl_set,      // one clk: false lock
  input  wire         nolock_set,  // one clk: an acquisition timed out
  input  wire         cal_fail,
  input  wire         fail_hi,
  input  wire         fail_lo,
  input  wire         fail_retry,
  input  wire         sampler_fault,
  input  wire         end_code,
  input  wire         unbal,
  input  wire  [2:0]  retries,
  input  wire  [3:0]  state,
  input  wire  [3:0]  band,
  input  wire  [3:0]  icp,
  input  wire  [3:0]  smp_sync
);
  // the command word: CTRL's levels, then the four toggles
  localparam int CW = 17;
  localparam int T_RESTART = 13, T_CLR_LOL = 14, T_CLR_FL = 15, T_CLR_NL = 16;
  // the reset command: enable 1, rate code 2, the rest 0
  localparam logic [CW-1:0] RST_CMD = {4'b0000, 2'd2, 4'd0, 4'd0, 1'b0, 1'b0, 1'b1};
  // the snapshot: every field of STATUS, BAND/TRIM and DIAG that comes from the loop's domain, once each
  localparam int SW = 30;

  // ---- the host's side ------------------------------------------------------------------------------------
  logic       c_enable, c_force_band, c_force_trim;
  logic [3:0] c_band_val, c_trim_val;
  logic [1:0] c_rate;
  logic [3:0] tg_q, pend_q, pend_set;   // toggles: restart, clear lol, clear fl, clear no_lock
  logic       take, clk_dead;
  logic [CW-1:0] cmd_h;
  logic [SW-1:0] snap_h;

  logic wr_ctrl, wr_status, wr_diag;
  assign wr_ctrl   = reg_we && (reg_addr == 4'd0);
  assign wr_status = reg_we && (reg_addr == 4'd1);
  assign wr_diag   = reg_we && (reg_addr == 4'd3);
  assign pend_set  = {wr_diag && reg_wdata[2], wr_status && reg_wdata[2], wr_status && reg_wdata[1],
                      wr_ctrl && reg_wdata[1]};
  // CTRL bits 15:14 are reserved: written and ignored
  /* verilator lint_off UNUSEDSIGNAL */
  logic wdata_reserved;
  assign wdata_reserved = ^reg_wdata[15:14];
  /* verilator lint_on UNUSEDSIGNAL */

  assign cmd_h = {tg_q ^ pend_q, c_rate, c_trim_val, c_band_val, c_force_trim, c_force_band, c_enable};

  // the snapshot's fields as the host reads them
  logic       h_locked, h_lol, h_fl, h_cal_fail, h_fail_hi, h_fail_lo, h_fail_retry, h_sampler_fault;
  logic       h_end_code, h_unbal, h_no_lock;
  logic [2:0] h_retries;
  logic [3:0] h_state, h_band, h_icp, h_smp;
  assign {h_retries, h_unbal, h_no_lock, h_sampler_fault, h_smp, h_fail_retry, h_end_code, h_fail_lo, h_fail_hi,
          h_icp, h_band, h_state, h_cal_fail, h_fl, h_lol, h_locked} = snap_h;

  always_ff @(posedge reg_clk or negedge rrst_n) begin
    if (!rrst_n) begin
      c_enable     <= RST_CMD[0];
      c_force_band <= RST_CMD[1];
      c_force_trim <= RST_CMD[2];
      c_band_val   <= RST_CMD[6:3];
      c_trim_val   <= RST_CMD[10:7];
      c_rate       <= RST_CMD[12:11];
      tg_q         <= '0;
      pend_q       <= '0;
      reg_rdata    <= 16'd0;
    end else begin
      if (wr_ctrl) begin
        c_enable     <= reg_wdata[0];
        c_force_band <= reg_wdata[2];
        c_force_trim <= reg_wdata[3];
        c_band_val   <= reg_wdata[7:4];
        c_trim_val   <= reg_wdata[11:8];
        c_rate       <= reg_wdata[13:12];
      end
      if (take) tg_q <= tg_q ^ pend_q;
      pend_q <= (take ? 4'b0000 : pend_q) | pend_set;
      case (reg_addr)
        4'd0:    reg_rdata <= {2'd0, c_rate, c_trim_val, c_band_val, c_force_trim, c_force_band, 1'b0, c_enable};
        4'd1:    reg_rdata <= {h_icp, h_band, h_state, h_cal_fail, h_fl, h_lol, h_locked && !clk_dead};
        4'd2:    reg_rdata <= {h_smp, h_fail_retry, h_end_code, h_fail_lo, h_fail_hi, h_icp, h_band};
        4'd3:    reg_rdata <= {9'd0, h_retries, h_unbal, h_no_lock, h_sampler_fault, clk_dead};
        default: reg_rdata <= 16'd0;   // 8-15 unused; 4-7 reserved for the lanes' phase interpolators
      endcase
    end
  end

`ifndef SYNTHESIS
  // Simulation only: the register port must be driven to known levels on every reg_clk edge once reg_clk's
  // reset has released (an unknown reg_we or reg_addr would write or read an unknown word). reg_wdata may be
  // unknown while reg_we = 0. Each edge that breaks it prints one line and counts in n_port_unknown.
  int n_port_unknown;
  initial n_port_unknown = 0;
  always @(posedge reg_clk) begin
    if (rrst_n === 1'b1 && ($isunknown(reg_we) || $isunknown(reg_addr))) begin
      n_port_unknown <= n_port_unknown + 1;
      $display("patap_regs: reg_we or reg_addr unknown at a reg_clk edge after reset, time %0t", $time);
    end
  end
`endif

  // ---- the crossing -------------------------------------------------------------------------------------------
  logic [CW-1:0] cmd_l, cmd_chg;
  logic [SW-1:0] snap_l;
  logic          lol_q, fl_q, nl_q;
  assign snap_l = {retries, unbal, nl_q, sampler_fault, smp_sync, fail_retry, end_code, fail_lo, fail_hi,
                   icp, band, state, cal_fail, fl_q, lol_q, locked};

  patap_xfer #(.CW(CW), .SW(SW), .RST_CMD(RST_CMD), .N_DEAD(N_DEAD)) u_xfer (
    .reg_clk(reg_clk), .rrst_n(rrst_n), .cmd_h(cmd_h), .take(take), .snap_h(snap_h), .clk_dead(clk_dead),
    .clk(clk), .crst_n(crst_n), .snap_l(snap_l), .cmd_l(cmd_l), .cmd_chg(cmd_chg)
  );

  // ---- the loop's side ----------------------------------------------------------------------------------------
  assign enable     = cmd_l[0];
  assign force_band = cmd_l[1];
  assign force_trim = cmd_l[2];
  assign band_val   = cmd_l[6:3];
  assign trim_val   = cmd_l[10:7];
  assign rate_code  = cmd_l[12:11];
  assign restart    = cmd_chg[T_RESTART];
  // the levels' change bits are not used (a level acts as it is), nor the toggles' levels (their change is
  // the command)
  /* verilator lint_off UNUSEDSIGNAL */
  logic cmd_unused;
  assign cmd_unused = ^{cmd_chg[12:0], cmd_l[16:13]};
  /* verilator lint_on UNUSEDSIGNAL */

  // sticky flags: set by their event, cleared by a restart or by their clear; an event wins
  always_ff @(posedge clk or negedge crst_n) begin
    if (!crst_n) begin
      lol_q <= 1'b0;
      fl_q  <= 1'b0;
      nl_q  <= 1'b0;
    end else begin
      if (lol_set)                             lol_q <= 1'b1;
      else if (restart || cmd_chg[T_CLR_LOL])  lol_q <= 1'b0;
      if (fl_set)                              fl_q <= 1'b1;
      else if (restart || cmd_chg[T_CLR_FL])   fl_q <= 1'b0;
      if (nolock_set)                          nl_q <= 1'b1;
      else if (restart || cmd_chg[T_CLR_NL])   nl_q <= 1'b0;
    end
  end
endmodule
`default_nettype wire
