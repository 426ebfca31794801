// A timed path of written sky130_fd_sc_hd cells (issue 3, section 4): seven stages from `in` to
// `out` through five cell kinds, with fan-out loads hung on the inner nets. Side inputs are tied
// through the ports tie_hi/tie_lo, held by set_case_analysis in path_sky130.tcl.
module path_sky130 (in, tie_hi, tie_lo, out);
  input in, tie_hi, tie_lo;
  output out;
  wire n1, n2, n3, n4, n5, n6;
  wire l2a, l3a, l3b, l4a, l5sum, l6a, l6b, l6c;

  sky130_fd_sc_hd__inv_1   u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(tie_hi), .Y(n2));
  sky130_fd_sc_hd__o21ai_2 u3 (.A1(n2), .A2(tie_lo), .B1(tie_hi), .Y(n3));
  sky130_fd_sc_hd__mux2_4  u4 (.A0(n3), .A1(tie_lo), .S(tie_lo), .X(n4));
  sky130_fd_sc_hd__fa_1    u5 (.A(n4), .B(tie_hi), .CIN(tie_lo), .COUT(n5), .SUM(l5sum));
  sky130_fd_sc_hd__buf_1   u6 (.A(n5), .X(n6));
  sky130_fd_sc_hd__inv_1   u7 (.A(n6), .Y(out));

  // fan-out loads
  sky130_fd_sc_hd__inv_1   f2a (.A(n2), .Y(l2a));
  sky130_fd_sc_hd__nand2_1 f3a (.A(n3), .B(tie_hi), .Y(l3a));
  sky130_fd_sc_hd__nand2_1 f3b (.A(tie_hi), .B(n3), .Y(l3b));
  sky130_fd_sc_hd__mux2_4  f4a (.A0(tie_lo), .A1(n4), .S(tie_hi), .X(l4a));
  sky130_fd_sc_hd__inv_1   f6a (.A(n6), .Y(l6a));
  sky130_fd_sc_hd__buf_1   f6b (.A(n6), .X(l6b));
  sky130_fd_sc_hd__o21ai_2 f6c (.A1(tie_lo), .A2(n6), .B1(tie_hi), .Y(l6c));
endmodule
