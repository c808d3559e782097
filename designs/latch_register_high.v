// 4-bit register of latches transparent while clk is high
module latch_register_high (
  input  wire       clk,
  input  wire [3:0] d,
  output reg  [3:0] q
);
  always @*
    if (clk)
      q = d;
endmodule
