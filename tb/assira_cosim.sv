// =============================================================================
// assira_cosim.sv    logic, raw-code twin and bench SAR for ngspice
// =============================================================================

`timescale 1ns/1ps

// d_cosim maps its port lists onto these two vectors, first name to the top bit.
// ngspice's Icarus bridge hangs on an output vector of more than 32 bits.
module assira_cosim (
  input  logic [21:0] pins_in,
  output logic [31:0] pins_out
);

  // ---------------------------------------------------------------------------
  // Pin map
  // ---------------------------------------------------------------------------

  logic       clk, rst_n, pd, start, d, track;
  logic [9:0] e1;
  logic [5:0] quantized;

  assign {clk, rst_n, pd, start, d, track, e1, quantized} = pins_in;

  logic [9:0] code, raw;
  logic       code_valid, raw_valid, overrun, ready, busy;
  logic       samp, zero, rst, shrt, dac, strb, trk;
  logic       sar_valid;
  logic [5:0] sar_code;

  // The registers' clock-to-output is the d_cosim delay in the harness, which
  // ngspice adds to every output whatever is written here.
  assign pins_out = {samp, zero, rst, shrt, dac, strb, trk,
                     ready, busy, overrun,
                     code_valid, code, raw_valid, raw};

  // ---------------------------------------------------------------------------
  // Logic under test and its raw-code twin
  // ---------------------------------------------------------------------------

  assira_logic logic_trimmed (
    .clk, .rst_n, .pd, .start, .e1, .d, .sar_valid, .sar_code,
    .code, .code_valid, .overrun, .ready, .busy,
    .samp, .zero, .rst, .shrt, .dac, .strb, .trk
  );

  // The twin sees the same pins with the trim at zero, so it gives the raw code
  // of the very same transistor run.
  logic [6:0] twin_enables;
  logic       twin_overrun, twin_ready, twin_busy;

  assira_logic logic_raw (
    .clk, .rst_n, .pd, .start, .e1 (10'd0), .d, .sar_valid, .sar_code,
    .code (raw), .code_valid (raw_valid), .overrun (twin_overrun),
    .ready (twin_ready), .busy (twin_busy),
    .samp (twin_enables[6]), .zero (twin_enables[5]), .rst (twin_enables[4]),
    .shrt (twin_enables[3]), .dac (twin_enables[2]), .strb (twin_enables[1]),
    .trk (twin_enables[0])
  );

  // ---------------------------------------------------------------------------
  // Bench SAR
  // ---------------------------------------------------------------------------

  // Stands in for the chip's SAR: it drops SAR_VALID when tracking starts, and
  // returns the quantizer's code a few cycles after the sampling switch opens.
  assira_sar_handshake sar (.clk, .rst_n, .track, .quantized, .sar_valid, .sar_code);

endmodule
