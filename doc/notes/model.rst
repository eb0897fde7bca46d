===========
Model notes
===========

1. Design
=========

The converter model is SystemVerilog with real numbers (model/). It runs the
logic's own RTL (rtl/*.sv) around a model of the analog core
(model/assira_analog.sv) and the bench SAR (model/assira_sar.sv), so the
sequencing, the decision count N, the weighted sum S and the output code are
those of the chip. Icarus runs it, through model/run.py.

The analog model works on differential quantities: the output vo, the
summing-node voltage vs, the C1 bottom-plate level vb and the charge q of the
island on the summing node (the plates of C2, the node's own capacitance Cs
and the wiring Cc that couples the bottom plates to it). Phase 1 holds vo where

    -C2 vo + (C2 + Cs + Cc) e(vo) = q + Cc vb

with e(vo) the summing-node voltage at which the OTA gives vo, its whole DC
transfer curve with its offset. Phase 2 joins C1's top plate, charged to
-C1 vin, and drives the bottom plates to the DAC level vd:

    -C2 vo + (C1 + C2 + Cs + Cc) e(vo) = q - C1 (gin vin + vos) + (C1 gdac + Cc) vd

after which C1 leaves with C1 (e(vo) - gdac vd). The reset ties vs and vo to
zero, so q = -Cc vb. The comparator decides on vo against its offset at the
start of phase 1, and the SAR holds vo at the end of phase 2 of the hold
cycle. An ideal circuit gives floor(512 Vin/VR + 512) exactly, and a
straight e(vo) = -vo/A gives the leak -C1/(C2 A) of the architecture.

M, the number of cycles without DAC and the residue bits are parameters of
the RTL (assira_logic), of the bench SAR and of the model's top
(assira_model and assira_convert), 32, 1 and 6 by default; model/run.py and
model/linearity.py take the same three as a frame. The analog model has no
frame of its own and follows the logic's enables. The correction datapath
derives its constants from the three and refuses, at elaboration, a frame
that its widths cannot hold or whose residue step is not a whole number of
LSB. With ideal parameters, M = 64 with a 5-bit residue and M = 32 with two
cycles without DAC give floor(512 Vin/VR + 512) exactly, and their codes at
T = 517 equal the formula's (tests/test_model.py). A frame of 16 cycles is
shorter than the SAR's four cycles and the datapath's 24 together, so
back-to-back frames lose their results there. With Yosys's generic
synthesis the parameterised RTL maps to 1,413 cells against 1,365 before,
3.5% more, at the default frame.

The parameters of a corner are listed in the following table. Each comes
from the netlist that the corner simulates or from a block simulation at
that corner (benches/characterise.py).

| Parameter | Source |
|---|---|
| C1, C2 | cap_cmim units between c1pt and c1pb and between sump and outp in the extracted integrator, with the wiring in parallel; the unit's value from one unit ramped in the transfer deck |
| Cs, Cc | the other extracted capacitance on sump; the bottom plates' coupling to sump (own side less the other side) |
| e(vo) | fifth-order polynomial through (vo, vs) at the end of each phase 1 of the transfer deck |
| gin, gdac, vos | least-squares solution of the island's charge balance over the 16 transfers of the transfer deck |
| comparator offset | trip level of benches/comp_offset.spice at the corner, without mismatch |

The transfer deck (benches/transfer.spice) runs the extracted integrator with
the bias, clock generator and comparator from a power-down release, as the
conversion bench does, with the decisions set by the bench. Its 16 transfers
cover every sign of input and feedback, and the output visits -VR, 0 and +VR.
It costs about 2 CPU minutes a corner, and the comparator deck a quarter of
a minute. The model converts a ramp of 16,384 steps in about 55 s.

2. Gain error at the fast corner
================================

The fast-corner codes read about 0.4% of gain high against full scale, a
figure that the leak cannot give. The transfer fit gave gin/gdac = 1.0036 at
fast, 1.0020 at tt and 0.9998 at slow (hand runs of the transfer deck on the
clean-clone CI netlists of commit c916415, 2026-12-21), so the DAC delivers
less charge than the input. A hand run of the transfer deck that saved the
bottom plates showed why (fast, cycle 2, D = +1, same netlists and day). The bottom plates settle to VRH and VRL within 1 mV
by 20 ns into phase 2. The falling edge of phase 2 and then the turn-off of
the top-plate switch kick both bottom plates down while the top plate is
still connected. The P side, held by the VRH PMOS at a gate drive of 0.52 V,
falls 3.2 mV and later 10 mV. The N side, held by the VRL NMOS, falls 1.3 mV
and 3.8 mV. The plates are therefore 1.2 to 1.4 mV apart from VR (0.3 to
0.35%) when the top plate opens. The sign of that difference follows D, so
it acts as a DAC gain. The model takes gdac from the transfer deck at each
corner. The circuit keeps it, since the codes stay within the error budget.

