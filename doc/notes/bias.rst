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

The consumers use the unit devices in the following table in whole multiples.
Each unit carries 5 uA at tt, and the current moves with the corners so that
the input-pair gm stays about constant.

======  ==========================  ============================================
Output  Unit device                 Rule
======  ==========================  ============================================
vbp     sg13_lv_pmos w=16u l=1u     source at vdda
vbpc    sg13_lv_pmos w=16u l=0.5u   cascode on a vbp unit, 15 to 35 mV margin
vbn     sg13_lv_nmos w=4u l=1u      source at vssa
vbnc    sg13_lv_nmos w=8u l=0.5u    cascode on a vbn unit, 50 to 100 mV margin
======  ==========================  ============================================

The units are wide so that their saturation voltage is low enough for the
OTA output stack at ff, 85 C and 1.08 V. The margin is the drain-source
voltage of the source or sink unit less the model's saturation voltage.

The unit source bias vbp comes from a wide-swing diode (a unit source under a
unit cascode) fed by a cascoded unit sink at 5 uA. The cascode gates vbpc and
vbnc come from overdrive replicas, in which a half-width cascode sits on a
narrow device of the unit length held in triode. The triode widths set the
saturation margin of the unit sources and sinks.

vcmi is driven by an NMOS source follower. Its gate comes from a 1 uA rhigh
string that carries the follower replica in series, so the reference is
independent of the core and is up as soon as the string switch closes. vcmo
is an rppd divider of about 55 kohm a side with a capacitive divider of 1.4 pF
over 1.25 pF beside it. At release the capacitive divider is charged from pdb
and lands vcmo near vdda/2, and the resistive divider removes the rest. The
divider was rhigh at first, whose resistance at the slow corner is 2.7 times
that at the fast one, and vcmo then settled 1.2 to 1.3 us after release at the
slow corner.

The start-up node is lifted by a 24 fF capacitor from pdb at release and then
held by a 0.14 uA pull-up until a weak sense device on vbn pulls it down.
While it is high it pulls the core gate low and pulls vbp and vbpc down, so
that their diodes settle them from below.

2. Ports
========

The ports are listed in the following table.

======  =========  ============================================  ==========
Port    Direction  Function                                      pd high
======  =========  ============================================  ==========
pd      input      power-down, active high
vbp     output     gate of the PMOS source unit                  vdda
vbpc    output     gate of the PMOS cascode unit                 vdda
vbn     output     gate of the NMOS sink unit                    vssa
vbnc    output     gate of the NMOS cascode unit                 vssa
vcmi    output     OTA input common mode, 1 pF on chip           vssa
vcmo    output     OTA output common mode, 2.6 pF on chip        vssa
vdda    supply     1.08 to 1.32 V
vssa    supply     0 V
======  =========  ============================================  ==========

The gm tracking holds for an OTA input device built from input units (nine
of them for 45 uA at tt) with its bulk tied to its source.

3. Performance
==============

The bias_start bench releases pd through 1 kohm with a 0.5 ns edge after
250 ns of power-down. Each output is loaded by the OTA and CMFB devices that
it drives and a 50 fF route. The start-up time runs from pd crossing vdda/2
until every output stays within 1% of vdda of its value at 2 us after
release. The figures of the schematic at the corner supplies, from the
clean-clone CI run of commit d3e32fe on 2026-12-21 (signoff run
signoff/assira.toml), are listed in the following table.

=========  ======  ======  ======
Corner     tt      slow    fast
vdda (V)   1.20    1.08    1.32
=========  ======  ======  ======
startup    353     211     305
idd (uA)   33.10   23.63   45.08
ipd (nA)   2.27    0.031   103.7
iunit      5.24    3.50    7.44
vbp (V)    0.777   0.601   0.956
vbpc (V)   0.618   0.483   0.759
vbn (V)    0.313   0.375   0.260
vbnc (V)   0.496   0.530   0.483
vcmi (V)   0.318   0.250   0.388
vcmo (V)   0.599   0.539   0.660
=========  ======  ======  ======

Start-up is in ns and iunit is the current of one cascoded vbp unit in uA.
At tt the block draws 39.7 uW: the rppd VCMO divider raised it from 29.3 uW
to 36.2 uW, and the 5 uA VCMI sink adds the rest. vcmi sits 12 mV higher
than with the 2.5 uA sink at every corner. vbpc and vbnc settle last at tt.

