=======================
Integrator layout notes
=======================

1. Design
=========

The integrator core (OTA, CMFB, capacitor array and switches) is drawn by one
Magic Tcl script, and ``make layout`` writes it to build/layout as
integrator.gds, together with one cell for each block. Every transistor and
MIM capacitor comes from the kit's Magic device generators. Each transistor
has its own guard ring, so every well and substrate tie is local, and
transistors whose bulk is not a supply (the input pair on the tail, the
bootstrap PMOS devices on their boosted plate) sit in their own n-well. The
source and drain Via1 of a finger 1 um or wider sit at its top only,
because Metal2 along the whole finger more than doubled the coupling between
source and drain.

Devices are placed in rows, each hanging from the top of its row so that the
pins of short devices stay short. Each row is symmetric about the centre
line: the P-side devices run outward to the left and the N-side devices are
their mirror images on the right. Shared devices sit in the centre. Each row
is followed by a channel of Metal3 tracks, and every pin reaches its track on
Metal2 straight up from the device.

A channel holds one track for each net. A mirrored pair whose pins do not
overlap shares one track, the P net on the left and the N net on the right.
Pairs that overlap (in the capacitor array, under the input quad and at the
output short) are nested, so that each net's neighbour on its own side is the
same node in phase 2 or the other plate of C2, and the two sides meet on the
C1 bottom plates. The nesting is reversed from one channel to the next, and
a block that does not recur an even number of times lies between two vssa
tracks. The tracks are ordered by class from the bottom of the channel:
switching nets, vdda, signal nets, vssa, and last the quiet nets (vcmfb,
kref, fref, rtop and the bias and reference lines), so no clock runs beside a
quiet net.

Nets that leave a channel run on Metal4 trunks. Mirrored pairs run on the
edges, P side on the left and N side on the right, each in the free slot
nearest the rows that it passes. The trunks of the array nets keep the order
c1pt, sump, outp, c1pb from the core outward. Every other net except the
supplies runs on a trunk near the centre line, so that it reaches both sides
alike, and its tracks are extended to be symmetric. The settling nets, the
booster nodes and the quiet nets keep one free track on each side in a
channel and two free trunk slots. A quiet trunk keeps four free slots from a
switching trunk. The outputs and the C1 bottom plates, and the folding nodes
and the booster outputs, keep one more free track between them and four free
trunk slots.

The capacitor array is 8 by 6 units of 0.1 pF (cap_cmim, 8 um square), with
24 dummies around the inner 6 by 4 units. The inner rows alternate the two
patterns listed in the following table, so that C1 and C2 of both sides each
have their centroid at the centre of the array, and each row is its own
mirror image with P and N exchanged. Each dummy has both plates on vssa.

======================  ====  ====  ====  ====  ====  ====
Inner row               1     2     3     4     5     6
======================  ====  ====  ====  ====  ====  ====
A (array rows 2 and 4)  C2P   C2N   C1P   C1N   C2P   C2N
B (array rows 1 and 3)  C2N   C2P   C1N   C1P   C2N   C2P
======================  ====  ====  ====  ====  ====  ====

The OTA input devices are split into halves of the same finger count, placed
crosswise in the centres of rows 7 and 9 as a common-centroid quad (XM1 and
XM2 in the lower row, XM2 and XM1 in the upper row). Each booster output, its
compensation capacitor, the booster pair device, the mirror output, the clamp
follower and the cascode gate share row 7, so the booster output needs no
trunk. The OTA sizes are kept as one table at the head of the OTA part of the
script.

2. Floorplan
============

The rows from the bottom of the cell are listed in the following table. The
cell is 141.3 um wide and 387.45 um high (54,747 um2). The rows span -59.2 to
59.2 um, and the 68 trunks lie outside them or near the centre line.

=====  ================  ==========================================================
Rows   Devices (um)      Contents
=====  ================  ==========================================================
1-6    0.3 to 111.9      capacitor array, dummy rows at the bottom and top
7      113.6 to 125.7    NMOS cascodes, booster outputs and capacitors, input quad
                         (lower half)
8      138.9 to 157.3    folding sinks, booster tails, reference pairs and mirror
                         diodes, tail
9      167.0 to 185.5    PMOS sources and cascodes, input quad (upper half)
10     194.7 to 213.2    output MIM capacitors, booster reference
11     221.4 to 232.3    CMFB sense and refresh capacitors
12-13  238.0 to 263.7    CMFB transmission gates, late phase 2 and phase-1
                         inverter, PD clamp
14     273.9 to 276.6    power-down clamps
15     285.3 to 290.3    top-plate, reset and DAC switches
16     301.0 to 311.8    bottom-short and output-short switches with bootstraps
17     327.5 to 338.4    input sampling switches with their bootstraps
18-20  349.1 to 377.9    phase gating and DAC gates
=====  ================  ==========================================================

3. Ports
========

Every port of the integrator is labelled on its Metal4 trunk in the top
cell. The trunk positions are listed in the following table.

===============  ======================================================================
Trunk            Ports
===============  ======================================================================
left edge        outp, vinp, d, vdda
right edge       outn, vinn, db, vssa
centre (4.5 um)  vbp, vbpc, vbn, vbnc, vcmi, vcmo, vrh, vrl, ph1, ph2, pd, ph1d_samp,
                 ph1d_zero, ph2_rst, ph2d_shrt, ph2d_dac
