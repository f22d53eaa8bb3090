module timed_path (in);
  input in;
  wire net;

  BUFx2_ASAP7_75t_R driver (.A(in), .Y(net));

  // clock pins, D held low
  DFFHQNx1_ASAP7_75t_R flop_clk0 (.CLK(net), .D(1'b0), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk1 (.CLK(net), .D(1'b0), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk2 (.CLK(net), .D(1'b0), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk3 (.CLK(net), .D(1'b0), .QN());
  DHLx1_ASAP7_75t_R latch_clk0 (.CLK(net), .D(1'b0), .Q());
  DHLx1_ASAP7_75t_R latch_clk1 (.CLK(net), .D(1'b0), .Q());
  DHLx1_ASAP7_75t_R latch_clk2 (.CLK(net), .D(1'b0), .Q());
  DHLx1_ASAP7_75t_R latch_clk3 (.CLK(net), .D(1'b0), .Q());

  // data pins
  // CLK is held where the master or latch is open, so every D edge is the
  // switching case that the written capacitance takes
  DFFHQNx1_ASAP7_75t_R flop_d0 (.CLK(1'b0), .D(net), .QN());
  DFFHQNx1_ASAP7_75t_R flop_d1 (.CLK(1'b0), .D(net), .QN());
  DFFHQNx1_ASAP7_75t_R flop_d2 (.CLK(1'b0), .D(net), .QN());
  DFFHQNx1_ASAP7_75t_R flop_d3 (.CLK(1'b0), .D(net), .QN());
  DHLx1_ASAP7_75t_R latch_d0 (.CLK(1'b1), .D(net), .Q());
  DHLx1_ASAP7_75t_R latch_d1 (.CLK(1'b1), .D(net), .Q());
  DHLx1_ASAP7_75t_R latch_d2 (.CLK(1'b1), .D(net), .Q());
  DHLx1_ASAP7_75t_R latch_d3 (.CLK(1'b1), .D(net), .Q());
endmodule
