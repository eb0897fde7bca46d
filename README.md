# ASSIRA

ASSIRA is a 10-bit incremental ADC hard macro on IHP SG13G2 for a
microcontroller. It wakes from power-down, converts a differential input of
±0.4 V in 34 clock cycles (3.4 µs at 10 MHz) and powers down again. The core is
a first-order resettable delta-sigma modulator with M = 32 and an integrator
gain of one half (C1 = 0.4 pF, C2 = 0.8 pF). A counter holds the number of
positive decisions N, the chip's 6-bit SAR digitizes the held residue, and the
logic combines N, the SAR code and a digital correction of the OTA's finite
gain, E1 = T·S/8192 with the trim code T on the E1[9:0] pins, into the output
code.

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

The figures below are from the schematic (no block is drawn yet) and come from
the run named in the last column. Limits are the specification's.

RESULTS_TABLE

Rows that are not met, and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which the sign-off prints.

## 2 Using it

Two commands do all the set-up on a fresh machine of this project's kind, from
the repository's root:

| Command | What it does |
|---|---|
| `make convert` | builds the logic for ngspice and converts the five DC inputs at tt, printing each code, raw and corrected (about 35 CPU minutes) |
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
| `benches/` | ngspice testbenches, the whole-circuit harness and `measure.py` |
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
