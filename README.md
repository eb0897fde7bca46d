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

The integrator core (OTA, CMFB, capacitor array and switches) is drawn in
Magic and signed off after capacitance extraction. Every bench that contains
the integrator simulates its extracted netlist. The bias, clock generator and
comparator, and the block benches of the OTA and the switches, use their
schematics with estimated wire loads. Limits are the specification's. The
figures are listed in the following table; where a row runs at both supply
ends, the two values at a corner are for 1.08 and 1.32 V.

| Row | Figure | Limit | View | tt | slow | fast |
|---|---|---|---|---|---|---|
| OTA DC gain over ±0.4 V output | ota_dc.gain_min_db | ≥ 60 dB | schematic | 71.4 / 74.2 | 74.8 / 75.7 | 65.2 / 71.1 |
| OTA loop phase margin, worse phase | ota_loop.dm_pm_deg | ≥ 60° | schematic | 68.6 | 68.1 | 67.6 |
| CMFB loop phase margin | ota_loop.cm_pm_deg | ≥ 45° | schematic | 73.9 | 68.2 | 76.0 |
| Bias start-up from PD release | bias_start.startup_ns | ≤ 500 ns | schematic | 353 | 203 | 306 |
| Integrator settling to 0.05% | integ_settle.settle_ns | ≤ 40 ns | extracted | 26.9 / 25.1 | 35.7 / 25.5 | 20.7 / 24.5 |
| Comparator offset, sigma of 30 samples | comp_offset.offset_mv | ≤ 10 mV | schematic | 2.75 | | |
| Five DC inputs, largest code error | conv.max_error_lsb | ≤ 16 LSB | extracted | 2 | 1 | 2 |
| Same, within the error budget (own row) | conv.max_error_lsb | ≤ 4 LSB | extracted | 2 | 1 | 2 |
| Summing-node common mode less VCMI at cycle 1 (own row) | conv.sum_cm_offset_mv | ±20 mV | extracted | -2.9 | 0.1 | -3.4 |
| Conversion start after PD release | wake.start_ns | ≤ 1000 ns | extracted | 864 | 864 | 864 |
| First conversion against a settled one | wake.first_error_lsb | ≤ 1 LSB | extracted | 0 | 1 | 0 |
| Common mode within 5 mV after PD release (own row) | wake.cm_settle_ns | ≤ 800 ns | extracted | 762 | **862** | 662 |
| Analog power at 10 MHz | power.vdda_uw | ≤ 300 µW | extracted | 262 | | |
| Power-down current | pd.vdda_ua | ≤ 1 µA | extracted | | | 0.59 |
| Mid-rail switch on-resistance (own row) | switch_ron.ron_max_kohm | ≤ 5 kΩ | schematic | 0.55 | 1.10 | 0.41 |
| OTA gain at ss, 85 °C, bcs, 1.08 V (own row) | ota_dc.gain_min_db | ≥ 60 dB | schematic | 63.5 at hot_ss_bcs | | |

The figures come from the run of `.ci/run` on a clean clone of commit
f2e941c on 2026-12-21 (`make test`, reports in build/signoff/assira,
build/signoff/integrator and build/signoff/crossings), and each is computed
by `benches/measure.py` from what its bench wrote. The drawn integrator
passes DRC with no error and matches its schematic in LVS (248 devices, 24
ports). It measures 141.3 by 384.2 µm and carries 2,599 fF of extracted
wiring. The conv bench converts -0.39 V, -0.2 V, +10 µV, +0.2 V and +0.39 V
back to back with the trim at T = 13. It gave 11, 255, 510, 767 and 1011 at
tt, 13, 255, 511, 767 and 1010 at slow and 10, 254, 511, 768 and 1012 at
fast, against the ideal 12, 256, 512, 768 and 1011, with equal raw and
corrected codes. The common-mode row misses at the slow corner by one clock
cycle and is listed in `signoff/pending`. Analog power is above the
architecture's 250 µW budget, within the 300 µW limit.

Each block's shortest bench also ran once at five crossing corners, where
transistors and passives sit at opposite ends (`make crossings`); every
block worked and met its rows there (design notes, Crossings).

The wall time of each single-thread ngspice run in that CI run, with its post
script, is listed in the following table. The runs shared 8 cores with up to
a dozen others. The CI run took 38 minutes in all, above its 30-minute aim:
signoff starts the benches in the order of the specification's rows, so the
whole-circuit benches began ten minutes in, after the block benches and the
30 comparator samples, and the extracted integrator makes each whole-circuit
iteration about 1.4 times as costly as the schematic's.

| Bench | Runs | Minutes per run |
|---|---|---|
| conv | 3 | 23.8 to 26.0 |
| wake | 3 | 15.4 to 16.7 |
| power | 1 | 6.2 |
| pd | 1 | 0.8 |
| integ_settle (the drawn core's configuration runs the same six again) | 6 | 4.7 to 6.4 |
| ota_dc | 6 | 4.3 to 4.6 |
| comp_offset | 30 | 0.6 to 1.1 |
| switch_ron | 3 | 1.1 to 1.6 |
| ota_loop | 3 | 0.2 to 0.5 |
| bias_start | 3 | 0.1 to 0.2 |

Rows that are not met, and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which the sign-off prints.

## 2 Using it

Two commands do all the set-up on a fresh machine of this project's kind, from
the repository's root:

| Command | What it does |
|---|---|
| `make convert` | builds the logic for ngspice and the integrator's layout, and converts the five DC inputs at tt, printing each code, raw and corrected (about 25 CPU minutes) |
| `make test` | installs pytest, runs the project's own tests, then the whole sign-off |

`make bench BENCH=ota_dc CORNER=slow` runs one bench at one corner,
`make layout` draws the integrator into build/layout, and `make crossings`
runs each block's shortest bench at the five crossing corners.

The project needs these tools, which the machine image provides: ngspice 45
with its Icarus bridge (d_cosim, `ivlng`), Icarus Verilog 13, Magic, KLayout
and netgen with the IHP SG13G2 PDK, Python 3 with pytest (from PyPI), GNU
make, and `signoff`, the project's sign-off tool. The sign-off runs three
configurations side by side and prints their reports in this order:
`signoff/integrator.toml` (the drawn core's DRC, LVS, extraction and
settling), `signoff/crossings.toml` (the cases kept from the crossings) and
`signoff/assira.toml` (every bench at the typical, slow and fast corners).
Only a last line of `SIGNOFF PASS` in each is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## 3 Contents

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels `integrator.spice` and `assira.spice` |
| `rtl/` | the logic in SystemVerilog, one module per file |
| `tb/assira_cosim.sv` | the logic, a raw-code twin and a bench SAR, as ngspice runs them |
| `benches/` | ngspice testbenches, the whole-circuit harness and `measure.py`, which computes every figure from what the benches write |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `layout/` | the Magic script that draws the integrator |
| `tests/` | measurement tests, directed and random logic cases and the planted faults |
| `doc/` | the datasheet, design review findings and the design notes of each block |

## 4 References

- K. M. R. Amin, T. Wang, M.-W. Seo, S. Kawahito, "A Digital Error Correction
  Technique for the Resettable Delta-Sigma Modulator Used in a Multiple-Sampling
  Based High-Resolution ADC", Shizuoka University (the modulator's phases in
  Section 2.2, the error model in Sections 2.2 to 3).
- F. Sill, D. W. de Lima Monteiro, "Pipelined Successive Approximation
  Conversion (PSAC) with Error Correction for a CMOS Ophthalmic Sensor",
  SBCCI 2009 (foreground calibration with a ramp, Section 4.3).
