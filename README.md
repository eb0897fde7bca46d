# ASSIRA

ASSIRA is a 10-bit incremental ADC hard macro on IHP SG13G2 for a
microcontroller. It wakes from power-down, converts a differential input of
±0.4 V in 34 clock cycles (3.4 µs at 10 MHz) and powers down again. The core is
a first-order resettable delta-sigma modulator with M = 32 and an integrator
gain of one half (C1 = 0.4 pF, C2 = 0.8 pF). A counter holds the number of
positive decisions N, the chip's 6-bit SAR digitizes the held residue, and the
logic combines N, the SAR code and a digital correction of the OTA's finite
gain, E1 = T·S/8192 with the trim code T on the E1[9:0] pins, into the output
code. A START during a frame's hold cycle chains the next frame at once
(back-to-back mode, one code every 34 cycles), and a START elsewhere in a frame
is ignored.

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

## 1 Results

No block is drawn yet, so every figure below is from the schematic. Limits are
the specification's. The figures are listed in the following table; where a row
runs at both supply ends, the two values at a corner are for 1.08 and 1.32 V.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| OTA DC gain over ±0.4 V output | ota_dc.gain_min_db | ≥ 60 dB | 66.0 / 69.6 | 68.7 / 70.2 | 60.7 / 67.1 |
| OTA loop phase margin, worse phase | ota_loop.dm_pm_deg | ≥ 60° | 74.4 | 74.4 | 73.3 |
| CMFB loop phase margin | ota_loop.cm_pm_deg | ≥ 45° | 82.1 | 74.9 | 84.2 |
| Bias start-up from PD release | bias_start.startup_ns | ≤ 500 ns | 350 | 228 | 306 |
| Integrator settling to 0.05% | integ_settle.settle_ns | ≤ 40 ns | 24.4 / 20.4 | 38.6 / 20.9 | 17.0 / 15.1 |
| Comparator offset, sigma of 30 samples | comp_offset.offset_mv | ≤ 10 mV | 2.75 | | |
| Five DC inputs, largest code error | conv.max_error_lsb | ≤ 16 LSB | 1 | 1 | 2 |
| Same, raw code (T = 0) | conv.raw_max_error_lsb | reported | 1 | 1 | 2 |
| Conversion start after PD release | wake.start_ns | ≤ 1000 ns | 864 | 864 | 864 |
| First conversion against a settled one | wake.first_error_lsb | ≤ 1 LSB | 0 | 1 | 0 |
| Analog power at 10 MHz | power.vdda_uw | ≤ 300 µW | 242 | | |
| Power-down current | pd.vdda_ua | ≤ 1 µA | | | 0.59 |
| Mid-rail switch on-resistance (own row) | switch_ron.ron_max_kohm | ≤ 5 kΩ | 0.55 | | |

Every figure is from the schematic, with estimated wire loads, in the run of `.ci/run` on a clean clone of commit 7b5f4bd on 2026-12-21 (`signoff run signoff/assira.toml`, report in build/signoff/assira), and each is computed by `benches/measure.py` from what its bench wrote. The conv bench converts -0.39 V, -0.2 V, +10 µV, +0.2 V and +0.39 V back to back with the trim at T = 22. It gave 11, 255, 511, 768 and 1012 at tt, 12, 255, 512, 768 and 1011 at slow and 10, 254, 511, 769 and 1013 at fast, against the ideal 12, 256, 512, 768 and 1011, with equal raw and corrected codes. The settling time counts from the step, when the bottom plates move (ph2d_shrt), which is 2.8 to 3.8 ns after phase 2 starts. The slow-corner settling has 1.4 ns of margin and the wake row at the slow corner sits at its limit, both on the schematic.

Rows that are not met, and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which the sign-off prints.

## 2 Using it

Two commands do all the set-up on a fresh machine of this project's kind, from
the repository's root:

| Command | What it does |
|---|---|
| `make convert` | builds the logic for ngspice and converts the five DC inputs at tt, printing each code, raw and corrected (about 30 CPU minutes) |
| `make test` | installs pytest, runs the project's own tests, then the whole sign-off |

`make bench BENCH=ota_dc CORNER=slow` runs one bench at one corner.

The project needs these tools, which the machine image provides: ngspice 45
with its Icarus bridge (d_cosim, `ivlng`), Icarus Verilog 13, Python 3 with
pytest (from PyPI), GNU make, and `signoff`, the project's sign-off tool.
`signoff run signoff/assira.toml` simulates every bench at the typical, slow
and fast corners and holds each figure to the specification. Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## 3 Contents

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels `integrator.spice` and `assira.spice` |
| `rtl/` | the logic in SystemVerilog, one module per file |
| `tb/assira_cosim.sv` | the logic, a raw-code twin and a bench SAR, as ngspice runs them |
| `benches/` | ngspice testbenches, the whole-circuit harness and `measure.py`, which computes every figure from what the benches write |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | measurement tests, directed logic cases and the planted fault |
| `doc/` | design review findings and the design notes of each block |

## 4 References

- K. M. R. Amin, T. Wang, M.-W. Seo, S. Kawahito, "A Digital Error Correction
  Technique for the Resettable Delta-Sigma Modulator Used in a Multiple-Sampling
  Based High-Resolution ADC", Shizuoka University (the modulator's phases in
  Section 2.2, the error model in Sections 2.2 to 3).
- F. Sill, D. W. de Lima Monteiro, "Pipelined Successive Approximation
  Conversion (PSAC) with Error Correction for a CMOS Ophthalmic Sensor",
  SBCCI 2009 (foreground calibration with a ramp, Section 4.3).
