====
Bias
====

1. Design
=========

The bias block is a constant-gm reference whose gm device is a PMOS of the
same geometry and current density as the OTA input pair, whose unit is
w=10u l=0.5u at 5 uA. The core runs half a unit and two units at 2.5 uA each,
a density ratio of 4, with 25.8 kohm of rppd under the wide device. This sets
gm times R, so the input-pair gm follows the rppd corner and not the
mobility. The NMOS mirror of the core is cascoded from vbnc so that both legs
see the same drain voltage. Every half-current leg is made of two unit
devices in series rather than one narrow device.

The unit source bias vbp comes from a wide-swing diode (a unit source under a
unit cascode) fed by a cascoded unit sink at 5 uA. The cascode gates vbpc and
vbnc come from overdrive replicas, in which a half-width cascode sits on a
narrow device of the unit length held in triode. The triode widths set the
saturation margin of the unit sources and sinks.

vcmi is driven by an NMOS source follower. Its gate comes from a 1 uA rhigh
string that carries the follower replica in series, so the reference is
independent of the core and is up as soon as the string switch closes. vcmo
is a 2 x 333 kohm rhigh divider with a capacitive divider beside it. At
release the capacitive divider is charged from pdb and lands vcmo within a
1.5 mV of its final value, and the resistive divider removes the rest.

The start-up node is lifted by a 24 fF capacitor from pdb at release and then
held by a 0.14 uA pull-up until a weak sense device on vbn pulls it down.
While it is high it pulls the core gate low and pulls vbp and vbpc down, so
that their diodes settle them from below. Once running, the node sits at 15
to 48 mV and the injection device carries at most 9 nA (fast corner).

2. Ports
========

The ports are listed in the following table.

======  =========  ============================================  ==========
Port    Direction  Function                                      pd high
======  =========  ============================================  ==========
pd      input      power-down, active high                       
vbp     output     gate of the PMOS source unit (w=4u l=1u)      vdda
vbpc    output     gate of the PMOS cascode unit (w=4u l=0.5u)   vdda
vbn     output     gate of the NMOS sink unit (w=2u l=1u)        vssa
vbnc    output     gate of the NMOS cascode unit (w=2u l=0.5u)   vssa
vcmi    output     OTA input common mode, 1 pF on chip           vssa
vcmo    output     OTA output common mode, 1.2 pF on chip        vssa
vdda    supply     1.08 to 1.32 V                                
vssa    supply     0 V                                           
======  =========  ============================================  ==========

The gm tracking holds for an OTA input device built from input units (six
of them for 30 uA at tt) with its bulk tied to its source.

3. Performance
==============

The bias_start bench releases pd through 1 kohm with a 0.5 ns edge after
250 ns of power-down. Each output is loaded by its next stage and a 50 fF
route. The start-up time runs from pd crossing vdda/2 until every output
stays within 1% of vdda of its value at 2 us after release. The figures of
the schematic are listed in the following table.

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
Corner     tt      tt      tt      slow    slow    slow    fast    fast    fast
vdda (V)   1.08    1.20    1.32    1.08    1.20    1.32    1.08    1.20    1.32
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
startup    153     99      97      133     129     126     150     128     91
idd (uA)   19.93   20.63   21.29   13.55   14.10   14.63   27.86   28.79   29.68
ipd (nA)   0.94    1.01    1.09    0.010   0.014   0.020   53.4    56.3    59.3
iunit      4.96    5.03    5.10    3.37    3.43    3.48    6.85    6.95    7.03
vbp (V)    0.562   0.681   0.800   0.530   0.649   0.768   0.600   0.718   0.837
vbpc (V)   0.315   0.426   0.538   0.339   0.451   0.564   0.299   0.409   0.519
vbn (V)    0.367   0.368   0.369   0.420   0.421   0.421   0.324   0.325   0.326
vbnc (V)   0.586   0.591   0.595   0.612   0.617   0.621   0.584   0.589   0.594
vcmi (V)   0.266   0.306   0.346   0.237   0.276   0.315   0.297   0.337   0.378
vcmo (V)   0.540   0.600   0.660   0.540   0.600   0.660   0.540   0.600   0.660
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======

