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
schematics with estimated wire loads. A real-number model of the converter
(model/) takes its parameters from block simulations of the extracted
integrator at each corner. Limits are the specification's. The figures are
listed in the following table, in the order of the datasheet's section 5;
where a row runs at both supply ends, the two values at a corner are for 1.08
and 1.32 V.

| Row | Figure | Limit | View | tt | slow | fast |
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
| Model against transistors, five DC inputs | conv.model_diff_lsb | ≤ 1 LSB | model | 0 | 1 | 1 |
| Model against transistors, output drift a held cycle at +0.29 and -0.30 V (own row) | model.held_drift_error_mv | ≤ 0.1 mV | model | 0.056 | 0.036 | 0.077 |
| INL after trim | model.inl_trimmed_lsb | ≤ 1 LSB, stretch 0.5 | model | 0.39 | 0.34 | 0.45 |
| INL before trim (stretch, reported) | model.inl_untrimmed_lsb | | model | 0.39 | 0.34 | 0.45 |
| Trim found by the tester trim | model.trim | | model | 0 | 0 | 0 |
| Failed checks of the logic bench | logic.failures | 0 | RTL | 0 | | |
| Outputs unknown after reset | logic.unknown_outputs | 0 | RTL | 0 | | |
| Detailed-route violations | flow.route_violations | 0 | routed | 0 | | |
| Setup / hold slack, slow Liberty, 5% derate | flow.setup_slack_slow_ns, flow.hold_slack_slow_ns | ≥ 0 ns | routed | 8.77 / 0.36 | | |
| Setup / hold slack, fast Liberty, 5% derate | flow.setup_slack_fast_ns, flow.hold_slack_fast_ns | ≥ 0 ns | routed | 9.48 / 0.12 | | |

The figures come from the run of `.ci/run` on a clean clone of commit
dc00661 on 2026-12-22 (`make test`, reports in build/signoff/assira,
build/signoff/integrator and build/signoff/crossings). Each is computed from
what its bench wrote by benches/measure.py, or by the command benches
benches/conv.py, wake.py, model.py, logic.py and flow/run.py. The settling
row is judged in the drawn core's configuration, signoff/integrator.toml, and
the others in signoff/assira.toml and signoff/crossings.toml. All three
configurations ended with SIGNOFF PASS, and all four planted faults were
caught. The conv codes, the model's codes beside them and the model's
parameters are in the datasheet, section 5. The INL after trim, 0.39, 0.34
and 0.45 LSB at tt, slow and fast, meets the stretch of 0.5 LSB at each
corner. The trim search chose T = 0 at every corner: the integrator's leak a cycle at zero output, from the OTA's
curve and from what the summing nodes lose when C1's top plate opens, is
1.7e-4 at tt, 1.5e-4 at slow and 0.7e-4 at fast, that of a straight OTA
curve of 69 to 77 dB, and any T above zero adds more rounding than it
removes (model notes, section 4). The model's held-cycle drift, which
carries that leak, is held against the extracted integrator's in the own row
model.held_drift_error_mv. The logic maps to 1,949 cells and 25,929 µm² in the stock
flow, above the architecture's budget of 1,600 cells and 0.025 mm².

Each block's shortest bench also ran once at five crossing corners, where
transistors and passives sit at opposite ends (`make crossings`, 2026-12-22,
on the circuits of commit dc00661); every block worked and met its rows
there. The one miss is the bench ota_loop at cold_ff_wcs, where ngspice
finds no operating point; a hand run of its deck with a starting guess gave
margins of 69.0° and 72.5° (design notes, Crossings, section 3).

