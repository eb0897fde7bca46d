// =============================================================================
// logic_directed.sv    directed cases of the control and correction logic
// =============================================================================

`timescale 1ns/1ps

module logic_directed;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  logic       start = 1'b0;
  logic [9:0] e1 = 10'd0;
  logic       d = 1'b0;
  logic       sar_valid = 1'b0;
  logic [5:0] sar_code = 6'd0;

  logic [9:0] code;
  logic       code_valid, overrun, ready, busy;
  logic       samp, zero, rst, shrt, dac, strb, trk;

  assira_logic dut (.*);

  always #50 clk = ~clk;

  integer failures = 0;
  integer codes_seen = 0;
  integer overruns_seen = 0;
  logic [9:0] last_code;

  always @(posedge clk) begin
    if (code_valid) begin
      codes_seen <= codes_seen + 1;
      last_code  <= code;
    end
    if (overrun) overruns_seen <= overruns_seen + 1;
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL %s", what);
    end else begin
      $display("pass %s", what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  task automatic wake_up();
    pd = 1'b0;
    wait (ready);
    @(negedge clk);
  endtask

  task automatic one_frame_all(input logic level);
    start = 1'b1;
    @(posedge busy);
    start = 1'b0;
    d = level;
    @(negedge busy);
  endtask

  task automatic return_code(input logic [5:0] value, input integer delay_cycles);
    repeat (delay_cycles) @(posedge clk);
    #1 sar_code = value;
    sar_valid = 1'b1;
    @(posedge clk);
    #1 sar_valid = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  integer t_release, t_ready;
  integer before_codes, before_overruns;

  initial begin
    #120 rst_n = 1'b1;

    // wake-up time from a release just after a clock edge
    @(posedge clk);
    #1 pd = 1'b0;
    t_release = $time;
    wait (ready);
    t_ready = $time;
    check((t_ready - t_release) > 690 && (t_ready - t_release) <= 800, "READY 0.7 to 0.8 us after PD falls");

    // idle: the reset enable stays on every cycle
    repeat (5) @(negedge clk) check(rst && !samp && !dac, "idle cycles keep the summing nodes reset");

    // Known answer with T = 66: decisions 1 to 16 positive and 17 to 32 negative
    // give N = 16 and S = 256, so E1 = 66 * 256 / 8192 = 2.06 LSB; with R = 32
    // the raw code is 512 and the corrected one round(512 - 2.06 / 0.99169) = 510.
    // A wrong sign gives 514 and a doubled trim 508.
    e1 = 10'd66;
    start = 1'b1;
    @(posedge busy);
    start = 1'b0;
    d = 1'b1;
    repeat (18) @(posedge clk);
    d = 1'b0;
    @(negedge busy);
    return_code(6'd32, 3);
    @(posedge code_valid);
    @(negedge clk);
    check(code == 10'd510, $sformatf("known answer N = 16, S = 256, T = 66 (code %0d, 510 expected)", code));

    // all-negative frame with T = 0 gives the raw code 0 + R - 32
    e1 = 10'd0;
    one_frame_all(1'b0);
    return_code(6'd40, 2);
    @(posedge code_valid);
    @(negedge clk);
    check(code == 10'd8, $sformatf("raw code of N = 0, R = 40 (code %0d, 8 expected)", code));

    // power-down after the hold cycle keeps the waiting result
    start = 1'b1;
    @(posedge busy);
    start = 1'b0;
    d = 1'b1;
    @(negedge busy);
    #7 pd = 1'b1;
    #0.1 check(!ready, "PD clears READY at once");
    return_code(6'd32, 4);
    @(posedge code_valid);
    @(negedge clk);
    check(code == 10'd1023, "a finished frame's code arrives after power-down (clamped 1024)");
    pd = 1'b0;
    wait (ready);

    // power-down in cycle 20 aborts the frame without a code
    begin
      before_codes = codes_seen;
      start = 1'b1;
      @(posedge busy);
      start = 1'b0;
      repeat (20) @(posedge clk);
      #3 pd = 1'b1;
      #1 check(!busy && !ready, "PD in cycle 20 ends the frame");
      repeat (60) @(posedge clk);
      check(codes_seen == before_codes, "an aborted frame gives no code");
      check(!trk, "an aborted frame never tracks");
      pd = 1'b0;
      wait (ready);
    end

    // A SAR code that misses the next hold cycle is dropped with OVERRUN. The
    // late SAR_VALID rises during that hold cycle and stays high past it, so it
    // must not count for the new frame, which waits for a fresh rising edge.
    before_codes = codes_seen;
    before_overruns = overruns_seen;
    d = 1'b1;
    start = 1'b1;
    @(posedge busy);
    @(negedge trk);
    @(posedge trk);
    #10 start = 1'b0;
    sar_code = 6'd0;
    sar_valid = 1'b1;
    repeat (4) @(posedge clk);
    #1 sar_valid = 1'b0;
    check(overruns_seen == before_overruns + 1, "OVERRUN when the next hold cycle comes first");
    repeat (40) @(posedge clk);
    check(codes_seen == before_codes, "a late SAR_VALID is not combined with the next count");
    return_code(6'd32, 1);
    repeat (30) @(posedge clk);
    check(codes_seen == before_codes + 1, "the next frame's own SAR_VALID gives its code");

    $display("logic_directed: %0d failures", failures);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL time-out");
    $display("logic_directed: 1 failures");
    $finish;
  end

endmodule
