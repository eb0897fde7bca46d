=========
Crossings
=========

1. Corners
==========

The three sign-off corners take transistors, passives, supply and
temperature to the same end. The crossings take them to opposite ends where
the ranges allow, and each block's shortest bench was run once at each of
the corners in the following table. They are defined in
signoff/crossings.toml, and `make crossings` runs them.

==============  =======  =====  =======  ========
Corner          Process  Temp   Supply   Passives
==============  =======  =====  =======  ========
cold_ss_bcs     ss       -40 C  1.08 V   bcs
hot_ff_low_bcs  ff       85 C   1.08 V   bcs
hot_ff_low_wcs  ff       85 C   1.08 V   wcs
hot_ss_bcs      ss       85 C   1.08 V   bcs
cold_ff_wcs     ff       -40 C  1.32 V   wcs
==============  =======  =====  =======  ========

The slow corner itself is ss, -40 C, 1.08 V with wcs passives. hot_ss_bcs is
the headroom worst case of the constant-gm bias, where the OTA's overdrive is
largest.

2. Results
==========

The figures are from `make crossings` on 2026-12-22, on the schematics of
commit dc00661 with estimated wire loads (signoff sim, one log for each
case in build/crossings), but for the loop stability at cold_ff_wcs, which
the bench could not run there (section 3). The bench of the clock generator
is pd, which checks its gating in power-down. The comparator's offset bench
runs one sample without mismatch here, so its offset only shows that it
decides at the right polarity, and its decision time at 10 uV is given
instead. The figures are listed in the following table.

========================  =======  ===========  ==============  ==============  ==========  ===========
Figure                    Limit    cold_ss_bcs  hot_ff_low_bcs  hot_ff_low_wcs  hot_ss_bcs  cold_ff_wcs
========================  =======  ===========  ==============  ==============  ==========  ===========
bias start-up (ns)        500      369          356             401             391         154
unit current (uA)                  4.56         7.26            5.62            7.10        3.68
OTA gain, min (dB)        60       73.7         65.3            67.4            63.6        75.7
OTA gain at zero (dB)              74.8         69.9            70.1            70.5        76.3
DM phase margin (deg)     60       66.9         68.9            70.0            70.9        69.0 (a)
CM phase margin (deg)     45       62.6         74.2            73.8            68.8        72.5 (a)
settling (ns)             40       18.3         18.0            26.2            18.0        29.0
switch on-resistance      5        1.39         0.70            0.62            1.13        0.35
(kohm)
comparator decision at    -        4.22         4.15            4.26            5.34        2.21
10 uV (ns)
power-down current (uA)   1        0.12         0.50            0.50            0.14        0.19
========================  =======  ===========  ==============  ==============  ==========  ===========

(a) Not from the bench, which failed there: a hand run of the ota_loop deck
of that case with every node's starting guess (.nodeset) set to the
operating point of the same deck with a plain inverter in place of the
CMFB's late phase 2, 2026-12-22. The operating point that ngspice then
found is the present circuit's own; the guess only starts the search.

Every block works and every figure meets its row at every crossing, the
loop margins at cold_ff_wcs by the hand run. The OTA
gain at hot_ss_bcs read 57.2 dB before the OTA's cascodes were given more
headroom, and that case is kept as the row ota_gain_headroom (at least
60 dB at hot_ss_bcs) of signoff/crossings.toml, which CI runs.

3. Open points
==============

Bias start-up exceeds its 300 ns budget at four of the five crossings,
within the 500 ns row. At ss, -40 C and 1.32 V, which is the slow corner's
transistors at the other supply end and no crossing above, the bias start
node does not fall after start-up and the unit current is 52% high (bias
block note, section 5).

The ota_loop bench fails at cold_ff_wcs, so `make crossings` ends with an
error there. ngspice finds no operating point: gmin stepping, source
stepping and the transient operating point end with every node at NaN. The
same deck converges with the CMFB's phase-2 pairs driven by a plain
inverter, as before their late phase, and with the late phase's two 3 um
delay devices at 0.13 um; the 3 um PMOS alone is enough to make it fail.
Larger gmin and stepping counts, other tolerances, the transient operating
point's ramp, a starting guess for the late phase's nodes, other DC paths
for the residue sampling caps and the KLU solver were tried (hand runs of
that case's deck and signoff sim, 2026-12-22). None of them converged to
the operating point there, and KLU left the outputs or the summing nodes off
their common-mode levels at slow and at four of the crossings. The case stays as a listed miss of the
crossings. CI's configurations do not run it, and ota_loop converges at tt,
slow and fast.

