// =============================================================================
// assira_sar.sv    bench SAR: residue quantizer and handshake
// =============================================================================

`timescale 1ns/1ps

// Stands in for the chip's 6-bit SAR as the transistor benches' quantizer
// does: R = clamp(floor(32 vres / VR) + 32, 0, 63). It drops SAR_VALID when
// tracking starts and returns the code a few cycles after tracking ends.
module assira_sar #(
  parameter int CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       track,
  input  real        vres,
  input  real        span,

  output logic       sar_valid,
  output logic [5:0] sar_code
);

  function automatic logic [5:0] quantize(input real level, input real reference);
    real steps = $floor(32.0 * level / reference) + 32.0;
    if (steps < 0.0)  return 6'd0;
    if (steps > 63.0) return 6'd63;
    return 6'($rtoi(steps));
  endfunction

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
        sar_code   <= quantize(vres, span);
      end else if (wait_count != 4'd0) begin
        wait_count <= wait_count - 4'd1;
      end
    end
  end

endmodule
