// patap_lock_det: lock, false-lock and loss-of-lock detection on the synchronised samplers.
// win_ok = (t2, t6) == (0, 1): t6 reads 1 for 2T/3 < D < 4T/3 and t2 reads 0 below 2T, so win_ok holds while
// the line is within a third of a period of one period. Near D = T both taps are far from their edges, so a
// locked line reads win_ok cleanly while t4 and t8 (the bang-bang pair at D = T) dither.
// During acquisition (acq, the sequencer's WAIT_LOCK):
//   lock_hit  after N_LOCK consecutive clk of win_ok;
//   false_hit after N_FALSE clk without win_ok since acquisition began, counted whether consecutive or not:
//             at a two-period lock t2 and t6 both sit on an edge and read at random, so a wrong pattern is
//             seldom consecutive for long, but it is wrong three reads in four.
// While locked (trk, the sequencer's LOCKED): lol_hit after N_LOL consecutive clk without win_ok.
// The counters clear whenever their phase is not active.
// Known limit: the window is all that the four samplers resolve around one period, so a line that the loop holds
// railed at a compliance end inside (2T/3, 4T/3) - as after an input-rate change within the rated range that the
// band can't follow - reads as locked. The logic bench prints this as a probe (rate jumps 3.2 <-> 4.8 GHz); a
// tighter window or a vctl-range flag from the macro would be needed to see it.
`default_nettype none
module patap_lock_det #(
  parameter int N_LOCK  = 64,
  parameter int N_FALSE = 64,
  parameter int N_LOL   = 4
) (
  input  wire  clk,
  input  wire  rst_n,
  input  wire  acq,
  input  wire  trk,
  input  wire  win_ok,
  output logic lock_hit,
  output logic false_hit,
  output logic lol_hit
);
  localparam int LW = $clog2(N_LOCK);
  localparam int FW = $clog2(N_FALSE);
  localparam int DW = $clog2(N_LOL);
  localparam logic [LW-1:0] LOCK_LAST  = LW'(N_LOCK - 1);
  localparam logic [FW-1:0] FALSE_LAST = FW'(N_FALSE - 1);
  localparam logic [DW-1:0] LOL_LAST   = DW'(N_LOL - 1);

  logic [LW-1:0] n_ok;    // consecutive win_ok in acquisition
  logic [FW-1:0] n_bad;   // clk without win_ok since acquisition began
  logic [DW-1:0] n_lol;   // consecutive clk without win_ok while locked

  assign lock_hit  = acq &&  win_ok && (n_ok == LOCK_LAST);
  assign false_hit = acq && !win_ok && (n_bad == FALSE_LAST);
  assign lol_hit   = trk && !win_ok && (n_lol == LOL_LAST);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_ok  <= '0;
      n_bad <= '0;
      n_lol <= '0;
    end else begin
      if (!acq) begin
        n_ok  <= '0;
        n_bad <= '0;
      end else if (win_ok) begin
        if (n_ok != LOCK_LAST) n_ok <= n_ok + 1'b1;
      end else begin
        n_ok <= '0;
        if (n_bad != FALSE_LAST) n_bad <= n_bad + 1'b1;
      end
      if (!trk || win_ok) n_lol <= '0;
      else if (n_lol != LOL_LAST) n_lol <= n_lol + 1'b1;
    end
  end
endmodule
`default_nettype wire
