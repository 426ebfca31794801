// Hapgem's mature-reference design for the early power estimate (issue 5):
// a free-running counter, an 8x8 multiply-accumulate and a 16-bit ALU, all
// registered on one clock, so that the mapped cell mix holds flip-flops,
// arithmetic and random logic in plausible proportions.
module pe_counter #(parameter W = 16) (
  input              clk,
  input              rst,
  input              en,
  output reg [W-1:0] count
);
  always @(posedge clk)
    if (rst)     count <= {W{1'b0}};
    else if (en) count <= count + 1'b1;
endmodule

module pe_mac (
  input             clk,
  input             rst,
  input             en,
  input      [7:0]  a,
  input      [7:0]  b,
  output reg [19:0] acc
);
  reg [7:0] a_q, b_q;
  always @(posedge clk) begin
    a_q <= a;
    b_q <= b;
    if (rst)     acc <= 20'd0;
    else if (en) acc <= acc + a_q * b_q;
  end
endmodule

module pe_alu (
  input             clk,
  input      [2:0]  op,
  input      [15:0] x,
  input      [15:0] y,
  output reg [15:0] r,
  output reg        zero
);
  reg [15:0] n;
  always @(*)
    case (op)
      3'd0: n = x + y;
      3'd1: n = x - y;
      3'd2: n = x & y;
      3'd3: n = x | y;
      3'd4: n = x ^ y;
      3'd5: n = x << y[3:0];
      3'd6: n = x >> y[3:0];
      default: n = {15'd0, $signed(x) < $signed(y)};
    endcase
  always @(posedge clk) begin
    r    <= n;
    zero <= (n == 16'd0);
  end
endmodule

module pe_mix (
  input         clk,
  input         rst,
  input         en,
  input  [2:0]  op,
  input  [7:0]  a,
  input  [7:0]  b,
  output [15:0] count,
  output [19:0] acc,
  output [15:0] r,
  output        zero
);
  pe_counter u_cnt (.clk(clk), .rst(rst), .en(en), .count(count));
  pe_mac     u_mac (.clk(clk), .rst(rst), .en(en), .a(a), .b(b), .acc(acc));
  // The ALU works on the counter and the accumulator so that it is not optimised away.
  pe_alu     u_alu (.clk(clk), .op(op), .x(count), .y(acc[15:0]), .r(r), .zero(zero));
endmodule
