// the one net of the report_net check at a predicted corner; the module is named net_load as the script links it
module net_load (a, clk, data);
  input a, clk, data;
  wire n;

  BUFx2_ASAP7_75t_R driver (.A(a), .Y(n));

  // six input pins on one net, each on a flip-flop of its own: the predicted corners hold DFFHQNx1 only
  DFFHQNx1_ASAP7_75t_R flop_d1 (.CLK(clk), .D(n), .QN());
  DFFHQNx1_ASAP7_75t_R flop_d2 (.CLK(clk), .D(n), .QN());
  DFFHQNx1_ASAP7_75t_R flop_d3 (.CLK(clk), .D(n), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk1 (.CLK(n), .D(data), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk2 (.CLK(n), .D(data), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk3 (.CLK(n), .D(data), .QN());
endmodule
