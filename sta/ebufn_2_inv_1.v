module ebufn_2_inv_1 (a, te_b, y);
  input a;
  input te_b;
  output y;
  wire z;

  sg13g2_ebufn_2 driver (.A(a), .TE_B(te_b), .Z(z));
  sg13g2_inv_1 receiver (.A(z), .Y(y));
endmodule
