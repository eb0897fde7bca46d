// =============================================================================
// assira_transfer.sv    analog model through set transfers
// =============================================================================

`timescale 1ns/1ps

// Run with +params=FILE, +sequence=FILE (for each cycle the sampled input in
// volts and the decision, -1, 0 or 1, where 0 shorts the bottom plates) and
// +out=FILE. The cycles follow a reset cycle as in a frame, with the
// decisions set here in place of the comparator's, as the transfer deck sets
// them. Each line written holds the cycle and the output at the end of its
// phase 1 and of its phase 2.
module assira_transfer;

  logic clk  = 1'b0;
  logic pd   = 1'b1;
  real  vin  = 0.0;
  logic samp = 1'b0;
  logic rst  = 1'b0;
  logic shrt = 1'b0;
  logic dac  = 1'b0;
  logic d;
  real  vres;

  assira_analog analog (
    .clk, .pd, .vin, .samp, .zero (1'b0), .rst, .shrt, .dac, .strb (1'b0), .trk (1'b0), .d, .vres
  );

  always #50 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  real    inputs    [$];
  integer decisions [$];

  task automatic fail(input string why);
    $display("assira_transfer: %s", why);
    $fatal(1);
  endtask

  task automatic read_sequence(input string path);
    integer file, count, decision;
    real    level;

    file = $fopen(path, "r");
    if (file == 0) fail({"cannot open ", path});
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %d\n", level, decision);
      if (count != 2 || decision < -1 || decision > 1) fail({"unreadable line in ", path});
      inputs.push_back(level);
      decisions.push_back(decision);
    end
    $fclose(file);
    if (inputs.size() == 0) fail({"no cycle in ", path});
  endtask

  // ---------------------------------------------------------------------------
  // Cycles
  // ---------------------------------------------------------------------------

  // Levels are set 20 ns into phase 2, for the phase 1 and phase 2 that follow.
  // The model reads the decision at each transfer, so with no strobe the one
  // set here stands.
  initial begin
    string  path;
    integer out_file;
    real    phase1;

    #1;
    if (!$value$plusargs("params=%s", path)) fail("no +params");
    analog.load(path);
    if (!$value$plusargs("sequence=%s", path)) fail("no +sequence");
    read_sequence(path);
    if (!$value$plusargs("out=%s", path)) fail("no +out");
    out_file = $fopen(path, "w");
    if (out_file == 0) fail({"cannot write ", path});

    // power-down release, then the reset cycle
    @(negedge clk);
    #20 pd = 1'b0;
    samp = 1'b1;
    rst  = 1'b1;
    vin  = inputs[0];
    @(negedge clk);

    for (int k = 0; k < inputs.size(); k++) begin
      #20;
      vin      = inputs[k];
      rst      = 1'b0;
      shrt     = decisions[k] == 0;
      dac      = decisions[k] != 0;
      analog.d = decisions[k] > 0;
      @(posedge clk);
      #1 phase1 = analog.vo;
      @(negedge clk);
      #1 $fwrite(out_file, "%0d %.12g %.12g\n", k + 1, phase1, analog.vo);
    end
    $fclose(out_file);
    $finish;
  end

endmodule
