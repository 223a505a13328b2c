// Two stages: sg13g2_buf_4 from the port into latch gates and sg13g2_inv_2, which drives two flops.
module latch_tree (clock);
  input clock;
  wire net;
  wire leaf;

  sg13g2_buf_4 driver (.A(clock), .X(net));
  sg13g2_dlhq_1 latch1 (.GATE(net), .D(1'b0), .Q());
  sg13g2_dlhq_1 latch2 (.GATE(net), .D(1'b0), .Q());
  sg13g2_dlhq_1 latch3 (.GATE(net), .D(1'b0), .Q());
  sg13g2_dlhq_1 latch4 (.GATE(net), .D(1'b0), .Q());
  sg13g2_dlhq_1 latch5 (.GATE(net), .D(1'b0), .Q());
  sg13g2_dlhq_1 latch6 (.GATE(net), .D(1'b0), .Q());
  sg13g2_dlhq_1 latch7 (.GATE(net), .D(1'b0), .Q());
  sg13g2_dlhq_1 latch8 (.GATE(net), .D(1'b0), .Q());
  sg13g2_inv_2 inverter (.A(net), .Y(leaf));
  sg13g2_sdfbbp_1 scan1 (.CLK(leaf), .D(1'b0), .RESET_B(1'b1), .SCD(1'b0), .SCE(1'b0), .SET_B(1'b1), .Q(), .Q_N());
  sg13g2_sdfbbp_1 scan2 (.CLK(leaf), .D(1'b0), .RESET_B(1'b1), .SCD(1'b0), .SCE(1'b0), .SET_B(1'b1), .Q(), .Q_N());
endmodule
