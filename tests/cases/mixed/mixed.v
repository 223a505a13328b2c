// A kit flop and a kit NAND gate, which our library does not hold, into our latch.
module mixed (clock, reset, a, b, q);
  input clock, reset, a, b;
  output q;
  wire launched, combined, unused;

  sg13g2_dfrbp_1 first (.CLK(clock), .D(a), .RESET_B(reset), .Q(launched), .Q_N(unused));
  sg13g2_nand2_1 logic_gate (.A(launched), .B(b), .Y(combined));
  sg13g2_dlhq_1 second (.GATE(clock), .D(combined), .Q(q));
endmodule
