module clock_path (clock, enable, data, reset_n, q);
  input clock;
  input enable;
  input data;
  input reset_n;
  output q;

  wire clock_buffered;
  wire clock_gated;
  wire clock_inverted;
  wire q_n;

  sg13g2_buf_4 clock_buffer (.A(clock), .X(clock_buffered));
  sg13g2_slgcp_1 clock_gate (.CLK(clock_buffered), .GATE(enable), .SCE(1'b0), .GCLK(clock_gated));
  sg13g2_inv_2 clock_inverter (.A(clock_gated), .Y(clock_inverted));
  sg13g2_dfrbp_2 flop (.CLK(clock_inverted), .D(data), .RESET_B(reset_n), .Q(q), .Q_N(q_n));
endmodule
