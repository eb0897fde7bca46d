// =============================================================================
// assira_model.sv    converter model: analog core, logic and SAR
// =============================================================================

`timescale 1ns/1ps

// The analog core in real numbers around the logic's own RTL, with the bench
// SAR on the held residue. M, the cycles without DAC and the residue bits
// are the logic's parameters, which the analog core follows through its
// enables.
module assira_model #(
  parameter int M            = 32,
  parameter int DAC_FREE     = 1,
  parameter int RESIDUE_BITS = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       start,
  input  logic [9:0] e1,
  input  real        vin,

  output logic [9:0] code,
  output logic       code_valid,
  output logic       overrun,
  output logic       ready,
  output logic       busy
);

  logic       d;
  logic       samp, zero, rst, shrt, dac, strb, trk;
  logic       sar_valid;
  logic [RESIDUE_BITS-1:0] sar_code;
  real        vres;

  assira_analog analog (
    .clk, .pd, .vin, .samp, .zero, .rst, .shrt, .dac, .strb, .trk, .d, .vres
  );

  assira_logic #(.M (M), .DAC_FREE (DAC_FREE), .RESIDUE_BITS (RESIDUE_BITS)) logic_core (
    .clk, .rst_n, .pd, .start, .e1, .d, .sar_valid, .sar_code,
    .code, .code_valid, .overrun, .ready, .busy,
    .samp, .zero, .rst, .shrt, .dac, .strb, .trk
  );

  assira_sar #(.RESIDUE_BITS (RESIDUE_BITS)) sar (
    .clk, .rst_n, .track (trk), .vres, .span (analog.span), .sar_valid, .sar_code
  );

endmodule
