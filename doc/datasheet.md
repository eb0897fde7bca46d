# ASSIRA datasheet

## 1 Description

ASSIRA is a 10-bit incremental ADC macro on IHP SG13G2 for a
microcontroller. A first-order resettable delta-sigma modulator with M = 32
and an integrator gain of one half (C1 = 0.4 pF, C2 = 0.8 pF) runs one reset
cycle, 32 integration cycles and one hold cycle per conversion, 3.4 µs at
10 MHz. The count N of positive decisions and the held residue, which the
chip's 6-bit SAR digitizes, give the code. The logic removes the integrator
leak of a finite OTA gain with the trim code T:

CODE = clamp(round(512 + (32 N + R - 544 - T S / 8192) / (1 - 16.5 T / 131072)), 0, 1023)

where S is the sum of the decisions D(i) = ±1 weighted by 32 - i. T = 0 gives
the raw code 32 N + R - 32, which equals floor(512 Vin/VR + 512) for an ideal
circuit. The macro powers down between conversions and wakes in under 1 µs.

```
            VRH VRL                         E1[9:0]   SAR_CODE[5:0]
             |   |                              |          |
 VINP --+--[switches + 1-bit DAC]--[C1]--+--[OTA + SC CMFB]--+-- VRESP/VRESN --> SAR
 VINN --+        ^                       +------[C2]---------+        |
                 |                                                    v
              D (SR latch) <--------------------- [StrongARM comparator]
                 |
 CLK --> [clkgen: ph1 ph2 and gated delayed phases] --> switches, strobe
 PD  --> [constant-gm bias, start-up, power-down] --> OTA, CMFB, VCMI, VCMO
          [sequencer, counter, S accumulator, correction] --> CODE, CODE_VALID, READY
```

## 2 Pins

The macro's pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply |
| VDDD, VSSD | supply | logic supply |
| VINP, VINN | input | differential input, ±0.4 V about 0.6 V |
| VRH, VRL | input | references, 0.8 V and 0.4 V |
| VRESP, VRESN | output | held residue for the SAR |
| CLK | input | clock, 10 MHz |
| RST_N | input | asynchronous reset of the logic |
| PD | input | power-down, active high, asynchronous |
| START | input | conversion request |
| E1[9:0] | input | trim code T, step 2^-17 |
| SAR_TRACK | output | the SAR tracks the residue while high |
| SAR_CODE[5:0], SAR_VALID | input | residue code from the SAR |
| CODE[9:0], CODE_VALID | output | output code, valid for one cycle |
| OVERRUN | output | one-cycle pulse when a result is lost |
| READY, BUSY | output | ready for START; frame running |

## 3 Operating conditions

The macro is specified over the conditions in the following table. Its three
corners combine them as the second table shows.

| Quantity | Range |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V |
| temperature | -40 to 85 °C |
| CLK | 10 MHz |
| VINP - VINN | ±0.4 V about a common mode of 0.6 V |
| VRH, VRL | 0.8 V and 0.4 V (VR = 0.4 V) |

The corners at which every characteristic of section 5 is given are listed in
the following table.

| Corner | Devices | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 °C | typical |
| slow | ss | 1.08 V | -40 °C | wcs |
| fast | ff | 1.32 V | 85 °C | bcs |

## 4 Timing

### 4.1 Frame

A conversion is the frame of 34 clock cycles listed in the following table.
Phase 1 is high while CLK is high and phase 2 while it is low, with at least
3.8 ns of non-overlap, and the bottom-plate phases follow their top-plate
phases by about 3.3 ns. Decision i is made at the start of cycle i + 1, and
the logic takes it on the falling clock edge, the level that the DAC applies
in that phase 2.

| Cycle | Phase 1 | Phase 2 |
|---|---|---|
| 0, reset | the previous residue is held for the SAR, C1 samples the input | summing nodes tied to VCMI, outputs shorted, C1's charge discarded |
| 1 | C1 samples the input | transfer with D = 0 |
| 2 to 32 | C1 samples, the comparator decides D(i - 1) | transfer of X - D(i - 1) |
| 33, hold | C1 samples zero, the comparator decides D(32) | transfer of -D(32), SAR_TRACK high |

While the macro is awake and no frame runs, C1 samples the input in every
phase 1 and the integrator is reset in every phase 2.

### 4.2 Power-down, READY and START

