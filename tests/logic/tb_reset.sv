// The reset test of patap_ctrl (Icarus, no cocotb): counts the output bits that are still unknown (X or Z)
// after reset.
// Phase 1: rst_n low from time 0 with the clock running and every other input unknown (X) - the samplers and
//          the register port have no defined level at power-up; after RESET_CLK rising edges every output bit
//          must be 0 or 1.
// Phase 2: rst_n released between edges with defined inputs (samplers and register port held at 0, then the
//          samplers toggling); every output bit is checked at every falling edge for RUN_CLK clk.
// Phase 3: rst_n asserted again in the middle of a run: every output bit is checked again one clk later.
// An output bit counts once however often it is unknown. Prints `unknown_outputs = N` (N of the 27 output bits:
// band 4, icp 4, cp_en, lf_rst, en, reg_rdata 16) and `reset_test_done = 1` at its end.
`timescale 1ps/1ps
`default_nettype none
module tb_reset;
  localparam int RESET_CLK = 4;
  localparam int RUN_CLK   = 400;
  localparam int HALF_PS   = 1042;    // clk_div at 4.8 GHz / 8, rounded

  logic        clk = 1'b0;
  logic        rst_n;
  logic [3:0]  smp;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  wire  [3:0]  band, icp;
  wire         cp_en, lf_rst, en;
  wire  [15:0] reg_rdata;

  patap_ctrl #(.TRIM_FILE(`TRIM_FILE)) dut (
    .clk(clk), .rst_n(rst_n), .smp(smp),
    .band(band), .icp(icp), .cp_en(cp_en), .lf_rst(lf_rst), .en(en),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata)
  );

  always #HALF_PS clk = ~clk;

  wire [26:0] outs = {band, icp, cp_en, lf_rst, en, reg_rdata};
  logic [26:0] seen_unknown = '0;
  int checks_done = 0;

  task automatic check_outputs();
    for (int i = 0; i < 27; i++) begin
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen_unknown[i] = 1'b1;
    end
    checks_done++;
  endtask

  initial begin
    int n;
    rst_n     = 1'b0;
    smp       = 4'bxxxx;
    reg_addr  = 4'bxxxx;
    reg_wdata = 16'hxxxx;
    reg_we    = 1'bx;
    repeat (RESET_CLK) @(posedge clk);
    @(negedge clk);
    check_outputs();
    // phase 2
    smp       = 4'b0000;
    reg_addr  = 4'd1;
    reg_wdata = 16'd0;
    reg_we    = 1'b0;
    @(negedge clk);
    check_outputs();
    rst_n = 1'b1;
    for (int i = 0; i < RUN_CLK; i++) begin
      @(negedge clk);
      check_outputs();
      smp      = 4'(i * 5 + (i >> 3));      // defined levels that change, as the samplers' do
      reg_addr = 4'(i % 3);
    end
    // phase 3
    #(HALF_PS / 2) rst_n = 1'b0;
    @(negedge clk);
    check_outputs();
    n = 0;
    for (int i = 0; i < 27; i++) if (seen_unknown[i]) n++;
    $display("unknown_bits_mask = %b", seen_unknown);
    $display("checks = %0d", checks_done);
    $display("unknown_outputs = %0d", n);
    $display("reset_test_done = 1");
    $finish;
  end
endmodule
`default_nettype wire
