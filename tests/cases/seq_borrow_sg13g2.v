// Flop, logic, latch, logic, flop (see seq_borrow_sky130.v); the flops' reset is a port held high.
module seq_borrow (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire q1, n1, n2, n3, n4, lq, n5;
  sg13g2_dfrbpq_1 f1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q1));
  sg13g2_inv_1 i1 (.A(q1), .Y(n1));
  sg13g2_inv_1 i2 (.A(n1), .Y(n2));
  sg13g2_inv_1 i3 (.A(n2), .Y(n3));
  sg13g2_inv_1 i4 (.A(n3), .Y(n4));
  sg13g2_dlhq_1 l1 (.GATE(clk), .D(n4), .Q(lq));
  sg13g2_inv_1 i5 (.A(lq), .Y(n5));
  sg13g2_dfrbpq_1 f2 (.CLK(clk), .D(n5), .RESET_B(rst_n), .Q(q));
endmodule
