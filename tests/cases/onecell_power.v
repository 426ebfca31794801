// One instance of the hand-written cell of onecell_power.lib, ports straight to its pins.
module one (A, Y);
  input A;
  output Y;
  hg_inv u0 (.A(A), .Y(Y));
endmodule
