module net_load (a, clk, data);
  input a, clk, data;
  wire n;

  BUFx2_ASAP7_75t_R driver (.A(a), .Y(n));

  // fourteen input pins of the five library cells on one net
  DFFHQNx1_ASAP7_75t_R flop_d (.CLK(clk), .D(n), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk (.CLK(n), .D(data), .QN());
  DHLx1_ASAP7_75t_R latch_d (.CLK(clk), .D(n), .Q());
  DHLx1_ASAP7_75t_R latch_clk (.CLK(n), .D(data), .Q());
  DLLx1_ASAP7_75t_R low_d (.CLK(clk), .D(n), .Q());
  DLLx1_ASAP7_75t_R low_clk (.CLK(n), .D(data), .Q());
  SDFHx1_ASAP7_75t_R scan_clk (.CLK(n), .D(data), .SE(1'b0), .SI(data), .QN());
  SDFHx1_ASAP7_75t_R scan_d (.CLK(clk), .D(n), .SE(1'b0), .SI(data), .QN());
  SDFHx1_ASAP7_75t_R scan_se (.CLK(clk), .D(data), .SE(n), .SI(data), .QN());
  SDFHx1_ASAP7_75t_R scan_si (.CLK(clk), .D(data), .SE(1'b1), .SI(n), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_clk (.CLK(n), .D(data), .RESETN(1'b1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_d (.CLK(clk), .D(n), .RESETN(1'b1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_resetn (.CLK(clk), .D(data), .RESETN(n), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_setn (.CLK(clk), .D(data), .RESETN(1'b1), .SETN(n), .QN());
endmodule
