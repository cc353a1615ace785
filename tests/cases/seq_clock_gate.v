module gate (clk,
    enable,
    gated);
 input clk;
 input enable;
 output gated;

 sg13g2_lgcp_1 icg (.GATE(enable),
    .CLK(clk),
    .GCLK(gated));
endmodule
