// 4-bit counter on the falling clock edge
module counter_fall (
  input  wire       clk,
  input  wire       enable,
  output reg  [3:0] count
);
  always @(negedge clk)
    if (enable)
      count <= count + 4'd1;
endmodule
