// An enable flop drives the written clock gate; the gated clock clocks a flop.
module seq_gate (clk, rst_n, en, te, d, q1);
  input clk, rst_n, en, te, d;
  output q1;
  wire en_q, gclk1;
  sg13g2_dfrbpq_1 f_en (.CLK(clk), .D(en), .RESET_B(rst_n), .Q(en_q));
  sg13g2_slgcp_1 icg1 (.CLK(clk), .GATE(en_q), .SCE(te), .GCLK(gclk1));
  sg13g2_dfrbpq_1 f1 (.CLK(gclk1), .D(d), .RESET_B(rst_n), .Q(q1));
endmodule
