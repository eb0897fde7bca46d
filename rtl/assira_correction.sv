// =============================================================================
// assira_correction.sv    finite-gain correction and output rounding
// =============================================================================

`timescale 1ns/1ps

module assira_correction (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              take,
  input  logic [5:0]        count,
  input  logic signed [9:0] sum,
  input  logic [5:0]        residue,
  input  logic [9:0]        trim,

  output logic              idle,
  output logic [9:0]        code,
  output logic              code_valid
);

  // CODE = round(512 + (32 N + R - 544 - T S / 8192) / (1 - 16.5 T / 131072)),
  // kept exact as floor((1025 Den + 64 Q) / (2 Den)) with Q = 8192 (32 N + R - 544) - T S
  // and Den = 262144 - 33 T. T S takes ten shift-and-add steps and the quotient
  // eleven restoring-division steps.

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  typedef enum logic [2:0] {IDLE, MULTIPLY, LOAD, DIVIDE, DONE} state_t;

  state_t             state;
  logic [3:0]         step;
  logic [9:0]         trim_held;
  logic signed [19:0] product;
  logic signed [19:0] addend;
  logic signed [12:0] base;
  logic signed [31:0] remainder;
  logic [31:0]        divisor;
  logic [10:0]        quotient;
  logic               negative;

  assign idle = (state == IDLE);

  // ---------------------------------------------------------------------------
  // Numerator and denominator
  // ---------------------------------------------------------------------------

  logic [18:0]        denominator;
  logic signed [31:0] numerator;
  logic [31:0]        shifted_divisor;

  assign denominator     = 19'd262144 - ({4'd0, trim_held, 5'd0} + {9'd0, trim_held});
  assign numerator       = 32'sd64 * ((32'(base) <<< 13) - 32'(product))
                         + 32'($signed({13'd0, denominator}) * 32'sd1025);
  assign shifted_divisor = divisor << step;

  // ---------------------------------------------------------------------------
  // Sequencing
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      step       <= '0;
      trim_held  <= '0;
      product    <= '0;
      addend     <= '0;
      base       <= '0;
      remainder  <= '0;
      divisor    <= '0;
      quotient   <= '0;
      negative   <= 1'b0;
      code       <= '0;
      code_valid <= 1'b0;
    end else begin
      code_valid <= 1'b0;

      case (state)
        IDLE: if (take) begin
          state     <= MULTIPLY;
          step      <= '0;
          trim_held <= trim;
          product   <= '0;
          addend    <= 20'(sum);
          base      <= 13'sd32 * $signed({7'd0, count}) + $signed({7'd0, residue}) - 13'sd544;
        end

        MULTIPLY: begin
          if (trim_held[step]) product <= product + addend;
          addend <= addend <<< 1;
          if (step == 4'd9) state <= LOAD;
          else              step  <= step + 4'd1;
        end

        LOAD: begin
          state     <= DIVIDE;
          step      <= 4'd10;
          negative  <= numerator < 0;
          remainder <= numerator;
          divisor   <= {12'd0, denominator, 1'b0};
          quotient  <= '0;
        end

        DIVIDE: begin
          if (!negative && (remainder >= $signed(shifted_divisor))) begin
            remainder      <= remainder - $signed(shifted_divisor);
            quotient[step] <= 1'b1;
          end
          if (step == 4'd0) state <= DONE;
          else              step  <= step - 4'd1;
        end

        DONE: begin
          state      <= IDLE;
          code_valid <= 1'b1;
          if (negative)                code <= 10'd0;
          else if (quotient > 11'd1023) code <= 10'd1023;
          else                         code <= quotient[9:0];
        end
      endcase
    end
  end

endmodule
