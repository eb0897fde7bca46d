// =============================================================================
// assira_analog.sv    real-number model of the analog core
// =============================================================================

`timescale 1ns/1ps

// Differential quantities throughout: vo = outp - outn, the summing-node
// voltage vs = sump - sumn, the C1 bottom plates' level vb, and the island
// charge q on the summing-node side of C2, of the node's own capacitance Cs
// and of the wiring Cc that couples the bottom plates to it.
//
// In phase 1 the island alone holds vo where
//     -C2 vo + (C2 + Cs + Cc) e(vo) = q + Cc vb
// with e(vo) the summing-node voltage at which the OTA gives vo (its DC
// transfer curve, offset included), and vb the sampled input. Phase 2 of a
// transfer joins C1's top plate, charged to -C1 vin, and drives the bottom
// plates to the DAC level vd:
//     -C2 vo + (C1 + C2 + Cs + Cc) e(vo) = q - C1 (gin vin + vos) + (C1 gdac + Cc) vd
// C1 then leaves with C1 (e(vo) + l(vo) - gdac vd), where l(vo) is what the
// summing nodes stand beyond e(vo) when the top plate opens, after the
// phase-2 edge, so
//     q' = q - C1 (gin vin + vos) - C1 (e(vo) + l(vo) - gdac vd).
// An ideal circuit (gin = gdac = 1, vos = 0, e = l = 0, Cc = 0) gives
// vo' = vo + (C1/C2) (vin - vd), and a linear e(vo) + l(vo) = -vo/A the leak
// -C1/(C2 A) per cycle. The reset ties vs and vo to zero, so q = -Cc vb.

module assira_analog #(
  parameter int POLY_ORDER = 5,
  parameter int LEAK_ORDER = 3
) (
  input  logic clk,
  input  logic pd,
  input  real  vin,

  input  logic samp,
  input  logic zero,
  input  logic rst,
  input  logic shrt,
  input  logic dac,
  input  logic strb,
  input  logic trk,

  output logic d,
  output real  vres
);

  // ---------------------------------------------------------------------------
  // Parameters of the corner
  // ---------------------------------------------------------------------------

  // Set by the model's driver from the block simulations, before time 0 ends.
  real c1         = 0.4e-12;
  real c2         = 0.8e-12;
  real cs         = 0.0;
  real cc         = 0.0;
  real span       = 0.4;
  real gain_in    = 1.0;
  real gain_dac   = 1.0;
  real offset_in  = 0.0;
  real offset_cmp = 0.0;
  real curve [0:POLY_ORDER];
  real leak  [1:LEAK_ORDER];

  initial begin
    for (int k = 0; k <= POLY_ORDER; k++) curve[k] = 0.0;
    for (int k = 1; k <= LEAK_ORDER; k++) leak[k] = 0.0;
  end

  // A parameter file holds a name and a value on each line, every parameter
  // once. The curves are cleared at time 0, so call this after it.
  task automatic load(input string path);
    integer        file, count;
    reg [8*32-1:0] name;
    real           value;
    integer        seen = 0;

    file = $fopen(path, "r");
    if (file == 0) refuse({"cannot open ", path});
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) refuse({"unreadable line in ", path});
      seen++;
      case (name)
        "c1":         c1         = value;
        "c2":         c2         = value;
        "cs":         cs         = value;
        "cc":         cc         = value;
        "span":       span       = value;
        "gain_in":    gain_in    = value;
        "gain_dac":   gain_dac   = value;
        "offset_in":  offset_in  = value;
        "offset_cmp": offset_cmp = value;
        "curve0":     curve[0]   = value;
        "curve1":     curve[1]   = value;
        "curve2":     curve[2]   = value;
        "curve3":     curve[3]   = value;
        "curve4":     curve[4]   = value;
        "curve5":     curve[5]   = value;
        "leak1":      leak[1]    = value;
        "leak2":      leak[2]    = value;
        "leak3":      leak[3]    = value;
        default:      refuse({"unknown parameter in ", path});
      endcase
    end
    $fclose(file);
    if (seen != 18) refuse({"not every parameter is given in ", path});
  endtask

  task automatic refuse(input string why);
    $display("assira_analog: %s", why);
    $fatal(1);
  endtask

  // ---------------------------------------------------------------------------
  // OTA transfer curve and the island equation
  // ---------------------------------------------------------------------------

  function real summing(input real vo);
    real value;
    value = 0.0;
    for (int k = POLY_ORDER; k >= 0; k--) value = value * vo + curve[k];
    return value;
  endfunction

  function real summing_slope(input real vo);
    real value;
    value = 0.0;
    for (int k = POLY_ORDER; k >= 1; k--) value = value * vo + k * curve[k];
    return value;
  endfunction

  // The summing-node level at which C1's top plate opens, e(vo) + l(vo)
  function real opening(input real vo);
    real value;
    value = 0.0;
    for (int k = LEAK_ORDER; k >= 1; k--) value = (value + leak[k]) * vo;
    return summing(vo) + value;
  endfunction

  // vo with -C2 vo + ctotal e(vo) = charge, by Newton's method from the ideal
  // solution; the curve's slope is below 1e-2, so a few steps reach 1e-12 V.
  function real output_for(input real ctotal, input real charge);
    real level, change;
    level  = -charge / c2;
    change = 1.0;
    for (int k = 0; k < 8 && (change > 1e-12 || change < -1e-12); k++) begin
      change = (-c2 * level + ctotal * summing(level) - charge)
               / (-c2 + ctotal * summing_slope(level));
      level  = level - change;
    end
    return level;
  endfunction

  // ---------------------------------------------------------------------------
  // Phases
  // ---------------------------------------------------------------------------

  real  island;
  real  vo;
  real  bottom;
  real  sampled;
  logic phase1_sample, phase1_zero, phase1_strobe;

  initial begin
    island  = 0.0;
    vo      = 0.0;
    bottom  = 0.0;
    sampled = 0.0;
    vres    = 0.0;
    d       = 1'b0;
  end

  // Phase 1 begins. The comparator decides, and the SAR's switch opens at the
  // end of the hold cycle's phase 2, both on the output that phase 2 left;
  // then the bottom plates move to the input and the island alone sets the
  // output. The phase-1 enables were set on the falling edge before.
  always @(posedge clk or posedge pd) begin
    if (pd) begin
      d <= 1'b0;
    end else begin
      phase1_sample = samp;
      phase1_zero   = zero;
      phase1_strobe = strb;
      if (phase1_strobe) d <= (vo > offset_cmp);
      if (trk) vres <= vo;
      if (phase1_zero)        bottom = 0.0;
      else if (phase1_sample) bottom = vin;
      vo = output_for(c2 + cs + cc, island + cc * bottom);
    end
  end

  // Phase 1 ends and phase 2 begins: C1 holds what it sampled when its top
  // plate opened, and the transfer uses the phase-2 enables set on the rising
  // edge. In power-down the bottom plates are clamped to VSSA.
  always @(negedge clk or posedge pd) begin
    if (pd) begin
      island = 0.0;
      vo     = 0.0;
      bottom = 0.0;
    end else begin
      if (phase1_zero)        sampled = 0.0;
      else if (phase1_sample) sampled = vin;

      if (rst) begin
        island = -cc * bottom;
        vo     = 0.0;
      end else if (shrt || dac) begin
        transfer(shrt ? 0.0 : (d ? span : -span));
      end
    end
  end

  // vo is left at its phase-2 value
  task transfer(input real vd);
    real charge;
    charge = island - c1 * (gain_in * sampled + offset_in);
    vo     = output_for(c1 + c2 + cs + cc, charge + (c1 * gain_dac + cc) * vd);
    island = charge - c1 * (opening(vo) - gain_dac * vd);
    bottom = vd;
  endtask

endmodule
