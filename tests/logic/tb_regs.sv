// The register crossing's unit test (Icarus, run by tests/test_regs.py): patap_ctrl's register port on reg_clk
// against the loop's domain on clk, at the clock periods given as plusargs (+RHALF_PS, +CHALF_PS: half periods in
// ps; +RPHASE_PS: reg_clk's first edge's delay). Each check prints `check_NAME = 1` (met) or `= 0`, then
// `checks_failed = N` and `tb_regs_done = 1`.
//   ctrl_latency   six CTRL writes (every field changes): each reaches the loop's CTRL levels (dut.enable ...)
//                  within 3 reg_clk + 6 clk of the write's reg_clk edge (patap_xfer's bound), and reads back at
//                  once (reg_rdata one reg_clk after the write)
//   restart_once   four writes of CTRL with restart = 1: each gives exactly one clk of dut.restart
//   clear_lol      a loss of lock (lol_set forced for one clk) reads STATUS[1] = 1; a write of 1 to STATUS[1]
//                  clears it; a second loss of lock sets it again and it stays set (the clear acted once)
//   clk_dead_rises clk stopped: DIAG[0] reads 1 from between N_DEAD - 6 and N_DEAD + 4 reg_clk after the stop
//   rdata_answers  while clk is stopped, reg_rdata answers each reg_clk: CTRL, DIAG and STATUS as expected
//   locked_gated   STATUS[0] (locked forced to 1) reads 1 while clk is stopped but before clk_dead, 0 after,
//                  the rest of STATUS unchanged
//   clk_dead_clears clk running again: DIAG[0] reads 0 within 6 reg_clk + 3 clk, and STATUS[0] 1 again
// The samplers read the lock pattern (t2, t4, t6, t8) = 0111 throughout, so that the loop searches, locks and
// stays LOCKED with no fault, no retry and the pair test balanced: DIAG[15:1] then reads 0, which rdata_answers
// expects (with the samplers at 0000 the pair test reads unbal in WAIT_LOCK after N_BAL clk, DIAG[3], and where
// the clock stop fell there the check read it). The state in STATUS just before the stop is printed as
// clk_stop_state (6, LOCKED, on the present RTL).
// Defining OLD_PORTS instantiates the first cut's patap_ctrl (its registers on clk, no reg_clk, the TRIM_FILE
// parameter), so that the same checks run on it.
`timescale 1ps/1ps
`default_nettype none
module tb_regs;
  localparam int N_DEAD = 64;   // patap_ctrl's default

  int rhalf = 2000, chalf = 1250, rphase = 0;
  logic clk = 1'b0, clk_run = 1'b0, reg_clk = 1'b0, reg_clk_run = 1'b0;
  logic        rst_n;
  logic [3:0]  smp = 4'b1110;   // {t8, t6, t4, t2}: the lock pattern 0111
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  wire  [3:0]  band, icp;
  wire         cp_en, lf_rst, en;
  wire  [15:0] reg_rdata;

`ifdef OLD_PORTS
  wire reg_clk_unused = reg_clk;
  patap_ctrl #(.TRIM_FILE(`TRIM_FILE)) dut (
    .clk(clk), .rst_n(rst_n), .smp(smp),
    .band(band), .icp(icp), .cp_en(cp_en), .lf_rst(lf_rst), .en(en),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata)
  );
