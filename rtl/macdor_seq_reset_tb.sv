// Reset test for the wake-up sequencer, starting from unknown state.
`timescale 1ns / 1ps
module macdor_seq_reset_tb;

  localparam real PERIOD = 31.25;

  logic clk;
  logic pd;
  logic bias_en, if_rst_n, ready;
  int failures = 0;

  macdor_seq dut (.clk(clk), .pd(pd), .bias_en(bias_en), .if_rst_n(if_rst_n), .ready(ready));

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s (bias_en=%b if_rst_n=%b ready=%b)", $realtime, what, bias_en, if_rst_n,
             ready);
  endtask

  task automatic expect_zero(input string where);
    if (bias_en !== 1'b0 || if_rst_n !== 1'b0 || ready !== 1'b0) fail($sformatf("%s: not 000", where));
  endtask

  // Ready only with the bias on and the IF released; X or Z counts as a failure
  task automatic check_known(input string where);
    if ((^{bias_en, if_rst_n, ready}) === 1'bx) fail($sformatf("%s: unknown output", where));
    else if (ready && !(bias_en && if_rst_n)) fail($sformatf("%s: ready without bias and IF", where));
  endtask

  initial begin
    // PD HIGH FROM TIME 0
    // The clock stays unknown at first, so only the asynchronous clear can resolve the outputs.
    pd = 1'b1;
    #1 expect_zero("PD high, clock unknown");
    clk = 1'b0;
    repeat (4) #(PERIOD / 2) clk = ~clk;
    #1 expect_zero("PD high, clock running");

    // WAKE-UP AFTER RESET
    // Every output is checked at every half period for 40 clocks, a whole wake-up and 25 clocks of ready.
    pd = 1'b0;
    repeat (2 * 40) begin
      #(PERIOD / 2) clk = ~clk;
      #0.1 check_known("after reset");
    end
    if (ready !== 1'b1) fail("ready did not rise after reset");

    // CLEAR
    pd = 1'b1;
    #1 expect_zero("PD high after the wake-up");
    repeat (4) begin
      #(PERIOD / 2) clk = ~clk;
      #0.1 expect_zero("PD high, clock running");
    end

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
