// =============================================================================
// assira_logic.sv    ASSIRA control and correction datapath
// =============================================================================

`timescale 1ns/1ps

module assira_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       start,
  input  logic [9:0] e1,
  input  logic       d,
  input  logic       sar_valid,
  input  logic [5:0] sar_code,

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

  logic [5:0]        cycle;
  logic [5:0]        count_next;
  logic signed [9:0] sum_next;
  logic              take;
  logic [5:0]        count;
  logic signed [9:0] sum;
  logic [5:0]        residue;
  logic              engine_idle;

  assira_sequencer sequencer (
    .clk, .rst_n, .pd, .start,
    .ready, .busy, .cycle,
    .samp, .zero, .rst, .shrt, .dac, .strb, .trk
  );

  assira_accumulator accumulator (
    .clk, .rst_n, .d, .busy, .cycle,
    .count_next, .sum_next
  );

  assira_result result (
    .clk, .rst_n, .busy, .cycle, .count_next, .sum_next,
    .sar_valid, .sar_code, .engine_idle,
    .take, .count, .sum, .residue, .overrun
  );

  assira_correction correction (
    .clk, .rst_n, .take, .count, .sum, .residue, .trim (e1),
    .idle (engine_idle), .code, .code_valid
  );

endmodule
