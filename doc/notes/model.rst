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

after which C1 leaves with C1 (e(vo) + l(vo) - gdac vd). Here l(vo) is what
the summing nodes stand beyond e(vo) when C1's top plate opens, after the
phase-2 edge, a polynomial of order 3 without a constant term. The reset ties
vs and vo to zero, so q = -Cc vb. The comparator decides on vo against its
offset at the start of phase 1, and the SAR holds vo at the end of phase 2 of
the hold cycle. An ideal circuit gives floor(512 Vin/VR + 512) exactly, and a
straight e(vo) + l(vo) = -vo/A gives the leak -C1/(C2 A) of the
architecture.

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
| gin, gdac, vos, l(vo) | least-squares solution of the island's charge balance over the 41 cycles of the transfer deck |
| comparator offset | trip level of benches/comp_offset.spice at the corner, without mismatch |

The transfer deck (benches/transfer.spice) runs the extracted integrator with
the bias, clock generator and comparator from a power-down release, as the
conversion bench does, with the decisions set by the bench. Its first 16
transfers cover every sign of input and feedback, and the output visits -VR,
0 and +VR. Two transfers then take the output to +0.29 V, where it is held
for ten cycles, and three take it to -0.30 V, where it is held for ten more.
In a held cycle C1 samples a differential zero and its bottom plates are
shorted in phase 2, so the output moves only by what the integrator loses.
The deck costs about 5.3 CPU minutes at tt, and the comparator deck a
quarter of a minute. The model converts a ramp of 16,384 steps in about a
minute.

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

3. Leak
=======

The integrator loses more in a cycle than the OTA's static curve gives,
because the summing nodes have not returned to e(vo) when C1's top plate
opens. The transfer fit takes that part as l(vo). The model bench checks it
on the held cycles of the transfer deck: the analog model runs through the
same 41 cycles (model/assira_transfer.sv), and the output's drift a held
cycle, the least-squares slope of the phase-2 outputs over the ten cycles,
is set against the transistors'. The held cycles are part of the fit, so this
row checks the model's equations and the form of l(vo), not a prediction
from other cycles. The conv bench's agreement row is the check on cycles
that the fit never saw. The own row held_drift allows 0.1 mV a cycle. The
figures of the clean-clone CI run of commit dc00661 (2026-12-22) are listed
in the following table.

======  ==============  ==============  ==============  ==============  ==========
Corner  +0.29 V,        +0.29 V,        -0.30 V,        -0.30 V,        held_drift
        transistors     model           transistors     model           (mV)
======  ==============  ==============  ==============  ==============  ==========
tt      -0.267          -0.239          -0.167          -0.111          0.056
slow    -0.197          -0.191          -0.090          -0.054          0.036
fast    -0.354          -0.299          -0.264          -0.187          0.077
======  ==============  ==============  ==============  ==============  ==========

The drifts are in mV a cycle, and the held levels were +290.0 to +293.8 mV
and -297.4 to -299.3 mV. The drift common to both levels is an offset. The part that changes sign with
the output is the leak, 1.5e-4 to 1.8e-4 a cycle on the transistors. The
model's offset is one value for every cycle, while a held cycle samples zero
through its own switch, so the common part differs by up to 0.066 mV a cycle
at fast, most of the row's figure there.

4. Agreement and linearity
==========================

In the clean-clone CI run of commit dc00661 (2026-12-22) the model's codes of
the five function inputs, converted in the conv bench's three sequences with
T = 13, were 11, 255, 511, 767 and 1011 at tt, 12, 255, 511, 767 and 1011 at
slow and 10, 254, 511, 768 and 1012 at fast. The transistors gave 11, 255,
511, 767 and 1011, then 12, 255, 512, 767 and 1011, and 10, 255, 511, 768
and 1012, so model_diff_lsb is 0, 1 and 1. The model's parameters of that
run are committed in model/corners.

The same run gave the INL in the following table. The trim search kept T = 0
at every corner, which leaves the INL before and after trim equal.

======  ====================  ====================  ========  =======  ========
Corner  OTA gain at zero      Leak a cycle at zero  INL       Missing  Backward
        output, integrator    output (as a gain)    (LSB)     codes    steps
======  ====================  ====================  ========  =======  ========
tt      74.0 dB               1.7e-4 (69.4 dB)      0.39      0        0
slow    75.8 dB               1.5e-4 (70.2 dB)      0.34      0        0
fast    71.6 dB               0.7e-4 (76.6 dB)      0.45      0        0
======  ====================  ====================  ========  =======  ========

The leak a cycle at zero output, C1/C2 times the slope of e(vo) + l(vo), is
that of a straight OTA curve of 69 to 77 dB, and over +/-0.3 V that of one
of 66 to 68 dB. At such gains the leak's nonlinear part is a small fraction
of an LSB. The correction can move a code only by whole
LSBs, and any T above zero adds more rounding than it removes, so the least
mean-square INL is at T = 0. The trim search on a leaky modulator of 40 dB
written from the architecture's recursion (tests/test_model.py) shows the
same: T = 655, the analytic value, lowers the worst INL from 1.10 to 0.61
LSB but adds 61 backward steps and raises the rms INL from 0.225 to 0.280
LSB, so the search keeps T = 0. Only below about 35 dB does the trim lower
the mean square (T = 1008 at 34 dB, INL 2.22 to 0.83 LSB).

