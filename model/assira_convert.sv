// =============================================================================
// assira_convert.sv    model conversions of a list of inputs
// =============================================================================

`timescale 1ns/1ps

// Run with +params=FILE (the corner's parameters, a name and a value on each
// line), +inputs=FILE (one differential input in volts on each line), +trim=T
// and +out=FILE. The inputs are converted back to back from one power-down
// release, and each code is written with its input, N, S and R.
module assira_convert #(
  parameter int M            = 32,
  parameter int DAC_FREE     = 1,
  parameter int RESIDUE_BITS = 6
);

  localparam int POLY_ORDER = 5;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd    = 1'b1;
  logic       start = 1'b0;
  logic [9:0] e1    = '0;
  real        vin   = 0.0;

  logic [9:0] code;
  logic       code_valid, overrun, ready, busy;

  assira_model #(.M (M), .DAC_FREE (DAC_FREE), .RESIDUE_BITS (RESIDUE_BITS)) dut (.*);

  always #50 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Parameters and inputs
  // ---------------------------------------------------------------------------

  real    inputs [$];
  integer out_file;
  integer trim;

  task automatic fail(input string why);
    $display("assira_convert: %s", why);
    $fatal(1);
  endtask

  task automatic read_inputs(input string path);
    integer file, count;
    real    value;

    file = $fopen(path, "r");
    if (file == 0) fail({"cannot open ", path});
    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", value);
      if (count != 1) fail({"unreadable line in ", path});
      inputs.push_back(value);
    end
    $fclose(file);
    if (inputs.size() == 0) fail({"no input in ", path});
  endtask

  // ---------------------------------------------------------------------------
  // Conversions
  // ---------------------------------------------------------------------------

  // Each input is applied as the hold cycle of the frame before begins, after
  // its last sample; START stays high, so the frames follow back to back.
  real    pending [$];
  integer written = 0;
  integer planned;

  always @(posedge clk) begin
    if (busy && dut.logic_core.cycle == M + 1 && inputs.size() > 0) begin
      vin = inputs.pop_front();
      pending.push_back(vin);
      if (inputs.size() == 0) start <= 1'b0;
    end
  end

  always @(posedge clk) begin
    if (dut.logic_core.result.take) begin
      $fwrite(out_file, "%.9g %0d %0d %0d",
              pending[0], dut.logic_core.result.count, dut.logic_core.result.sum,
              dut.logic_core.result.residue);
    end
    if (code_valid) begin
      $fwrite(out_file, " %0d\n", code);
      void'(pending.pop_front());
      written++;
    end
    if (overrun) fail("a result was lost");
  end

  initial begin
    string path;

    // The analog model clears its curve at time 0, so its parameters are set
    // after that and well before the first clock edge.
    #1;
    if (!$value$plusargs("params=%s", path)) fail("no +params");
    dut.analog.load(path);
    if (!$value$plusargs("inputs=%s", path)) fail("no +inputs");
    read_inputs(path);
    planned = inputs.size();
    if (!$value$plusargs("trim=%d", trim)) fail("no +trim");
    if (trim < 0 || trim > 1023) fail("trim outside 0 to 1023");
    e1 = 10'(trim);
    if (!$value$plusargs("out=%s", path)) fail("no +out");
    out_file = $fopen(path, "w");
    if (out_file == 0) fail({"cannot write ", path});

    vin = inputs.pop_front();
    pending.push_back(vin);
    #119 rst_n = 1'b1;
    #80  pd    = 1'b0;
    start = 1'b1;

    wait (written == planned);
    $fclose(out_file);
    $finish;
  end

  // A frame takes M + 2 cycles and its code follows within the next.
  initial begin
    #(100.0 * (M + 2) * 1.5 * 1024 * 64);
    fail("the conversions did not end");
  end

endmodule
