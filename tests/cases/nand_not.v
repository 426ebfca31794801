// A NAND and an inverter: the smallest design for a mapping test.
module nand_not (
  input  a,
  input  b,
  output y,
  output z
);
  assign y = ~(a & b);
  assign z = ~a;
endmodule