PD clears READY and ends a running frame at once, without a code. READY rises
0.7 to 0.8 µs after PD falls, whatever the phase of the release against CLK,
and a START that is high then begins the reset cycle on the next rising edge,
by 0.9 µs (logic bench, 104 releases across a clock period, 700.01 to
799.99 ns and at most 899.99 ns, CI run of commit 61d68e4).
A START at any time after PD falls and before READY is held until READY,
including one inside the synchroniser's first two clock edges. A START during
cycles 0 to 32 of a frame is ignored.

### 4.3 Back-to-back mode

A START during the hold cycle (cycle 33) chains the next frame, whose reset
cycle follows at once. A START held high therefore converts continuously, one
code every 34 cycles.

### 4.4 SAR handshake and OVERRUN

The SAR samples the residue at the end of phase 2 of the hold cycle, when
SAR_TRACK falls, and must drop SAR_VALID when SAR_TRACK rises. N and S are
copied into a result register at the end of cycle 33, and only a rising
SAR_VALID after that counts. The corrected code follows a valid SAR code
after 24 clock cycles. If the next frame's hold cycle begins first, the
result is dropped and OVERRUN pulses for one cycle instead of a code. A frame
whose hold cycle has ended keeps its result until SAR_VALID, also through
power-down.

## 5 Characteristics

### 5.1 Transistor benches

The integrator core is drawn and every bench that contains it simulates its
extracted netlist (view extracted). The bias, clock generator and comparator,
and the block benches of the OTA and the switches, use their schematics with
estimated wire loads (view schematic). The characteristics are listed in the
following table. Where a row runs at both supply ends, the two values at a
corner are for 1.08 and 1.32 V.

| Characteristic | Figure | Limit | View | tt | slow | fast |
|---|---|---|---|---|---|---|
| OTA DC gain over ±0.4 V output | ota_dc.gain_min_db | ≥ 60 dB | schematic | 71.5 / 74.2 | 74.9 / 75.7 | 65.3 / 71.1 |
| OTA loop phase margin, worse phase | ota_loop.dm_pm_deg | ≥ 60° | schematic | 69.7 | 67.7 | 68.1 |
| CMFB loop phase margin | ota_loop.cm_pm_deg | ≥ 45° | schematic | 71.8 | 62.8 | 74.8 |
| Bias start-up from PD release | bias_start.startup_ns | ≤ 500 ns | schematic | 353 | 211 | 305 |
| Integrator settling to 0.05% | integ_settle.settle_ns | ≤ 40 ns | extracted | 27.5 / 25.7 | 37.0 / 26.2 | 21.1 / 24.7 |
| Comparator offset, sigma of 30 samples | comp_offset.offset_mv | ≤ 10 mV | schematic | 2.76 | | |
| Five DC inputs, largest code error | conv.max_error_lsb | ≤ 16 LSB | extracted | 1 | 1 | 2 |
| Same, within the error budget (own row) | conv.max_error_lsb | ≤ 4 LSB | extracted | 1 | 1 | 2 |
| Summing-node common mode less VCMI at cycle 1 (own row) | conv.sum_cm_offset_mv | ±20 mV | extracted | -0.3 | 0.0 | 0.1 |
| Conversion start after PD release | wake.start_ns | ≤ 1000 ns | extracted | 864 | 864 | 864 |
| First conversion against a settled one | wake.first_error_lsb | ≤ 1 LSB | extracted | 0 | 1 | 0 |
| Common mode within 5 mV after PD release (own row) | wake.cm_settle_ns | ≤ 800 ns | extracted | 662 | 762 | 562 |
| Analog power at 10 MHz | power.vdda_uw | ≤ 300 µW | extracted | 268 | | |
| Power-down current | pd.vdda_ua | ≤ 1 µA | extracted | | | 0.61 |
| Mid-rail switch on-resistance (own row) | switch_ron.ron_max_kohm | ≤ 5 kΩ | schematic | 0.55 | 1.10 | 0.41 |
| OTA gain at ss, 85 °C, bcs, 1.08 V (own row) | ota_dc.gain_min_db | ≥ 60 dB | schematic | 63.6 at hot_ss_bcs | | |

The conv bench converts -0.39 V, -0.2 V, +10 µV, +0.2 V and +0.39 V with the
trim at T = 13, in three sequences, each from a power-down release: -0.39 V
alone, then -0.2 V and +10 µV back to back, then +0.2 V and +0.39 V back to
back. Its codes are listed in the following table, raw and corrected codes
being equal at every corner.

