// patap_lock_det: lock, false-lock, loss-of-lock, balance (the pair test) and sampler-fault detection on the
// synchronised samplers smp_s = (t8, t6, t4, t2) = smp_s[3:0].
// win = (t2, t6) == (0, 1): t6 reads 1 for 2T/3 < D < 4T/3 and t2 reads 0 below 2T, so win holds while the line
// is within a third of a period of one period. Near D = T both taps are far from their edges.
// The pair test: t4 and t8 are the two samplers that cross near D = T. On transistors (the closed loop at tt,
// schematic) t8 decides about 6.9 ps long of the detector's zero (its flip during the pull-in from the long side)
// and t4 on the short side of it, so the two straddle the lock point: t4 = 1 says "not too short" (D > D4), t8 = 1
// says "not too long" (D < D8), and a held lock reads (t2, t4, t6, t8) = 0111 with t8 constant. A test that asks
// t8 to read both values at balance would call every real lock unlocked; instead
//   n_long  = consecutive clk with t8 = 0 (the line longer than D8), n_short = consecutive clk with t4 = 0
//   (shorter than D4), each counted with the present read and saturating at N_BAL;
//   unbal   = n_long == N_BAL or n_short == N_BAL.
// A line held more than the samplers' resolution beyond either threshold (railed at a compliance end, a dead
// pump, a zero-period pairing, an input rate the band can't follow) is unbal within N_BAL clk, in or out of the
// window. The pair test counts in WAIT_LOCK (acq) and LOCKED (trk) only and clears on entering either (the
// entry into LOCKED is lock_hit).
// During acquisition (acq, the sequencer's WAIT_LOCK):
//   lock_hit    after N_LOCK consecutive clk of win && !unbal;
//   false_hit   after N_FALSE clk without win since acquisition began, counted whether consecutive or not: at a
//               two-period lock t2 and t6 both sit on an edge and read at random, so a wrong pattern is seldom
//               consecutive for long, but it is wrong three reads in four;
//   timeout_hit N_ACQ clk of acquisition without lock_hit (every release). N_ACQ = N_LOCK + 32: the lock
//               count, plus 32 clk (256 reference cycles) for the pull-in from vmid to one period: over six time
//               constants of a loop of K = 0.025 a cycle (13 MHz at 3.2 GHz, under the 15 MHz of the slowest
//               loop the trim aims at), which brings an error of T/3 (the window's edge) to under 0.2 ps.
// An end-code release (band 15 read short at vmid, or band 0 read long) needs no rule of its own: the band may
// not reach one period at all, but to lock the line must read t4 = 1 (D > D4) and t8 = 1 (D < D8) within every
// N_BAL clk, which a line railed short of D4 or long of D8 does not; the pair test subsumes the former rule that
// the line be seen across one period once. Resolution: a band railed within the samplers' resolution of the
// lock point (between D4 and D8, or within a sampler's aperture of them) reads as reaching it and locks with
// that static error.
// While locked (trk, the sequencer's LOCKED): lol_hit after N_LOL consecutive clk without win, or on unbal.
// Sampler fault: given D4 < D8 no line reads t4 = 0 (D < D4) and t8 = 0 (D > D8) together near one period, nor
// its analogue near 3T; the contradictory patterns (t2, t4, t6, t8) = 0010 and 1000 read for N_SF consecutive
// clk in SEARCH (srch), WAIT_LOCK or LOCKED give sf_hit (a stuck or swapped sampler output).
// Stated flag times, from the line's change at the samplers (two clk through the synchroniser): out of the window
// when LOCKED within N_LOL + 2 clk, unbal within N_BAL + 2, a sampler fault within N_SF + 2.
// Known limit: the samplers are clocked by the reference, so the pair test needs the reference to be the line's
// input (ref tied to ck, the macro as the lanes use it). A held offset phi between the two moves t8's threshold by
// phi and t4's by 2 phi (tap k decides on k D / 8 - phi), and beyond the pair's margin a held lock reads unbal.
// Each counter clears whenever its phase is not active. Every counter is at least one bit wide, so that any
// N >= 1 elaborates (N = 1: the hit on the first read).
`default_nettype none
module patap_lock_det #(
  parameter int N_LOCK  = 64,
  parameter int N_BAL   = 32,
  parameter int N_FALSE = 64,
  parameter int N_LOL   = 4,
  parameter int N_ACQ   = 96,
  parameter int N_SF    = 32
) (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        srch,         // the sequencer is in SEARCH
  input  wire        acq,          // the sequencer is in WAIT_LOCK
  input  wire        trk,          // the sequencer is in LOCKED
  input  wire  [3:0] smp_s,        // synchronised samplers (t8, t6, t4, t2)
  output logic       lock_hit,
  output logic       false_hit,
  output logic       lol_hit,
  output logic       timeout_hit,  // N_ACQ clk of WAIT_LOCK without lock_hit
  output logic       unbal,        // the pair test fails at this clk (WAIT_LOCK and LOCKED)
  output logic       sf_hit        // N_SF consecutive contradictory reads
);
  // the relations the sequence relies on: a lock must fit within the timeout, and a lock count shorter than the
  // pair test's would let a railed line lock before the pair test can see it
  if (N_LOCK < 1 || N_BAL < 1 || N_FALSE < 1 || N_LOL < 1 || N_ACQ < 1 || N_SF < 1) begin : g_bad_n
    $fatal(1, "patap_lock_det: every N_* must be at least 1");
  end
  if (N_ACQ <= N_LOCK) begin : g_bad_acq
    $fatal(1, "patap_lock_det: N_ACQ must exceed N_LOCK (no release could lock before its timeout)");
  end
  if (N_LOCK <= N_BAL) begin : g_bad_bal
    $fatal(1, "patap_lock_det: N_LOCK must exceed N_BAL (the pair test must be able to stop a lock)");
  end

  // widths: a counter of 0..N-1 takes $clog2(N) bits, at least one; the pair counters hold 0..N_BAL
  localparam int LW = (N_LOCK  > 1) ? $clog2(N_LOCK)  : 1;
  localparam int FW = (N_FALSE > 1) ? $clog2(N_FALSE) : 1;
  localparam int DW = (N_LOL   > 1) ? $clog2(N_LOL)   : 1;
  localparam int AW = (N_ACQ   > 1) ? $clog2(N_ACQ)   : 1;
  localparam int SW = (N_SF    > 1) ? $clog2(N_SF)    : 1;
  localparam int BW = $clog2(N_BAL + 1);
  localparam logic [LW-1:0] LOCK_LAST  = LW'(N_LOCK - 1);
  localparam logic [FW-1:0] FALSE_LAST = FW'(N_FALSE - 1);
  localparam logic [DW-1:0] LOL_LAST   = DW'(N_LOL - 1);
  localparam logic [AW-1:0] ACQ_LAST   = AW'(N_ACQ - 1);
  localparam logic [SW-1:0] SF_LAST    = SW'(N_SF - 1);
  localparam logic [BW-1:0] BAL_FULL   = BW'(N_BAL);

  logic t2, t4, t6, t8, win, fault, pair_on, sf_on, good;
  assign {t8, t6, t4, t2} = smp_s;
  assign win   = !t2 && t6;
  // 0010 and 1000 as (t2, t4, t6, t8)
  assign fault = ({t2, t4, t6, t8} == 4'b0010) || ({t2, t4, t6, t8} == 4'b1000);
  assign pair_on = acq || trk;
  assign sf_on   = srch || acq || trk;

  logic [LW-1:0] n_ok;     // consecutive win && !unbal in acquisition
  logic [FW-1:0] n_bad;    // clk without win since acquisition began
  logic [DW-1:0] n_lol;    // consecutive clk without win while locked
  logic [AW-1:0] n_acq;    // clk since acquisition began
  logic [SW-1:0] n_sf;     // consecutive contradictory reads
  logic [BW-1:0] long_q;   // consecutive t8 = 0 up to the last clk
  logic [BW-1:0] short_q;  // consecutive t4 = 0 up to the last clk

  // the pair counts with the present read (n_long, n_short of the pair test)
  logic [BW-1:0] n_long, n_short;
  assign n_long  = t8 ? '0 : ((long_q  == BAL_FULL) ? BAL_FULL : long_q  + 1'b1);
  assign n_short = t4 ? '0 : ((short_q == BAL_FULL) ? BAL_FULL : short_q + 1'b1);
  assign unbal   = pair_on && ((n_long == BAL_FULL) || (n_short == BAL_FULL));

  assign good        = win && !unbal;
  assign lock_hit    = acq && good && (n_ok == LOCK_LAST);
  assign false_hit   = acq && !win && (n_bad == FALSE_LAST);
  assign timeout_hit = acq && !lock_hit && (n_acq == ACQ_LAST);
  assign lol_hit     = trk && ((!win && (n_lol == LOL_LAST)) || unbal);
  assign sf_hit      = sf_on && fault && (n_sf == SF_LAST);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_ok    <= '0;
      n_bad   <= '0;
      n_lol   <= '0;
      n_acq   <= '0;
      n_sf    <= '0;
      long_q  <= '0;
      short_q <= '0;
    end else begin
      if (!acq) begin
        n_ok  <= '0;
        n_bad <= '0;
        n_acq <= '0;
      end else begin
        if (n_acq != ACQ_LAST) n_acq <= n_acq + 1'b1;
        if (!good) n_ok <= '0;
        else if (n_ok != LOCK_LAST) n_ok <= n_ok + 1'b1;
        if (!win && n_bad != FALSE_LAST) n_bad <= n_bad + 1'b1;
      end
      if (!trk || win) n_lol <= '0;
      else if (n_lol != LOL_LAST) n_lol <= n_lol + 1'b1;
      // cleared outside WAIT_LOCK and LOCKED and on entering LOCKED
      if (!pair_on || lock_hit) begin
        long_q  <= '0;
        short_q <= '0;
      end else begin
        long_q  <= n_long;
        short_q <= n_short;
      end
      if (!sf_on || !fault) n_sf <= '0;
      else if (n_sf != SF_LAST) n_sf <= n_sf + 1'b1;
    end
  end
endmodule
`default_nettype wire