A hand run of the bias_start deck with the start node saved (signoff sim at
tt, slow and fast, 2026-12-21) shows start falling below 0.3 V 92, 470 and
48 ns after release, with vbn then within 3, 3 and 15 mV of its final value.
start then rests at 42, 74 and 39 mV.

An operating point of the OTA with this bias at zero output, in a hand run
whose deck is not one of the project's benches, gives the margins in the
following table, in mV.

=================  ====  ====  ====  ====  ====  ====
Corner             tt    tt    slow  slow  fast  fast
vdda (V)           1.08  1.32  1.08  1.32  1.08  1.32
=================  ====  ====  ====  ====  ====  ====
PMOS source        19    26    13    28    25    34
folding sink       55    58    54    103   48    51
PMOS cascode       266   377   331   422   204   314
NMOS cascode       229   346   291   352   180   298
OTA tail           263   421   264   408   268   425
=================  ====  ====  ====  ====  ====  ====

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
below its final value during start-up, from where its diode settles it.

The first units (PMOS w=4u, NMOS w=2u) left the OTA output stack 0.2 V short
at ff, 85 C and 1.08 V, and its gain fell to 45 dB. The units were widened to
w=16u and w=4u (and w=8u for the NMOS cascode), and the triode replicas were
widened by the same ratio.

With the first vcmo divider of 333 kohm a side and 1.2 pF, the CMFB refresh
caps lifted vcmo by up to 90 mV while the OTA outputs started at the slow
corner, and the divider took 2.3 us to bring it back within 5 mV. With the
divider at 111 kohm a side and the caps doubled, vcmo was back within 5 mV
after 1.2 us. At 55 kohm a side it was back after 750 ns, but the divider
would draw another 5.4 uA against an analog power row that the estimate
already puts within 10 uW of its limit.

5. Open points
==============

Start-up takes 350 ns at tt against a budget of 300 ns (the row allows
500 ns). vbpc and vbnc settle last. Their replicas run at 2.5 uA and now
drive units four and two times as wide as in the first cut.

The triode replicas were widened with the units (w=1.34u and w=0.3u), but
no mismatch run has been made since. The first cut showed a sigma of 21 mV
on vbpc and vbnc, which is comparable to the PMOS source margin of 15 to
35 mV.

The vcmi follower has a strong pull-up and only its sink for pull-down. In a
hand run of the integ_settle deck at the slow corner the C1 top plates sat at
0.36 V during the sampling phase of the step cycle, against a settled vcmi of
0.24 V. After pd falls the OTA outputs start through C2 and push vcmi up by
0.24 V at the slow corner. With a 2.5 uA sink (two unit sinks in series)
vcmi was still 7.4 mV high at the cycle end 762 ns after release, and the
common_mode_wake row missed there (wake at the slow corner, clean-clone CI
run of commit ac54664). The sink is now one unit at 5 uA and the follower twice as wide, at
the replica's density. In a hand run of the wake deck at the slow corner on
the extracted integrator (a copy of that run's folder, 2026-12-21) vcmi was within
1 mV 562 ns after release, and its settled level rose from 0.237 to 0.250 V.
The bias_start bench, which has no switched load, shows the same rise of
12 mV at every corner (section 3), so it comes from the follower and its sink
themselves; its cause within them has not been traced. A 10 uA sink settled
by 462 ns but put vcmi at 0.266 V. The sink adds 2.5 uA, 3 uW at 1.2 V.

At the slow transistors and -40 C with the high supply (ss, 1.32 V) the start
node does not fall below 0.39 V after start-up, because the 0.14 uA pull-up
grows with the supply while the weak sense device on vbn does not. The
minimum-length switches that pull vbp and vbpc down then leak, and the unit
current reads 5.33 uA against 3.50 uA at 1.08 V (bias_start by signoff sim
at the slow corner with vdd=1.32, 2026-12-21). Every row still holds at the
slow corner at 1.32 V, with the extra current. Hand runs of the same deck
tried a stronger sense device (w=0.45u, or w=0.6u l=1u), a weaker pull-up
(l=100u), longer pull-down switches (l=0.5u and 1u) and a buffered start
node. The stronger sense and the weaker pull-up bring the unit current back
to 3.61 uA, but end the start-up help before the cascode replicas have
slewed, and start-up at the slow corner, 1.08 V, then takes 447 to 644 ns
against 203 ns. Longer switches leak more, and the buffered start node
oscillated at 1.32 V. The next step is a faster cascode replica, so that the
sense device can be made stronger.
