module net_load (a, clk, data);
  input a, clk, data;
  wire n;

  BUFx2_ASAP7_75t_R driver (.A(a), .Y(n));

  // six input pins of the three library cells on one net
  DFFHQNx1_ASAP7_75t_R flop_d (.CLK(clk), .D(n), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk (.CLK(n), .D(data), .QN());
  DHLx1_ASAP7_75t_R latch_d (.CLK(clk), .D(n), .Q());
  DHLx1_ASAP7_75t_R latch_clk (.CLK(n), .D(data), .Q());
  DLLx1_ASAP7_75t_R low_d (.CLK(clk), .D(n), .Q());
  DLLx1_ASAP7_75t_R low_clk (.CLK(n), .D(data), .Q());
endmodule
