module pair (a,
    b,
    y);
 input a;
 input b;
 output y;

 wire _0_;

 sg13g2_nand2_1 _1_ (.Y(_0_),
    .A(a),
    .B(b));
 sg13g2_inv_1 \out$buf[0]  (.A(_0_),
    .Y(y));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
