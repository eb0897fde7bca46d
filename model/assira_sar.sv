// =============================================================================
// assira_sar.sv    bench SAR: residue quantizer and handshake
// =============================================================================

`timescale 1ns/1ps

// Stands in for the chip's SAR as the transistor benches' quantizer does:
// R = clamp(floor(2^(b-1) vres / VR) + 2^(b-1), 0, 2^b - 1), for six bits
// floor(32 vres / VR) + 32. It drops SAR_VALID when tracking starts and
// returns the code a few cycles after tracking ends.
module assira_sar #(
  parameter int CYCLES       = 4,
  parameter int RESIDUE_BITS = 6
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    track,
  input  real                     vres,
  input  real                     span,

  output logic                    sar_valid,
  output logic [RESIDUE_BITS-1:0] sar_code
);

  localparam real HALF = 2.0 ** (RESIDUE_BITS - 1);
  localparam real TOP  = 2.0 ** RESIDUE_BITS - 1.0;

  function automatic logic [RESIDUE_BITS-1:0] quantize(input real level, input real reference);
    real steps = $floor(HALF * level / reference) + HALF;
    if (steps < 0.0) return '0;
    if (steps > TOP) return '1;
    return RESIDUE_BITS'($rtoi(steps));
  endfunction

  logic [RESIDUE_BITS-1:0] quantized;

  always_comb quantized = quantize(vres, span);

  assira_sar_handshake #(.CYCLES (CYCLES), .RESIDUE_BITS (RESIDUE_BITS)) handshake (
    .clk, .rst_n, .track, .quantized, .sar_valid, .sar_code
  );

endmodule

// The handshake alone, which the co-simulation of the transistor benches
// shares with a quantizer of its own.
module assira_sar_handshake #(
  parameter int CYCLES       = 4,
  parameter int RESIDUE_BITS = 6
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    track,
  input  logic [RESIDUE_BITS-1:0] quantized,

  output logic                    sar_valid,
  output logic [RESIDUE_BITS-1:0] sar_code
);

  logic       track_last;
  logic [3:0] wait_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_last <= 1'b0;
      wait_count <= '0;
      sar_valid  <= 1'b0;
      sar_code   <= '0;
    end else begin
      track_last <= track;
      if (track) begin
        sar_valid  <= 1'b0;
        wait_count <= '0;
      end else if (track_last) begin
        wait_count <= 4'(CYCLES);
      end else if (wait_count == 4'd1) begin
        wait_count <= '0;
        sar_valid  <= 1'b1;
        sar_code   <= quantized;
      end else if (wait_count != 4'd0) begin
        wait_count <= wait_count - 4'd1;
      end
    end
  end

endmodule
