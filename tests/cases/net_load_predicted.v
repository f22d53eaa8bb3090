// the one net of the report_net check at a predicted corner; the module is named net_load as the script links it
module net_load (a, clk, data);
  input a, clk, data;
  wire n;

  BUFx2_ASAP7_75t_R driver (.A(a), .Y(n));

  // ten input pins on one net, each on a flip-flop of its own, of the two predicted cells
  DFFHQNx1_ASAP7_75t_R flop_d1 (.CLK(clk), .D(n), .QN());
  DFFHQNx1_ASAP7_75t_R flop_d2 (.CLK(clk), .D(n), .QN());
  DFFHQNx1_ASAP7_75t_R flop_d3 (.CLK(clk), .D(n), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk1 (.CLK(n), .D(data), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk2 (.CLK(n), .D(data), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk3 (.CLK(n), .D(data), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_clk (.CLK(n), .D(data), .RESETN(1'b1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_d (.CLK(clk), .D(n), .RESETN(1'b1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_resetn (.CLK(clk), .D(data), .RESETN(n), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_setn (.CLK(clk), .D(data), .RESETN(1'b1), .SETN(n), .QN());
endmodule
