// =============================================================================
// assira_result.sv    result register, SAR handshake and overrun
// =============================================================================

`timescale 1ns/1ps

module assira_result #(
  parameter int M            = 32,
  parameter int RESIDUE_BITS = 6,
  parameter int CYCLE_W      = 6,
  parameter int COUNT_W      = 6,
  parameter int SUM_W        = 10
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    busy,
  input  logic [CYCLE_W-1:0]      cycle,
  input  logic [COUNT_W-1:0]      count_next,
  input  logic signed [SUM_W-1:0] sum_next,
  input  logic                    sar_valid,
  input  logic [RESIDUE_BITS-1:0] sar_code,
  input  logic                    engine_idle,

  output logic                    take,
  output logic [COUNT_W-1:0]      count,
  output logic signed [SUM_W-1:0] sum,
  output logic [RESIDUE_BITS-1:0] residue,
  output logic                    overrun
);

  // ---------------------------------------------------------------------------
  // SAR handshake
  // ---------------------------------------------------------------------------

  // Only a rising SAR_VALID that follows the hold cycle counts. When the next
  // hold cycle begins first, the waiting result is dropped and OVERRUN pulses,
  // so a late code can never join the next frame's count.
  logic sar_valid_last;
  logic waiting;
  logic coded;
  logic hold_begins;
  logic hold_ends;

  assign hold_begins = busy && (cycle == CYCLE_W'(M));
  assign hold_ends   = busy && (cycle == CYCLE_W'(M + 1));
  assign take        = waiting && coded && engine_idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sar_valid_last <= 1'b0;
      waiting        <= 1'b0;
      coded          <= 1'b0;
      overrun        <= 1'b0;
      count          <= '0;
      sum            <= '0;
      residue        <= '0;
    end else begin
      sar_valid_last <= sar_valid;
      overrun        <= 1'b0;

      if (hold_begins && waiting && !coded) begin
        waiting <= 1'b0;
        overrun <= 1'b1;
      end else if (hold_ends && !waiting) begin
        waiting <= 1'b1;
        coded   <= 1'b0;
        count   <= count_next;
        sum     <= sum_next;
      end else if (hold_ends && waiting) begin
        overrun <= 1'b1;
      end else if (take) begin
        waiting <= 1'b0;
        coded   <= 1'b0;
      end else if (waiting && !coded && sar_valid && !sar_valid_last) begin
        coded   <= 1'b1;
        residue <= sar_code;
      end
    end
  end

endmodule
