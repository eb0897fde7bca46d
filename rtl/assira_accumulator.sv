// =============================================================================
// assira_accumulator.sv    decision count N and weighted sum S
// =============================================================================

`timescale 1ns/1ps

module assira_accumulator #(
  parameter int M        = 32,
  parameter int DAC_FREE = 1,
  parameter int CYCLE_W  = $clog2(M + 2),
  parameter int COUNT_W  = $clog2(M - DAC_FREE + 2),
  parameter int SUM_W    = $clog2((M - DAC_FREE) * (M - DAC_FREE + 1) / 2 + 1) + 1
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    d,
  input  logic                    busy,
  input  logic [CYCLE_W-1:0]      cycle,

  output logic [COUNT_W-1:0]      count_next,
  output logic signed [SUM_W-1:0] sum_next
);

  localparam int RUN_W = $clog2(M - DAC_FREE + 2) + 1;

  // ---------------------------------------------------------------------------
  // Decision capture
  // ---------------------------------------------------------------------------

  // D is taken on the falling edge, the level that the DAC applies in that
  // phase 2, so the count and the feedback never disagree.
  logic d_fall;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) d_fall <= 1'b0;
    else        d_fall <= d;
  end

  // ---------------------------------------------------------------------------
  // Running sums
  // ---------------------------------------------------------------------------

  // Decision i is taken in cycle i + 1 and weighted by M - i. The weighted sum
  // is the sum of the running sums up to cycle M, so no multiplier is needed.
  logic [COUNT_W-1:0]      count;
  logic signed [RUN_W-1:0] running;
  logic signed [SUM_W-1:0] sum;
  logic signed [RUN_W-1:0] running_next;
  logic                    deciding;

  assign deciding     = busy && (cycle >= CYCLE_W'(DAC_FREE + 1));
  assign running_next = running + (d_fall ? RUN_W'(1) : -RUN_W'(1));
  assign count_next   = count + COUNT_W'(d_fall);
  assign sum_next     = (cycle <= CYCLE_W'(M)) ? sum + SUM_W'(running_next) : sum;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= '0;
      running <= '0;
      sum     <= '0;
    end else if (busy && (cycle <= CYCLE_W'(DAC_FREE))) begin
      count   <= '0;
      running <= '0;
      sum     <= '0;
    end else if (deciding) begin
      count   <= count_next;
      running <= running_next;
      sum     <= sum_next;
    end
  end

endmodule
