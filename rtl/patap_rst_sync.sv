// patap_rst_sync: a reset synchroniser of patap_ctrl, one for each clock domain (clk and reg_clk).
// rst_n is asynchronous. Its assertion reaches every flop of the domain at once (it clears both flops here at
// once); its release is taken through two flops on the domain's clock, so that no flop of the domain leaves
// reset near one of its clock edges, nor on a short first period of the divider (clk's first output period after
// the divider's own release by the same rst_n is short). The path rst_n -> both flops' reset pins is the
// asynchronous one (recovery and removal are met by the two flops, not by rst_n's own timing).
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
