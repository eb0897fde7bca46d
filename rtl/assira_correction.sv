// =============================================================================
// assira_correction.sv    finite-gain correction and output rounding
// =============================================================================

`timescale 1ns/1ps

module assira_correction #(
  parameter int M            = 32,
  parameter int DAC_FREE     = 1,
  parameter int RESIDUE_BITS = 6,
  parameter int COUNT_W      = 6,
  parameter int SUM_W        = 10
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    take,
  input  logic [COUNT_W-1:0]      count,
  input  logic signed [SUM_W-1:0] sum,
  input  logic [RESIDUE_BITS-1:0] residue,
  input  logic [9:0]              trim,

  output logic                    idle,
  output logic [9:0]              code,
  output logic                    code_valid
);

  // CODE = round(512 + (32 N + R - 544 - T S / 8192) / (1 - 16.5 T / 131072)),
  // kept exact as floor((1025 Den + 64 Q) / (2 Den)) with Q = 8192 (32 N + R - 544) - T S
  // and Den = 262144 - 33 T. T S takes ten shift-and-add steps and the quotient
  // eleven restoring-division steps.
  //
  // For M cycles (a power of two), K = M - DAC_FREE + 1 decisions and a
  // residue of b bits, a count is 1024/M LSB, a residue step (1024/M)/2^(b-1)
  // LSB, and CODE = round(512 + (raw - 512 - T S / (256 M)) / (1 - (M + 1) T / 2^18)),
  // with raw - 512 = (1024/M) N + step R - (512/M) K - step 2^(b-1). The
  // constants below give the line above for M = 32, one cycle without DAC
  // and six bits.

  // ---------------------------------------------------------------------------
  // Frame constants
  // ---------------------------------------------------------------------------

  localparam int     M_LOG       = $clog2(M);
  localparam int     LSB_COUNT   = 1024 / M;
  localparam int     LSB_RESIDUE = LSB_COUNT / (2 ** (RESIDUE_BITS - 1));
  localparam int     DECISIONS   = M - DAC_FREE + 1;
  localparam int     OFFSET      = LSB_COUNT / 2 * DECISIONS + LSB_RESIDUE * 2 ** (RESIDUE_BITS - 1);
  localparam int     SUM_MAX     = (M - DAC_FREE) * (M - DAC_FREE + 1) / 2;
  localparam int     PRODUCT_W   = $clog2(1024 * SUM_MAX) + 1;
  localparam int     COUNT_SHIFT = $clog2(LSB_COUNT);
  localparam int     STEP_SHIFT  = $clog2(LSB_RESIDUE);
  localparam longint BASE_MAX    = LSB_COUNT * DECISIONS + LSB_RESIDUE * (2 ** RESIDUE_BITS - 1) - OFFSET;
  localparam longint NUM_MAX     = (64'd1 << (11 - M_LOG)) * ((BASE_MAX << (8 + M_LOG)) + 1023 * SUM_MAX)
                                   + 1025 * (64'd1 << 18);

  // The datapath's widths hold the default frame with room. Another frame
  // must be a power of two of at most 1024 cycles with a whole number of LSB
  // in each residue step, its terms must fit the same widths, and its frame
  // must outlast the SAR and this datapath (about 30 cycles in all).
  if (2 ** M_LOG != M || M > 1024 || LSB_RESIDUE < 1
      || LSB_RESIDUE * 2 ** (RESIDUE_BITS - 1) != LSB_COUNT
      || BASE_MAX >= 4096 || OFFSET >= 4096 || PRODUCT_W > 31
      || NUM_MAX >= 64'd1 << 31) begin : unsupported_frame
    $error("assira_correction: no datapath for this M, cycles without DAC and residue bits");
  end



  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  typedef enum logic [2:0] {IDLE, MULTIPLY, LOAD, DIVIDE, DONE} state_t;

  state_t             state;
  logic [3:0]         step;
  logic [9:0]         trim_held;
  logic signed [PRODUCT_W-1:0] product;
  logic signed [PRODUCT_W-1:0] addend;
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

  assign denominator     = 19'd262144 - ((19'(trim_held) << M_LOG) + 19'(trim_held));
  assign numerator       = (((32'(base) <<< (8 + M_LOG)) - 32'(product)) <<< (11 - M_LOG))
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
          addend    <= PRODUCT_W'(sum);
          base      <= (13'(count) << COUNT_SHIFT) + (13'(residue) << STEP_SHIFT) - 13'(OFFSET);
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
