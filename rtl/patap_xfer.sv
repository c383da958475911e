// patap_xfer: the register block's crossing between the host's clock reg_clk and the loop's clock clk
// (clk_div), a continuous toggle handshake, and the clock monitor clk_dead.
// Why a handshake: reg_clk (up to 250 MHz) has any ratio to clk (400 to 600 MHz) and runs while clk is stopped
// (rst_n holds the divider), so the command and the status cross as multi-bit words that are held stable while
// the other side samples them; only two single-bit toggles (req, ack) pass synchronisers.
// One round:
//   host (reg_clk): where the synchronised ack equals req (the last round completed; also at reset), on one edge
//     it copies the loop's snapshot into snap_h, takes the next command word cmd_h into cmd_q (take = 1: the
//     caller's pending toggles go out in this word) and toggles req: the next round is open at once.
//   loop (clk): where the synchronised req differs from ack, on one edge it copies cmd_q into cmd_l, gives the
//     bits that changed as a one-clk pulse cmd_chg (the caller's toggles become pulses), captures snap_l into
//     snap_q and toggles ack.
// cmd_q changes only on take, and the loop samples it two or three clk later, once req has passed two flops;
// snap_q changes only when the loop answers a round, and the host samples it once ack has passed two flops, and
// the host's take reopens the round at the same edge, so snap_q can't change before the next req arrives.
// Latency of a command: from the take to cmd_l at most 3 clk edges (2 synchroniser flops, then the answer); a
// round, take to take, at most 3 clk + 3 reg_clk. A value written at reg_clk edge w is in the cmd_h of the next
// take (the take at w itself has copied the word before the write), so w to cmd_l is at most 3 reg_clk + 6 clk.
// clk_dead: a reg_clk counter since the last take, saturating; it reads 1 from N_DEAD reg_clk without a take
// (a round lasts far less while clk runs: 7 reg_clk at 250 MHz against 400 MHz) and 0 again at the next take.
// Reset: each side its own synchronised reset; cmd_q and cmd_l both reset to RST_CMD, so that the loop acts on the
// reset command without waiting for a round; req, ack and the snapshots reset to 0.
`default_nettype none
module patap_xfer #(
  parameter int CW = 17,
  parameter int SW = 30,
  parameter logic [CW-1:0] RST_CMD = '0,
  parameter int N_DEAD = 64
) (
  // the host's side (reg_clk)
  input  wire           reg_clk,
  input  wire           rrst_n,     // reg_clk's synchronised reset
  input  wire  [CW-1:0] cmd_h,      // the next command word
  output logic          take,       // this edge opens a round and takes cmd_h
  output logic [SW-1:0] snap_h,     // the snapshot of the last completed round
  output logic          clk_dead,   // no round completed within N_DEAD reg_clk
  // the loop's side (clk)
  input  wire           clk,
  input  wire           crst_n,     // clk's synchronised reset
  input  wire  [SW-1:0] snap_l,     // the loop's status, captured at each round
  output logic [CW-1:0] cmd_l,      // the command in force
  output logic [CW-1:0] cmd_chg     // one clk: the bits of cmd_l that changed at this round
);
  localparam int DW = $clog2(N_DEAD + 1);
  localparam logic [DW-1:0] DEAD_LAST = DW'(N_DEAD);

  logic          req_q, ack_q, req_s, ack_s, new_round;
  logic [CW-1:0] cmd_q;      // host -> loop, stable while the round is open
  logic [SW-1:0] snap_q;     // loop -> host, stable from the loop's answer to the next round's arrival
  logic [DW-1:0] n_dead;

  // the host's side
  patap_sync2 #(.W(1)) u_ack_sync (.clk(reg_clk), .rst_n(rrst_n), .d(ack_q), .q(ack_s));
  assign take     = (ack_s == req_q);
  assign clk_dead = (n_dead == DEAD_LAST);
  always_ff @(posedge reg_clk or negedge rrst_n) begin
    if (!rrst_n) begin
      req_q  <= 1'b0;
      cmd_q  <= RST_CMD;
      snap_h <= '0;
      n_dead <= '0;
    end else if (take) begin
      req_q  <= !req_q;
      cmd_q  <= cmd_h;
      snap_h <= snap_q;      // crossing: multi-bit data from clk, held stable by the handshake
      n_dead <= '0;
    end else if (n_dead != DEAD_LAST) begin
      n_dead <= n_dead + 1'b1;
    end
  end

  // the loop's side
  patap_sync2 #(.W(1)) u_req_sync (.clk(clk), .rst_n(crst_n), .d(req_q), .q(req_s));
  assign new_round = (req_s != ack_q);
  always_ff @(posedge clk or negedge crst_n) begin
    if (!crst_n) begin
      ack_q   <= 1'b0;
      cmd_l   <= RST_CMD;
      cmd_chg <= '0;
      snap_q  <= '0;
    end else if (new_round) begin
      ack_q   <= req_s;
      cmd_l   <= cmd_q;      // crossing: multi-bit data from reg_clk, held stable by the handshake
      cmd_chg <= cmd_q ^ cmd_l;
      snap_q  <= snap_l;
    end else begin
      cmd_chg <= '0;
    end
  end
endmodule
`default_nettype wire
