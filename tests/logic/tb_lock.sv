// tb_lock: directed sampler streams on patap_ctrl (its default parameters), one test per run (+test=NAME), for the
// lock detection and the sequence: the restart in BIAS, the search's in-window verdict from t8, the pair test in
// WAIT_LOCK and LOCKED, the sampler fault, the retry limit and its clear after a lock that holds, and one FAIL
// reason with cal_fail. No plant: the streams are what a line at a known place reads. Prints "RESULT name PASS" or
// "RESULT name FAIL why"; a test that runs past its clk limit fails. Run by tests/test_lock_rtl.py (Icarus, from
// the folder that holds rtl/).
// The register port runs on the host's clock reg_clk (200 MHz, its edges 0.3 ns off clk's so that no edge of one
// falls on an edge of the other; a crossing round then takes about 8 clk, so that a restart written at BIAS's
// entry acts well inside BIAS's N_BIAS = 16 clk, which at 100 MHz it would do only 2 clk short of its end):
// writes and reads on reg_clk. STATUS, BAND/TRIM and DIAG are the loop domain's snapshot at the last completed
// crossing round, so a count that is exact in clk is not read there: the moments are taken from patap_ctrl's own
// loop-domain nets (dut.restart, the one-clk pulse that the sequencer takes; dut.locked, dut.cal_fail and
// dut.state, the sequencer's flops behind STATUS), and the registers are read once the snapshot has caught up
// (two rounds later) for what they must show then.
// Defining OLD_PORTS instantiates a patap_ctrl whose register port is on clk (no reg_clk, a TRIM_FILE parameter
// left at its default, the first cut of commit 769fe15 and the lock detection's own cut): the bench then drives the
// port on clk, as that port needs, so that the same tests run on those cuts.
// Timing: smp is set at a falling edge after rising edge k; the two-flop synchroniser gives the logic its first
// read of it at edge k + 3, so the n-th read is edge k + 2 + n. Outputs and the loop's nets are looked at on
// falling edges, where ck is the count of rising edges since rst_n rose: a flop that changes at edge e is seen
// with ck = e.
`timescale 1ns/1ps
`default_nettype none
module tb_lock;
  // patap_ctrl's parameters' defaults (not overridden here)
  localparam int N_BIAS  = 16;
  localparam int N_LOCK  = 64;
  localparam int N_BAL   = 32;
  localparam int N_ACQ   = 96;
  localparam int N_SF    = 32;
  localparam int K_RETRY = 4;
  localparam int N_HOLD  = 1024;
  localparam int MAX_CK  = 20000;
  localparam logic [15:0] CTRL_RESTART = 16'h2003;   // enable, restart, rate code 2

  // patterns as (t2, t4, t6, t8); smp = {t8, t6, t4, t2}
  localparam logic [3:0] P_LOCK  = 4'b1110;  // 0111: between t4's and t8's thresholds
  localparam logic [3:0] P_LONG  = 4'b0110;  // 0110: in the window, t8 = 0
  localparam logic [3:0] P_SHORT = 4'b1100;  // 0011: in the window, t4 = 0
  localparam logic [3:0] P_BELOW = 4'b1000;  // 0001: D < 2T/3
  localparam logic [3:0] P_0010  = 4'b0100;
  localparam logic [3:0] P_1000  = 4'b0001;

  logic        clk = 1'b0, reg_clk = 1'b0, rst_n = 1'b0;
  logic [3:0]  smp;
  logic [3:0]  band, icp;
  logic        cp_en, lf_rst, en;
  logic [3:0]  reg_addr = 4'd1;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;

`ifdef OLD_PORTS
  patap_ctrl dut (.clk(clk), .rst_n(rst_n), .smp(smp), .band(band), .icp(icp), .cp_en(cp_en), .lf_rst(lf_rst),
                  .en(en), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata));
  wire port_clk = clk;        // the register port's clock
`else
  patap_ctrl dut (.clk(clk), .rst_n(rst_n), .smp(smp), .band(band), .icp(icp), .cp_en(cp_en), .lf_rst(lf_rst),
                  .en(en), .reg_clk(reg_clk), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
                  .reg_rdata(reg_rdata));
  wire port_clk = reg_clk;
