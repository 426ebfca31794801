// The smallest design for `hapgem design` in CI (issue 14): two registers and the logic between
// them, so that the worst path runs clock -> Q -> gate -> D and power has flops and gates.
module design_tiny (input clk, input a, input b, output reg q);
  reg r;
  always @(posedge clk) begin
    r <= a ^ b;
    q <= ~(r & a);
  end
endmodule
