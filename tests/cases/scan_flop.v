module scan_flop (clk, se, si, d, q);
  input clk, se, si, d;
  output q;
  reg q;
  always @(posedge clk) q <= se ? si : d;
endmodule
