// Two of our flops around a kit NAND gate, which our library does not hold.
module mixed (clock, reset, a, b, q);
  input clock, reset, a, b;
  output q;
  wire launched, combined;

  sg13g2_dfrbpq_1 first (.CLK(clock), .D(a), .RESET_B(reset), .Q(launched));
  sg13g2_nand2_1 logic_gate (.A(launched), .B(b), .Y(combined));
  sg13g2_dfrbpq_1 second (.CLK(clock), .D(combined), .RESET_B(reset), .Q(q));
endmodule
