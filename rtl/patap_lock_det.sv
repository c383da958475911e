// patap_lock_det: lock, false-lock and loss-of-lock detection on the synchronised samplers.
// win_ok = (t2, t6) == (0, 1): t6 reads 1 for 2T/3 < D < 4T/3 and t2 reads 0 below 2T, so win_ok holds while
// the line is within a third of a period of one period. Near D = T both taps are far from their edges, so a
// locked line reads win_ok cleanly while t4 and t8 (the bang-bang pair at D = T) dither.
// During acquisition (acq, the sequencer's WAIT_LOCK):
//   lock_hit  after N_LOCK consecutive clk of win_ok;
//   false_hit after N_FALSE clk without win_ok since acquisition began, counted whether consecutive or not:
//             at a two-period lock t2 and t6 both sit on an edge and read at random, so a wrong pattern is
//             seldom consecutive for long, but it is wrong three reads in four.
// A release on an end code (end_lo: band 15 read short at vmid; end_hi: band 0 read long; patap_band_search):
//   the band may not reach one period at all, and a line held at a compliance end inside the window reads
//   win_ok as a lock does. So lock_hit also needs the line seen across one period since acquisition began:
//   long_i (t2 | t4) read 1 once after end_lo, 0 once after end_hi (t4 dithers at a true lock, within the
//   sampler's aperture of D = T). edge_hit: N_EDGE clk of acquisition have passed without lock_hit; the
//   sequencer then ends in FAIL (rate too low / too high). N_EDGE = N_LOCK + 32: the lock count, plus 32 clk
//   (256 reference cycles) for the pull-in from vmid to one period: over six time constants of a loop of
//   K = 0.025 a cycle (13 MHz at 3.2 GHz, under the 15 MHz of the slowest loop the trim aims at), which brings
//   an error of T/3 (the window's edge) to under 0.2 ps. The loop model's cold starts on band 15 of the three
//   parameter sets of the logic bench read the line across one period 4 to 5 clk after the release (model;
//   tests/test_model_cases.py checks it stays within 16). N_EDGE must exceed N_LOCK. Resolution: the crossing
//   is the tap-4 sampler's, so an end band railed within its aperture of D = T (in the model, 2 x 5 ps of D)
//   reads as reaching it and locks with that static error.
// While locked (trk, the sequencer's LOCKED): lol_hit after N_LOL consecutive clk without win_ok.
// The counters clear whenever their phase is not active.
// Known limit: the window is all that the four samplers resolve around one period, so a line that the loop holds
// railed at a compliance end inside (2T/3, 4T/3) - as after an input-rate change within the rated range that the
// band can't follow - reads as locked (outside the end-code release above). The logic bench prints this as a
// probe (rate jumps 3.2 <-> 4.8 GHz); a tighter window or a vctl-range flag from the macro would be needed to see
// it.
`default_nettype none
module patap_lock_det #(
  parameter int N_LOCK  = 64,
  parameter int N_FALSE = 64,
  parameter int N_LOL   = 4,
  parameter int N_EDGE  = 96
) (
  input  wire  clk,
  input  wire  rst_n,
  input  wire  acq,
  input  wire  trk,
  input  wire  win_ok,
  input  wire  long_i,      // synchronised t2 | t4
  input  wire  end_lo,      // released on band 15, read short at vmid
  input  wire  end_hi,      // released on band 0, read long at vmid
  output logic lock_hit,
  output logic false_hit,
  output logic lol_hit,
  output logic edge_hit     // an end-code release that has not locked within N_EDGE clk
);
  localparam int LW = $clog2(N_LOCK);
  localparam int FW = $clog2(N_FALSE);
  localparam int DW = $clog2(N_LOL);
  localparam int EW = $clog2(N_EDGE);
  localparam logic [LW-1:0] LOCK_LAST  = LW'(N_LOCK - 1);
  localparam logic [FW-1:0] FALSE_LAST = FW'(N_FALSE - 1);
  localparam logic [DW-1:0] LOL_LAST   = DW'(N_LOL - 1);
  localparam logic [EW-1:0] EDGE_LAST  = EW'(N_EDGE - 1);

  logic [LW-1:0] n_ok;    // consecutive win_ok in acquisition
  logic [FW-1:0] n_bad;   // clk without win_ok since acquisition began
  logic [DW-1:0] n_lol;   // consecutive clk without win_ok while locked
  logic [EW-1:0] n_acq;   // clk since acquisition began (end-code releases)
  logic          seen_q;  // the line seen across one period since acquisition began

  logic at_end, seen;
  assign at_end = end_lo || end_hi;
  assign seen   = seen_q || (end_lo && long_i) || (end_hi && !long_i);

  assign lock_hit  = acq &&  win_ok && (n_ok == LOCK_LAST) && (!at_end || seen);
  assign false_hit = acq && !win_ok && (n_bad == FALSE_LAST);
  assign lol_hit   = trk && !win_ok && (n_lol == LOL_LAST);
  assign edge_hit  = acq && at_end && (n_acq == EDGE_LAST);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_ok   <= '0;
      n_bad  <= '0;
      n_lol  <= '0;
      n_acq  <= '0;
      seen_q <= 1'b0;
    end else begin
      if (!acq) begin
        n_ok   <= '0;
        n_bad  <= '0;
        n_acq  <= '0;
        seen_q <= 1'b0;
      end else begin
        seen_q <= seen;
        if (n_acq != EDGE_LAST) n_acq <= n_acq + 1'b1;
        if (win_ok) begin
          if (n_ok != LOCK_LAST) n_ok <= n_ok + 1'b1;
        end else begin
          n_ok <= '0;
          if (n_bad != FALSE_LAST) n_bad <= n_bad + 1'b1;
        end
      end
      if (!trk || win_ok) n_lol <= '0;
      else if (n_lol != LOL_LAST) n_lol <= n_lol + 1'b1;
    end
  end
endmodule
`default_nettype wire
