// clock tree mixed, seed 3, written by degrade_correlator.paths.trees
module mixed (clock, data, enable, reset_n, set_n);
  input clock;
  input data;
  input enable;
  input reset_n;
  input set_n;
  wire net1;
  wire net2;
  wire net3;

  sg13g2_buf_4 buffer1 (.A(clock), .X(net1));
  sg13g2_inv_2 inverter1 (.A(net1), .Y(net2));
  sg13g2_slgcp_1 gate1 (.CLK(net2), .GATE(enable), .SCE(1'b0), .GCLK(net3));
  sg13g2_dfrbp_2 flop1 (.CLK(net1), .D(data), .RESET_B(reset_n), .Q(), .Q_N());
  sg13g2_sdfbbp_1 scanflop1 (.CLK(net1), .D(data), .RESET_B(reset_n), .SET_B(set_n), .SCD(1'b0), .SCE(1'b0), .Q(), .Q_N());
  sg13g2_dlhq_1 latch1 (.GATE(net1), .D(data), .Q());
  sg13g2_dfrbp_2 flop2 (.CLK(net1), .D(data), .RESET_B(reset_n), .Q(), .Q_N());
  sg13g2_dllrq_1 latch2 (.GATE_N(net2), .D(data), .RESET_B(reset_n), .Q());
  sg13g2_dfrbpq_1 flop3 (.CLK(net3), .D(data), .RESET_B(reset_n), .Q());
endmodule
