module pair (a,
    y);
 input a;
 output y;

 sg13g2_inv_3 _1_ (.A(a),
    .Y(y));
endmodule
