module counter_async (clk, reset_n, count);
  input clk, reset_n;
  output [3:0] count;
  reg [3:0] count;
  always @(posedge clk or negedge reset_n)
    if (!reset_n) count <= 4'd0;
    else count <= count + 4'd1;
endmodule
