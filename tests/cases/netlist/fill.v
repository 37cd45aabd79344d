module pair(a, y);
  input a;
  output y;
  sg13g2_inv_1 _1_ (.A(a), .Y(y));
  sg13g2_fill_1 FILLER_0_1 ();
  sg13g2_fill_1 FILLER_0_2 ();
endmodule
