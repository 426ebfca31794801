// Hapgem's second design for the design-level comparison (issue 14), of another kind than pe_mix:
// a small controller with a FIFO. A request/grant controller (a four-state machine with a timeout
// counter) moves bytes from an input port into an 8 x 8-bit FIFO and drains it to an output port;
// synchronous reset only, so that every flop maps onto the kits' plain D flip-flops.
module ctrl_fifo (
  input            clk,
  input            rst,
  input            req,
  input      [7:0] din,
  input            take,
  output reg       grant,
  output reg       busy,
  output     [7:0] dout,
  output           empty,
  output           full
);
  localparam IDLE = 2'd0, FILL = 2'd1, WAIT = 2'd2, DRAIN = 2'd3;
  reg [1:0] state;
  reg [3:0] timer;
  reg [7:0] mem [0:7];
  reg [2:0] wp, rp;
  reg [3:0] count;

  assign empty = (count == 4'd0);
  assign full  = (count == 4'd8);
  assign dout  = mem[rp];

  wire push = (state == FILL) && req && !full;
  wire pop  = take && !empty;

  always @(posedge clk) begin
    if (rst) begin
      state <= IDLE; timer <= 4'd0; grant <= 1'b0; busy <= 1'b0;
    end else begin
      case (state)
        IDLE:  if (req) begin state <= FILL; grant <= 1'b1; busy <= 1'b1; timer <= 4'd0; end
        FILL:  if (!req || full) begin state <= WAIT; grant <= 1'b0; timer <= 4'd0; end
        WAIT:  begin timer <= timer + 4'd1; if (timer == 4'd15) state <= DRAIN; end
        DRAIN: if (empty) begin state <= IDLE; busy <= 1'b0; end
      endcase
    end
  end

  always @(posedge clk) begin
    if (rst) begin
      wp <= 3'd0; rp <= 3'd0; count <= 4'd0;
    end else begin
      if (push) begin mem[wp] <= din; wp <= wp + 3'd1; end
      if (pop) rp <= rp + 3'd1;
      count <= count + {3'd0, push} - {3'd0, pop};
    end
  end
endmodule
