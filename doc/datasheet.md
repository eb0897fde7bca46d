# ASSIRA datasheet

## 1 Description

ASSIRA is a 10-bit incremental ADC macro on IHP SG13G2. A first-order
resettable delta-sigma modulator with M = 32 and an integrator gain of one half
(C1 = 0.4 pF, C2 = 0.8 pF) runs one reset cycle, 32 integration cycles and one
hold cycle per conversion. The count N of positive decisions and the held
residue, which the chip's 6-bit SAR digitizes, give the code. The logic removes
the integrator leak of a finite OTA gain with the trim code T:

CODE = clamp(round(512 + (32 N + R - 544 - T S / 8192) / (1 - 16.5 T / 131072)), 0, 1023)

where S is the sum of the decisions D(i) = ±1 weighted by 32 - i. T = 0 gives
the raw code 32 N + R - 32. The analog blocks run from VDDA, the logic from
VDDD, each 1.08 to 1.32 V, from -40 to 85 °C.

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

## 3 Operation

Phase 1 is high while CLK is high and phase 2 while it is low, with at least
3.8 ns of non-overlap. The bottom-plate phases follow their top-plate phases by
about 3.3 ns. The comparator decides on the rising edge of phase 1 in cycles 2
to 33, and the logic takes the decision on the falling clock edge.

PD clears READY and ends a running frame at once, without a code. A frame whose
hold cycle has ended keeps its result until SAR_VALID, also through power-down.
READY rises 0.7 to 0.8 µs after PD falls, whatever the phase of the release, and
a START that is high then begins the reset cycle on the next rising edge, so a
conversion starts 0.8 to 0.9 µs after PD falls. A START at any time after PD
falls and before READY is held until READY, including one inside the
synchroniser's first two clock edges. A START during cycles 0 to 32 of a frame
is ignored. A START during the hold cycle (cycle 33) chains the next frame,
whose reset cycle follows at once: this is the back-to-back mode, in which a
START held high converts continuously, one code every 34 cycles. Outside a
frame's cycles 1 to 33 the integrator is reset in every phase 2.

The SAR samples the residue at the end of phase 2 of the hold cycle, when
SAR_TRACK falls. Only a SAR_VALID that rises after that counts. If the next
frame's hold cycle begins first, the result is dropped and OVERRUN pulses, and
the SAR must drop SAR_VALID when SAR_TRACK rises. The corrected code follows a
valid SAR code after 24 clock cycles.

## 4 Characteristics

The integrator core is drawn and every bench that contains it simulates its
extracted netlist; the other blocks are simulated from their schematics with
estimated wire loads. The characteristics are listed in the following table.
Where a row runs at both supply ends, the two values at a corner are given
for 1.08 and 1.32 V.

| Row | Figure | Limit | View | tt | slow | fast |
|---|---|---|---|---|---|---|
| OTA DC gain over ±0.4 V output | ota_dc.gain_min_db | ≥ 60 dB | schematic | 71.4 / 74.2 | 74.9 / 75.7 | 65.3 / 71.1 |
| OTA loop phase margin, worse phase | ota_loop.dm_pm_deg | ≥ 60° | schematic | 69.7 | 67.7 | 68.1 |
| CMFB loop phase margin | ota_loop.cm_pm_deg | ≥ 45° | schematic | 71.9 | 62.8 | 74.9 |
| Bias start-up from PD release | bias_start.startup_ns | ≤ 500 ns | schematic | 353 | 211 | 305 |
| Integrator settling to 0.05% | integ_settle.settle_ns | ≤ 40 ns | extracted | 27.4 / 25.4 | 37.1 / 26.0 | 20.9 / 24.6 |
| Comparator offset, sigma of 30 samples | comp_offset.offset_mv | ≤ 10 mV | schematic | 2.76 | | |
| Five DC inputs, largest code error | conv.max_error_lsb | ≤ 16 LSB | extracted | 2 | 2 | 2 |
| Same, within the error budget (own row) | conv.max_error_lsb | ≤ 4 LSB | extracted | 2 | 2 | 2 |
| Summing-node common mode less VCMI at cycle 1 (own row) | conv.sum_cm_offset_mv | ±20 mV | extracted | -2.8 | 0.1 | -3.6 |
| Conversion start after PD release | wake.start_ns | ≤ 1000 ns | extracted | 864 | 864 | 864 |
| First conversion against a settled one | wake.first_error_lsb | ≤ 1 LSB | extracted | 0 | 1 | 0 |
| Common mode within 5 mV after PD release (own row) | wake.cm_settle_ns | ≤ 800 ns | extracted | 662 | 762 | 562 |
| Analog power at 10 MHz | power.vdda_uw | ≤ 300 µW | extracted | 265 | | |
| Power-down current | pd.vdda_ua | ≤ 1 µA | extracted | | | 0.59 |
| Mid-rail switch on-resistance (own row) | switch_ron.ron_max_kohm | ≤ 5 kΩ | schematic | 0.55 | 1.10 | 0.41 |
| OTA gain at ss, 85 °C, bcs, 1.08 V (own row) | ota_dc.gain_min_db | ≥ 60 dB | schematic | 63.4 at hot_ss_bcs | | |

Every figure is from the run of `.ci/run` on a clean clone of commit c916415
on 2026-12-21, and each is computed by `benches/measure.py` from what its
bench wrote. The settling row is judged in signoff/integrator.toml, the
drawn core's configuration, the OTA gain at hot_ss_bcs in
signoff/crossings.toml, and the others in signoff/assira.toml. The conv
bench converts -0.39 V, -0.2 V, +10 µV, +0.2 V and +0.39 V with the trim at
T = 13, in three sequences, each from a power-down release: -0.39 V alone,
then -0.2 V and +10 µV back to back, then +0.2 V and +0.39 V back to back. It gave 11, 255, 510, 767 and 1011 at tt, 13, 256,
511, 766 and 1010 at slow and 10, 254, 511, 768 and 1012 at fast, against
the ideal 12, 256, 512, 768 and 1011, with equal raw and corrected codes.
The settling time counts from the step, when the bottom plates move
(ph2d_shrt). The wake bench releases PD once 37 ns after a clock edge (the
latest start, 864 ns) and once 0.5 ns before the edge that the synchroniser
samples (the earliest, 801 ns), each from power-up, and compares each first
conversion with the conversion after the first one. The same blocks met every
row at the five crossing corners of signoff/crossings.toml, where
transistors and passives sit at opposite ends.

The drawn integrator measures 141.3 by 385.5 µm (54,464 µm²) and carries
2,600 fF of extracted wiring. It has no DRC error in the kit's deck and
matches its schematic in LVS (248 devices, 24 ports).

## 5 Plots

The two waveform plots are drawn by doc/plots.py from the run folders of the
run named in section 4, and the layout by doc/layout_png.py from
build/layout/integrator.gds. The integrator output over the five conversions
of the conv bench at tt, in its three sequences, is shown in the following
figure.

![Integrator output](residue_tt.png)

The extracted integrator's response to a 0.2 V step in phase 2 at the slow
corner and 1.08 V, the worst case of the settling row, is shown in the
following figure.

![Integrator step](settling_slow.png)

The drawn integrator is shown in the following figure, with the capacitor
array at the bottom, the OTA above it, then the CMFB and the switches.

![Integrator layout](layout.png)
