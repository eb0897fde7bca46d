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
conversion starts 0.8 to 0.9 µs after PD falls. A START before READY is held, and
a START during a frame is ignored. Outside a frame's cycles 1 to 33 the
integrator is reset in every phase 2.

The SAR samples the residue at the end of phase 2 of the hold cycle, when
SAR_TRACK falls. Only a SAR_VALID that rises after that counts. If the next
frame's hold cycle begins first, the result is dropped and OVERRUN pulses, and
the SAR must drop SAR_VALID when SAR_TRACK rises. The corrected code follows a
valid SAR code after 24 clock cycles.

## 4 Characteristics

CHARACTERISTICS

## 5 Plots

The integrator output over the five conversions of the conv bench is shown in
the following figure.

![Integrator output](residue_tt.png)

The integrator's response to a 0.2 V step in phase 2 is shown in the following
figure.

![Integrator step](settling_tt.png)
