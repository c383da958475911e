// patap_sync2: two-flop synchroniser, one for each bit of a bus of single-bit levels that change with no timing
// relation to clk: the samplers smp[3:0] (the reference clocks them, not clk), and the register crossing's req
// (reg_clk -> clk) and ack (clk -> reg_clk) toggles (patap_xfer).
// The first flop array, sync_meta, is the crossing: the path d -> sync_meta is asynchronous (no timing relation
// between d's launch and clk), so a flow must not time it as a single-cycle path (a false path or a max-delay
// constraint on every pin d of an instance of this module). sync_meta may go metastable; the second flop gives it
// one clk to settle before q is used. Nothing else reads sync_meta.
`default_nettype none
module patap_sync2 #(
  parameter int W = 4
) (
  input  wire          clk,
  input  wire          rst_n,
  input  wire  [W-1:0] d,        // asynchronous to clk
  output logic [W-1:0] q
);
  logic [W-1:0] sync_meta;       // asynchronous path d -> sync_meta: the crossing's first flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_meta <= '0;
      q         <= '0;
    end else begin
      sync_meta <= d;
      q         <= sync_meta;
    end
  end
endmodule
`default_nettype wire
