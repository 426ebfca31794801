// A small sequential design for dfflibmap and abc: two enabled toggling bits with an active-low
// asynchronous reset (sg13g2_dfrbpq_1, the plain flop, has one; dfflibmap maps $_DFF_PN0_ onto it
// and leaves a reset-less $_DFF_P_ unmapped).
module seq_small (clk, rst_n, en, d, q);
  input clk, rst_n, en;
  input [1:0] d;
  output reg [1:0] q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 2'b00;
    else if (en) q <= q ^ d;
endmodule
