// an xor, a mux and an and-or-invert in a row
module chain (input a, input b, input c, input s, input e, output y);
  wire x = a ^ b;
  wire m = s ? x : c;
  assign y = ~((m & e) | a);
endmodule
