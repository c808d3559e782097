// 4-bit register of latches transparent while clk is low
module latch_register_low (
  input  wire       clk,
  input  wire [3:0] d,
  output reg  [3:0] q
);
  always @*
    if (!clk)
      q = d;
endmodule
