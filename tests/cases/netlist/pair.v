module pair(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire _0_;
  sg13g2_nand2_1 _1_ (
    .B(b),
    .A(a),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(y)
  );
endmodule
