// One sink of every release-1 clock pin kind, each driven straight from the clock port, and an inverter
// loading the gated clock.
module sinks (clock, data, reset, set, enable, scan, q_high_flop, q_plain_flop, q_scan_flop, q_latch, q_low_latch,
              gated, inverted);
  input clock, data, reset, set, enable, scan;
  output q_high_flop, q_plain_flop, q_scan_flop, q_latch, q_low_latch, gated, inverted;
  wire unused_high, unused_scan;

  sg13g2_dfrbp_2 high_flop (.CLK(clock), .D(data), .RESET_B(reset), .Q(q_high_flop), .Q_N(unused_high));
  sg13g2_dfrbpq_1 plain_flop (.CLK(clock), .D(data), .RESET_B(reset), .Q(q_plain_flop));
  sg13g2_sdfbbp_1 scan_flop (.CLK(clock), .D(data), .RESET_B(reset), .SET_B(set), .SCD(data), .SCE(scan),
                             .Q(q_scan_flop), .Q_N(unused_scan));
  sg13g2_dlhq_1 latch (.GATE(clock), .D(data), .Q(q_latch));
  sg13g2_dllrq_1 low_latch (.GATE_N(clock), .D(data), .RESET_B(reset), .Q(q_low_latch));
  sg13g2_slgcp_1 gate (.CLK(clock), .GATE(enable), .SCE(scan), .GCLK(gated));
  sg13g2_inv_2 gated_load (.A(gated), .Y(inverted));
endmodule
