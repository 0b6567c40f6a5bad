// a divide-by-two: one sg13g2_dfrbp_1 with D tied to Q_N
module divider (input clk, input rst_n, output q);
  wire qn;
  sg13g2_dfrbp_1 flop (.CLK(clk), .D(qn), .RESET_B(rst_n), .Q(q), .Q_N(qn));
endmodule
