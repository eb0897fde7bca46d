// =============================================================================
// assira_logic.sv    ASSIRA control and correction datapath
// =============================================================================

`timescale 1ns/1ps

module assira_logic #(
  parameter int M            = 32,
  parameter int DAC_FREE     = 1,
  parameter int RESIDUE_BITS = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       start,
  input  logic [9:0] e1,
  input  logic       d,
  input  logic       sar_valid,
  input  logic [RESIDUE_BITS-1:0] sar_code,

  output logic [9:0] code,
  output logic       code_valid,
  output logic       overrun,
  output logic       ready,
  output logic       busy,

  output logic       samp,
  output logic       zero,
  output logic       rst,
  output logic       shrt,
  output logic       dac,
  output logic       strb,
  output logic       trk
);

  localparam int CYCLE_W = $clog2(M + 2);
  localparam int COUNT_W = $clog2(M - DAC_FREE + 2);
  localparam int SUM_W   = $clog2((M - DAC_FREE) * (M - DAC_FREE + 1) / 2 + 1) + 1;

  logic [CYCLE_W-1:0]      cycle;
  logic [COUNT_W-1:0]      count_next;
  logic signed [SUM_W-1:0] sum_next;
  logic                    take;
  logic [COUNT_W-1:0]      count;
  logic signed [SUM_W-1:0] sum;
  logic [RESIDUE_BITS-1:0] residue;
  logic                    engine_idle;

  assira_sequencer #(.M (M), .DAC_FREE (DAC_FREE), .CYCLE_W (CYCLE_W)) sequencer (
    .clk, .rst_n, .pd, .start,
    .ready, .busy, .cycle,
    .samp, .zero, .rst, .shrt, .dac, .strb, .trk
  );

  assira_accumulator #(
    .M (M), .DAC_FREE (DAC_FREE), .CYCLE_W (CYCLE_W), .COUNT_W (COUNT_W), .SUM_W (SUM_W)
  ) accumulator (
    .clk, .rst_n, .d, .busy, .cycle,
    .count_next, .sum_next
  );

  assira_result #(
    .M (M), .RESIDUE_BITS (RESIDUE_BITS), .CYCLE_W (CYCLE_W), .COUNT_W (COUNT_W), .SUM_W (SUM_W)
  ) result (
    .clk, .rst_n, .busy, .cycle, .count_next, .sum_next,
    .sar_valid, .sar_code, .engine_idle,
    .take, .count, .sum, .residue, .overrun
  );

  assira_correction #(
    .M (M), .DAC_FREE (DAC_FREE), .RESIDUE_BITS (RESIDUE_BITS), .COUNT_W (COUNT_W), .SUM_W (SUM_W)
  ) correction (
    .clk, .rst_n, .take, .count, .sum, .residue, .trim (e1),
    .idle (engine_idle), .code, .code_valid
  );

endmodule