3. Agreement and linearity
==========================

In the clean-clone CI run of commit 61d68e4 (2026-12-21) the model's codes of
the five function inputs, converted in the conv bench's three sequences with
T = 13, were 11, 255, 511, 768 and 1012 at tt, 12, 255, 511, 767 and 1011 at
slow and 10, 254, 511, 768 and 1012 at fast. The transistors gave 11, 255,
510, 767 and 1011, 13, 256, 511, 766 and 1010, and 10, 254, 511, 768 and 1012,
so model_diff_lsb is 1, 1 and 0. The model's parameters of that run are
committed in model/corners.

The same run gave the INL in the following table. The trim search kept T = 0
at every corner, which leaves the INL before and after trim equal.

| Corner | OTA gain at zero output in the integrator | INL | Missing codes | Backward steps |
|---|---|---|---|---|
| tt | 73.9 dB | 0.36 LSB | 0 | 0 |
| slow | 75.8 dB | 0.29 LSB | 0 | 0 |
| fast | 71.5 dB | 0.42 LSB | 0 | 0 |

At these gains the leak's nonlinear part is a small fraction of an LSB. The
correction can move a code only by whole LSBs, and any T above zero adds more
rounding than it removes, so the least mean-square INL is at T = 0. The
trim search on a leaky modulator of 40 dB written from the architecture's
recursion (tests/test_model.py) shows the same: T = 655, the analytic value,
lowers the worst INL from 1.10 to 0.61 LSB but adds 61 backward steps and
raises the rms INL from 0.225 to 0.280 LSB, so the search keeps T = 0. Only
below about 35 dB does the trim lower the mean square (T = 1008 at 34 dB, INL
2.22 to 0.83 LSB).

`make sweep` replaces the tt curve by a straight one of 30 to 70 dB and runs
the model bench's ramp and trim search on each; the values are in
doc/inl_gain.csv and the datasheet.

4. Cost
=======

The model bench took 3.6 CPU minutes at tt: 2.2 for the transfer deck, a
quarter of a minute for the comparator deck and about a minute for the ramp
in Icarus (signoff sim, 2026-12-21). Where the search keeps T = 0 the
untrimmed ramp is also the trimmed one, so the second ramp through the RTL is
run only for another T. A transfer deck with a maximum step of 2 ns in place
of 1 ns saved 4% of its time and moved gin by 6e-5, so the step was kept.

5. Failures met
===============

5.1 Summing node read on the phase edge
---------------------------------------

The first transfer deck read each phase at the falling edge of its own phase
signal. By then the edge has already kicked the summing nodes by up to 1 mV,
and the polynomial through those points had a slope of 50 dB at tt where
ota_dc reads 74 dB. Reading 0.5 ns before the clock edge that ends the phase
gave 73.9 dB at tt, 75.9 dB at slow and 71.5 dB at fast, with 0.2 uV rms
about the polynomial (hand runs of the transfer deck on the CI netlists of
commit c916415, 2026-12-21; the CI run of commit 61d68e4 read 73.9, 75.8 and
71.5 dB).

5.2 Inputs that change every cycle
----------------------------------

A frame with a new input in every cycle left charge-balance errors of up to
9 mV a cycle (hand run of the transfer deck at tt, 2026-12-21). The bottom plates couple to the summing node through 4.4 fF of
wiring (Cc), which is always connected, so a change of input between two
phases 1 moves the island's charge. In a frame with a constant input the
coupling cancels over each cycle, apart from the DAC level of the last
transfer. The model and the fit now carry Cc, and the fit's rms residue fell
to 0.05 to 0.5 mV at the output.

5.3 Icarus time
---------------

Automatic functions and a fixed count of Newton steps took 2.4 s for 200
conversions. Static functions that stop when the step falls below 1 pV took
0.65 s (the ideal model in Icarus on this machine, 2026-12-21).

5.4 Parameters set in a race at time 0
--------------------------------------

The model's driver set the corner's parameters in an initial block at time
0, while the analog model cleared its polynomial in its own initial block at
the same time, in an order that the language leaves open. Icarus ran the
clearing first, so the codes were right, but another simulator or build
could have dropped the curve. The driver now sets the parameters 1 ns after
time 0, before any clock edge; the five codes at every corner were unchanged
(make five).
