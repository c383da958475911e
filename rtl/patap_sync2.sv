// patap_sync2: two-flop synchroniser, one for each bit of a bus of asynchronous single-bit levels
// (the samplers smp[3:0], which the reference clocks, not clk).
`default_nettype none
module patap_sync2 #(
  parameter int W = 4
) (
  input  wire          clk,
  input  wire          rst_n,
  input  wire  [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] meta;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
`default_nettype wire
