// Two stages: sg13g2_inv_2 from the port into clock pins and sg13g2_buf_4, which drives two more.
module clock_tree (clock);
  input clock;
  wire net;
  wire leaf;

  sg13g2_inv_2 driver (.A(clock), .Y(net));
  sg13g2_dfrbpq_1 flop1 (.CLK(net), .D(1'b0), .RESET_B(1'b1), .Q());
  sg13g2_dfrbpq_1 flop2 (.CLK(net), .D(1'b0), .RESET_B(1'b1), .Q());
  sg13g2_sdfbbp_1 scan1 (.CLK(net), .D(1'b0), .RESET_B(1'b1), .SCD(1'b0), .SCE(1'b0), .SET_B(1'b1), .Q(), .Q_N());
  sg13g2_sdfbbp_1 scan2 (.CLK(net), .D(1'b0), .RESET_B(1'b1), .SCD(1'b0), .SCE(1'b0), .SET_B(1'b1), .Q(), .Q_N());
  sg13g2_dllrq_1 latch1 (.GATE_N(net), .D(1'b0), .RESET_B(1'b1), .Q());
  sg13g2_dllrq_1 latch2 (.GATE_N(net), .D(1'b0), .RESET_B(1'b1), .Q());
  sg13g2_buf_4 buffer (.A(net), .X(leaf));
  sg13g2_dfrbp_2 flop3 (.CLK(leaf), .D(1'b0), .RESET_B(1'b1), .Q(), .Q_N());
  sg13g2_dfrbp_2 flop4 (.CLK(leaf), .D(1'b0), .RESET_B(1'b1), .Q(), .Q_N());
endmodule
