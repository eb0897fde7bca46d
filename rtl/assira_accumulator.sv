// =============================================================================
// assira_accumulator.sv    decision count N and weighted sum S
// =============================================================================

`timescale 1ns/1ps

module assira_accumulator (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              d,
  input  logic              busy,
  input  logic [5:0]        cycle,

  output logic [5:0]        count_next,
  output logic signed [9:0] sum_next
);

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

  // Decision i is taken in cycle i + 1 and weighted by 32 - i. The weighted sum
  // is the sum of the running sums P(1) to P(31), so no multiplier is needed.
  logic [5:0]        count;
  logic signed [6:0] running;
  logic signed [9:0] sum;
  logic signed [6:0] running_next;
  logic              deciding;

  assign deciding     = busy && (cycle >= 6'd2);
  assign running_next = running + (d_fall ? 7'sd1 : -7'sd1);
  assign count_next   = count + {5'd0, d_fall};
  assign sum_next     = (cycle <= 6'd32) ? sum + 10'(running_next) : sum;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= '0;
      running <= '0;
      sum     <= '0;
    end else if (busy && (cycle <= 6'd1)) begin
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
