module timed_path (in, data);
  input in, data;
  wire net_dffhqnx1, net_dhlx1, net_dllx1, net_sdfhx1, net_dffasrhqnx1;

  // one kit buffer for each library cell, so that each cell's pins are timed on a net of their own
  BUFx2_ASAP7_75t_R driver_dffhqnx1 (.A(in), .Y(net_dffhqnx1));
  BUFx2_ASAP7_75t_R driver_dhlx1 (.A(in), .Y(net_dhlx1));
  BUFx2_ASAP7_75t_R driver_dllx1 (.A(in), .Y(net_dllx1));
  BUFx2_ASAP7_75t_R driver_sdfhx1 (.A(in), .Y(net_sdfhx1));
  BUFx2_ASAP7_75t_R driver_dffasrhqnx1 (.A(in), .Y(net_dffasrhqnx1));

  // every input pin of every library cell is a load, four of each, each in the case that its
  // written capacitance takes, which is the larger of the two cases that the
  // report "Input capacitance at the kit's corners" gives per pin, edge and corner

  // flop clock, held on both edges at every corner: D stays low, so the slave
  // takes the 0 it holds on each rise and the master opens on its own 0 on each fall
  DFFHQNx1_ASAP7_75t_R flop_clk0 (.CLK(net_dffhqnx1), .D(1'b0), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk1 (.CLK(net_dffhqnx1), .D(1'b0), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk2 (.CLK(net_dffhqnx1), .D(1'b0), .QN());
  DFFHQNx1_ASAP7_75t_R flop_clk3 (.CLK(net_dffhqnx1), .D(1'b0), .QN());

  // flop data, switching on both edges at every corner: CLK low keeps the
  // master transparent
  DFFHQNx1_ASAP7_75t_R flop_d0 (.CLK(1'b0), .D(net_dffhqnx1), .QN());
  DFFHQNx1_ASAP7_75t_R flop_d1 (.CLK(1'b0), .D(net_dffhqnx1), .QN());
  DFFHQNx1_ASAP7_75t_R flop_d2 (.CLK(1'b0), .D(net_dffhqnx1), .QN());
  DFFHQNx1_ASAP7_75t_R flop_d3 (.CLK(1'b0), .D(net_dffhqnx1), .QN());

  // latch clock, switching on the rise and the single case on the fall. data rises
  // while the net is low, so the latch opens on a new D. Switching is the larger case
  // at tt and ff, and at ss the held case is larger by only 0.0001 fF.
  DHLx1_ASAP7_75t_R latch_clk0 (.CLK(net_dhlx1), .D(data), .Q());
  DHLx1_ASAP7_75t_R latch_clk1 (.CLK(net_dhlx1), .D(data), .Q());
  DHLx1_ASAP7_75t_R latch_clk2 (.CLK(net_dhlx1), .D(data), .Q());
  DHLx1_ASAP7_75t_R latch_clk3 (.CLK(net_dhlx1), .D(data), .Q());

  // latch data, switching on both edges: CLK high keeps the latch transparent.
  // The rise at ss is the exception, where the held case is larger by 0.0024 fF,
  // and one netlist serves every corner.
  DHLx1_ASAP7_75t_R latch_d0 (.CLK(1'b1), .D(net_dhlx1), .Q());
  DHLx1_ASAP7_75t_R latch_d1 (.CLK(1'b1), .D(net_dhlx1), .Q());
  DHLx1_ASAP7_75t_R latch_d2 (.CLK(1'b1), .D(net_dhlx1), .Q());
  DHLx1_ASAP7_75t_R latch_d3 (.CLK(1'b1), .D(net_dhlx1), .Q());

  // low-transparent latch clock with D low: the single case with D low on the rise, its larger one, and
  // the latch reopening on its own 0 on the fall, a held case 0.3 % below the switching case written at tt
  DLLx1_ASAP7_75t_R low_clk0 (.CLK(net_dllx1), .D(1'b0), .Q());
  DLLx1_ASAP7_75t_R low_clk1 (.CLK(net_dllx1), .D(1'b0), .Q());
  DLLx1_ASAP7_75t_R low_clk2 (.CLK(net_dllx1), .D(1'b0), .Q());
  DLLx1_ASAP7_75t_R low_clk3 (.CLK(net_dllx1), .D(1'b0), .Q());

  // low-transparent latch data, switching on both edges: CLK low keeps the latch transparent
  DLLx1_ASAP7_75t_R low_d0 (.CLK(1'b0), .D(net_dllx1), .Q());
  DLLx1_ASAP7_75t_R low_d1 (.CLK(1'b0), .D(net_dllx1), .Q());
  DLLx1_ASAP7_75t_R low_d2 (.CLK(1'b0), .D(net_dllx1), .Q());
  DLLx1_ASAP7_75t_R low_d3 (.CLK(1'b0), .D(net_dllx1), .Q());

  // scan flop clock, held on both edges at every corner: SE low selects D, which stays low, so the
  // slave takes the 0 it holds on each rise and the master opens on its own 0 on each fall. No static
  // tie lets the slave change on the rise, where the written switching case lies above the held case
  // by 0.0026 fF at tt, 0.0014 fF at ff and 0.0020 fF at ss. The fall is written up to 0.0004 fF above it.
  SDFHx1_ASAP7_75t_R scan_clk0 (.CLK(net_sdfhx1), .D(1'b0), .SE(1'b0), .SI(1'b0), .QN());
  SDFHx1_ASAP7_75t_R scan_clk1 (.CLK(net_sdfhx1), .D(1'b0), .SE(1'b0), .SI(1'b0), .QN());
  SDFHx1_ASAP7_75t_R scan_clk2 (.CLK(net_sdfhx1), .D(1'b0), .SE(1'b0), .SI(1'b0), .QN());
  SDFHx1_ASAP7_75t_R scan_clk3 (.CLK(net_sdfhx1), .D(1'b0), .SE(1'b0), .SI(1'b0), .QN());

  // scan flop data, switching on both edges at every corner: CLK low keeps the master transparent and
  // SE low selects D. The rise at tt and ss is written from the held case after the master closed on
  // D low, 0.0006 fF and 0.0048 fF above the switching case.
  SDFHx1_ASAP7_75t_R scan_d0 (.CLK(1'b0), .D(net_sdfhx1), .SE(1'b0), .SI(1'b0), .QN());
  SDFHx1_ASAP7_75t_R scan_d1 (.CLK(1'b0), .D(net_sdfhx1), .SE(1'b0), .SI(1'b0), .QN());
  SDFHx1_ASAP7_75t_R scan_d2 (.CLK(1'b0), .D(net_sdfhx1), .SE(1'b0), .SI(1'b0), .QN());
  SDFHx1_ASAP7_75t_R scan_d3 (.CLK(1'b0), .D(net_sdfhx1), .SE(1'b0), .SI(1'b0), .QN());

  // scan enable, switching on both edges at every corner, the written case: with CLK low, D low and
  // SI high, each edge of SE turns the transparent master to the other input
  SDFHx1_ASAP7_75t_R scan_se0 (.CLK(1'b0), .D(1'b0), .SE(net_sdfhx1), .SI(1'b1), .QN());
  SDFHx1_ASAP7_75t_R scan_se1 (.CLK(1'b0), .D(1'b0), .SE(net_sdfhx1), .SI(1'b1), .QN());
  SDFHx1_ASAP7_75t_R scan_se2 (.CLK(1'b0), .D(1'b0), .SE(net_sdfhx1), .SI(1'b1), .QN());
  SDFHx1_ASAP7_75t_R scan_se3 (.CLK(1'b0), .D(1'b0), .SE(net_sdfhx1), .SI(1'b1), .QN());

  // scan input, switching on both edges at every corner: CLK low keeps the master transparent and
  // SE high selects SI. The fall at tt and ss is written from the held case after the master closed on
  // SI high, 0.011 fF and 0.015 fF above the switching case.
  SDFHx1_ASAP7_75t_R scan_si0 (.CLK(1'b0), .D(1'b0), .SE(1'b1), .SI(net_sdfhx1), .QN());
  SDFHx1_ASAP7_75t_R scan_si1 (.CLK(1'b0), .D(1'b0), .SE(1'b1), .SI(net_sdfhx1), .QN());
  SDFHx1_ASAP7_75t_R scan_si2 (.CLK(1'b0), .D(1'b0), .SE(1'b1), .SI(net_sdfhx1), .QN());
  SDFHx1_ASAP7_75t_R scan_si3 (.CLK(1'b0), .D(1'b0), .SE(1'b1), .SI(net_sdfhx1), .QN());

  // set/reset flop clock, held on both edges: D stays low with RESETN and SETN high, so the slave takes
  // the 0 it holds on each rise and the master opens on its own 0 on each fall
  DFFASRHQNx1_ASAP7_75t_R async_clk0 (.CLK(net_dffasrhqnx1), .D(1'b0), .RESETN(1'b1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_clk1 (.CLK(net_dffasrhqnx1), .D(1'b0), .RESETN(1'b1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_clk2 (.CLK(net_dffasrhqnx1), .D(1'b0), .RESETN(1'b1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_clk3 (.CLK(net_dffasrhqnx1), .D(1'b0), .RESETN(1'b1), .SETN(1'b1), .QN());

  // set/reset flop data, switching on both edges: CLK low keeps the master transparent
  DFFASRHQNx1_ASAP7_75t_R async_d0 (.CLK(1'b0), .D(net_dffasrhqnx1), .RESETN(1'b1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_d1 (.CLK(1'b0), .D(net_dffasrhqnx1), .RESETN(1'b1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_d2 (.CLK(1'b0), .D(net_dffasrhqnx1), .RESETN(1'b1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_d3 (.CLK(1'b0), .D(net_dffasrhqnx1), .RESETN(1'b1), .SETN(1'b1), .QN());

  // reset, with CLK and D low and SETN high: the fall resets the flop and the rise is the single case.
  // The written fall resets master and slave together after a set while CLK is high (0.7057 fF at tt),
  // which no static tie sets up, so the loads' fall takes a case of node 12 alone (0.6024 to 0.6554 fF)
  DFFASRHQNx1_ASAP7_75t_R async_resetn0 (.CLK(1'b0), .D(1'b0), .RESETN(net_dffasrhqnx1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_resetn1 (.CLK(1'b0), .D(1'b0), .RESETN(net_dffasrhqnx1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_resetn2 (.CLK(1'b0), .D(1'b0), .RESETN(net_dffasrhqnx1), .SETN(1'b1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_resetn3 (.CLK(1'b0), .D(1'b0), .RESETN(net_dffasrhqnx1), .SETN(1'b1), .QN());

  // set, switching on both edges: with CLK and D low the transparent master holds node 9 high, so
  // node 7, the NAND of node 9 and SETN, follows each edge. The written fall sets the slave as well,
  // from reset (1.022 fF at tt), which these ties give only where the flop starts reset
  DFFASRHQNx1_ASAP7_75t_R async_setn0 (.CLK(1'b0), .D(1'b0), .RESETN(1'b1), .SETN(net_dffasrhqnx1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_setn1 (.CLK(1'b0), .D(1'b0), .RESETN(1'b1), .SETN(net_dffasrhqnx1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_setn2 (.CLK(1'b0), .D(1'b0), .RESETN(1'b1), .SETN(net_dffasrhqnx1), .QN());
  DFFASRHQNx1_ASAP7_75t_R async_setn3 (.CLK(1'b0), .D(1'b0), .RESETN(1'b1), .SETN(net_dffasrhqnx1), .QN());
endmodule
