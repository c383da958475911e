// patap_regs: the register block of patap_ctrl (map in patap_ctrl.sv). Writes take effect on the clk edge
// where reg_we is high; reg_rdata is a flop, the word at reg_addr one clk earlier.
`default_nettype none
module patap_regs (
  input  wire         clk,
  input  wire         rst_n,
  input  wire  [3:0]  reg_addr,
  input  wire  [15:0] reg_wdata,
  input  wire         reg_we,
  output logic [15:0] reg_rdata,
  // CTRL, to the sequencer
  output logic        enable,
  output logic        restart,     // one clk, the clk after the write
  output logic        force_band,
  output logic        force_trim,
  output logic [3:0]  band_val,
  output logic [3:0]  trim_val,
  output logic [1:0]  rate_code,   // the input rate's class, for the trim table
  // status, from the sequencer, the band search and the samplers
  input  wire         locked,
  input  wire         lol_set,
  input  wire         fl_set,
  input  wire         cal_fail,
  input  wire         fail_hi,
  input  wire         fail_lo,
  input  wire         end_code,
  input  wire  [3:0]  state,
  input  wire  [3:0]  band,
  input  wire  [3:0]  icp,
  input  wire  [3:0]  smp_sync
);
  logic lol_q, fl_q;
  // CTRL bits 15:14 are reserved: written and ignored
  /* verilator lint_off UNUSEDSIGNAL */
  logic wdata_reserved;
  assign wdata_reserved = ^reg_wdata[15:14];
  /* verilator lint_on UNUSEDSIGNAL */
  logic wr_ctrl, wr_status;
  assign wr_ctrl   = reg_we && (reg_addr == 4'd0);
  assign wr_status = reg_we && (reg_addr == 4'd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable     <= 1'b1;
      restart    <= 1'b0;
      force_band <= 1'b0;
      force_trim <= 1'b0;
      band_val   <= 4'd0;
      trim_val   <= 4'd0;
      rate_code  <= 2'd2;
      lol_q      <= 1'b0;
      fl_q       <= 1'b0;
      reg_rdata  <= 16'd0;
    end else begin
      restart <= wr_ctrl && reg_wdata[1];
      if (wr_ctrl) begin
        enable     <= reg_wdata[0];
        force_band <= reg_wdata[2];
        force_trim <= reg_wdata[3];
        band_val   <= reg_wdata[7:4];
        trim_val   <= reg_wdata[11:8];
        rate_code  <= reg_wdata[13:12];
      end
      // sticky flags: set by their event, cleared by a restart or by writing 1 to them; an event wins
      if (lol_set)                           lol_q <= 1'b1;
      else if (restart)                      lol_q <= 1'b0;
      else if (wr_status && reg_wdata[1])    lol_q <= 1'b0;
      if (fl_set)                            fl_q <= 1'b1;
      else if (restart)                      fl_q <= 1'b0;
      else if (wr_status && reg_wdata[2])    fl_q <= 1'b0;
      case (reg_addr)
        4'd0:    reg_rdata <= {2'd0, rate_code, trim_val, band_val, force_trim, force_band, 1'b0, enable};
        4'd1:    reg_rdata <= {icp, band, state, cal_fail, fl_q, lol_q, locked};
        4'd2:    reg_rdata <= {smp_sync, 1'b0, end_code, fail_lo, fail_hi, icp, band};
        default: reg_rdata <= 16'd0;   // 3 and 8-15 unused; 4-7 reserved for the lanes' phase interpolators
      endcase
    end
  end
endmodule
`default_nettype wire
