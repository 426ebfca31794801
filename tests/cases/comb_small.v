// A small combinational design of our own for mapping checks: a 4-bit ripple adder, a majority and
// a 2:1 multiplexer, enough for abc to want inverters, buffers, NANDs and more complex gates.
module comb_small (input [3:0] a, input [3:0] b, input sel, input ci, output [4:0] sum, output maj, output y);
  assign sum = a + b + ci;
  assign maj = (a[0] & b[0]) | (a[0] & ci) | (b[0] & ci);
  assign y = sel ? (a[1] ^ b[2]) : ~(a[3] & b[3]);
endmodule
