// patap_rst_sync: the reset synchroniser of patap_ctrl.
// rst_n is asynchronous. Its assertion reaches every flop at once; its release is taken through two flops on
// clk, so that no flop of the logic leaves reset on a short first period of the divider (the divider's first
// output period after its own release is short).
`default_nettype none
module patap_rst_sync (
  input  wire  clk,
  input  wire  rst_n,       // asynchronous, active low
  output logic rst_n_sync   // low at once with rst_n, high on the second rising clk edge after rst_n rises
);
  logic [1:0] q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= 2'b00;
    else        q <= {q[0], 1'b1};
  end
  assign rst_n_sync = q[1];
endmodule
`default_nettype wire
