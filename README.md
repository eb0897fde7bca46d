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

The figures come from the run of `.ci/run` on a clean clone of commit
c916415 on 2026-12-21 (`make test`, reports in build/signoff/assira,
build/signoff/integrator and build/signoff/crossings), and each is computed
by `benches/measure.py` from what its bench wrote. The settling row is
judged in the drawn core's configuration, signoff/integrator.toml, and the
others in signoff/assira.toml and signoff/crossings.toml. The drawn integrator
passes DRC with no error and matches its schematic in LVS (248 devices, 24
ports). It measures 141.3 by 385.5 µm and carries 2,600 fF of extracted
wiring. The conv bench converts -0.39 V, -0.2 V, +10 µV, +0.2 V and +0.39 V
with the trim at T = 13, in three sequences run side by side, each from a
power-down release: -0.39 V alone, then -0.2 V and +10 µV back to back, then
+0.2 V and +0.39 V back to back. It gave 11, 255, 510, 767 and 1011 at tt,
13, 256, 511, 766 and 1010 at slow and 10, 254, 511, 768 and 1012 at fast,
against the ideal 12, 256, 512, 768 and 1011, with equal raw and corrected
codes. At the slow corner +0.2 V, the first conversion of its sequence, reads
2 LSB low; the wake bench's first conversions there read 1 LSB below the
settled one. Analog power is above the architecture's 250 µW budget, within
the 300 µW limit, and bias start-up at tt is above its 300 ns budget, within
the 500 ns row.

Each block's shortest bench also ran once at five crossing corners, where
transistors and passives sit at opposite ends (`make crossings`); every
block worked and met its rows there (design notes, Crossings).

The CI run took 19.4 minutes on 8 cores. Its CPU time, summed over all its
runs, was 143 minutes: the user and system time of `.ci/run` and of every
process that it started, measured with `/usr/bin/time` around the whole run.
On a 2-core machine the same work needs at least 72 minutes, within the
120-minute limit; that case was estimated from this sum and not run. The
conv and wake benches are command benches that start their runs side by side
(conv three, wake two), and `make signoff` runs the three configurations
side by side, the drawn core's on two cores and the crossings' on one. The
CPU time of each bench at one corner (user and system time of `signoff sim`
and every ngspice run that it started, measured with `/usr/bin/time` on
2026-12-21 beside other runs) and the wall time of a run in that CI run,
where up to 19 bench runs shared the 8 cores, are listed in the following table.

| Bench | Runs at a corner | CPU minutes at one corner | Wall minutes of a run in CI |
|---|---|---|---|
| conv | 3, side by side | 23.4 at tt | 15.6 to 16.2 (the bench) |
| wake | 2, side by side | 15.9 at tt | 15.3 to 16.0 (the bench) |
| power | 1 | 6.0 at tt | 10.7 |
| comp_offset | 30 samples | 7.5 at tt, 0.25 a sample | 0.2 to 0.4 |
| integ_settle | 2, at 1.08 and 1.32 V, drawn core's configuration only | 3.4 to 5.1 at tt | 3.8 to 5.5 |
| ota_dc | 2, at 1.08 and 1.32 V | 2.1 at tt | 0.7 to 0.9; 0.8 in the crossings' configuration |
| switch_ron | 1 | 1.3 at tt | 1.9 to 2.3 |
| pd | 1 | 0.7 at fast | 1.0 |
| ota_loop | 1 | 0.1 at tt | 0.1 to 0.2 |
| bias_start | 1 | 0.1 at tt | 0.1 |
| whole CI run | every run of the three configurations, the tests and the builds | 143 in all | 19.4 |

The CPU time of one run depends on what runs beside it: integ_settle at tt
took 5.1 and 3.4 CPU minutes in two `signoff sim` runs of the same deck.
The conv, comp_offset and integ_settle figures were measured on the benches
of commit c916415, and the others in the same way earlier on 2026-12-21, on
the same circuits and benches. The whole-circuit benches stay above the
architecture's budget of 10 CPU minutes for one bench at one corner; running
their parts side by side is what keeps CI within its 30 minutes.

Rows that are not met, and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which the sign-off prints.

## 2 Using it

Two commands do all the set-up on a fresh machine of this project's kind, from
the repository's root:

| Command | What it does |
|---|---|
| `make convert` | builds the logic for ngspice and the integrator's layout, and converts the five DC inputs at tt, printing each code, raw and corrected (three runs side by side, about 10 minutes and 25 CPU minutes) |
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
`signoff/assira.toml` (every other bench at the typical, slow and fast
corners).
Only a last line of `SIGNOFF PASS` in each is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## 3 Contents

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels `integrator.spice` and `assira.spice` |
| `rtl/` | the logic in SystemVerilog, one module per file |
| `tb/assira_cosim.sv` | the logic, a raw-code twin and a bench SAR, as ngspice runs them |
| `benches/` | ngspice testbenches, the whole-circuit harness, the commands `conv.py` and `wake.py` that run their decks side by side through `runs.py`, and `measure.py`, which computes every figure from what the benches write |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `layout/` | the Magic script that draws the integrator |
| `tests/` | measurement and bench-command tests, directed and random logic cases and the planted faults |
| `doc/` | the datasheet, design review findings and the design notes of each block |

## 4 References

- K. M. R. Amin, T. Wang, M.-W. Seo, S. Kawahito, "A Digital Error Correction
  Technique for the Resettable Delta-Sigma Modulator Used in a Multiple-Sampling
  Based High-Resolution ADC", Shizuoka University (the modulator's phases in
  Section 2.2, the error model in Sections 2.2 to 3).
- F. Sill, D. W. de Lima Monteiro, "Pipelined Successive Approximation
  Conversion (PSAC) with Error Correction for a CMOS Ophthalmic Sensor",
  SBCCI 2009 (foreground calibration with a ramp, Section 4.3).
