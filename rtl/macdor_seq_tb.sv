// Self-checking testbench for the wake-up sequencer at 32 MHz.
`timescale 1ns / 1ps
module macdor_seq_tb;

  localparam int N_BIAS = 9;
  localparam int N_SETTLE = 2;
  localparam real PERIOD = 31.25;
  localparam int BIAS_EDGE = 3;  // synchroniser plus the state register
  localparam int RSTN_EDGE = BIAS_EDGE + N_BIAS;
  localparam int READY_EDGE = RSTN_EDGE + N_SETTLE + 1;
  localparam real READY_MAX_NS = (4 + N_BIAS + N_SETTLE) * PERIOD + 0.5;

  logic clk = 1'b0;
  logic pd;
  logic bias_en, if_rst_n, ready;
  int failures = 0;
  real last_edge = 0.0;

  macdor_seq #(.N_BIAS(N_BIAS), .N_SETTLE(N_SETTLE)) dut (
      .clk(clk), .pd(pd), .bias_en(bias_en), .if_rst_n(if_rst_n), .ready(ready));

  always #(PERIOD / 2) clk = ~clk;
  always @(posedge clk) last_edge = $realtime;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s (bias_en=%b if_rst_n=%b ready=%b)", $realtime, what, bias_en, if_rst_n,
             ready);
  endtask

  // OUTPUT MONITORS
  // if_rst_n and ready may move only just after a clock edge or while PD is high; bias_en follows PD.
  always @(if_rst_n or ready)
    if (!pd && ($realtime - last_edge) > 2.0) fail("output moved away from a clock edge");

  // The rules are judged 1 ns after any change, because PD clears bias_en through one gate and the
  // registers through their reset path, and the two need not land in the same simulation step.
  always @(bias_en or if_rst_n or ready) begin
    #1;
    if (ready === 1'b1 && !(bias_en === 1'b1 && if_rst_n === 1'b1)) fail("ready without bias and IF");
    if (if_rst_n === 1'b1 && bias_en !== 1'b1) fail("IF released with the bias off");
  end

  always @(pd or bias_en) #0.1 if (bias_en !== !pd) fail("bias_en is not the inverse of PD");

  task automatic expect_outputs(input logic b, input logic r, input logic y, input string where);
    if (bias_en !== b || if_rst_n !== r || ready !== y)
      fail($sformatf("%s: expected %b%b%b", where, b, r, y));
  endtask

  // WAKE-UP SEQUENCE
  // PD falls at a given delay after a rising edge; each later edge is checked against the schedule.
  task automatic wake(input real delay_ns);
    real t_fall, t_ready;
    @(posedge clk);
    #(delay_ns) pd = 1'b0;
    t_fall = $realtime;
    t_ready = -1.0;
    for (int edge_count = 1; edge_count <= READY_EDGE + 4; edge_count++) begin
      @(posedge clk);
      #1;
      expect_outputs(1, edge_count >= RSTN_EDGE, edge_count >= READY_EDGE,
                     $sformatf("edge %0d after PD fell", edge_count));
      if (ready === 1'b1 && t_ready < 0) t_ready = $realtime - 1.0;
    end
    if (t_ready < 0) fail("ready never rose");
    else if (t_ready - t_fall > READY_MAX_NS)
      fail($sformatf("ready %0.1f ns after PD fell", t_ready - t_fall));
    else $display("PD fell %0.2f ns after an edge: ready after %0.1f ns", delay_ns, t_ready - t_fall);
  endtask

  // PD is driven from an initial block, so its rise from X at time 0 reaches the registers.
  initial pd = 1'b1;

  initial begin
    // POWER-DOWN
    #1 expect_outputs(0, 0, 0, "power-down at start");
    repeat (4) @(posedge clk);
    #1 expect_outputs(0, 0, 0, "power-down with the clock running");

    // PD PHASES
    wake(0.5);
    pd = 1'b1;
    wake(10.0);
    pd = 1'b1;
    wake(20.0);
    pd = 1'b1;
    wake(31.0);

    // HOLD STABILITY
    // Ready must stay up, with no output moving, for 200 clocks.
    repeat (200) begin
      @(posedge clk);
      #1 expect_outputs(1, 1, 1, "ready held");
    end

    // ASYNCHRONOUS CLEAR
    @(posedge clk);
    #7 pd = 1'b1;
    #1 expect_outputs(0, 0, 0, "1 ns after PD rose between edges");
    repeat (3) @(posedge clk);
    #1 expect_outputs(0, 0, 0, "PD high with the clock running");

    // PD GLITCH DURING READY
    // One clock of PD high must give a full new wake-up, not a partial one.
    wake(5.0);
    @(posedge clk);
    #3 pd = 1'b1;
    #0.5 expect_outputs(0, 0, 0, "PD glitch cleared the outputs");
    #(PERIOD - 0.5) pd = 1'b0;
    for (int edge_count = 1; edge_count <= READY_EDGE + 2; edge_count++) begin
      @(posedge clk);
      #1;
      expect_outputs(1, edge_count >= RSTN_EDGE, edge_count >= READY_EDGE,
                     $sformatf("re-wake edge %0d", edge_count));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
