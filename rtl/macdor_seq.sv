// Wake-up sequencer that brings the MACDOR bias and IF stage out of power-down.
`timescale 1ns / 1ps
module macdor_seq #(
    parameter int N_BIAS   = 8,
    parameter int N_SETTLE = 3
) (
    input  logic clk,
    input  logic pd,        // high is power-down, clears every register
    output logic bias_en,
    output logic if_rst_n,
    output logic ready
);

  // STATE CODES
  // Thermometer code: each step raises one more bit, so no decoded output can glitch.
  localparam logic [2:0] OFF    = 3'b000;
  localparam logic [2:0] BIAS   = 3'b001;
  localparam logic [2:0] SETTLE = 3'b011;
  localparam logic [2:0] READY  = 3'b111;

  localparam int COUNT_MAX   = (N_BIAS > N_SETTLE) ? N_BIAS : N_SETTLE;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

  logic [1:0]             wake_sync;
  logic [2:0]             state;
  logic [COUNT_WIDTH-1:0] count;

  // PD SYNCHRONISER
  always_ff @(posedge clk or posedge pd) begin
    if (pd) wake_sync <= 2'b00;
    else    wake_sync <= {wake_sync[0], 1'b1};
  end

  // SEQUENCE
  // SETTLE runs one clock past N_SETTLE, which is the READY register of the wake-up budget.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      state <= OFF;
      count <= '0;
    end else begin
      count <= count + 1'b1;
      case (state)
        OFF: begin
          count <= '0;
          if (wake_sync[1]) state <= BIAS;
        end
        BIAS: begin
          if (count == COUNT_WIDTH'(N_BIAS - 1)) begin
            state <= SETTLE;
            count <= '0;
          end
        end
        SETTLE: begin
          if (count == COUNT_WIDTH'(N_SETTLE)) begin
            state <= READY;
            count <= '0;
          end
        end
        READY: count <= '0;
        default: begin
          state <= OFF;
          count <= '0;
        end
      endcase
    end
  end

  // OUTPUT DECODE
  // bias_en follows PD directly, so the reference starts during the synchroniser's two or three clocks.
  assign bias_en  = ~pd;
  assign if_rst_n = state[1] & state[0];
  assign ready    = &state;

endmodule