| Input | Ideal | tt | slow | fast | Model tt | Model slow | Model fast |
|---|---|---|---|---|---|---|---|
| -0.39 V | 12 | 11 | 12 | 10 | 11 | 12 | 10 |
| -0.2 V | 256 | 255 | 255 | 255 | 255 | 255 | 254 |
| +10 µV | 512 | 511 | 512 | 511 | 511 | 511 | 511 |
| +0.2 V | 768 | 767 | 767 | 768 | 767 | 767 | 768 |
| +0.39 V | 1011 | 1011 | 1011 | 1012 | 1011 | 1011 | 1012 |

The settling time counts from the step, when the bottom plates move
(ph2d_shrt). The wake bench releases PD once 37 ns after a clock edge (a
start of 864 ns) and once 0.5 ns before the edge that the synchroniser
samples (801 ns), each from power-up, and compares each first conversion with
the conversion after the first one. The same blocks met every row at the five
crossing corners of signoff/crossings.toml, where transistors and passives
sit at opposite ends; at ff, -40 °C, 1.32 V with wcs passives the loop
margins come from a hand run, because the loop bench's operating point does
not converge there.

### 5.2 Model

The real-number model runs the logic's RTL around a model of the analog core
whose parameters come from block simulations of the extracted integrator at
each corner (view model). The integrator's leak in the model is what the
summing nodes stand away from zero when C1's top plate opens: the OTA's
static curve e(vo) and the further loss l(vo) that the edges leave, both
fitted to the transfer deck's cycles. Its figures are listed in the
following table.

| Characteristic | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Model against transistors, five DC inputs | conv.model_diff_lsb | ≤ 1 LSB | 0 | 1 | 1 |
| Model against transistors, output drift a held cycle at +0.29 and -0.30 V (own row) | model.held_drift_error_mv | ≤ 0.1 mV | 0.056 mV | 0.036 mV | 0.077 mV |
| INL after trim | model.inl_trimmed_lsb | ≤ 1 LSB, stretch 0.5 LSB | 0.39 | 0.34 | 0.45 |
| INL before trim | model.inl_untrimmed_lsb | reported | 0.39 | 0.34 | 0.45 |
| Trim code found by the tester trim | model.trim | | 0 | 0 | 0 |
| Missing codes and backward steps after trim | model.missing_codes_trimmed, model.backward_steps_trimmed | | 0, 0 | 0, 0 | 0, 0 |
| OTA gain at zero output, in the integrator | model.gain_zero_db | | 74.0 dB | 75.8 dB | 71.6 dB |
| Leak a cycle at zero output, C1/C2 times the slope of e(vo) + l(vo) | from model/corners | | 1.7e-4 | 1.5e-4 | 0.7e-4 |
| Input and DAC gain, against C1 | model.gain_in, model.gain_dac | | 1.0006, 0.9993 | 1.0004, 1.0003 | 1.0006, 0.9978 |
| Integrator offset, input-referred | model.offset_in_mv | | -0.27 mV | -0.21 mV | -0.34 mV |

The INL after trim meets the 1 LSB row and the stretch of 0.5 LSB at every
corner. The trim search keeps T = 0 at every corner, so the INL before and
after trim are equal. The leak a cycle at zero output is that of a straight
OTA curve of 69.4 dB at tt, 70.2 dB at slow and 76.6 dB at fast, and over
±0.3 V that of one of 66 to 68 dB. Its error is then a fraction of an LSB
over the whole scale, while the correction moves codes only by whole LSBs,
and any T above zero adds more rounding error than it removes, so the least
mean-square INL is at T = 0 (section 7 shows where that changes).

The DAC gain below the input gain at tt and fast is a conversion gain of
+0.13% and +0.29%. The phase-2 edge and the top-plate switch's turn-off kick
both C1 bottom plates while the top plate is still connected, and the VRH
PMOS holds its plate less firmly than the VRL NMOS, so the plates are up to
0.35% short of VR when the top plate opens (model notes, section 2). The
model takes this gain from the block simulation at each corner.

### 5.3 Logic

The logic's figures are listed in the following table. The logic bench runs
the RTL around the model with ideal parameters in Icarus, and the flow takes
the RTL through the kit's stock OpenROAD flow and times the routed layout at
the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners,
one at a time, with a 5% derate.

| Characteristic | Figure | Limit | Value |
|---|---|---|---|
| Failed checks of the logic bench | logic.failures | 0 | 0 |
| Outputs unknown after reset | logic.unknown_outputs | 0 | 0 |
| Detailed-route violations | flow.route_violations | 0 | 0 |
| Setup slack, slow Liberty | flow.setup_slack_slow_ns | ≥ 0 ns | 8.77 ns |
| Hold slack, slow Liberty | flow.hold_slack_slow_ns | ≥ 0 ns | 0.36 ns |
| Setup slack, fast Liberty | flow.setup_slack_fast_ns | ≥ 0 ns | 9.48 ns |
| Hold slack, fast Liberty | flow.hold_slack_fast_ns | ≥ 0 ns | 0.12 ns |
| Mapped cells and area | flow.cells, flow.area_um2 | | 1,949 cells, 25,929 µm² |

