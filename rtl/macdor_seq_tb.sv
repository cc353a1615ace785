// Self-checking testbench that compares the wake-up sequencer with a reference model at 32 MHz.
`timescale 1ns / 1ps
module macdor_seq_tb;

  localparam int N_BIAS = 8;
  localparam int N_SETTLE = 3;
  localparam real PERIOD = 31.25;
  localparam int BIAS_EDGE = 3;  // synchroniser plus the state register
  localparam int RSTN_EDGE = BIAS_EDGE + N_BIAS;
  localparam int READY_EDGE = RSTN_EDGE + N_SETTLE + 1;
  localparam real READY_MAX_NS = (4 + N_BIAS + N_SETTLE) * PERIOD + 0.5;
  localparam int MIN_CHECKS = 500;  // fewer model comparisons means the bench itself broke

  logic clk = 1'b0;
  logic pd;
  logic bias_en, if_rst_n, ready;
  int failures = 0;
  int checks = 0;
  real last_edge = 0.0;

  // The counts are the design's own defaults, as built for d_cosim and the flow, so they are not overridden
  macdor_seq dut (.clk(clk), .pd(pd), .bias_en(bias_en), .if_rst_n(if_rst_n), .ready(ready));

  always #(PERIOD / 2) clk = ~clk;
  always @(posedge clk) last_edge = $realtime;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s (bias_en=%b if_rst_n=%b ready=%b)", $realtime, what, bias_en, if_rst_n,
             ready);
  endtask

  // REFERENCE MODEL
  // A legal wake-up is set by the number of clock edges since PD fell: bias_en at once, if_rst_n
  // at RSTN_EDGE and ready at READY_EDGE. The model is switched off from a deposit until PD rises.
  int edges = 0;
  bit model_on = 1'b1;

  always @(posedge clk or posedge pd)
    if (pd) edges <= 0;
    else if (edges < READY_EDGE) edges <= edges + 1;

  always @(posedge pd) model_on = 1'b1;

  task automatic compare(input string where);
    logic expect_bias, expect_rstn, expect_ready;
    expect_bias  = !pd;
    expect_rstn  = !pd && edges >= RSTN_EDGE;
    expect_ready = !pd && edges >= READY_EDGE;
    checks++;
    if (bias_en !== expect_bias || if_rst_n !== expect_rstn || ready !== expect_ready)
      fail($sformatf("%s, %0d edges after PD fell: expected %b%b%b", where, edges, expect_bias, expect_rstn,
                     expect_ready));
  endtask

  always @(posedge clk) begin
    #1;
    if (model_on) compare("model");
  end

  always @(posedge pd) begin
    #0.5;
    if (model_on) compare("PD rose");
  end

  // OUTPUT MONITORS
  // if_rst_n and ready may move only just after a clock edge or while PD is high; bias_en follows PD.
  always @(if_rst_n or ready)
    if (!pd && model_on && ($realtime - last_edge) > 2.0) fail("output moved away from a clock edge");

  // The rules are judged 1 ns after any change, because PD clears bias_en through gates and the
  // registers through their reset path, and the two need not land in the same simulation step.
  always @(bias_en or if_rst_n or ready) begin
    #1;
    if (ready === 1'b1 && !(bias_en === 1'b1 && if_rst_n === 1'b1)) fail("ready without bias and IF");
    if (if_rst_n === 1'b1 && bias_en !== 1'b1) fail("IF released with the bias off");
  end

  always @(pd or bias_en) #0.1 if (bias_en !== !pd) fail("bias_en is not the inverse of PD");

  // WAKE-UP
  // PD falls at a given delay after a rising edge; the model checks every edge, this the READY time.
  task automatic wake(input real delay_ns, input bit quiet = 1'b0);
    real t_fall, t_ready;
    @(posedge clk);
    #(delay_ns) pd = 1'b0;
    t_fall = $realtime;
    t_ready = -1.0;
    for (int edge_count = 1; edge_count <= READY_EDGE + 2; edge_count++) begin
      @(posedge clk);
      #1;
      if (ready === 1'b1 && t_ready < 0) t_ready = $realtime - 1.0;
    end
    if (t_ready < 0) fail("ready never rose");
    else if (t_ready - t_fall > READY_MAX_NS) fail($sformatf("ready %0.1f ns after PD fell", t_ready - t_fall));
    else if (!quiet) $display("PD fell %0.2f ns after an edge: ready after %0.1f ns", delay_ns, t_ready - t_fall);
    #4;  // clear of the model's own comparison 1 ns after the edge
  endtask

  // DEPOSITED STATES
  // The state and count are written into the registers with PD low, outside the model. Outputs must
  // stay known with ready only beside bias_en and if_rst_n, the next edge must leave a legal code, the
  // outputs may then only advance, and ready must come within one count wrap plus a full sequence.
  task automatic deposit(input logic [2:0] code, input int count);
    int recovery_edges;
    logic rstn_seen, ready_seen;
    recovery_edges = (1 << $bits(dut.count)) + N_BIAS + N_SETTLE + 4;
    @(posedge clk);
    #10;
    model_on = 1'b0;
    dut.state = code;
    dut.count = count[$bits(dut.count)-1:0];
    #0.1;
    if ((^{bias_en, if_rst_n, ready}) === 1'bx) fail($sformatf("unknown output after deposit %03b", code));
    if (ready === 1'b1 && !(bias_en === 1'b1 && if_rst_n === 1'b1))
      fail($sformatf("deposit %03b count %0d: ready without bias and IF", code, count));

    rstn_seen = 1'b0;
    ready_seen = 1'b0;
    for (int edge_count = 1; edge_count <= recovery_edges; edge_count++) begin
      @(posedge clk);
      #1;
      if ((^{bias_en, if_rst_n, ready}) === 1'bx) fail($sformatf("unknown output after deposit %03b", code));
      if (dut.state !== 3'b000 && dut.state !== 3'b001 && dut.state !== 3'b011 && dut.state !== 3'b111)
        fail($sformatf("deposit %03b count %0d: code %03b still illegal", code, count, dut.state));
      if (edge_count > 1 && ((rstn_seen && !if_rst_n) || (ready_seen && !ready)))
        fail($sformatf("deposit %03b count %0d: outputs went back", code, count));
      rstn_seen = rstn_seen || if_rst_n;
      ready_seen = ready_seen || ready;
    end
    if (!ready_seen) fail($sformatf("deposit %03b count %0d: ready never rose", code, count));
  endtask

  // PD is driven from an initial block, so its rise from X at time 0 reaches the registers.
  initial pd = 1'b1;

  // WATCHDOG
  initial begin
    #200us;
    fail("the bench did not finish");
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    int counts[4];

    // POWER-DOWN FROM X
    #1 compare("PD high at start");
    repeat (4) @(posedge clk);

    // PD PHASES
    wake(0.5);
    pd = 1'b1;
    wake(10.0);
    pd = 1'b1;
    wake(20.0);
    pd = 1'b1;
    wake(31.0);

    // HOLD STABILITY
    repeat (200) @(posedge clk);

    // ASYNCHRONOUS CLEAR
    @(posedge clk);
    #7 pd = 1'b1;
    repeat (3) @(posedge clk);

    // PD GLITCHES DURING READY
    // A short pulse between edges, and one clock of PD high, must each give a full new wake-up.
    wake(5.0);
    @(posedge clk);
    #3 pd = 1'b1;
    #2 pd = 1'b0;
    repeat (READY_EDGE + 3) @(posedge clk);
    #3 pd = 1'b1;
    #(PERIOD) pd = 1'b0;
    repeat (READY_EDGE + 3) @(posedge clk);

    // DEPOSITS
    // Every code with several counts, each followed by PD high and a wake-up that the model checks.
    counts = '{0, N_SETTLE, N_BIAS - 1, (1 << $bits(dut.count)) - 1};
    for (int code = 0; code < 8; code++) begin
      foreach (counts[index]) begin
        deposit(code[2:0], counts[index]);
        @(posedge clk);
        #4 pd = 1'b1;
        wake(12.0, 1'b1);
      end
    end

    if (checks < MIN_CHECKS) fail($sformatf("only %0d model comparisons", checks));
    $display("%0d model comparisons", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
