// The CI sample's timed path (tests/test_accuracy.py): six stages of the two sample cells,
// inverters and NAND gates alternating, with fan-out loads on the inner nets.
module ci_path_sg13g2 (in, tie_hi, out);
  input in, tie_hi;
  output out;
  wire n1, n2, n3, n4, n5;
  wire l1a, l2a, l2b, l3a, l4a, l4b, l4c;

  sg13g2_inv_1 u1 (.A(in), .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(tie_hi), .Y(n2));
  sg13g2_inv_1 u3 (.A(n2), .Y(n3));
  sg13g2_nand2_1 u4 (.A(tie_hi), .B(n3), .Y(n4));
  sg13g2_nand2_1 u5 (.A(n4), .B(tie_hi), .Y(n5));
  sg13g2_inv_1 u6 (.A(n5), .Y(out));

  // fan-out loads
  sg13g2_inv_1 f1a (.A(n1), .Y(l1a));
  sg13g2_nand2_1 f2a (.A(n2), .B(tie_hi), .Y(l2a));
  sg13g2_inv_1 f2b (.A(n2), .Y(l2b));
  sg13g2_inv_1 f3a (.A(n3), .Y(l3a));
  sg13g2_inv_1 f4a (.A(n4), .Y(l4a));
  sg13g2_inv_1 f4b (.A(n4), .Y(l4b));
  sg13g2_nand2_1 f4c (.A(tie_hi), .B(n4), .Y(l4c));
endmodule
