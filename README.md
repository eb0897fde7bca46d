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
| OTA DC gain over ±0.4 V output | ota_dc.gain_min_db | ≥ 60 dB | schematic | 71.4 / 74.2 | 74.9 / 75.7 | 65.3 / 71.1 |
| OTA loop phase margin, worse phase | ota_loop.dm_pm_deg | ≥ 60° | schematic | 69.7 | 67.7 | 68.1 |
| CMFB loop phase margin | ota_loop.cm_pm_deg | ≥ 45° | schematic | 71.9 | 62.8 | 74.9 |
| Bias start-up from PD release | bias_start.startup_ns | ≤ 500 ns | schematic | 353 | 211 | 305 |
| Integrator settling to 0.05% | integ_settle.settle_ns | ≤ 40 ns | extracted | 27.4 / 25.4 | 37.1 / 26.0 | 20.9 / 24.6 |
| Comparator offset, sigma of 30 samples | comp_offset.offset_mv | ≤ 10 mV | schematic | 2.76 | | |
| Five DC inputs, largest code error | conv.max_error_lsb | ≤ 16 LSB | extracted | 2 | 2 | 2 |
| Same, within the error budget (own row) | conv.max_error_lsb | ≤ 4 LSB | extracted | 2 | 2 | 2 |
| Summing-node common mode less VCMI at cycle 1 (own row) | conv.sum_cm_offset_mv | ±20 mV | extracted | -3.0 | 0.1 | -3.6 |
| Conversion start after PD release | wake.start_ns | ≤ 1000 ns | extracted | 864 | 864 | 864 |
| First conversion against a settled one | wake.first_error_lsb | ≤ 1 LSB | extracted | 0 | 0 | 0 |
| Common mode within 5 mV after PD release (own row) | wake.cm_settle_ns | ≤ 800 ns | extracted | 662 | 762 | 562 |
| Analog power at 10 MHz | power.vdda_uw | ≤ 300 µW | extracted | 265 | | |
| Power-down current | pd.vdda_ua | ≤ 1 µA | extracted | | | 0.59 |
| Mid-rail switch on-resistance (own row) | switch_ron.ron_max_kohm | ≤ 5 kΩ | schematic | 0.55 | 1.10 | 0.41 |
| OTA gain at ss, 85 °C, bcs, 1.08 V (own row) | ota_dc.gain_min_db | ≥ 60 dB | schematic | 63.4 at hot_ss_bcs | | |
| Model against transistors, five DC inputs | conv.model_diff_lsb | ≤ 1 LSB | model | 1 | 1 | 0 |
| INL after trim | model.inl_trimmed_lsb | ≤ 1 LSB, stretch 0.5 | model | 0.36 | 0.29 | 0.42 |
| INL before trim (stretch, reported) | model.inl_untrimmed_lsb | | model | 0.36 | 0.29 | 0.42 |
| Trim found by the tester trim | model.trim | | model | 0 | 0 | 0 |
| Failed checks of the logic bench | logic.failures | 0 | RTL | 0 | | |
| Outputs unknown after reset | logic.unknown_outputs | 0 | RTL | 0 | | |
| Detailed-route violations | flow.route_violations | 0 | routed | 0 | | |
| Setup / hold slack, slow Liberty, 5% derate | flow.setup_slack_slow_ns, flow.hold_slack_slow_ns | ≥ 0 ns | routed | 8.77 / 0.36 | | |
| Setup / hold slack, fast Liberty, 5% derate | flow.setup_slack_fast_ns, flow.hold_slack_fast_ns | ≥ 0 ns | routed | 9.48 / 0.12 | | |

The figures come from the run of `.ci/run` on a clean clone of commit
61d68e4 on 2026-12-21 (`make test`, reports in build/signoff/assira,
build/signoff/integrator and build/signoff/crossings). Each is computed from
what its bench wrote by benches/measure.py, or by the command benches
benches/conv.py, wake.py, model.py, logic.py and flow/run.py. The settling
row is judged in the drawn core's configuration, signoff/integrator.toml, and
the others in signoff/assira.toml and signoff/crossings.toml. All three
configurations ended with SIGNOFF PASS, and all four planted faults were
caught. The conv codes, the model's codes beside them and the model's
parameters are in the datasheet, section 5. The trim search chose T = 0 at
every corner. The logic maps to 1,949 cells and 25,929 µm² in the stock
flow, above the architecture's budget of 1,600 cells and 0.025 mm².

Each block's shortest bench also ran once at five crossing corners, where
transistors and passives sit at opposite ends (`make crossings`); every
block worked and met its rows there (design notes, Crossings).

The CI run took 17.3 minutes on 8 cores. Its CPU time, summed over all its
runs, was 115 minutes: the user and system time of `.ci/run` and of every
process that it started (6,848 s and 46 s), measured with `/usr/bin/time`
around the whole run, with nothing else started on the machine. The same
work, as the clean-clone CI run of commit ae50e12, took 26.7 minutes and 182
CPU minutes while processes of an interrupted run may still have been
running beside it; the CPU time of a run grows with the machine's load. On a
2-core machine the work needs at least 58 minutes (91 at the higher sum),
within the 120-minute limit; that case was estimated from these sums and not
run. The conv and wake benches are command benches that start their runs side by side
(conv three and the model's two block simulations, wake two), and `make
signoff` runs the three configurations side by side, the drawn core's on two
cores and the crossings' on one. The CPU time of each bench at one corner
(user and system time of `signoff sim` or of the command and every process
that it started, measured with `/usr/bin/time` on 2026-12-21, mostly beside
other runs) is listed in the following table.

| Bench | Runs at a corner | CPU minutes at one corner |
|---|---|---|
| conv | 3 whole-circuit runs and 2 block simulations, side by side | 27.9 at fast |
| wake | 2, side by side | 15.9 at tt |
| power | 1 | 6.0 at tt |
| comp_offset | 30 samples | 7.5 at tt, 0.25 a sample |
| model | 2 block simulations, then the model's ramp in Icarus | 3.6 at tt |
| flow | 1, once for all corners | 6.6 |
| integ_settle | 2, at 1.08 and 1.32 V, drawn core's configuration only | 3.4 to 5.1 at tt |
| ota_dc | 2, at 1.08 and 1.32 V | 2.1 at tt |
| switch_ron | 1 | 1.3 at tt |
| pd | 1 | 0.7 at fast |
| logic | 1, once for all corners | 0.08 |
| ota_loop | 1 | 0.1 at tt |
| bias_start | 1 | 0.1 at tt |
| whole CI run | every run of the three configurations and the faults, the tests and the builds | 115 in all |

The CPU time of one run depends on what runs beside it: integ_settle at tt
took 5.1 and 3.4 CPU minutes in two `signoff sim` runs of the same deck. The
conv figure was measured with the model's block simulations but before the
logic's sampling change, the flow figure before the frame parameters of the
RTL, and the model and logic figures on the benches of this commit; the
others were measured in the same way earlier on 2026-12-21, on the same
circuits and benches. The whole-circuit benches stay above the
architecture's budget of 10 CPU minutes for one bench at one corner; running
their parts side by side is what keeps CI within its 30 minutes.

Rows that are not met, and parts that are not built yet, would be listed
with their reasons in `signoff/pending`, which the sign-off prints; it holds
none.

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
