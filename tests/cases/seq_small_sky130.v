// A small sequential design for dfflibmap and abc: two enabled toggling bits, no reset
// (sky130_fd_sc_hd__dfxtp_1 has none).
module seq_small (clk, en, d, q);
  input clk, en;
  input [1:0] d;
  output reg [1:0] q;
  always @(posedge clk) if (en) q <= q ^ d;
endmodule
