// =============================================================================
// logic_reset.sv    unknown logic outputs after reset from unknown registers
// =============================================================================

`timescale 1ns/1ps

// One run: the logic with every register unknown, RST_N falling from unknown
// while the inputs are defined and PD is held at PD_IN_RESET, then a wake-up
// and one frame. Every output bit that is ever unknown after RST_N falls is
// marked in unknown.
module logic_reset_run #(
  parameter bit PD_IN_RESET = 1'b1
) (
  input  logic        clk,
  output logic [20:0] unknown,
  output integer      failures,
  output bit          done
);

  logic       rst_n;
  logic       pd        = PD_IN_RESET;
  logic       start     = 1'b0;
  logic [9:0] e1        = 10'd66;
  logic       d         = 1'b0;
  logic       sar_valid = 1'b0;
  logic [5:0] sar_code  = 6'd40;

  logic [9:0] code;
  logic       code_valid, overrun, ready, busy;
  logic       samp, zero, rst, shrt, dac, strb, trk;

  assira_logic dut (.*);

  wire [20:0] outputs = {code, code_valid, overrun, ready, busy,
                         samp, zero, rst, shrt, dac, strb, trk};

  string names [0:20] = '{"trk", "strb", "dac", "shrt", "rst", "zero", "samp", "BUSY", "READY",
                          "OVERRUN", "CODE_VALID", "CODE[0]", "CODE[1]", "CODE[2]", "CODE[3]",
                          "CODE[4]", "CODE[5]", "CODE[6]", "CODE[7]", "CODE[8]", "CODE[9]"};

  string  pd_level = PD_IN_RESET ? "PD high" : "PD low";
  bit     watching = 1'b0;
  integer seed     = PD_IN_RESET ? 77 : 78;

  initial begin
    unknown  = '0;
    failures = 0;
    done     = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Unknown bits
  // ---------------------------------------------------------------------------

  task automatic look();
    for (int bit_index = 0; bit_index <= 20; bit_index++)
      if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("UNKNOWN %s at %0.1f ns with %s in reset", names[bit_index], $realtime, pd_level);
      end
  endtask

  always @(outputs) if (watching) look();
  always @(clk)     if (watching) #1 look();

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s in reset: %s", pd_level, what);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // The decisions are a fixed pseudo-random pattern, driven after each
  // rising edge as the comparator would.
  always @(posedge clk) #3 d = $random(seed);

  initial begin : stimulus
    bit seen;

    #5 rst_n = 1'b0;
    #1 watching = 1'b1;
    look();
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    if (PD_IN_RESET) begin
      repeat (4) @(posedge clk);
      @(negedge clk) pd = 1'b0;
    end

    seen = 1'b0;
    for (int k = 0; k < 20 && !seen; k++) @(posedge clk) #2 seen = ready;
    if (!seen) fail("READY never rose after PD fell");

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    seen = 1'b0;
    for (int k = 0; k < 40 && !seen; k++) @(posedge clk) #2 seen = trk;
    if (!seen) fail("the frame never reached its hold cycle");
    @(negedge trk);

    repeat (2) @(negedge clk);
    sar_valid = 1'b1;
    @(negedge clk) sar_valid = 1'b0;

    seen = 1'b0;
    for (int k = 0; k < 40 && !seen; k++) @(posedge clk) #2 seen = code_valid;
    if (!seen) fail("the frame gave no code");

    repeat (10) @(posedge clk);
    done = 1'b1;
  end

endmodule

module logic_reset;

  logic clk = 1'b0;

  always #50 clk = ~clk;

  logic [20:0] unknown_pd_high, unknown_pd_low, unknown_any;
  integer      failures_pd_high, failures_pd_low;
  bit          done_pd_high, done_pd_low;
  integer      count;

  logic_reset_run #(.PD_IN_RESET (1'b1)) pd_high (
    .clk, .unknown (unknown_pd_high), .failures (failures_pd_high), .done (done_pd_high)
  );

  logic_reset_run #(.PD_IN_RESET (1'b0)) pd_low (
    .clk, .unknown (unknown_pd_low), .failures (failures_pd_low), .done (done_pd_low)
  );

  initial begin
    for (int k = 0; k < 200 && !(done_pd_high && done_pd_low); k++) @(posedge clk);
    if (!(done_pd_high && done_pd_low)) begin
      $display("logic_reset: time-out");
      $finish;
    end

    unknown_any = unknown_pd_high | unknown_pd_low;
    count = 0;
    for (int bit_index = 0; bit_index <= 20; bit_index++) count += unknown_any[bit_index];
    $display("logic_reset: %0d failures, %0d unknown outputs", failures_pd_high + failures_pd_low, count);
    $finish;
  end

endmodule
