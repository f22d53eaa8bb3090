module counter (clk, reset, count);
  input clk, reset;
  output [3:0] count;
  reg [3:0] count;
  always @(posedge clk)
    if (reset) count <= 4'd0;
    else count <= count + 4'd1;
endmodule