===============  ======================================================================

4. Verification
===============

``signoff run`` on the integrator configuration, in the clean-clone CI run
of commit dc00661 on 2026-12-22, gives no violation in the kit's KLayout
deck and an LVS match of 236 devices and 24 ports. LVS compares the layout
with copies of the block schematics that ``make layout`` writes without the
estimated wire loads, because the kit's cparasitic is an ideal element that
LVS refuses. Extraction is capacitance only, 2,731 fF of wiring in all.

The extracted wiring capacitance of the main nets is listed in the following
table, against the estimated wire loads of the schematics. It is summed over
the wiring capacitors of each net in the extracted netlist of commit dc00661
(signoff sim of the conv bench at fast, 2026-12-22). The column across C2
holds the coupling from each summing node to its output and to its C1 top
plate, which are the same node in phase 2, and from each output to its
summing node. The output estimate is the sum of the integrator, OTA, CMFB
and capacitor array loads.

==============  ==========  ============  ==============  ===============
Net             Total (fF)  To vssa (fF)  Across C2 (fF)  Estimate (fF)
==============  ==========  ============  ==============  ===============
outp, outn      167, 166    56, 56        34, 34          46
sump, sumn      130, 135    32, 36        62, 61          6
foldp, foldn    47, 48      13, 13                        5
tail            69          6                             5
gcasp, gcasn    15, 15      7, 7
vcmfb           93          47
==============  ==========  ============  ==============  ===============

The extracted netlist keeps each MIM unit as a cap_cmim, 97.3 fF at tt from
the model's area and perimeter terms, and Magic adds the fringe from the
TopMetal1 edge to the Metal5 plate, 1.05 fF for one unit extracted alone. The
area under the top plate is not counted twice. With the wiring between their
plates, C1 reads 398 fF and C2 812 fF on each side, a ratio of 0.490.

The settling row of the integrator configuration was run on the extracted
integrator, with the bias, clock generator and comparator from their
schematics, in the CI run of commit dc00661. The settling times are listed
in the following table. The limit is 40 ns.

======  ================  ================
Corner  1.08 V (ns)       1.32 V (ns)
======  ================  ================
tt      27.5              25.7
slow    37.0              26.2
fast    21.1              24.7
======  ================  ================

At slow and 1.08 V the schematic settles in 31.1 ns (signoff sim with
--schematic on the circuits of commit dc00661, 2026-12-22), so the layout
adds 5.9 ns there.

5. Failures met
===============

5.1 Coupling along the trunks
-----------------------------

The first layout placed trunks and tracks at the minimum Metal4 and Metal3
pitch. Magic extracted about 0.16 fF/um between neighbouring trunks, and
outp came to 292 fF and sump to 243 fF of wiring, with 93 fF between them.
The settling nets now keep free tracks and trunk slots beside them.

5.2 Boost lost on the bootstrapped gates
----------------------------------------

With the main switches in a row of their own, each bootstrapped gate ran on a
trunk to its bootstrap and carried 49 to 56 fF against the 74 fF boost
capacitor. The integrator step came out 30% short at 1.08 V and drifted for
the whole of phase 2. Each bootstrapped switch now sits at the start of its
own bootstrap's row, and its gate carries 9.4 fF.

5.3 Slow tail from the clocks on vcmfb
--------------------------------------

The layout before this one read 62.3 ns at slow and 1.08 V. The step came
within 0.25 mV in 40 ns, and the rest decayed with a time constant of about
40 ns. Its output common mode sat 33 mV below vcmo, and it dipped another
10 mV after the step and recovered over 150 ns. Hand runs of that extracted
deck on 2026-12-21, each with some couplings moved to vssa or made
mirror-symmetric, gave the figures listed in the following table.

==================================================  =============
Couplings changed                                   Settling (ns)
==================================================  =============
none                                                62.3
vcmfb to ph1, ph2, ph1b, ph2b and pd (17 fF)        46.8
every coupling of vcmfb (67 fF)                     46.4
every coupling of vcmfb and the bias lines          45.6
vcmfb to the signal nets and vbp (23 fF)            66.4
every coupling of vcmfb, made mirror-symmetric      60.6
every coupling, made mirror-symmetric               57.2
==================================================  =============

Clock edges coupled into vcmfb, which has no static drive, and so moved the
output common mode. Its slow recovery after the step appeared as a
differential tail. With those 17 fF grounded, the output common mode came
within 6 mV of vcmo and the tail fell below 0.03 mV. Symmetry alone did not
remove it. vcmfb now takes 2.0 fF from those five nets.

5.4 Booster outputs
-------------------

Without the tail, the step still overshot by 5 mV. The first symmetric
layout read 40.6 ns at slow and 1.08 V with 46 fF on each booster output
(gcasp, gcasn). In hand runs of its extracted deck, removing that wiring gave
30.4 ns, while removing the wiring of the folding nodes and the tail left
40.7 ns. Each booster output carries the 0.1 pF XCBP or XCBN for the
booster's stability, and any wiring on it slows the booster. The booster
output devices and capacitors now share the cascode row, and each output
carries 15 fF. Removing those 15 fF in a hand run of the extracted deck of
commit d3e32fe gives 31.1 ns at slow and 1.08 V, so they account for 4.6 ns of the
5.5 ns that the layout adds to the schematic.