The mapped logic is above the architecture's budget of 1,600 cells and
0.025 mm². The routed block is 270 by 270 µm.

Every figure of this section is from the run of `.ci/run` on a clean clone of
commit dc00661 on 2026-12-22 (reports in build/signoff/assira,
build/signoff/integrator and build/signoff/crossings), each computed by
benches/measure.py, benches/conv.py, benches/model.py, benches/logic.py or
flow/run.py from what its bench wrote. The settling row is judged in
signoff/integrator.toml, the drawn core's configuration, the OTA gain at
hot_ss_bcs in signoff/crossings.toml, and the others in signoff/assira.toml.

## 6 Trim procedure

The trim code T on E1[9:0] is set once for each part by the tester. The
tester programs a candidate T, converts a full-scale ramp with at least 16
steps per LSB, takes each code's transition level from the number of
conversions below it, fits a straight line through the levels and forms the
mean square of the INL. It keeps the T with the least mean square, the
lowest on a tie. A T that lowers the worst INL but adds missing codes or
backward steps can lose to a lower T.

The model bench runs the same search over every T from 0 to 1023. The trim
does not change N, S or R, so the model converts the ramp once and forms
each T's codes with the output formula of section 1, exactly as the datapath
computes them, and converts the ramp again through the RTL only where the
search keeps a T other than zero. `make trim CORNER=tt` runs the model's
block simulations and the search at a corner and prints T and the INL
before and after.

## 7 Plots

The plots are drawn by doc/plots.py from the run folders of the run named in
section 5, the INL against OTA gain from doc/inl_gain.csv (`make sweep`), and
the layout by doc/layout_png.py from build/layout/integrator.gds.

The model's transfer of a full-scale ramp at tt, with each code's distance
from the ideal, is shown in the following figure.

![Transfer](transfer_tt.png)

The model's INL at tt for each code transition, before and after trim, is
shown in the following figure.

![INL](inl_tt.png)

The model's INL with a straight OTA curve of 30 to 70 dB in place of the
corner's and no leak beyond it, the other parameters being those of tt
(`make sweep` on model/corners/tt.txt), is shown in the following figure. The values are
listed in the table after it. The trim search lowers the mean-square INL only
below about 40 dB, where it also adds missing codes and backward steps.

![INL against OTA gain](inl_gain.png)

| OTA gain | T found | INL before trim | INL after trim | Missing codes before / after | Backward steps after |
|---|---|---|---|---|---|
| 30 dB | 941 | 4.25 LSB | 3.00 LSB | 48 / 86 | 40 |
| 35 dB | 908 | 2.56 LSB | 1.32 LSB | 9 / 50 | 73 |
| 40 dB | 0 | 1.60 LSB | 1.60 LSB | 3 / 3 | 0 |
| 45 dB | 0 | 1.04 LSB | 1.04 LSB | 0 / 0 | 0 |
| 50 dB | 0 | 0.71 LSB | 0.71 LSB | 0 / 0 | 0 |
| 55 dB | 0 | 0.55 LSB | 0.55 LSB | 0 / 0 | 0 |
| 60 dB | 0 | 0.43 LSB | 0.43 LSB | 0 / 0 | 0 |
| 65 dB | 0 | 0.40 LSB | 0.40 LSB | 0 / 0 | 0 |
| 70 dB | 0 | 0.34 LSB | 0.34 LSB | 0 / 0 | 0 |

The integrator output over the five conversions of the conv bench at tt, in
its three sequences, is shown in the following figure.

![Integrator output](residue_tt.png)

The extracted integrator's response to a 0.2 V step in phase 2 at the slow
corner and 1.08 V, the worst case of the settling row, is shown in the
following figure.

![Integrator step](settling_slow.png)

VCMO, VCMI and the output common mode after PD release A of the wake bench
at the slow corner, the last to settle, are shown in the following figure.

![Wake](wake_slow.png)

## 8 Layout

The drawn integrator measures 141.3 by 387.45 µm (54,747 µm²) and carries
2,731 fF of extracted wiring. It has no DRC error in the kit's deck and
matches its schematic in LVS (236 devices, 24 ports). It is shown in the
following figure, with the capacitor array at the bottom, the OTA above it,
then the CMFB and the switches.

![Integrator layout](layout.png)
