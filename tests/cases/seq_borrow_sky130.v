// Flop, logic, latch, logic, flop: the latch is open while clk is high and the data launched at
// the rising edge reaches it after it opened, so OpenSTA borrows time through it.
module seq_borrow (clk, d, q);
  input clk, d;
  output q;
  wire q1, n1, n2, n3, n4, lq, n5;
  sky130_fd_sc_hd__dfxtp_1 f1 (.CLK(clk), .D(d), .Q(q1));
  sky130_fd_sc_hd__inv_1 i1 (.A(q1), .Y(n1));
  sky130_fd_sc_hd__inv_1 i2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 i3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__inv_1 i4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__dlxtp_1 l1 (.GATE(clk), .D(n4), .Q(lq));
  sky130_fd_sc_hd__inv_1 i5 (.A(lq), .Y(n5));
  sky130_fd_sc_hd__dfxtp_1 f2 (.CLK(clk), .D(n5), .Q(q));
endmodule