The CI run of commit dc00661 took 23.3 minutes on 8 cores, and its CPU time,
summed over all its runs, was 151 minutes (user 9,018 s and system 62 s).
The clean-clone CI run of commit 66205be, which differs from it only in the
documents and the generated parameters, gave every figure of the table
unchanged on another machine (8 cores of AMD EPYC at 2.0 GHz, 2026-12-22) in
38.8 minutes and 263 CPU minutes (user 15,675 s and system 82 s; the
machine's own counters over the run gave 15,682 s and 98 s). Each sum is the
user and system time of `.ci/run` and of every process that it started,
measured with `/usr/bin/time` around the whole run with nothing else started
on the machine. The same work takes 1.7 times the CPU time on the second
machine, so the sum depends on the machine as much as on the work. 263 CPU
minutes is above the 200-minute limit and the architecture's budget of 150,
and on a 2-core machine of that speed the work needs at least 132 minutes,
above the 120-minute limit (estimated from the sum, not run); both stand in
`signoff/pending`.

The conv and wake benches are command benches that start their runs side by
side (conv three and the model's two block simulations, wake two), and `make
signoff` runs the three configurations side by side, the drawn core's on two
cores and the crossings' on one. The CPU time of each bench at one corner,
the user and system time of `signoff sim` (or of `make logic` and `make
flow`) and of every process that it started, measured with `/usr/bin/time`
on the circuits and benches of commit dc00661 on 2026-12-22, on the second
machine, one bench at a time with nothing else started on it, is listed in the following
table. Each `signoff sim` of a bench that holds the integrator includes its
extraction.

| Bench | Runs at a corner | CPU minutes at one corner |
|---|---|---|
| conv | 3 whole-circuit runs and 2 block simulations, side by side | 33.1 at fast |
| wake | 2, side by side | 14.3 at tt |
| comp_offset | 30 samples | 9.5 at tt, 0.32 a sample |
| flow | 1, once for all corners | 8.8 |
| model | 2 block simulations, then the model's ramp in Icarus | 7.0 at tt |
| power | 1 | 5.4 at tt |
| integ_settle | 2, at 1.08 and 1.32 V, drawn core's configuration only | 5.0 at tt |
| ota_dc | 2, at 1.08 and 1.32 V | 2.5 at tt |
| switch_ron | 1 | 1.0 at tt |
| pd | 1 | 0.7 at fast |
| ota_loop | 1 | 0.5 at tt |
| logic | 1, once for all corners | 0.1 |
| bias_start | 1 | 0.1 at tt |
| whole CI run | every run of the three configurations and the faults, the tests and the builds | 263 in all (151 on the first machine) |

The whole-circuit benches stay above the architecture's budget of 10 CPU
minutes for one bench at one corner. Running their parts side by side kept
CI within the architecture's 30 minutes on the first machine (23.3), but not
on the second (38.8).

Rows that are not met, and parts that are not built yet, are listed with
their reasons in `signoff/pending`, which `make signoff` prints before the
reports. Every row of the specification is met; the list holds the CI run's
CPU time and its time on a 2-core machine, both above their limits, and the
crossing case of ota_loop at cold_ff_wcs.

## 2 Using it

The first command gives the five function codes through the model in
seconds; the second converts them on the transistors. Two commands do all the
set-up on a fresh machine of this project's kind, from the repository's root.
The commands are listed in the following table.

| Command | What it does |
|---|---|
| `make five` | the five DC inputs through the model at tt, slow and fast, from the committed parameters in model/corners (about a second) |
| `make convert` | builds the logic for ngspice and the integrator's layout, and converts the five DC inputs at tt on the transistors, with the model's codes beside them (about 10 minutes and 28 CPU minutes) |
| `make test` | installs pytest, runs the project's own tests, then the whole sign-off |

`make bench BENCH=ota_dc CORNER=slow` runs one bench at one corner, `make
trim CORNER=slow` the model's block simulations and the tester trim at a
corner, `make params` refreshes model/corners from them, `make sweep` the
model's INL against OTA gain, `make logic` the logic bench and reset test,
`make flow` the stock OpenROAD flow, `make layout` draws the integrator into
build/layout, and `make crossings` runs each block's shortest bench at the
five crossing corners.

The project needs these tools, which the machine image provides: ngspice 45
with its Icarus bridge (d_cosim, `ivlng`), Icarus Verilog 13, Magic, KLayout
and netgen with the IHP SG13G2 PDK, Yosys and OpenROAD with the
OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with NumPy and pytest (from
PyPI), GNU make, and `signoff`, the project's sign-off tool. The sign-off runs
three configurations side by side and prints their reports in this order:
`signoff/integrator.toml` (the drawn core's DRC, LVS, extraction and
settling), `signoff/crossings.toml` (the cases kept from the crossings) and
`signoff/assira.toml` (every other bench at the typical, slow and fast
corners, the model, the logic bench and the flow). Only a last line of
`SIGNOFF PASS` in each is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list.

## 3 Contents

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels `integrator.spice` and `assira.spice` |
| `rtl/` | the logic in SystemVerilog, one module per file |
| `model/` | the real-number model of the converter, its parameters from block simulations, INL and the tester trim, and the committed parameters of each corner |
| `tb/` | the logic as ngspice runs it (`assira_cosim.sv`), and the logic bench and reset test |
| `benches/` | ngspice testbenches, the whole-circuit harness, the command benches `conv.py`, `wake.py`, `model.py` and `logic.py`, and `measure.py`, which computes every transistor figure from what the benches write |
| `flow/` | the logic's configuration, constraints and script for the stock OpenROAD flow |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `layout/` | the Magic script that draws the integrator |
| `tests/` | measurement, model, flow and bench-command tests, directed and random logic cases and the planted faults |
| `doc/` | the datasheet, design review findings and the design notes of each block |

## 4 References

- K. M. R. Amin, T. Wang, M.-W. Seo, S. Kawahito, "A Digital Error Correction
  Technique for the Resettable Delta-Sigma Modulator Used in a Multiple-Sampling
  Based High-Resolution ADC", Shizuoka University (the modulator's phases in
  Section 2.2, the error model in Sections 2.2 to 3).
- F. Sill, D. W. de Lima Monteiro, "Pipelined Successive Approximation
  Conversion (PSAC) with Error Correction for a CMOS Ophthalmic Sensor",
  SBCCI 2009 (foreground calibration with a ramp, Section 4.3).
