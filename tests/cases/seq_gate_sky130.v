// An enable flop drives each written clock gate; each gated clock clocks a flop.
module seq_gate (clk, en, te, d, q1, q2);
  input clk, en, te, d;
  output q1, q2;
  wire en_q, gclk1, gclk2;
  sky130_fd_sc_hd__dfxtp_1 f_en (.CLK(clk), .D(en), .Q(en_q));
  sky130_fd_sc_hd__dlclkp_1 icg1 (.CLK(clk), .GATE(en_q), .GCLK(gclk1));
  sky130_fd_sc_hd__sdlclkp_2 icg2 (.CLK(clk), .GATE(en_q), .SCE(te), .GCLK(gclk2));
  sky130_fd_sc_hd__dfxtp_1 f1 (.CLK(gclk1), .D(d), .Q(q1));
  sky130_fd_sc_hd__dfxtp_1 f2 (.CLK(gclk2), .D(d), .Q(q2));
endmodule
