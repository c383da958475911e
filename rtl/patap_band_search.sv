// patap_band_search: the band register and its binary search on the samplers.
// While it runs, the sequencer holds vctl at vmid (lf_rst = 1) with the pump off, so that the line's delay D is
// the band's delay at vmid. Each trial band is held N_SETTLE clk (the band switches settle, vctl reaches vmid,
// the synchroniser's two flops fill), then the samplers are read N_READ times. long_i is t2 | t4: t4 reads 1
// for T < D < 2T and t2 for 2T < D < 4T, so it tells D > T from D < T for any D below four periods (t4 alone
// folds at D = 2T). win_i is the lock window (t2, t6) = (0, 1), 2T/3 < D < 4T/3. t8_i is t8, which reads 0
// for T < D < 3T/2 and 1 for T/2 < D < T. The verdict:
//   every read in the window: the line is near one period, where the lock's own pair of samplers decides: long
//     when more than half the reads have t8 = 0. On transistors t8 decides about 6.9 ps long of the detector's
//     zero and t4 short of it (the closed loop at tt reads 0111 at lock), so t8 = 0 is the pair test's "too
//     long" and a band whose D(vmid) lies between t4's and t8's thresholds, the lock point's own neighbourhood,
//     is kept rather than traded for the next faster band a whole band step short; a majority, since within a
//     sampler's aperture of its threshold it reads either way and either verdict is right;
//   any read outside the window: the line is shorter than 2T/3 (t2 = t4 = 0 on every read) or longer than 4T/3
//     (long; near D = 2T every tap sits on an edge and t2 | t4 reads 0 one time in four): long when any read
//     has t2 | t4 = 1 (t8 folds there: it reads 1 again for 3T/2 < D < 2T).
// The search is successive approximation, MSB first: a long trial clears its bit (a faster band, a lower
// code), a short one keeps it. It ends on the largest code whose D(vmid) reads short. When that is code 0, code
// 0 itself is tried once more. Trials: 4 (5 when the result is 0), each N_SETTLE + N_READ clk.
// The end codes: a band's fine tune reaches on both sides of vmid, so code 15 read short at vmid may still
// lengthen to T below vmid, and code 0 read long may still shorten to T above it. The search does not fail
// there: it ends on that code with end_lo (code 15, its trial short) or end_hi (code 0, its extra trial long)
// set, and the sequencer releases the loop on it; the lock detector then decides (patap_lock_det: a band that
// can't reach one period fails the pair test and times out, and the calibration fails with the rate too low or
// too high). end_lo / end_hi hold until the next start or load.
// load sets the band at once (a forced band), with no search, and clears end_lo / end_hi.
`default_nettype none
module patap_band_search #(
  parameter int N_SETTLE = 8,
  parameter int N_READ   = 8
) (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        start,      // one clk: begin a search
  input  wire        active,     // the sequencer is in SEARCH: a search left by a restart stops
  input  wire        load,       // one clk: take load_band as the result, no search
  input  wire  [3:0] load_band,
  input  wire        long_i,     // synchronised t2 | t4
  input  wire        win_i,      // synchronised !t2 & t6
  input  wire        t8_i,       // synchronised t8
  output logic [3:0] band,       // the trial band while busy, then the result
  output logic       done,       // one clk after the search ends
  output logic       end_hi,     // ended on code 0 with code 0 at vmid longer than a period
  output logic       end_lo      // ended on code 15 with code 15 at vmid shorter than a period
);
  if (N_SETTLE < 1 || N_READ < 1) begin : g_bad_n
    $fatal(1, "patap_band_search: N_SETTLE and N_READ must be at least 1");
  end
  // a counter of 0..N-1 takes $clog2(N) bits, at least one (N = 1 elaborates)
  localparam int NMAX = (N_SETTLE > N_READ) ? N_SETTLE : N_READ;
  localparam int CW = (NMAX > 1) ? $clog2(NMAX) : 1;
  localparam int OW = (N_READ > 0) ? $clog2(N_READ + 1) : 1;
  localparam logic [CW-1:0] SETTLE_LAST = CW'(N_SETTLE - 1);
  localparam logic [CW-1:0] READ_LAST   = CW'(N_READ - 1);
  localparam logic [OW-1:0] HALF        = OW'(N_READ / 2);

  logic          busy;      // a search is running
  logic          reading;   // 0: settling, 1: reading
  logic          check0;    // the extra trial of code 0
  logic [1:0]    bitp;      // the bit under trial
  logic [3:0]    code;      // the bits kept so far
  logic [CW-1:0] cnt;
  logic [OW-1:0] n_long8;   // reads of this trial so far with t8 = 0
  logic          any_long;  // a read of this trial so far with t2 | t4 = 1
  logic          all_win;   // every read of this trial so far in the lock window

  logic [OW-1:0] n_long8_d;
  logic          any_long_d;
  logic          is_long;
  logic [3:0]    kept;      // the code after this trial
  logic [3:0]    next_bit;
  assign n_long8_d  = n_long8 + OW'(!t8_i);
  assign any_long_d = any_long || long_i;
  assign is_long    = (all_win && win_i) ? (n_long8_d > HALF) : any_long_d;
  assign kept       = is_long ? code : band;
  assign next_bit   = 4'b0001 << (bitp - 2'd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band     <= 4'd0;
      busy     <= 1'b0;
      done     <= 1'b0;
      end_hi   <= 1'b0;
      end_lo   <= 1'b0;
      reading  <= 1'b0;
      check0   <= 1'b0;
      bitp     <= 2'd3;
      code     <= 4'd0;
      cnt      <= '0;
      n_long8  <= '0;
      any_long <= 1'b0;
      all_win  <= 1'b1;
    end else begin
      done     <= 1'b0;
      if (load) begin
        band     <= load_band;
        busy     <= 1'b0;
        end_hi   <= 1'b0;
        end_lo   <= 1'b0;
      end else if (start) begin
        band     <= 4'b1000;
        code     <= 4'd0;
        bitp     <= 2'd3;
        check0   <= 1'b0;
        reading  <= 1'b0;
        cnt      <= '0;
        n_long8  <= '0;
        any_long <= 1'b0;
        busy     <= 1'b1;
        end_hi   <= 1'b0;
        end_lo   <= 1'b0;
      end else if (!active) begin
        busy     <= 1'b0;
      end else if (busy) begin
        if (!reading) begin
          if (cnt == SETTLE_LAST) begin
            cnt      <= '0;
            n_long8  <= '0;
            any_long <= 1'b0;
            all_win  <= 1'b1;
            reading  <= 1'b1;
          end else begin
            cnt      <= cnt + 1'b1;
          end
        end else if (cnt != READ_LAST) begin
          cnt      <= cnt + 1'b1;
          n_long8  <= n_long8_d;
          any_long <= any_long_d;
          all_win  <= all_win && win_i;
        end else begin
          // the trial's verdict
          cnt      <= '0;
          n_long8  <= '0;
          any_long <= 1'b0;
          reading  <= 1'b0;
          if (check0) begin
            band     <= 4'd0;
            end_hi   <= is_long;
            busy     <= 1'b0;
            done     <= 1'b1;
          end else if (bitp != 2'd0) begin
            code     <= kept;
            band     <= kept | next_bit;
            bitp     <= bitp - 2'd1;
          end else if (kept == 4'd0) begin
            check0   <= 1'b1;
            band     <= 4'd0;
          end else begin
            band     <= kept;
            end_lo   <= (kept == 4'd15);
            busy     <= 1'b0;
            done     <= 1'b1;
          end
        end
      end
    end
  end
endmodule
`default_nettype wire
