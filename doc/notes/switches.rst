======================
Switches and 1-bit DAC
======================

1. Design
=========

The switches block holds every switch of the integrator, the 1-bit DAC and
the drivers of both. Switches that pass levels near vcmi (the C1 top plates
and the summing nodes) are plain NMOS devices driven to vdda. Switches that
pass mid-rail levels (input sampling, the bottom-plate short and the output
short) are NMOS devices whose gates are bootstrapped to the passed level plus
about 0.78 VDDA. Their bulk stays at vssa, so the body effect sets their worst
resistance at the top of the range. The DAC connects each C1 bottom plate to
vrh through a PMOS device or to vrl through an NMOS device.

Each phase input enters a NAND gate with run, the inverse of pd, so pd opens
every switch even while a phase is still high. ph1d_zero and ph2d_shrt share
one bottom-plate short, which an OAI gate turns on for either phase. The DAC
gates ph2d_dac with d and with db in two NAND gates. Each NAND output drives a
PMOS switch to vrh directly and, through an inverter, the NMOS switch to vrl
on the other side. With d high, c1pb goes to vrh and c1nb to vrl.

Both sides are built alike, so charge injection of the top-plate, summing-node
and reset switches is common mode. Every bootstrap refers to one side (vinp,
vinn, c1pb or outp). The bottom-plate switches open after the top plates, and
the output short opens together with the summing-node reset, so this one-sided
charge leaves only a small differential offset (section 6).

2. Ports
========

The port list is the one fixed for the integrator. The ports are listed in
the following table.

===========  =========  ================================================
Port         Direction  Function
===========  =========  ================================================
vinp, vinn   input      differential input, 0.4 to 0.8 V
vrh, vrl     input      DAC references, 0.8 V and 0.4 V
vcmi         input      summing-node common mode, about 0.3 V
c1pt, c1nt   inout      C1 top plates
c1pb, c1nb   inout      C1 bottom plates
sump, sumn   inout      summing nodes
outp, outn   inout      OTA outputs
d, db        input      comparator decision from the SR latch
ph1, ph2     input      clock phases
ph1d_samp    input      bottom plates to the inputs
ph1d_zero    input      bottom plates shorted, hold cycle
ph2_rst      input      summing nodes to vcmi and outputs shorted
ph2d_shrt    input      bottom plates shorted, transfer with D = 0
ph2d_dac     input      bottom plates to the DAC levels
pd           input      power-down, active high
vdda, vssa   supply     1.08 to 1.32 V, 0 V
===========  =========  ================================================

3. Switches
===========

The switch classes, their sizes and the pass range over which each is
measured are listed in the following table. All devices have l=0.13u.

==================  ====================  ====================  ==================  ==========
Class               Phase                 Connects              Device              Range (V)
==================  ====================  ====================  ==================  ==========
input sampling      ph1d_samp             c1pb-vinp, c1nb-vinn  NMOS 3u, bootstrap  0.3 to 0.9
bottom short        ph1d_zero, ph2d_shrt  c1pb-c1nb             NMOS 3u, bootstrap  0.3 to 0.9
output short        ph2_rst               outp-outn             NMOS 3u, bootstrap  0.3 to 0.9
VRH                 ph2d_dac              c1pb or c1nb to vrh   PMOS 8u             0.8 to 0.9
VRL                 ph2d_dac              c1pb or c1nb to vrl   NMOS 10u            0.3 to 0.4
top plate to vcmi   ph1                   c1pt, c1nt to vcmi    NMOS 2u             0.2 to 0.4
top plate to sum    ph2                   c1pt-sump, c1nt-sumn  NMOS 8u             0.2 to 0.4
summing-node reset  ph2_rst               sump, sumn to vcmi    NMOS 2u             0.2 to 0.4
==================  ====================  ====================  ==================  ==========

The VRH and VRL ranges end at the reference level, which the corners fix at
0.8 V and 0.4 V. The vcmi classes must see vcmi at or below 0.4 V at the slow
corner. Above it an NMOS at ss and -40 C loses its overdrive quickly, and a
1 um device rises from 8.5 to 62 kohm between 0.4 and 0.5 V.

The sizes follow from the path budgets at the slow corner. The sampling path
(sampling switch and top plate to vcmi) measures 5.0 kohm against 10 kohm. The
transfer path (DAC switch and top plate to sum) measures 1.67 kohm through
vrh and 1.58 kohm through vrl, against 2.5 kohm. The transfer with D = 0 runs
through both top-plate switches and the short into C1/2, which is 2.9 kohm
or 1.45 kohm for each C1.

4. Bootstrap
============

