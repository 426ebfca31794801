// A timed path of written sg13g2_stdcell cells (issue 3, section 4): seven stages from `in` to
// `out` through five cell kinds, with fan-out loads hung on the inner nets. Side inputs are tied
// through the ports tie_hi/tie_lo, held by set_case_analysis in path_sg13g2.tcl.
module path_sg13g2 (in, tie_hi, tie_lo, out);
  input in, tie_hi, tie_lo;
  output out;
  wire n1, n2, n3, n4, n5, n6;
  wire l1a, l2a, l2b, l3a, l4a, l5a, l5b, l5c;

  sg13g2_inv_1   u1 (.A(in), .Y(n1));
  sg13g2_nand2_1 u2 (.A(tie_hi), .B(n1), .Y(n2));
  sg13g2_a21oi_1 u3 (.A1(n2), .A2(tie_hi), .B1(tie_lo), .Y(n3));
  sg13g2_mux2_1  u4 (.A0(tie_lo), .A1(n3), .S(tie_hi), .X(n4));
  sg13g2_buf_1   u5 (.A(n4), .X(n5));
  sg13g2_nand2_1 u6 (.A(n5), .B(tie_hi), .Y(n6));
  sg13g2_inv_1   u7 (.A(n6), .Y(out));

  // fan-out loads
  sg13g2_nand2_1 f1a (.A(n1), .B(tie_lo), .Y(l1a));
  sg13g2_inv_1   f2a (.A(n2), .Y(l2a));
  sg13g2_a21oi_1 f2b (.A1(tie_hi), .A2(n2), .B1(tie_lo), .Y(l2b));
  sg13g2_mux2_1  f3a (.A0(n3), .A1(tie_hi), .S(tie_lo), .X(l3a));
  sg13g2_buf_1   f4a (.A(n4), .X(l4a));
  sg13g2_inv_1   f5a (.A(n5), .Y(l5a));
  sg13g2_inv_1   f5b (.A(n5), .Y(l5b));
  sg13g2_nand2_1 f5c (.A(tie_hi), .B(n5), .Y(l5c));
endmodule
