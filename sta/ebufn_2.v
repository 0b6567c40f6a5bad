module ebufn_2 (A, TE_B, Z);
  input A;
  input TE_B;
  output Z;

  sg13g2_ebufn_2 dut (.A(A), .TE_B(TE_B), .Z(Z));
endmodule