While the switch is off, the 74 fF boost capacitor is charged to vdda (top
plate through XMCT, bottom plate to vssa through XMCB) and the gate is held at
vssa through XMGO under the cascode XMGC, whose gate sits at vdda. When on
rises, XMPN pulls the gate of XMGP to the capacitor bottom, XMGP connects the
top plate to the switch gate, and XMCI lifts the capacitor bottom to the
input. XMPG then holds XMGP on for the rest of the phase. In a transient at
the fast corner with the input at 0.9 V, the switch gate reached 1.90 V and
no terminal pair checked in the bootstrap exceeded 1.41 V (vdda is 1.32 V).
No committed bench checks device stress.

The capacitor bottom is released and grounded by late, one inverter delay
after on. At turn-off this grounds the bottom only after the gate has fallen,
so XMCI does not draw charge from the input side. At turn-on it keeps the
bottom at vssa while XMPN pulls the gate of XMGP down.

A bootstrap recharges between phases. In the on-resistance bench the bottom
short runs in both phases of every cycle with about 5 ns between them, and it
works at every corner.

5. Power
========

An integrator deck with ideal capacitors and a behavioural OTA, outside the
committed benches, was run over a 33-cycle frame at 10 MHz. The block drew
3.9 uW from vdda at tt against its budget of 30 uW. The charge for the gate
inputs of the block comes from the clock generator and is not included.

With pd high the block draws 54 nA from vdda at the fast corner, and 61 nA
when every phase input is also held high. The pd clamps connect sump, sumn,
c1pt and c1nt to vssa through two stacked devices of minimum length.

6. Measured figures
===================

The switch_ron bench drives four copies of the block at 10 MHz from 500 ohm
phase sources with 0.3 ns edges. Each pass level is fed through 100 ohm and
steps once a cycle through seven values across the range of its class. About
5 uA is forced into the far side of each switch through 20 kohm from 0.1 V
above the level, and the resistance is read 1 ns before its phase ends. The
worst value per class over both sides and all levels is printed in kohm, and
ron_max_kohm is the worst of the three bootstrapped classes. The figures of
the schematic are listed in the following table. The tt column is from the
clean-clone run of commit 7b5f4bd on 2026-12-21 (signoff run
signoff/assira.toml), and the slow and fast columns from runs of signoff sim
at those corners.

======================  ======  ======  ======
Figure (kohm)           tt      slow    fast
======================  ======  ======  ======
ron_samp_kohm           0.544   1.068   0.406
ron_bottom_kohm         0.550   1.082   0.410
ron_output_kohm         0.552   1.098   0.409
ron_vrh_kohm            0.599   0.770   0.470
ron_vrl_kohm            0.189   0.677   0.116
ron_top_vcmi_kohm       0.986   3.938   0.596
ron_top_sum_kohm        0.244   0.905   0.149
ron_reset_kohm          0.986   3.938   0.596
ron_max_kohm            0.552   1.098   0.410
======================  ======  ======  ======

A run takes 58 s of CPU time at each corner. Two crossings were run once with
the same bench. At ss, 1.08 V and 85 C, ron_max_kohm is 0.941 and
ron_top_vcmi_kohm is 2.57. At ff, 1.08 V and 85 C they are 0.705 and 1.29.
The slow corner stays the worst case.

The integrator deck of section 5 also gives the differential offset that the
switches leave after a reset, four transfers and the hold cycle. It is 0.13 mV
at tt, 0.05 mV at slow and 0.24 mV at fast, at the integrator output.

7. Design failures
==================

In the first netlist the phase NAND gates were connected with their output
on an input pin, so every switch stayed open. The gates were reconnected in
the order a, b, out.

The first bootstrap did not turn on at the slow corner with its input near
0 V. XMPP (then 0.5u by 0.13u, gate on the switch gate) held the gate of XMGP
high against XMPN, which pulled it only to 0.55 V before late released the
capacitor bottom. XMPP was made weak (0.3u by 0.5u) and XMPN was widened to
1u, so the loop flips before late falls.

In power-down the block first drew 127 nA from vdda at the fast corner,
mostly through the logic PMOS devices at l=0.13u. These and XMGP were moved to
l=0.18u, which leaks 30% as much. With this change and the clamp change below,
the block draws 54 nA.

The first pd clamps used l=1u to keep leakage out of the summing nodes. In
this process a long NMOS leaks more than a short one (reverse short-channel
effect), 3.6 nA against 0.24 nA for a 0.3u device at 0.3 V and the fast
corner. The clamps were moved to minimum length and stacked where they load a
summing node, which gives 0.10 nA.

The first version of the bench assigned its sampling instant to a control
vector named time, which replaced the scale of the transient. Every measure
then read the wrong instant, and every class printed 1e6 kohm. The bench now
reads each instant by index from a linearized 1 ns grid, which also keeps
measure results out of the printed figures.
