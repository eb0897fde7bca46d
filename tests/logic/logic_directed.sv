// =============================================================================
// logic_directed.sv    directed and random cases of the control and correction logic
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

  // Decision i of the word is D(i). It is driven just after the edge that
  // begins cycle i + 1, where the comparator would decide it.
  task automatic run_frame(input logic [32:1] decisions, input logic [5:0] residue,
                           input logic [9:0] trim, input integer sar_delay,
                           output logic [5:0] frame_count, output logic signed [9:0] frame_sum,
                           output logic [9:0] frame_code);
    e1 = trim;
    d = 1'b0;
    start = 1'b1;
    @(posedge busy);
    start = 1'b0;
    @(posedge clk);
    for (int i = 1; i <= 32; i++) begin
      @(posedge clk);
      #1 d = decisions[i];
    end
    @(negedge busy);
    #1 frame_count = dut.count;
    frame_sum = dut.sum;
    return_code(residue, sar_delay);
    @(posedge code_valid);
    @(negedge clk);
    frame_code = code;
  endtask

  // One rising edge samples START, the one that ends the current cycle.
  task automatic pulse_start();
    #10 start = 1'b1;
    @(posedge clk);
    #10 start = 1'b0;
  endtask

  task automatic known_answer(input string name, input logic [32:1] decisions,
                              input logic [5:0] residue, input logic [9:0] trim,
                              input integer count_expected, input integer sum_expected,
                              input integer code_expected);
    logic [5:0]        frame_count;
    logic signed [9:0] frame_sum;
    logic [9:0]        frame_code;

    run_frame(decisions, residue, trim, 2, frame_count, frame_sum, frame_code);
    check(frame_count == count_expected && frame_sum == sum_expected,
          $sformatf("%s: N = %0d, S = %0d (%0d, %0d expected)", name,
                    frame_count, frame_sum, count_expected, sum_expected));
    check(frame_code == code_expected,
          $sformatf("%s: code %0d (%0d expected)", name, frame_code, code_expected));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  integer            t_release, t_ready, t_busy;
  integer            before_codes, before_overruns;
  integer            seed;
  integer            level;
  integer            sar_delay;
  string             reset_time;
  logic              premise;
  logic [32:1]       decisions;
  logic [5:0]        residue;
  logic [9:0]        trim;
  logic [5:0]        frame_count;
  logic signed [9:0] frame_sum;
  logic [9:0]        frame_code;

  // A frame started by a level START, with the codes and overruns counted so far
  task automatic start_counted_frame();
    before_codes = codes_seen;
    before_overruns = overruns_seen;
    start = 1'b1;
    @(posedge busy);
    start = 1'b0;
  endtask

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
    repeat (5) @(negedge clk) check(rst && samp && !dac, "idle cycles keep the summing nodes reset and sample");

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

    // -------------------------------------------------------------------------
    // Known answers with asymmetric decisions
    // -------------------------------------------------------------------------

    // Hand arithmetic, with b = 32 N + R - 544, E1 = T S / 8192 and the gain
    // divisor 1 - 16.5 T / 131072 (0.991692 at T = 66, 0.871220 at T = 1023).
    // Each line gives the code with S weighted 31 - i, with S weighted 33 - i,
    // and with the gain term's sign flipped.
    //   D(9) low only:    N = 31, S =  450, R = 51, T = 66:   b =  499, E1 =  3.625, 1011.525 -> 1012 (1012, 1011, 1003)
    //   D(9) high only:   N =  1, S = -450, R = 20, T = 66:   b = -492, E1 = -3.625,   19.534 ->   20 (  19,   20,   28)
    //   D(32) low only:   N = 31, S =  496, R =  0, T = 66:   b =  448, E1 =  3.996,  959.724 ->  960 ( 960,  959,  952)
    //   D(32) low only:   N = 31, S =  496, R =  0, T = 1023: b =  448, E1 = 61.939,  955.127 ->  955 ( 959,  951,  854)
    //   D(32) high only:  N =  1, S = -496, R =  5, T = 1023: b = -507, E1 = -61.939,   1.152 ->    1 (   0,    5,  118)
    known_answer("D(9) low, T = 66",    ~32'h0000_0100, 6'd51, 10'd66,   31,  450, 1012);
    known_answer("D(9) high, T = 66",    32'h0000_0100, 6'd20, 10'd66,    1, -450,   20);
    known_answer("D(32) low, T = 66",   ~32'h8000_0000, 6'd0,  10'd66,   31,  496,  960);
    known_answer("D(32) low, T = 1023", ~32'h8000_0000, 6'd0,  10'd1023, 31,  496,  955);
    known_answer("D(32) high, T = 1023", 32'h8000_0000, 6'd5,  10'd1023,  1, -496,    1);

    // -------------------------------------------------------------------------
    // START handshake
    // -------------------------------------------------------------------------

    e1 = 10'd0;
    d  = 1'b0;

    // a START while PD is high is not held
    repeat (2) @(posedge clk);
    #20 pd = 1'b1;
    repeat (3) @(posedge clk);
    pulse_start();
    repeat (2) @(posedge clk);
    #10 pd = 1'b0;
    wait (ready);
    repeat (10) @(posedge clk);
    check(!busy, "a START while PD is high starts no frame");

    // START 60 ns after PD falls, while the synchroniser still clears the frame logic
    before_codes = codes_seen;
    before_overruns = overruns_seen;
    #20 pd = 1'b1;
    repeat (3) @(posedge clk);
    #10 pd = 1'b0;
    t_release = $time;
    #60 start = 1'b1;
    @(posedge clk);
    #1 premise = !dut.sequencer.frame_clear_n;
    #69 start = 1'b0;
    check(premise, "START is sampled inside the synchroniser's clearing window");
    wait (ready);
    t_ready = $time;
    t_busy = 0;
    repeat (20) begin
      @(posedge clk);
      #1 if (busy && t_busy == 0) t_busy = $time - 1;
    end
    if (t_busy == 0) reset_time = "never";
    else             reset_time = $sformatf("%0d ns", t_busy - t_release);
    check(t_busy != 0 && t_ready - t_release <= 900 && t_busy - t_ready == 100 && t_busy - t_release <= 1000,
          $sformatf("the held START begins the frame on the edge after READY (READY %0d ns, reset cycle %s)",
                    t_ready - t_release, reset_time));
    if (t_busy != 0) begin
      @(negedge busy);
      return_code(6'd45, 2);
      @(posedge code_valid);
      @(negedge clk);
      check(code == 10'd13, $sformatf("the held START gives a code (code %0d, 13 expected)", code));
    end
    repeat (40) @(posedge clk);
    check(!busy && codes_seen == before_codes + 1 && overruns_seen == before_overruns,
          "the held START gives exactly one frame");

    // START in cycle 20 is ignored
    start_counted_frame();
    repeat (20) @(posedge clk);
    #1 premise = busy && (dut.cycle == 6'd20);
    pulse_start();
    check(premise, "START raised in cycle 20");
    @(negedge busy);
    return_code(6'd32, 2);
    repeat (60) @(posedge clk);
    check(!busy && codes_seen == before_codes + 1 && overruns_seen == before_overruns,
          "START in cycle 20 gives no second frame and no OVERRUN");

    // START in the hold cycle chains the next frame
    start_counted_frame();
    @(posedge trk);
    #1 premise = busy && (dut.cycle == 6'd33);
    pulse_start();
    #1 check(premise && busy && dut.cycle == 6'd0 && rst,
             "START in cycle 33 is followed at once by the reset cycle");
    return_code(6'd40, 2);
    @(posedge code_valid);
    @(negedge clk);
    check(code == 10'd8, $sformatf("the first of two chained frames gives its code (code %0d, 8 expected)", code));
    @(negedge busy);
    return_code(6'd41, 2);
    @(posedge code_valid);
    @(negedge clk);
    check(code == 10'd9, $sformatf("the chained frame gives its own code (code %0d, 9 expected)", code));
    repeat (2) @(posedge clk);
    check(codes_seen == before_codes + 2 && overruns_seen == before_overruns,
          "two chained frames give two codes and no OVERRUN");

    // -------------------------------------------------------------------------
    // Random frames
    // -------------------------------------------------------------------------

    // Each line is checked against the conversion formula by the test script.
    // The share of positive decisions is drawn per frame to reach both ends of
    // the scale.
    seed = 2718;
    for (int frame = 0; frame < 200; frame++) begin
      level = $unsigned($random(seed)) % 33;
      for (int i = 1; i <= 32; i++) decisions[i] = ($unsigned($random(seed)) % 32) < level;
      residue   = $unsigned($random(seed)) % 64;
      trim      = $unsigned($random(seed)) % 1024;
      sar_delay = 1 + $unsigned($random(seed)) % 4;
      run_frame(decisions, residue, trim, sar_delay, frame_count, frame_sum, frame_code);
      $display("frame %0d decisions %h residue %0d trim %0d count %0d sum %0d code %0d",
               frame, decisions, residue, trim, frame_count, frame_sum, frame_code);
    end

    $display("logic_directed: %0d failures", failures);
    $finish;
  end

  initial begin
    #3000000;
    $display("FAIL time-out");
    $display("logic_directed: 1 failures");
    $finish;
  end

endmodule