`make sweep` replaces the tt curve by a straight one of 30 to 70 dB, with
no leak beyond it, and runs the model bench's ramp and trim search on each;
the values are in doc/inl_gain.csv and the datasheet.

5. Cost
=======

The model bench took 7.0 CPU minutes at tt: 5.3 for the transfer deck, a
quarter of a minute for the comparator deck and the rest for the ramp in
Icarus and the trim search (signoff sim with /usr/bin/time on the benches of
commit dc00661, alone on the machine, 2026-12-22). Where the search keeps
T = 0 the untrimmed ramp is also the trimmed one, so the second ramp through
the RTL is run only for another T. The run through the transfer deck's
cycles takes under a second. A transfer deck with a maximum step of 2 ns in
place of 1 ns saved 4% of its time and moved gin by 6e-5, so the step was
kept.

6. Failures met
===============

6.1 Summing node read on the phase edge
---------------------------------------

The first transfer deck read each phase at the falling edge of its own phase
signal. By then the edge has already kicked the summing nodes by up to 1 mV,
and the polynomial through those points had a slope of 50 dB at tt where
ota_dc reads 74 dB. Reading 0.5 ns before the clock edge that ends the phase
gave 73.9 dB at tt, 75.9 dB at slow and 71.5 dB at fast, with 0.2 uV rms
about the polynomial (hand runs of the transfer deck on the CI netlists of
commit c916415, 2026-12-21; the CI run of commit 61d68e4 read 73.9, 75.8 and
71.5 dB). That reading gives the static curve e(vo). The 50 dB slope at the
edge was then dropped as an artefact of the reading, but it was the loss
that C1 carried away when its top plate opened (6.5).

6.2 Inputs that change every cycle
----------------------------------

A frame with a new input in every cycle left charge-balance errors of up to
9 mV a cycle (hand run of the transfer deck at tt, 2026-12-21). The bottom plates couple to the summing node through 4.4 fF of
wiring (Cc), which is always connected, so a change of input between two
phases 1 moves the island's charge. In a frame with a constant input the
coupling cancels over each cycle, apart from the DAC level of the last
transfer. The model and the fit now carry Cc, and the fit's rms residue fell
to 0.05 to 0.5 mV at the output.

6.3 Icarus time
---------------

Automatic functions and a fixed count of Newton steps took 2.4 s for 200
conversions. Static functions that stop when the step falls below 1 pV took
0.65 s (the ideal model in Icarus on this machine, 2026-12-21).

6.4 Parameters set in a race at time 0
--------------------------------------

The model's driver set the corner's parameters in an initial block at time
0, while the analog model cleared its polynomial in its own initial block at
the same time, in an order that the language leaves open. Icarus ran the
clearing first, so the codes were right, but another simulator or build
could have dropped the curve. The driver now sets the parameters 1 ns after
time 0, before any clock edge; the five codes at every corner were unchanged
(make five).

6.5 Leak taken from the static curve alone
------------------------------------------

The model's leak came from e(vo) alone, about 1e-4 a cycle, and the INL
after trim read 0.36, 0.29 and 0.42 LSB at tt, slow and fast. Held cycles of
the transfer deck showed the transistors drifting by -0.82 and +0.40 mV a
cycle at +0.29 and -0.30 V at tt, and by -0.97 and +0.67 mV at slow, against
-0.20 and -0.14 mV and -0.15 and -0.10 mV for the model (held_drift 0.62,
0.82 and 0.18 mV at tt, slow and fast). With l(vo) in the model and the fit,
held_drift read 0.046, 0.055 and 0.068 mV, and the INL after trim 0.77 LSB
at tt, 1.02 LSB with two missing codes at slow and 0.50 LSB at fast, so the
1 LSB row failed at slow. The same model gave the transistors' conv codes of
the CI run of commit 61d68e4 at tt and fast exactly, and at slow within one
code at +10 uV (signoff sim of the model bench at each corner, 2026-12-22,
and the model run through the conv bench's three sequences on parameters
fitted to the transfer decks of those runs).

A hand run of the transfer deck at slow that saved the edges showed the
cause. The CMFB's phase-2 pairs opened with ph2, 0.7 ns before C1's top
plate. Their charge kicked the output by -3.6 mV at +0.29 V and +3.4 mV at
-0.30 V, the summing nodes followed by -2.3 and +1.9 mV, and C1's top plates
left 1.4 mV away from their settled level. Three changes to the CMFB were
tried (signoff sim at slow, 2026-12-22):

==========================================  ======  ======  ========  =========
Phase-2 pairs, and phase-1 pairs            INL     held    settling  CM wake
                                            (LSB)   (mV)    (ns)      (ns)
==========================================  ======  ======  ========  =========
both late, two 1.5 um stages and a NOR      0.29    0.041   40.3      864
both late, one 3 um stage and a NAND        0.31    0.012   36.3      864
phase 2 late as the second, phase 1 as was  0.34    0.036   37.0      762
==========================================  ======  ======  ========  =========

The first delay was some 4 ns at fast, so each late fall overlapped the
other phase's rise. With the second, the output common mode in a frame fell
5.5 mV and sat 8 mV below its idle level, so common_mode_wake failed. The
third is the circuit now (OTA notes, section 1). Before the change, settling
read 37.1 ns and common_mode_wake 762 ns at slow.