`else
  patap_ctrl dut (
    .clk(clk), .rst_n(rst_n), .smp(smp),
    .band(band), .icp(icp), .cp_en(cp_en), .lf_rst(lf_rst), .en(en),
    .reg_clk(reg_clk), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata)
  );
`endif

  always begin
    #(chalf);
    clk = clk_run ? ~clk : 1'b0;
  end
  initial begin
    #(rphase);
    reg_clk_run = 1'b1;
  end
  always begin
    #(rhalf);
    if (reg_clk_run) reg_clk = ~reg_clk;
  end

  int n_restart = 0;
  always @(posedge clk) if (dut.restart === 1'b1) n_restart++;

  int failed = 0;
  task automatic report(input string name, input bit ok);
    $display("check_%s = %0d", name, ok ? 1 : 0);
    if (!ok) failed++;
  endtask

  time t_write;
  // one write: the word is taken at the reg_clk edge between two falling edges; t_write is that edge's time
  task automatic write(input logic [3:0] a, input logic [15:0] d);
    @(negedge reg_clk);
    reg_addr  = a;
    reg_wdata = d;
    reg_we    = 1'b1;
    @(posedge reg_clk);
    t_write = $time;
    @(negedge reg_clk);
    reg_we    = 1'b0;
    reg_wdata = 16'd0;
  endtask

  // one read: reg_rdata after the reg_clk edge that follows setting reg_addr
  task automatic read(input logic [3:0] a, output logic [15:0] d);
    @(negedge reg_clk);
    reg_addr = a;
    @(negedge reg_clk);
    d = reg_rdata;
  endtask

  // long enough for two crossing rounds (each at most 3 clk + 3 reg_clk)
  task automatic settle();
    repeat (8) @(negedge reg_clk);
    #(16 * chalf);
  endtask

  // the loop's CTRL levels (a net, so that a wait on it wakes on each change)
  wire [12:0] loop_ctrl = {dut.rate_code, dut.trim_val, dut.band_val, dut.force_trim, dut.force_band, dut.enable};

  initial begin
    logic [15:0] words [6];
    logic [15:0] d, st_before;
    time bound, t_seen, worst;
    bit ok, ok2, ok3;
    int n0, k, rise_k;
    void'($value$plusargs("RHALF_PS=%d", rhalf));
    void'($value$plusargs("CHALF_PS=%d", chalf));
    void'($value$plusargs("RPHASE_PS=%d", rphase));
    $display("reg_clk_half_ps = %0d", rhalf);
    $display("clk_half_ps = %0d", chalf);
    rst_n = 1'b0;
    #(20 * rhalf + 20 * chalf);
    rst_n = 1'b1;
    #(chalf / 2);
    clk_run = 1'b1;
    settle();

    // ctrl_latency: each field changes from one word to the next; enable alternates
    words[0] = 16'h1ab4;  words[1] = 16'h2545;  words[2] = 16'h3f1c;
    words[3] = 16'h00e1;  words[4] = 16'h3a58;  words[5] = 16'h2001;
    bound = 6 * rhalf + 12 * chalf;       // 3 reg_clk + 6 clk
    ok = 1;
    worst = 0;
    for (int i = 0; i < 6; i++) begin
      repeat (i + 1) @(negedge reg_clk);  // a different phase of the rounds for each write
      write(4'd0, words[i]);
      t_seen = 0;
      fork
        begin
          wait (loop_ctrl === {words[i][13:2], words[i][0]});
          t_seen = $time;
        end
        begin
          #(bound + 1);
        end
      join_any
      disable fork;
      if (t_seen == 0) begin
        ok = 0;
        $display("ctrl write %0d (%h) not in the loop's domain within %0d ps", i, words[i], bound);
        wait (loop_ctrl === {words[i][13:2], words[i][0]});
        t_seen = $time;
      end
      if (t_seen - t_write > worst) worst = t_seen - t_write;
      // read back at once: reg_addr is still 0, so reg_rdata after the next edge is CTRL
      @(negedge reg_clk);
      if (reg_rdata !== (words[i] & 16'h3ffd)) begin
        ok = 0;
        $display("ctrl write %0d: read back %h, written %h", i, reg_rdata, words[i]);
      end
      settle();
    end
    $display("ctrl_latency_worst_ps = %0d", worst);
    $display("ctrl_latency_bound_ps = %0d", bound);
    report("ctrl_latency", ok);

    // restart_once
    ok = 1;
    for (int i = 0; i < 4; i++) begin
      repeat (i + 2) @(negedge reg_clk);
      n0 = n_restart;
      write(4'd0, 16'h2003);
      settle();
      if (n_restart - n0 != 1) begin
        ok = 0;
        $display("restart write %0d: %0d restart pulses", i, n_restart - n0);
      end
    end
    report("restart_once", ok);

    // clear_lol
    @(negedge clk);
    force dut.lol_set = 1'b1;
    @(negedge clk);
    release dut.lol_set;
    settle();
    read(4'd1, d);
    ok = (d[1] === 1'b1);
    write(4'd1, 16'h0002);
    settle();
    read(4'd1, d);
    ok2 = (d[1] === 1'b0);
    @(negedge clk);
    force dut.lol_set = 1'b1;
    @(negedge clk);
    release dut.lol_set;
    settle();
    read(4'd1, d);
    ok3 = (d[1] === 1'b1);
    settle();
    settle();
    read(4'd1, d);
    ok3 = ok3 && (d[1] === 1'b1);
    if (!ok)  $display("clear_lol: loss of lock not read in STATUS[1]");
    if (!ok2) $display("clear_lol: STATUS[1] not cleared by the write");
    if (!ok3) $display("clear_lol: the second loss of lock not held in STATUS[1]");
    report("clear_lol", ok && ok2 && ok3);

    // clk stopped: clk_dead, the read port, locked gated
    force dut.locked = 1'b1;
    settle();
    read(4'd1, d);
    if (d[0] !== 1'b1) $display("clk stop: STATUS[0] does not read the forced lock before the stop");
    @(negedge clk);
    clk_run = 1'b0;
    // reads while the clock is stopped: CTRL, STATUS, then DIAG each reg_clk
    ok = 1;
    k = 0;
    read(4'd0, d);  k += 2;
    if (d !== 16'h2001) begin ok = 0; $display("clk stopped: CTRL read %h, not 2001", d); end
    read(4'd1, st_before);  k += 1;
    ok2 = (st_before[0] === 1'b1);
    $display("clk_stop_state = %0d", st_before[7:4]);
    if (!ok2) $display("clk stopped, before clk_dead: STATUS read %h, locked not 1", st_before);
    @(negedge reg_clk);
    reg_addr = 4'd3;
    k += 1;
    rise_k = -1;
    while (k < N_DEAD + 12) begin
      @(negedge reg_clk);
      k += 1;
      if (reg_rdata[0] === 1'b1 && rise_k < 0) rise_k = k - 1;   // the flop shows the edge one reg_clk back
      if (reg_rdata[15:1] !== 15'd0 && ok) begin ok = 0; $display("clk stopped: DIAG read %h", reg_rdata); end
    end
    $display("clk_dead_rise_reg_clk = %0d", rise_k);
    report("clk_dead_rises", rise_k >= N_DEAD - 6 && rise_k <= N_DEAD + 4);
    read(4'd1, d);
    ok3 = (d === {st_before[15:1], 1'b0});
    if (!ok3) $display("clk_dead: STATUS read %h, expected %h", d, {st_before[15:1], 1'b0});
    read(4'd0, d);
    if (d !== 16'h2001) begin ok = 0; $display("clk_dead: CTRL read %h, not 2001", d); end
    report("rdata_answers", ok);
    report("locked_gated", ok2 && ok3);

    // clk runs again
    @(negedge reg_clk);
    reg_addr = 4'd3;
    #(chalf / 3);
    clk_run = 1'b1;
    k = 0;
    bound = 6 * rhalf * 2 + 6 * chalf;   // 6 reg_clk + 3 clk
    t_write = $time;
    t_seen = 0;
    while ($time - t_write <= bound + 2 * rhalf) begin
      @(negedge reg_clk);
      if (reg_rdata[0] === 1'b0 && t_seen == 0) t_seen = $time - 2 * rhalf;
    end
    ok = (t_seen != 0) && (t_seen - t_write <= bound);
    settle();
    read(4'd1, d);
    ok = ok && (d[0] === 1'b1);
    report("clk_dead_clears", ok);
    release dut.locked;

    $display("checks_failed = %0d", failed);
    $display("tb_regs_done = 1");
    $finish;
  end
endmodule
`default_nettype wire