Start-up is in ns and iunit is the current of one cascoded vbp unit in uA.
At tt and 1.2 V the block draws 24.8 uW against its budget of 25 uW.

An operating point with the same loads gives the margins in the following
table. Margins are the drain-source voltage less the model's saturation
voltage. The tail row is a 12-unit source feeding two input devices of six
units at vcmi with a 0.25 V drain, and the gm row is one such input device.

=================  ====  ====  ====  ====  ====  ====  ====
Corner             tt    tt    tt    slow  slow  fast  fast
vdda (V)           1.08  1.20  1.32  1.08  1.32  1.08  1.32
=================  ====  ====  ====  ====  ====  ====  ====
source unit (mV)   66    74    80    53    65    79    95
sink unit (mV)     51    57    62    55    65    59    72
OTA tail (mV)      216   295   374   229   389   210   366
input gm (mS)      0.55  0.56  0.57  0.51  0.53  0.61  0.63
=================  ====  ====  ====  ====  ====  ====  ====

4. Design failures
==================

The first core had no cascodes and a 1 um wide sink in its half-current leg.
Its gm times R ran from 0.52 (slow) to 0.70 (fast), because the narrow sink
shifted its gate voltage by 0.6 to 9 mV over the corners. With equal legs and
no cascodes it still ran from 1.28 to 1.43 and moved with supply, because the
two mirror legs saw drain voltages 0.4 V apart. The mirror was cascoded from
vbnc and the half-current legs were built from two unit devices in series,
which holds gm times R between 1.16 and 1.20.

Triode replicas with a long channel (l=4u and 6u) gave a sink margin of 13 mV
at slow and 115 mV at fast, because their threshold does not follow that of
the 1 um unit. The replicas now use the unit length at a narrow width.

In the first cut vcmi was a replica current through rppd. Any core current
error reached vcmi about eight times larger, so vcmi settled last (720 ns at
tt), and at slow and 1.32 V a start-up undershoot of vbp drove vcmi to
0.65 V, from which the 2.5 uA follower sink needed 1090 ns. The reference was
moved to the resistor string with the follower replica in series, which does
not depend on the core.

The vcmi follower leaked 133 nA of the 174 nA measured in power-down at the
fast corner, with its gate and source at vssa and its drain at 1.32 V. A PMOS
switch in its drain brought the total to 59 nA.

With vbp made by stacked half-current devices at 2.5 uA, vbp slewed across
about 1 pF of unit gates in 200 ns and recovered from a disturbance with a
50 ns time constant. The vbp leg now runs unit devices at 5 uA and is pulled
below its final value during start-up, from where its diode settles it 53 to
123 ns after release over the corners and supply ends.

The resistive vcmo divider alone has a time constant of about 260 ns. The
capacitive kick removes it, but its ratio includes 200 fF of CMFB load and
70 fF of wire. With the 70 fF of wire left out of the ratio, vcmo alone took
243 ns at the slow corner. A load error moves the kick by about 0.4 mV per fF,
which the divider then removes with its own time constant.

5. Open points
==============

A 10-sample mismatch run at tt gives a unit current sigma of 0.5 uA and a
sigma of 21 mV on vbpc and on vbnc, so the 50 to 100 mV margin window is not
held under mismatch. The triode replicas use minimum-width devices and must
be enlarged at the same ratio.

With an ideal switch outside the project benches, two 1.5 pF summing nodes
connected to vcmi from vssa are 48 mV (tt) and 39 mV (slow) short of vcmi
after 45 ns. Nodes starting 20 mV away are within 7 mV. The follower has a
strong pull-up and only its 2.5 uA sink for pull-down.
