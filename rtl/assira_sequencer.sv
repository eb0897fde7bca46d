// =============================================================================
// assira_sequencer.sv    wake-up, start handshake and frame sequencing
// =============================================================================

`timescale 1ns/1ps

module assira_sequencer #(
  parameter int WAKE_CYCLES = 6,
  parameter int M           = 32,
  parameter int DAC_FREE    = 1,
  parameter int CYCLE_W     = $clog2(M + 2)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       start,

  output logic       ready,
  output logic       busy,
  output logic [CYCLE_W-1:0] cycle,

  output logic       samp,
  output logic       zero,
  output logic       rst,
  output logic       shrt,
  output logic       dac,
  output logic       strb,
  output logic       trk
);

  // ---------------------------------------------------------------------------
  // Power-down synchroniser
  // ---------------------------------------------------------------------------

  // PD sets both stages at once and leaves them through two clock edges, so the
  // frame logic is cleared asynchronously but released on the clock.
  logic [1:0] pd_sync;
  logic       awake_n;
  logic       frame_clear_n;

  assign awake_n = rst_n && !pd;

  always_ff @(posedge clk or negedge awake_n) begin
    if (!awake_n) pd_sync <= 2'b11;
    else          pd_sync <= {pd_sync[0], 1'b0};
  end

  assign frame_clear_n = rst_n && !pd_sync[1];

  // ---------------------------------------------------------------------------
  // Wake counter and start request
  // ---------------------------------------------------------------------------

  logic [2:0] wake_count;
  logic       start_held;
  logic       begin_frame;
  logic       last_cycle;

  assign last_cycle  = busy && (cycle == CYCLE_W'(M + 1));
  assign begin_frame = ready && (start || start_held) && (!busy || last_cycle);

  always_ff @(posedge clk or negedge frame_clear_n) begin
    if (!frame_clear_n) begin
      wake_count <= '0;
      ready      <= 1'b0;
    end else if (!ready) begin
      wake_count <= wake_count + 3'd1;
      ready      <= (wake_count == 3'(WAKE_CYCLES - 1));
    end
  end

  // A start seen before READY waits for it; one seen during a frame is dropped.
  // The request is cleared by PD itself rather than by the synchroniser, so a
  // START inside the clearing window is kept. Its clear is released without
  // synchronisation, which is safe because it is read only once READY is high,
  // at least WAKE_CYCLES edges later.
  always_ff @(posedge clk or negedge awake_n) begin
    if (!awake_n)             start_held <= 1'b0;
    else if (begin_frame)     start_held <= 1'b0;
    else if (start && !ready) start_held <= 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Frame counter
  // ---------------------------------------------------------------------------

  logic       busy_next;
  logic [CYCLE_W-1:0] cycle_next;

  always_comb begin
    busy_next  = busy;
    cycle_next = cycle;
    if (begin_frame) begin
      busy_next  = 1'b1;
      cycle_next = '0;
    end else if (last_cycle) begin
      busy_next  = 1'b0;
      cycle_next = '0;
    end else if (busy) begin
      cycle_next = cycle + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge frame_clear_n) begin
    if (!frame_clear_n) begin
      busy  <= 1'b0;
      cycle <= '0;
    end else begin
      busy  <= busy_next;
      cycle <= cycle_next;
    end
  end

  // ---------------------------------------------------------------------------
  // Switch enables
  // ---------------------------------------------------------------------------

  // Each level changes half a cycle before the phase that uses it, and the
  // clock generator latches it in the opposite phase. Phase-2 levels change on
  // the rising edge and serve that cycle; phase-1 levels change on the falling
  // edge and serve phase 1 of the next cycle.
  //
  // C1 samples the input in every phase 1 while awake except the hold
  // cycle's, also while waiting for START, and the reset discards that charge.
  // The first sampling after power-down moves the bottom plates from VSSA and
  // kicks VCMI, so it must happen during the wake-up count, not in cycle 1.
  always_ff @(posedge clk or negedge frame_clear_n) begin
    if (!frame_clear_n) begin
      rst  <= 1'b1;
      shrt <= 1'b0;
      dac  <= 1'b0;
      trk  <= 1'b0;
    end else begin
      rst  <= !busy_next || (cycle_next == '0);
      shrt <= busy_next && (cycle_next != '0) && (cycle_next <= CYCLE_W'(DAC_FREE));
      dac  <= busy_next && (cycle_next >= CYCLE_W'(DAC_FREE + 1));
      trk  <= busy_next && (cycle_next == CYCLE_W'(M + 1));
    end
  end

  always_ff @(negedge clk or negedge frame_clear_n) begin
    if (!frame_clear_n) begin
      samp <= 1'b0;
      zero <= 1'b0;
      strb <= 1'b0;
    end else begin
      samp <= !(busy && (cycle == CYCLE_W'(M)));
      zero <= busy && (cycle == CYCLE_W'(M));
      strb <= busy && (cycle >= CYCLE_W'(DAC_FREE)) && (cycle <= CYCLE_W'(M));
    end
  end

endmodule
