// The reset test of patap_ctrl (Icarus, no cocotb): every output's reset value, every output known after reset,
// and the register port's simulation-only check. As in the macro, rst_n (rstb) also holds the divider, so clk is
// held low while rst_n is low and starts only after rst_n rises; the host's reg_clk runs throughout.
// Phase 1: rst_n low from time 0 with clk still and every other input unknown (X) - the samplers and the register
//          port have no defined level at power-up; after RESET_RCLK reg_clk edges every output must hold its reset
//          value: en 0, cp_en 0, lf_rst 1, band 0, icp 0, reg_rdata 0.
// Phase 2: defined samplers and register port (reg_addr 0, reg_we 0) but reg_wdata unknown (X) throughout: a write
//          data bus left floating while reg_we = 0 must leave every output known. rst_n released between edges,
//          then clk starts. The outputs must still hold their reset values just after the release (before clk's
//          first edge); 4 reg_clk after the release reg_rdata must read CTRL's reset word 0x2001 (enable 1, rate
//          code 2). Then the samplers toggle and reg_addr walks 0..15; every output bit is checked for known at
//          every falling edge of clk and of reg_clk for RUN_CLK clk, and the port check must not fire.
// Phase 3: reg_we driven X on one reg_clk edge (the port check in patap_regs must fire and print its line);
//          outputs are not checked here (an unknown write may make them unknown: that is what the check flags).
// Phase 4: rst_n asserted again in the middle of a run (clk stops low with it): every output must hold its reset
//          value at once (the assertion is asynchronous) again, also after phase 3's unknown write.
// An output bit counts once in each count however often it fails. Prints `unknown_outputs = N` (output bits that
// were unknown at a check, of the 27: band 4, icp 4, cp_en, lf_rst, en, reg_rdata 16), `wrong_reset_values = N`
// (bits known but not at their specified value at a reset-value check), `port_check_fired = 0|1` (phase 3),
// `port_check_false_reports = N` (port-check lines in phases 1 and 2, where the port is known) and
// `reset_test_done = 1` at its end.
`timescale 1ps/1ps
`default_nettype none
module tb_reset;
  localparam int RESET_RCLK = 8;
  localparam int RUN_CLK    = 400;
  localparam int HALF_PS    = 1042;   // clk_div at 4.8 GHz / 8, rounded
  localparam int RHALF_PS   = 2000;   // reg_clk at 250 MHz, the fastest host clock
  // the reset values, in the order of outs: band, icp, cp_en, lf_rst, en, reg_rdata
  localparam logic [26:0] RESET_OUTS = {4'd0, 4'd0, 1'b0, 1'b1, 1'b0, 16'h0000};
  localparam logic [15:0] CTRL_RESET = 16'h2001;

  logic        clk = 1'b0;
  logic        clk_run = 1'b0;
  logic        reg_clk = 1'b0;
  logic        rst_n;
  logic [3:0]  smp;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  wire  [3:0]  band, icp;
  wire         cp_en, lf_rst, en;
  wire  [15:0] reg_rdata;

  patap_ctrl dut (
    .clk(clk), .rst_n(rst_n), .smp(smp),
    .band(band), .icp(icp), .cp_en(cp_en), .lf_rst(lf_rst), .en(en),
    .reg_clk(reg_clk), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata)
  );

  // clk runs only while clk_run (the divider, held by rst_n)
  always #HALF_PS clk = clk_run ? ~clk : 1'b0;
  always #RHALF_PS reg_clk = ~reg_clk;

  wire [26:0] outs = {band, icp, cp_en, lf_rst, en, reg_rdata};
  logic [26:0] seen_unknown = '0;
  logic [26:0] seen_wrong = '0;
  int checks_done = 0;

  task automatic check_known();
    for (int i = 0; i < 27; i++) begin
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen_unknown[i] = 1'b1;
    end
    checks_done++;
  endtask

  // bits of outs selected by mask must equal want (unknown counts as unknown, a known other value as wrong)
  task automatic check_value(input logic [26:0] want, input logic [26:0] mask);
    for (int i = 0; i < 27; i++) begin
      if (mask[i]) begin
        if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen_unknown[i] = 1'b1;
        else if (outs[i] !== want[i])             seen_wrong[i] = 1'b1;
      end
    end
    checks_done++;
  endtask

  initial begin
    int n_unknown, n_wrong, n_port_before, fired, false_reports;
    // phase 1
    rst_n     = 1'b0;
    smp       = 4'bxxxx;
    reg_addr  = 4'bxxxx;
    reg_wdata = 16'hxxxx;
    reg_we    = 1'bx;
    repeat (RESET_RCLK) @(posedge reg_clk);
    @(negedge reg_clk);
    check_value(RESET_OUTS, '1);
    // phase 2
    smp      = 4'b0000;
    reg_addr = 4'd0;
    reg_we   = 1'b0;
    @(negedge reg_clk);
    check_value(RESET_OUTS, '1);
    rst_n = 1'b1;
    #1 check_value(RESET_OUTS, '1);            // just after the release, before clk's first edge
    clk_run = 1'b1;
    repeat (4) @(posedge reg_clk);
    @(negedge reg_clk);
    check_value({11'd0, CTRL_RESET}, {11'd0, 16'hffff});
    fork
      begin
        for (int i = 0; i < RUN_CLK; i++) begin
          @(negedge clk);
          check_known();
          smp = 4'(i * 5 + (i >> 3));           // defined levels that change, as the samplers' do
        end
      end
      begin
        for (int i = 0; i < RUN_CLK; i++) begin
          @(negedge reg_clk);
          check_known();
          reg_addr = 4'(i);
        end
      end
    join_any
    disable fork;
    false_reports = dut.u_regs.n_port_unknown;
    // phase 3
    n_port_before = dut.u_regs.n_port_unknown;
    @(negedge reg_clk);
    reg_addr = 4'd1;
    reg_we   = 1'bx;
    @(negedge reg_clk);
    reg_we   = 1'b0;
    repeat (2) @(negedge reg_clk);
    fired = (dut.u_regs.n_port_unknown > n_port_before) ? 1 : 0;
    // phase 4: rst_n low between clk edges; the divider stops clk low at once
    repeat (20) @(negedge clk);
    #(HALF_PS / 2);
    rst_n   = 1'b0;
    clk_run = 1'b0;
    clk     = 1'b0;
    #1 check_value(RESET_OUTS, '1);
    repeat (3) @(negedge reg_clk);
    check_value(RESET_OUTS, '1);
    n_unknown = 0;
    n_wrong   = 0;
    for (int i = 0; i < 27; i++) begin
      if (seen_unknown[i]) n_unknown++;
      if (seen_wrong[i])   n_wrong++;
    end
    $display("unknown_bits_mask = %b", seen_unknown);
    $display("wrong_bits_mask = %b", seen_wrong);
    $display("checks = %0d", checks_done);
    $display("unknown_outputs = %0d", n_unknown);
    $display("wrong_reset_values = %0d", n_wrong);
    $display("port_check_fired = %0d", fired);
    $display("port_check_false_reports = %0d", false_reports);
    $display("reset_test_done = 1");
    $finish;
  end
endmodule
`default_nettype wire
