// =============================================================================
// logic_bench.sv    self-checking logic bench around the converter model
// =============================================================================

`timescale 1ns/1ps

module logic_bench;

  // ---------------------------------------------------------------------------
  // Converter under test
  // ---------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd    = 1'b1;
  logic       start = 1'b0;
  logic [9:0] e1    = '0;
  real        vin   = 0.0;

  logic       d;
  real        vres;
  logic       samp, zero, rst, shrt, dac, strb, trk;
  logic [9:0] code;
  logic       code_valid, overrun, ready, busy;

  // The bench drives SAR_VALID and SAR_CODE itself, or hands them to the
  // bench SAR where a case needs an ordinary one.
  logic       model_sar       = 1'b0;
  logic       sar_valid_bench = 1'b0;
  logic [5:0] sar_code_bench  = '0;
  logic       sar_valid_model;
  logic [5:0] sar_code_model;
  logic       sar_valid;
  logic [5:0] sar_code;

  assign sar_valid = model_sar ? sar_valid_model : sar_valid_bench;
  assign sar_code  = model_sar ? sar_code_model  : sar_code_bench;

  assira_analog analog (
    .clk, .pd, .vin, .samp, .zero, .rst, .shrt, .dac, .strb, .trk, .d, .vres
  );

  assira_logic dut (
    .clk, .rst_n, .pd, .start, .e1, .d, .sar_valid, .sar_code,
    .code, .code_valid, .overrun, .ready, .busy,
    .samp, .zero, .rst, .shrt, .dac, .strb, .trk
  );

  assira_sar sar (
    .clk, .rst_n, .track (trk), .vres, .span (analog.span),
    .sar_valid (sar_valid_model), .sar_code (sar_code_model)
  );

  always #50 clk = ~clk;

  localparam int EDGE_LIMIT = 400000;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  integer checks        = 0;
  integer failures      = 0;
  string  case_name     = "power-on";
  integer case_checks   = 0;
  integer case_failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    case_checks++;
    if (!condition) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
  endtask

  task automatic end_case();
    $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
  endtask

  // ---------------------------------------------------------------------------
  // Conversion formula and quantizers
  // ---------------------------------------------------------------------------

  // CODE = round(512 + 32 Q / Den) with Q = 8192 (32 N + R - 544) - T S and
  // Den = 262144 - 33 T, which is floor((1025 Den + 64 Q) / (2 Den)). Den is
  // positive for every T, so a negative numerator means a code below 0.
  function automatic integer formula(input integer count, input integer sum,
                                     input integer residue, input integer trim);
    longint wide_trim, quotient, denominator, numerator, value;
    wide_trim   = trim;
    quotient    = 64'sd8192 * (32 * count + residue - 544) - wide_trim * sum;
    denominator = 262144 - 33 * wide_trim;
    numerator   = 1025 * denominator + 64 * quotient;
    if (numerator < 0) return 0;
    value = numerator / (2 * denominator);
    return (value > 1023) ? 1023 : integer'(value);
  endfunction

  function automatic integer quantize(input real level);
    real steps;
    steps = $floor(32.0 * level / analog.span) + 32.0;
    if (steps < 0.0)  return 0;
    if (steps > 63.0) return 63;
    return $rtoi(steps);
  endfunction

  function automatic integer ideal_code(input real level);
    real steps;
    steps = $floor(512.0 * level / analog.span + 512.0);
    if (steps < 0.0)    return 0;
    if (steps > 1023.0) return 1023;
    return $rtoi(steps);
  endfunction

  // ---------------------------------------------------------------------------
  // SAR responses planned by the cases
  // ---------------------------------------------------------------------------

  // Each entry raises SAR_VALID at the falling edge before the rising edge
  // given, with its code, for the number of rising edges given.
  integer edges = 0;
  integer plan_edge  [$];
  integer plan_code  [$];
  integer plan_width [$];
  integer pulse_left = 0;

  task automatic plan_pulse(input integer at_edge, input integer value, input integer width);
    plan_edge.push_back(at_edge);
    plan_code.push_back(value);
    plan_width.push_back(width);
  endtask

  always @(negedge clk) begin
    if (pulse_left > 0) begin
      pulse_left--;
      if (pulse_left == 0) sar_valid_bench = 1'b0;
    end
    while (plan_edge.size() > 0 && plan_edge[0] <= edges) begin
      check(1'b0, $sformatf("bench: SAR pulse planned for past edge %0d", plan_edge[0]));
      void'(plan_edge.pop_front());
      void'(plan_code.pop_front());
      void'(plan_width.pop_front());
    end
    if (plan_edge.size() > 0 && plan_edge[0] == edges + 1) begin
      sar_code_bench  = 6'(plan_code.pop_front());
      pulse_left      = plan_width.pop_front();
      sar_valid_bench = 1'b1;
      void'(plan_edge.pop_front());
    end
  end

  // Automatic responses: the bench quantizes the held residue itself and
  // answers a fixed or a drawn number of edges after the hold cycle.
  bit     sar_auto  = 1'b0;
  integer sar_delay = 3;
  integer sar_seed  = 1913;

  // ---------------------------------------------------------------------------
  // Frame view of the bench
  // ---------------------------------------------------------------------------

  // The bench follows the frame from BUSY alone: 34 cycles from the edge
  // at which BUSY rises, or from the end of a hold cycle with BUSY still high.
  bit     active          = 1'b0;
  integer position        = 0;
  bit     decisions [1:32];
  real    frame_input     = 0.0;
  integer frames_begun    = 0;
  integer frames_finished = 0;
  integer frames_aborted  = 0;
  integer begin_edge      = -1;
  integer finish_edge     = -1;
  integer last_count      = 0;
  integer last_sum        = 0;
  integer last_residue    = 0;

  // The result register as the bench expects it to behave
  bit     waiting         = 1'b0;
  integer waiting_count, waiting_sum;
  real    waiting_input;
  bit     compare_ideal   = 1'b0;
  integer expected_codes [$];
  integer expected_ideal [$];
  integer expected_overruns = 0;

  integer codes_seen    = 0;
  integer overruns_seen = 0;
  integer last_code     = -1;
  integer trk_rises     = 0;
  logic   code_valid_last = 1'b0;
  logic   overrun_last    = 1'b0;
  logic   sar_valid_last  = 1'b0;

  // Enables against the frame table: state 0 to 33 is the frame's cycle,
  // 34 an idle cycle with READY high.
  localparam int IDLE = 34;
  integer enable_seen [0:IDLE][0:6];
  string  enable_names [0:6] = '{"samp in phase 1", "zero in phase 1", "strb in phase 1",
                                 "rst in phase 2", "shrt in phase 2", "dac in phase 2", "trk in phase 2"};
  integer enable_miss [0:IDLE][0:6];

  initial
    for (int state = 0; state <= IDLE; state++)
      for (int signal = 0; signal <= 6; signal++) begin
        enable_seen[state][signal] = 0;
        enable_miss[state][signal] = 0;
      end

  task automatic note_enable(input integer state, input integer signal, input bit agrees);
    enable_seen[state][signal]++;
    if (!agrees) enable_miss[state][signal]++;
  endtask

  integer ready_edge_seen = -1;
  real    ready_time_seen = 0.0;
  real    busy_time_seen  = 0.0;

  always @(posedge trk) trk_rises++;

  always @(posedge ready) begin
    ready_edge_seen = edges;
    ready_time_seen = $realtime;
  end

  always @(posedge busy) busy_time_seen = $realtime;

  always @(negedge clk) begin
    if (active && position >= 2 && position <= 33) decisions[position - 1] = d;
    if (active && position == 1) frame_input = vin;
  end

  // RST_N drops every result, including one the datapath is working on.
  always @(negedge rst_n) begin
    waiting = 1'b0;
    expected_codes.delete();
    expected_ideal.delete();
    expected_overruns = 0;
  end

  always @(posedge clk) begin : frame_view
    bit     rise, hold_begins, finished, idle_before;
    logic   phase1_samp, phase1_zero, phase1_strb;
    integer state, delay, width, count, sum;

    // Values before the edge: the outputs of the cycle that ends here and
    // the phase-1 enables of the cycle that begins.
    edges++;
    phase1_samp = samp;
    phase1_zero = zero;
    phase1_strb = strb;
    idle_before = !active && ready && !pd && rst_n;

    if (code_valid) begin
      codes_seen++;
      last_code = code;
      check(!code_valid_last, "CODE_VALID high for more than one cycle");
      if (expected_codes.size() == 0) begin
        check(1'b0, $sformatf("CODE_VALID with code %0d where no code is due", code));
      end else begin
        check(code == expected_codes[0],
              $sformatf("code %0d, the formula gives %0d", code, expected_codes[0]));
        if (expected_ideal[0] >= 0)
          check(code == expected_ideal[0],
                $sformatf("raw code %0d, floor(512 vin/VR + 512) = %0d", code, expected_ideal[0]));
        void'(expected_codes.pop_front());
        void'(expected_ideal.pop_front());
      end
    end
    code_valid_last = code_valid;

    if (overrun && !overrun_last) begin
      overruns_seen++;
      if (expected_overruns == 0) check(1'b0, "OVERRUN where no result is lost");
      else                        expected_overruns--;
    end
    overrun_last = overrun;

    rise           = sar_valid && !sar_valid_last;
    sar_valid_last = sar_valid;

    // Frame and result register. A SAR_VALID first seen on the edge at which
    // the next frame enters its hold cycle counts as too late; no case plans
    // one there.
    hold_begins = active && busy && position == 32;
    finished    = active && busy && position == 33;

    if (active && !busy) begin
      active = 1'b0;
      frames_aborted++;
    end

    if (hold_begins && waiting) begin
      waiting = 1'b0;
      expected_overruns++;
    end else if (rise && waiting) begin
      waiting = 1'b0;
      expected_codes.push_back(formula(waiting_count, waiting_sum, sar_code, e1));
      expected_ideal.push_back((compare_ideal && e1 == 0) ? ideal_code(waiting_input) : -1);
    end

    if (finished) begin
      count = 0;
      sum   = 0;
      for (int i = 1; i <= 32; i++) begin
        count += decisions[i];
        sum   += (32 - i) * (decisions[i] ? 1 : -1);
      end
      active        = 1'b0;
      finish_edge   = edges;
      last_count    = count;
      last_sum      = sum;
      waiting       = 1'b1;
      waiting_count = count;
      waiting_sum   = sum;
      waiting_input = frame_input;
      frames_finished++;
    end else if (active) begin
      position++;
    end

    // Values after the edge
    #1;
    if (finished) begin
      last_residue = quantize(vres);
      if (sar_auto) begin
        delay = sar_delay;
        width = 1;
        if (delay < 0) begin
          delay = 1 + $unsigned($random(sar_seed)) % 32;
          width = 1 + $unsigned($random(sar_seed)) % 2;
        end
        plan_pulse(finish_edge + delay, last_residue, width);
      end
    end
    if (busy && !active) begin
      active     = 1'b1;
      position   = 0;
      begin_edge = edges;
      frames_begun++;
    end

    state = -1;
    if (active)                                    state = position;
    else if (idle_before && ready && !pd && rst_n) state = IDLE;
    if (state >= 0) begin
      note_enable(state, 0, phase1_samp == (state <= 32 || state == IDLE));
      note_enable(state, 1, phase1_zero == (state == 33));
      note_enable(state, 2, phase1_strb == (state >= 2 && state <= 33));
      note_enable(state, 3, rst  == (state == 0 || state == IDLE));
      note_enable(state, 4, shrt == (state == 1));
      note_enable(state, 5, dac  == (state >= 2 && state <= 33));
      note_enable(state, 6, trk  == (state == 33));
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  // Every task below returns 2 ns after a rising edge unless it says otherwise.
  task automatic next_edges(input integer count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  // START high across exactly the next rising edge after a falling one
  task automatic start_across_next_edge();
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    #2 start = 1'b0;
  endtask

  task automatic wait_cycle(input integer cycle);
    bit reached;
    reached = 1'b0;
    for (int k = 0; k < 100 && !reached; k++) begin
      @(posedge clk);
      #2 reached = active && position == cycle;
    end
    check(reached, $sformatf("cycle %0d of a frame never came", cycle));
  endtask

  task automatic wait_finish();
    integer count_then;
    count_then = frames_finished;
    for (int k = 0; k < 100 && frames_finished == count_then; k++) next_edges(1);
    check(frames_finished > count_then, "a frame did not reach the end of its hold cycle");
  endtask

  task automatic wait_code();
    integer count_then;
    count_then = codes_seen;
    for (int k = 0; k < 200 && codes_seen == count_then; k++) next_edges(1);
    check(codes_seen > count_then, "a code never came");
  endtask

  // The times are those of the rising edges of READY and BUSY themselves.
  task automatic wait_ready(output real at);
    for (int k = 0; k < 30 && !ready; k++) next_edges(1);
    check(ready, "READY never rose");
    at = ready_time_seen;
  endtask

  task automatic wait_busy(output real at);
    for (int k = 0; k < 30 && !busy; k++) next_edges(1);
    check(busy, "BUSY never rose");
    at = busy_time_seen;
  endtask

  task automatic wake();
    real at;
    pd = 1'b0;
    wait_ready(at);
    next_edges(1);
  endtask

  // No frame, result or planned SAR pulse left, and every due output seen
  task automatic settle();
    for (int k = 0; k < 200; k++) begin
      if (!active && !busy && !waiting && expected_codes.size() == 0 &&
          plan_edge.size() == 0 && pulse_left == 0) break;
      next_edges(1);
    end
    next_edges(3);
    check(!active && !busy, "a frame is still running");
    check(!waiting, "a finished frame was never given its SAR code");
    check(expected_codes.size() == 0,
          $sformatf("%0d due code(s) never came", expected_codes.size()));
    check(expected_overruns == 0,
          $sformatf("%0d due OVERRUN(s) never came", expected_overruns));
    expected_codes.delete();
    expected_ideal.delete();
    expected_overruns = 0;
    waiting = 1'b0;
  endtask

  // One frame from idle, returning in its cycle 0
  task automatic launch(input real level, input integer trim);
    integer count_then;
    count_then = frames_begun;
    vin = level;
    e1  = 10'(trim);
    start_across_next_edge();
    check(frames_begun == count_then + 1 && active && position == 0,
          "START with READY high did not begin the reset cycle on the next edge");
  endtask

  // Two chained frames from idle at T = 0, returning in the second one's
  // cycle 0 with START low again
  task automatic launch_pair(input real first, input real second);
    vin = first;
    e1  = '0;
    @(negedge clk) start = 1'b1;
    wait_cycle(33);
    vin = second;
    wait_finish();
    @(negedge clk) start = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Reset state
  // ---------------------------------------------------------------------------

  logic [20:0] reset_state;

  function automatic logic [20:0] outputs_now();
    return {code, code_valid, overrun, ready, busy, samp, zero, rst, shrt, dac, strb, trk};
  endfunction

  task automatic check_reset_state(input string when);
    logic [20:0] now;
    now = outputs_now();
    check(now === reset_state,
          $sformatf("%s: outputs %b against the reset state %b (CODE, CODE_VALID, OVERRUN, READY, BUSY, samp, zero, rst, shrt, dac, strb, trk)",
                    when, now, reset_state));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // Known answers of the ideal model, worked from the frame: vin, N, S, R,
  // then CODE at T = 0 and at T = 1023, where the gain divisor is
  // 1 - 16.5 * 1023 / 131072 = 0.871220 and E1 = 1023 S / 8192.
  //   -0.3991 V:  N =  0, S = -496, R = 33:    1, 512 + (-511 + 61.939) / 0.871220 =   -3.4 ->    0
  //   -0.3713 V:  N =  1, S = -460, R = 36:   36, 512 + (-476 + 57.444) / 0.871220 =   31.6 ->   32
  //   -0.1234 V:  N = 11, S = -154, R = 34:  354, 512 + (-158 + 19.231) / 0.871220 =  352.7 ->  353
  //   +0.2345 V:  N = 25, S =  292, R = 44:  812, 512 + ( 300 - 36.464) / 0.871220 =  814.5 ->  814
  //   +0.3877 V:  N = 32, S =  496, R = 16: 1008, 512 + ( 496 - 61.939) / 0.871220 = 1010.2 -> 1010
  //   +0.3986 V:  N = 32, S =  496, R = 30: 1022, 512 + ( 510 - 61.939) / 0.871220 = 1026.3 -> 1023
  localparam int KNOWN = 6;
  real    known_input   [0:KNOWN-1] = '{-0.3991, -0.3713, -0.1234, 0.2345, 0.3877, 0.3986};
  integer known_count   [0:KNOWN-1] = '{0, 1, 11, 25, 32, 32};
  integer known_sum     [0:KNOWN-1] = '{-496, -460, -154, 292, 496, 496};
  integer known_residue [0:KNOWN-1] = '{33, 36, 34, 44, 16, 30};
  integer known_raw     [0:KNOWN-1] = '{1, 36, 354, 812, 1008, 1022};
  integer known_trimmed [0:KNOWN-1] = '{0, 32, 353, 814, 1010, 1023};

  // Inputs of the cases that need one clean conversion
  localparam real PLAIN = 0.0123;
  localparam real OTHER = -0.1234;

  integer before_codes, before_overruns, before_begun, before_aborted, before_finished, before_trk;
  integer residue_first, ready_edge, fall_edge, releases;
  real    t_fall, t_ready, t_busy, latest_ready, earliest_ready, latest_busy;
  real    level, offset;
  string  where;

  task automatic mark();
    before_codes    = codes_seen;
    before_overruns = overruns_seen;
    before_begun    = frames_begun;
    before_aborted  = frames_aborted;
    before_finished = frames_finished;
    before_trk      = trk_rises;
  endtask

  // A clean conversion of PLAIN at T = 0 with the bench SAR, which must give
  // the ideal raw code
  task automatic clean_conversion(input string after);
    integer codes;
    codes         = codes_seen;
    model_sar     = 1'b0;
    sar_auto      = 1'b1;
    sar_delay     = 3;
    compare_ideal = 1'b1;
    launch(PLAIN, 0);
    settle();
    check(codes_seen == codes + 1 && last_code == ideal_code(PLAIN),
          $sformatf("the conversion after %s gave code %0d (%0d expected)", after, last_code,
                    ideal_code(PLAIN)));
    sar_auto      = 1'b0;
    compare_ideal = 1'b0;
  endtask

  initial begin : cases

    // -------------------------------------------------------------------------
    // Power-on reset
    // -------------------------------------------------------------------------

    // RST_N falls before the first clock edge, so the reset state is the
    // asynchronous one.
    #5 rst_n = 1'b0;
    #5 reset_state = outputs_now();
    check(!$isunknown(reset_state), $sformatf("reset state %b holds unknown bits", reset_state));
    check({reset_state[10:9], reset_state[8:7], reset_state[5], reset_state[3:0]} == '0,
          "CODE_VALID, OVERRUN, READY, BUSY, zero, shrt, dac, strb and trk must be low in reset");
    check(reset_state[4], "the integrator reset enable must be high in reset");
    #110 rst_n = 1'b1;
    next_edges(2);
    wake();
    end_case();

    // -------------------------------------------------------------------------
    // Known answers at T = 0 and T = 1023
    // -------------------------------------------------------------------------

    begin_case("known answers");
    sar_auto  = 1'b1;
    sar_delay = 3;
    for (int trim = 0; trim <= 1023; trim += 1023)
      for (int k = 0; k < KNOWN; k++) begin
        launch(known_input[k], trim);
        wait_finish();
        check(last_count == known_count[k] && last_sum == known_sum[k] &&
              last_residue == known_residue[k],
              $sformatf("%.4f V: N = %0d, S = %0d, R = %0d (%0d, %0d, %0d expected)",
                        known_input[k], last_count, last_sum, last_residue,
                        known_count[k], known_sum[k], known_residue[k]));
        wait_code();
        check(last_code == (trim == 0 ? known_raw[k] : known_trimmed[k]),
              $sformatf("%.4f V at T = %0d: code %0d (%0d expected)", known_input[k], trim,
                        last_code, trim == 0 ? known_raw[k] : known_trimmed[k]));
        settle();
      end
    sar_auto = 1'b0;
    end_case();

    // -------------------------------------------------------------------------
    // SAR_VALID late
    // -------------------------------------------------------------------------

    // The first frame's code comes while the chained frame runs, up to the
    // edge at which that frame enters cycle 32.
    begin_case("SAR_VALID late");
    compare_ideal = 1'b1;
    for (int late = 20; late <= 32; late += 12) begin
      mark();
      launch_pair(PLAIN, OTHER);
      plan_pulse(finish_edge + late, last_residue, 1);
      wait_finish();
      plan_pulse(finish_edge + 3, last_residue, 1);
      settle();
      check(codes_seen == before_codes + 2 && overruns_seen == before_overruns,
            $sformatf("SAR_VALID %0d edges after the hold cycle: %0d codes and %0d OVERRUN (2 and 0 expected)",
                      late, codes_seen - before_codes, overruns_seen - before_overruns));
    end

    // With no next frame, a code may wait for its SAR_VALID indefinitely.
    mark();
    launch(OTHER, 0);
    wait_finish();
    plan_pulse(finish_edge + 150, last_residue, 1);
    settle();
    check(codes_seen == before_codes + 1 && last_code == ideal_code(OTHER),
          $sformatf("SAR_VALID 150 edges late while idle: code %0d (%0d expected)", last_code,
                    ideal_code(OTHER)));
    compare_ideal = 1'b0;
    end_case();

    // -------------------------------------------------------------------------
    // SAR_VALID early
    // -------------------------------------------------------------------------

    // A pulse with a wrong code before the hold cycle ends must not be taken
    // for the frame, and one that rises early and stays high must not be
    // taken either: the frame waits for a fresh rising edge.
    begin_case("SAR_VALID early");
    compare_ideal = 1'b1;
    for (int variant = 0; variant < 4; variant++) begin
      mark();
      launch(PLAIN, 0);
      case (variant)
        0: begin wait_cycle(20); plan_pulse(edges + 1, 0, 1);  where = "a pulse in cycle 20"; end
        1: begin wait_cycle(33); plan_pulse(edges + 1, 0, 1);  where = "a pulse sampled at the end of the hold cycle"; end
        2: begin wait_cycle(33); plan_pulse(edges + 1, 63, 8); where = "SAR_VALID rising in the hold cycle, high for 8 cycles"; end
        3: begin wait_cycle(32); plan_pulse(edges + 1, 5, 3);  where = "SAR_VALID rising before the hold cycle, high across its end"; end
      endcase
      wait_finish();
      next_edges(12);
      check(codes_seen == before_codes, $sformatf("%s gave a code", where));
      plan_pulse(finish_edge + 14, last_residue, 1);
      settle();
      check(codes_seen == before_codes + 1 && last_code == ideal_code(PLAIN),
            $sformatf("after %s, the SAR code gave %0d (%0d expected)", where, last_code,
                      ideal_code(PLAIN)));
    end
    compare_ideal = 1'b0;
    end_case();

    // -------------------------------------------------------------------------
    // SAR_VALID missing
    // -------------------------------------------------------------------------

    // Three chained frames; the first is never given its code. OVERRUN
    // pulses for it once, and the second and third frames keep their own.
    begin_case("SAR_VALID missing");
    compare_ideal = 1'b1;
    for (int variant = 0; variant < 2; variant++) begin
      mark();
      vin = PLAIN;
      e1  = '0;
      @(negedge clk) start = 1'b1;
      wait_cycle(33);
      vin = OTHER;
      wait_finish();
      wait_cycle(33);
      // The lost frame's SAR_VALID arriving late, rising in the next hold cycle
      where = "no SAR_VALID";
      if (variant == 1) begin
        plan_pulse(edges + 1, 0, 6);
        where = "a late SAR_VALID rising in the next hold cycle";
      end
      vin = PLAIN;
      wait_finish();
      @(negedge clk) start = 1'b0;
      plan_pulse(finish_edge + 9, last_residue, 1);
      check(overruns_seen == before_overruns + 1,
            "OVERRUN did not rise by the end of the next frame's hold cycle");
      wait_finish();
      plan_pulse(finish_edge + 3, last_residue, 1);
      settle();
      check(codes_seen == before_codes + 2 && overruns_seen == before_overruns + 1,
            $sformatf("%s: %0d codes and %0d OVERRUN (2 and 1 expected)", where,
                      codes_seen - before_codes, overruns_seen - before_overruns));
    end
    compare_ideal = 1'b0;
    end_case();

    // -------------------------------------------------------------------------
    // START while BUSY
    // -------------------------------------------------------------------------

    begin_case("START while BUSY");
    model_sar     = 1'b1;
    compare_ideal = 1'b1;
    for (int cycle = 0; cycle <= 32; cycle++) begin
      mark();
      launch(PLAIN, 0);
      if (cycle > 0) wait_cycle(cycle);
      start_across_next_edge();
      wait_finish();
      next_edges(40);
      check(frames_begun == before_begun + 1 && codes_seen == before_codes + 1 &&
            overruns_seen == before_overruns,
            $sformatf("START in cycle %0d: %0d frames, %0d codes, %0d OVERRUN (1, 1 and 0 expected)",
                      cycle, frames_begun - before_begun, codes_seen - before_codes,
                      overruns_seen - before_overruns));
      settle();
    end
    end_case();

    // -------------------------------------------------------------------------
    // START in the hold cycle
    // -------------------------------------------------------------------------

    begin_case("START in the hold cycle");
    for (int chained = 1; chained <= 3; chained++) begin
      mark();
      launch(PLAIN, 0);
      for (int k = 0; k < chained; k++) begin
        wait_cycle(33);
        vin = (k % 2) ? PLAIN : OTHER;
        start_across_next_edge();
        check(active && position == 0 && begin_edge == finish_edge && rst,
              "START in cycle 33 was not followed at once by the reset cycle");
      end
      settle();
      check(frames_begun == before_begun + chained + 1 && codes_seen == before_codes + chained + 1 &&
            overruns_seen == before_overruns,
            $sformatf("%0d chained frames: %0d frames, %0d codes, %0d OVERRUN", chained + 1,
                      frames_begun - before_begun, codes_seen - before_codes,
                      overruns_seen - before_overruns));
    end
    model_sar     = 1'b0;
    compare_ideal = 1'b0;
    end_case();

    // -------------------------------------------------------------------------
    // RST_N mid-frame
    // -------------------------------------------------------------------------

    begin_case("RST_N mid-frame");
    for (int variant = 0; variant < 6; variant++) begin
      mark();
      case (variant)
        0: begin launch(OTHER, 0); wait_cycle(5); #23; where = "cycle 5, phase 1"; end
        1: begin launch(OTHER, 66); wait_cycle(20); #73; where = "cycle 20, phase 2"; end
        2: begin launch(OTHER, 0); wait_cycle(33); #73; where = "cycle 33, phase 2"; end
        3: begin launch(OTHER, 0); wait_finish(); next_edges(3); #23; where = "a result waiting for SAR_VALID"; end
        4: begin
          launch(OTHER, 0);
          wait_finish();
          plan_pulse(finish_edge + 2, last_residue, 1);
          next_edges(8);
          #23 where = "the datapath working on a code";
        end
        5: begin
          launch_pair(OTHER, OTHER);
          wait_cycle(12);
          #23 where = "cycle 12 of a chained frame with a result waiting";
        end
      endcase
      rst_n = 1'b0;
      #1 check_reset_state(where);
      for (int k = 0; k < 3; k++) begin
        next_edges(1);
        check_reset_state($sformatf("%s, edge %0d of the reset", where, k + 1));
      end
      @(negedge clk) rst_n = 1'b1;
      plan_pulse(edges + 3, 40, 1);
      wake();
      next_edges(30);
      check(codes_seen == before_codes && overruns_seen == before_overruns &&
            frames_finished == before_finished + (variant >= 3),
            $sformatf("RST_N in %s: %0d codes and %0d OVERRUN after it (none expected)", where,
                      codes_seen - before_codes, overruns_seen - before_overruns));
      clean_conversion($sformatf("RST_N in %s", where));
    end
    end_case();

    // -------------------------------------------------------------------------
    // PD in every phase of the frame
    // -------------------------------------------------------------------------

    begin_case("PD in a frame");
    for (int cycle = 0; cycle <= 33; cycle++)
      for (int phase = 1; phase <= 2; phase++) begin
        mark();
        launch(OTHER, 0);
        if (cycle > 0) wait_cycle(cycle);
        if (phase == 1) #23;
        else            #73;
        pd = 1'b1;
        #1 check(!busy && !ready && !trk && !dac && !strb && !shrt && !zero,
                 $sformatf("PD in cycle %0d, phase %0d: BUSY %b, READY %b, trk %b, dac %b, strb %b, shrt %b, zero %b",
                           cycle, phase, busy, ready, trk, dac, strb, shrt, zero));
        next_edges(3);
        plan_pulse(edges + 2, 32, 1);
        next_edges(5);
        wake();
        next_edges(30);
        check(frames_aborted == before_aborted + 1 && frames_finished == before_finished &&
              codes_seen == before_codes && overruns_seen == before_overruns &&
              trk_rises == before_trk + (cycle == 33),
              $sformatf("PD in cycle %0d, phase %0d: %0d aborted, %0d finished, %0d codes, %0d OVERRUN",
                        cycle, phase, frames_aborted - before_aborted, frames_finished - before_finished,
                        codes_seen - before_codes, overruns_seen - before_overruns));
        settle();
      end
    clean_conversion("PD in a frame");
    end_case();

    // -------------------------------------------------------------------------
    // PD after the hold cycle
    // -------------------------------------------------------------------------

    // A finished frame keeps its result through PD until SAR_VALID, whether
    // the code comes during PD, during the wake-up or in the next frame.
    begin_case("PD after the hold cycle");
    compare_ideal = 1'b1;
    for (int variant = 0; variant < 5; variant++) begin
      mark();
      case (variant)
        0: begin
          launch(OTHER, 0);
          wait_finish();
          #1 pd = 1'b1;
          plan_pulse(edges + 5, last_residue, 1);
          where = "PD 3 ns after the hold cycle, SAR_VALID during PD";
        end
        1: begin
          launch(OTHER, 0);
          wait_finish();
          #73 pd = 1'b1;
          residue_first = last_residue;
          next_edges(3);
          pd = 1'b0;
          plan_pulse(edges + 2, residue_first, 1);
          where = "PD in phase 2 after the hold cycle, SAR_VALID during the wake-up";
        end
        2: begin
          launch(OTHER, 0);
          wait_finish();
          next_edges(3);
          #23 pd = 1'b1;
          plan_pulse(edges + 5, last_residue, 1);
          where = "PD 3 cycles after the hold cycle, SAR_VALID during PD";
        end
        3: begin
          launch_pair(OTHER, PLAIN);
          residue_first = last_residue;
          wait_cycle(10);
          #23 pd = 1'b1;
          plan_pulse(edges + 2, residue_first, 1);
          where = "PD in cycle 10 of a chained frame, SAR_VALID during PD";
        end
        4: begin
          launch(OTHER, 0);
          wait_finish();
          residue_first = last_residue;
          next_edges(1);
          #23 pd = 1'b1;
          next_edges(3);
          wake();
          launch(PLAIN, 0);
          wait_cycle(10);
          plan_pulse(edges + 1, residue_first, 1);
          wait_finish();
          plan_pulse(finish_edge + 3, last_residue, 1);
          where = "PD after the hold cycle, SAR_VALID in the next frame";
        end
      endcase
      wait_code();
      check(last_code == ideal_code(OTHER),
            $sformatf("%s: code %0d (%0d expected)", where, last_code, ideal_code(OTHER)));
      if (pd) wake();
      settle();
      check(codes_seen == before_codes + 1 + (variant == 4) && overruns_seen == before_overruns &&
            frames_aborted == before_aborted + (variant == 3),
            $sformatf("%s: %0d codes, %0d OVERRUN, %0d aborted", where, codes_seen - before_codes,
                      overruns_seen - before_overruns, frames_aborted - before_aborted));
    end
    compare_ideal = 1'b0;
    end_case();

    // -------------------------------------------------------------------------
    // READY after PD falls
    // -------------------------------------------------------------------------

    // PD falls at offsets across one clock period, down to 10 ps from either
    // edge. START rises 2.5 ns after READY, as soon as a user can see it.
    begin_case("READY after PD");
    latest_ready   = 0.0;
    earliest_ready = 1.0e9;
    latest_busy    = 0.0;
    releases       = 0;
    for (int step = -2; step <= 101; step++) begin
      case (step)
        -2:      offset = 0.01;
        -1:      offset = 0.1;
        0:       offset = 0.5;
        100:     offset = 99.9;
        101:     offset = 99.99;
        default: offset = step;
      endcase
      mark();
      #23 pd = 1'b1;
      next_edges(3);
      @(posedge clk);
      #(offset) pd = 1'b0;
      t_fall = $realtime;
      wait_ready(t_ready);
      #0.5 start = 1'b1;
      wait_busy(t_busy);
      start = 1'b0;
      releases++;
      check(t_ready - t_fall <= 900.0,
            $sformatf("PD falling %.2f ns after a clock edge: READY after %.2f ns", offset, t_ready - t_fall));
      check(t_busy - t_fall <= 1000.0 && t_busy - t_ready == 100.0,
            $sformatf("PD falling %.2f ns after a clock edge: READY after %.2f ns, reset cycle after %.2f ns",
                      offset, t_ready - t_fall, t_busy - t_fall));
      check(frames_begun == before_begun + 1,
            $sformatf("PD falling %.2f ns after a clock edge: START with READY high began %0d frames",
                      offset, frames_begun - before_begun));
      if (t_ready - t_fall > latest_ready)   latest_ready   = t_ready - t_fall;
      if (t_ready - t_fall < earliest_ready) earliest_ready = t_ready - t_fall;
      if (t_busy - t_fall > latest_busy)     latest_busy    = t_busy - t_fall;
    end
    #23 pd = 1'b1;
    next_edges(3);
    wake();
    settle();
    $display("READY %.2f to %.2f ns and the reset cycle at most %.2f ns after PD falls, %0d releases",
             earliest_ready, latest_ready, latest_busy, releases);
    end_case();

    // -------------------------------------------------------------------------
    // START before READY
    // -------------------------------------------------------------------------

    // A START across any one edge from PD's fall to READY is held, including
    // the edges at which the synchroniser still clears the frame logic, and
    // begins exactly one frame on the edge after READY. A START while PD is
    // high is not held.
    begin_case("START before READY");
    model_sar     = 1'b1;
    compare_ideal = 1'b1;
    e1            = '0;
    vin           = PLAIN;
    for (int late = 0; late <= 1; late++) begin
      ready_edge = 1000;
      for (int k = 1; k <= ready_edge + 1 && k <= 12; k++) begin
        mark();
        #23 pd = 1'b1;
        next_edges(3);
        @(posedge clk);
        if (late) begin
          #99.5 pd = 1'b0;
          where = "0.5 ns before an edge";
        end else begin
          #1.0 pd = 1'b0;
          where = "1 ns after an edge";
        end
        t_fall     = $realtime;
        fall_edge  = edges;
        if (k == 1) begin
          #0.1 start = 1'b1;
        end else begin
          while (edges < fall_edge + k - 1) begin
            @(posedge clk);
            #1;
          end
          @(negedge clk) start = 1'b1;
        end
        @(posedge clk);
        #2 start = 1'b0;
        wait_busy(t_busy);
        ready_edge = ready_edge_seen - fall_edge;
        t_ready    = ready_time_seen;
        check(t_ready > t_fall && t_busy - t_ready == 100.0 && t_busy - t_fall <= 1000.0,
              $sformatf("START across edge %0d after PD fell %s: READY after %.2f ns, reset cycle after %.2f ns",
                        k, where, t_ready - t_fall, t_busy - t_fall));
        settle();
        check(frames_begun == before_begun + 1 && codes_seen == before_codes + 1 &&
              last_code == ideal_code(PLAIN),
              $sformatf("START across edge %0d after PD fell: %0d frames, %0d codes, code %0d",
                        k, frames_begun - before_begun, codes_seen - before_codes, last_code));
      end
    end

    mark();
    #23 pd = 1'b1;
    next_edges(2);
    start_across_next_edge();
    next_edges(2);
    wake();
    next_edges(20);
    check(frames_begun == before_begun, "a START while PD was high began a frame after READY");
    model_sar     = 1'b0;
    compare_ideal = 1'b0;
    end_case();

    // -------------------------------------------------------------------------
    // Fine ramp
    // -------------------------------------------------------------------------

    // Back-to-back frames, 16 inputs per LSB over 32 codes about mid-scale at
    // T = 0 and T = 66, and 8 per LSB over the 8 codes at either end at
    // T = 1023 and T = 517. Each input is applied as the hold cycle of the
    // frame before begins. The bench answers each frame with its own
    // quantization of the held residue, 1 to 32 edges late.
    begin_case("ramp");
    sar_auto  = 1'b1;
    sar_delay = -1;
    for (int pass = 0; pass < 4; pass++) begin
      integer first, last, per_lsb, trim, inputs;
      case (pass)
        0: begin first = 496;  last = 527;  per_lsb = 16; trim = 0;    end
        1: begin first = 496;  last = 527;  per_lsb = 16; trim = 66;   end
        2: begin first = 0;    last = 7;    per_lsb = 8;  trim = 1023; end
        3: begin first = 1016; last = 1023; per_lsb = 8;  trim = 517;  end
      endcase
      mark();
      compare_ideal = (trim == 0);
      e1     = 10'(trim);
      inputs = (last - first + 1) * per_lsb;
      for (int k = 0; k < inputs; k++) begin
        level = (first - 512 + k / per_lsb + ((k % per_lsb) + 0.5) / per_lsb) * analog.span / 512.0;
        if (k == 0) begin
          vin = level;
          @(negedge clk) start = 1'b1;
        end else begin
          wait_cycle(33);
          vin = level;
        end
      end
      wait_cycle(33);
      start = 1'b0;
      settle();
      check(codes_seen == before_codes + inputs && overruns_seen == before_overruns &&
            frames_finished == before_finished + inputs,
            $sformatf("codes %0d to %0d at T = %0d: %0d frames, %0d codes, %0d OVERRUN for %0d inputs",
                      first, last, trim, frames_finished - before_finished, codes_seen - before_codes,
                      overruns_seen - before_overruns, inputs));
    end
    sar_auto      = 1'b0;
    compare_ideal = 1'b0;
    end_case();

    // -------------------------------------------------------------------------
    // Enables against the frame table
    // -------------------------------------------------------------------------

    // Phase-1 enables are those the analog part latched for the cycle, set
    // on the falling edge before it; phase-2 enables are read after the
    // rising edge that begins it. C1 samples in every phase 1 but that of
    // cycle 33, also in idle cycles.
    begin_case("enables");
    for (int state = 0; state <= IDLE; state++)
      for (int signal = 0; signal <= 6; signal++) begin
        if (state == IDLE) where = "idle cycles";
        else               where = $sformatf("cycle %0d", state);
        check(enable_seen[state][signal] > 0,
              $sformatf("%s never seen in %s", enable_names[signal], where));
        check(enable_miss[state][signal] == 0,
              $sformatf("%s wrong in %0d of %0d %s", enable_names[signal], enable_miss[state][signal],
                        enable_seen[state][signal], where));
      end
    end_case();

    $display("logic_bench: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  initial begin
    #(100.0 * EDGE_LIMIT);
    $display("logic_bench: time-out after %0d edges", EDGE_LIMIT);
    $finish;
  end

endmodule