`endif
  // the loop's domain, where a count is exact (both cuts have these nets in patap_ctrl)
  wire       lp_restart  = dut.restart;    // one clk: the restart as the sequencer takes it at the next edge
  wire       lp_locked   = dut.locked;
  wire       lp_cal_fail = dut.cal_fail;
  wire [3:0] lp_state    = dut.state;

  localparam realtime CLK_HALF = 1.25;   // clk 400 MHz
  localparam realtime REG_HALF = 2.5;    // reg_clk 200 MHz
  always #(CLK_HALF) clk = ~clk;
  int ck = 0;
  always @(posedge clk) if (rst_n) ck <= ck + 1;
  // the restarts as the sequencer takes them: k_restart is the clk edge that samples a pulse of dut.restart (read
  // before the edge's own updates, as the sequencer reads it), n_restart counts them
  int k_restart = -1, n_restart = 0;
  always @(posedge clk) if (rst_n && lp_restart === 1'b1) begin
    k_restart = ck + 1;
    n_restart++;
  end
  // reg_clk runs in reset too, as the host's clock does
  initial begin
    #0.3;
    forever #(REG_HALF) reg_clk = ~reg_clk;
  end

  // the stream: in the search (pump off) long above search_b, short at or below it (or search_pat when set);
  // with the pump on, wait_pat
  int          search_b = 5;
  logic        use_search_pat = 1'b0;
  logic [3:0]  search_pat = P_LOCK;
  logic [3:0]  wait_pat = P_LOCK;
  // 10 ps after the falling edge, so that a pattern the test sets at a falling edge is presented at that edge
  always @(negedge clk) begin
    #0.01;
    if (!cp_en) smp <= use_search_pat ? search_pat : ((int'(band) > search_b) ? P_LONG : P_SHORT);
    else        smp <= wait_pat;
  end

  string name;
  bit    failed = 0;
  task automatic fail(input string why);
    if (!failed) $display("RESULT %s FAIL %s", name, why);
    failed = 1;
  endtask

  task automatic tick(input int n = 1);
    repeat (n) @(negedge clk);
    if (ck > MAX_CK) begin
      fail("past the clk limit");
      $finish;
    end
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'd1;
    repeat (4) @(negedge clk);
    ck = 0;
    rst_n = 1'b1;
  endtask

  // one write on the port's clock: the word is taken at the edge between two falling edges; t_wr is its time
  realtime t_wr;
  task automatic reg_write(input logic [3:0] a, input logic [15:0] d);
    @(negedge port_clk);
    reg_addr = a;
    reg_wdata = d;
    reg_we = 1'b1;
    @(posedge port_clk);
    t_wr = $realtime;
    @(negedge port_clk);
    reg_we = 1'b0;
    reg_wdata = 16'd0;
    reg_addr = 4'd1;
  endtask

  // one read of the word at a, as it stands: reg_rdata after the port clock's edge that follows setting reg_addr
  task automatic reg_read(input logic [3:0] a, output logic [15:0] d);
    @(negedge port_clk);
    reg_addr = a;
    @(negedge port_clk);
    d = reg_rdata;
    reg_addr = 4'd1;
  endtask

  // a read once the snapshot holds the loop's state of now (that state held meanwhile): two crossing rounds of
  // at most 3 clk + 3 reg_clk each, 8 reg_clk + 8 clk here
  task automatic reg_read_fresh(input logic [3:0] a, output logic [15:0] d);
    repeat (8) @(negedge port_clk);
    repeat (8) @(negedge clk);
    reg_read(a, d);
  endtask

  // a restart written on the port; k: the clk edge where the sequencer takes it (-1 and a FAIL if it does not
  // arrive within 3 reg_clk + 6 clk, patap_xfer's bound, plus a margin of one reg_clk)
  task automatic restart_now(output int k);
    int n0;
    realtime lim;
    n0 = n_restart;
    reg_write(4'd0, CTRL_RESTART);
    lim = t_wr + 8 * REG_HALF + 12 * CLK_HALF;
    while (n_restart == n0 && $realtime < lim) tick();
    if (n_restart != n0 + 1) begin
      fail($sformatf("%0d restarts from one write within the crossing's bound, not 1", n_restart - n0));
      k = -1;
    end else k = k_restart;
  endtask

  // the next release (cp_en rising): returns the edge of RELEASE; fails after `limit` clk
  task automatic next_release(input int limit, output int rel);
    int t0;
    t0 = ck;
    while (cp_en) begin
      tick();
      if (ck - t0 > limit) begin fail("the pump never stopped"); rel = -1; return; end
    end
    while (!cp_en) begin
      tick();
      if (ck - t0 > limit) begin fail($sformatf("no release within %0d clk", limit)); rel = -1; return; end
    end
    rel = ck;
  endtask

  // cp_en falling (a lock lost or a release that ended): returns the edge; -1 after `limit` clk
  task automatic pump_stop(input int limit, output int at);
    int t0;
    t0 = ck;
    at = -1;
    while (ck - t0 <= limit) begin
      if (!cp_en) begin at = ck; return; end
      tick();
    end
  endtask

  // lock on P_LOCK: LOCKED at edge w + N_LOCK (w = rel + 1, the WAIT_LOCK edge); then STATUS reads it (locked,
  // state 6) once the snapshot has caught up
  task automatic lock_now(output int lk);
    int rel;
    logic [15:0] st;
    wait_pat = P_LOCK;
    next_release(400, rel);
    lk = -1;
    if (failed) return;
    while (!lp_locked) begin
      tick();
      if (ck - rel > N_ACQ + 10) begin fail("no lock on the lock pattern"); return; end
    end
    lk = ck;
    if (lk != rel + 1 + N_LOCK) fail($sformatf("LOCKED at edge %0d, not release %0d + 1 + N_LOCK", lk, rel));
    reg_read_fresh(4'd1, st);
    if (!failed && (st[0] !== 1'b1 || st[7:4] !== 4'd6))
      fail($sformatf("STATUS %h: locked is not read as LOCKED", st));
  endtask

  // FAIL through the port: STATUS with cal_fail and state 7, and BAND/TRIM (for its reason and side bits)
  task automatic read_fail(output logic [15:0] bt);
    logic [15:0] st;
    reg_read_fresh(4'd1, st);
    if (st[3] !== 1'b1 || st[7:4] !== 4'd7) fail($sformatf("STATUS %h: not FAIL with cal_fail", st));
    reg_read(4'd2, bt);
  endtask

  int rel, at, lk, s0, k, n;
  logic [15:0] w;
  logic [3:0] held, other;

  initial begin
    if (!$value$plusargs("test=%s", name)) begin
      $display("RESULT none FAIL no +test=NAME");
      $finish;
    end
    smp = 4'd0;
    do_reset();
      // a restart inside BIAS: BIAS counts N_BIAS from the edge where the sequencer takes the restart (the
      // search's first band, 8, on the port N_BIAS edges later); without it, N_BIAS from BIAS's entry. BIAS is
      // entered by a first restart (once the search has left band 8, so that band 8 marks the next search's
      // start), and the second is written as soon as the first has acted: it acts one crossing round later,
      // which must fall inside BIAS (at least 2 clk from either end, else the test can't tell) for the test to
      // stand
      if (name == "restart_bias") begin
        while (!en) tick();
        s0 = ck;                          // BIAS entered at this edge
        while (band != 4'd8) tick();
        if (ck != s0 + N_BIAS) fail($sformatf("BIAS lasted %0d clk, not N_BIAS", ck - s0));
        while (band == 4'd8) tick();
        restart_now(s0);                  // BIAS entered at edge s0 ...
        restart_now(k);                   // ... and restarted at edge k
        if (!failed && (lp_state !== 4'd1 || band == 4'd8))
          fail($sformatf("state %0d, band %0d after the restarts: not BIAS before the search", lp_state, band));
        if (!failed && (k - s0 < 2 || k - s0 > N_BIAS - 2))
          fail($sformatf("the second restart acted %0d clk into BIAS: not inside it", k - s0));
        $display("INFO restart_bias: the second restart acted %0d clk into BIAS", k - s0);
        while (!failed && band != 4'd8) begin
          tick();
          if (ck > k + 3 * N_BIAS) break;
        end
        if (!failed && ck != k + N_BIAS)
          fail($sformatf("after a restart %0d clk into BIAS, BIAS lasted %0d clk, not N_BIAS", k - s0, ck - k));
      end
      // every read of the first trial 0111: t4 says long, t8 says short; in the window the verdict is t8's:
      // short, the bit kept (band 8 -> 12; t2 | t4 by majority would give 4)
      else if (name == "search_t8") begin
        use_search_pat = 1'b1;
        search_pat = P_LOCK;
        while (band != 4'd8) tick();
        while (band == 4'd8) tick();
        if (band != 4'd12) fail($sformatf("after band 8 read 0111 the search tried %0d, not 12", band));
      end
      // in the window with t8 = 0 (or t4 = 0) from the release: the window alone would lock at N_LOCK; the pair
      // test holds it off, and at N_ACQ clk of WAIT_LOCK the release times out and the search runs again
      else if (name == "pair_wait_long" || name == "pair_wait_short") begin
        wait_pat = (name == "pair_wait_long") ? P_LONG : P_SHORT;
        next_release(400, rel);
        pump_stop(N_ACQ + 20, at);
        if (at < 0) fail("the release did not end");
        else if (at != rel + 1 + N_ACQ) fail($sformatf("the release ended at %0d, not %0d + 1 + N_ACQ", at, rel));
        for (int i = 0; i < 4 && !failed; i++) begin
          tick();
          if (lp_locked || lp_state == 4'd6) fail("LOCKED on an unbalanced line");
        end
        if (!failed && band != 4'd8) fail($sformatf("no new search after the timeout (band %0d)", band));
      end
      // locked on 0111; t4 and t8 alternating for 300 clk holds the lock; then t8 = 0 (or t4 = 0) held:
      // loss of lock at the N_BAL-th read, edge k + 2 + N_BAL (the line set after edge k)
      else if (name == "pair_locked_long" || name == "pair_locked_short") begin
        lock_now(lk);
        held = (name == "pair_locked_long") ? P_LONG : P_SHORT;
        other = (name == "pair_locked_long") ? P_SHORT : P_LONG;
        // the last alternating read is the other one, so that the held run starts at edge k's falling edge
        for (int i = 0; i < 300 && !failed; i++) begin
          wait_pat = (i % 2) ? other : held;
          tick();
          if (!cp_en) fail("lock lost on an alternating pair");
        end
        wait_pat = held;
        k = ck;
        pump_stop(N_BAL + 40, at);
        if (at < 0) fail("an unbalanced line stayed LOCKED");
        else if (at != k + 2 + N_BAL) fail($sformatf("loss of lock at edge %0d, not %0d + 2 + N_BAL", at, k));
      end
      // locked, then 0010 (t4 short and t8 long at once): FAIL at the N_SF-th read, cal_fail with no side bit
      else if (name == "sf_locked_0010") begin
        lock_now(lk);
        tick(20);
        wait_pat = P_0010;
        k = ck;
        pump_stop(N_SF + 40, at);
        if (at < 0) fail("0010 held did not stop the pump");
        else if (at != k + 2 + N_SF) fail($sformatf("the fault's FAIL at edge %0d, not %0d + 2 + N_SF", at, k));
        read_fail(w);
        if (w[9:8] != 2'b00) fail($sformatf("BAND/TRIM %h: a side bit with a sampler fault", w));
      end
      // 1000 on every read from reset: the search starts (band 8 and SEARCH at edge s0), and cal_fail rises at
      // edge s0 + N_SF, after the N_SF-th read, long before a search of 80 clk could end; STATUS then reads FAIL
      else if (name == "sf_search_1000") begin
        use_search_pat = 1'b1;
        search_pat = P_1000;
        while (band != 4'd8) tick();
        s0 = ck;
        while (!lp_cal_fail) begin
          tick();
          if (ck > s0 + 400) break;
        end
        if (ck != s0 + N_SF) fail($sformatf("cal_fail at %0d, not SEARCH %0d + N_SF", ck, s0));
        read_fail(w);
        if (w[9:8] != 2'b00) fail($sformatf("BAND/TRIM %h: a side bit with a sampler fault", w));
      end
      // every release reads out of the window (a false lock each): FAIL after the K_RETRY-th, no side bit
      else if (name == "retry_limit") begin
        wait_pat = P_BELOW;
        n = 0;
        while (!lp_cal_fail && !failed) begin
          next_release(400, rel);
          if (failed) break;
          n++;
          pump_stop(N_ACQ + 10, at);
          tick(3);
          if (n > K_RETRY + 2) fail("no FAIL after K_RETRY false locks");
        end
        if (!failed && n != K_RETRY) fail($sformatf("FAIL after %0d releases, not K_RETRY", n));
        if (!failed) begin
          read_fail(w);
          if (w[9:8] != 2'b00) fail($sformatf("BAND/TRIM %h: a side bit with fail_retry", w));
        end
      end
      // K_RETRY - 1 false locks, then a lock that holds N_HOLD + 20 clk (retries clear) or N_HOLD - 20 (they
      // don't), then the line out of the window for good: FAIL after K_RETRY - 1 more failures, or at once
      else if (name == "retry_hold" || name == "retry_nohold") begin
        wait_pat = P_BELOW;
        for (int i = 0; i < K_RETRY - 1 && !failed; i++) begin
          next_release(400, rel);
          pump_stop(N_ACQ + 10, at);
        end
        lock_now(lk);
        if (!failed) begin
          tick(((name == "retry_hold") ? N_HOLD + 20 : N_HOLD - 20) - (ck - lk));
          if (!lp_locked) fail("the lock did not hold");
          wait_pat = P_BELOW;
          pump_stop(40, at);
          n = 0;
          tick(3);
          while (!lp_cal_fail && !failed) begin
            next_release(400, rel);
            if (failed) break;
            n++;
            pump_stop(N_ACQ + 10, at);
            tick(3);
            if (n > K_RETRY + 2) fail("no FAIL");
          end
          if (!failed && name == "retry_hold" && n != K_RETRY - 1)
            fail($sformatf("after a lock that held, FAIL after %0d more releases, not K_RETRY - 1", n));
          if (!failed && name == "retry_nohold" && n != 0)
            fail($sformatf("after a lock that did not hold, %0d more releases before FAIL, not 0", n));
        end
      end
      // the search ends on code 15 still short (end code); the line locks there, then reads 0010: FAIL with the
      // sampler fault, and neither side bit though the end code stands
      else if (name == "end_code_fault_no_side") begin
        search_b = 15;
        lock_now(lk);
        if (!failed && band != 4'd15) fail($sformatf("locked on band %0d, not 15", band));
        wait_pat = P_0010;
        pump_stop(N_SF + 40, at);
        if (at < 0) fail("0010 held did not stop the pump");
        read_fail(w);
        if (w[10] != 1'b1) fail($sformatf("BAND/TRIM %h: the end-code bit is not set", w));
        if (w[9:8] != 2'b00) fail($sformatf("BAND/TRIM %h: a side bit with a sampler fault", w));
      end
      else fail("unknown test");
    if (!failed) $display("RESULT %s PASS", name);
    $finish;
  end
endmodule
`default_nettype wire
