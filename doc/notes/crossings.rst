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

The figures are from `make crossings` on 2026-12-21, on the schematics of
commit 997fb8d (its circuit is d3e32fe's; its pd and power decks include
the integrator's schematic, which the crossings' configuration needs), with estimated wire loads (signoff sim, summary in
build/crossings/summary.txt). The first run of the crossings, on commit
d43cbf8, came before the CMFB and VCMI changes of the OTA and bias notes.
The bench of the clock generator is pd, which checks its gating in
power-down. The comparator's offset bench runs one
sample without mismatch here, so its offset only shows that it decides at
the right polarity, and its decision time at 10 uV is given instead. The
figures are listed in the following table.

========================  =======  ===========  ==============  ==============  ==========  ===========
Figure                    Limit    cold_ss_bcs  hot_ff_low_bcs  hot_ff_low_wcs  hot_ss_bcs  cold_ff_wcs
========================  =======  ===========  ==============  ==============  ==========  ===========
bias start-up (ns)        500      369          356             401             391         154
unit current (uA)                  4.56         7.26            5.62            7.10        3.68
OTA gain, min (dB)        60       73.7         65.3            67.4            63.4        75.7
OTA gain at zero (dB)              74.8         69.9            70.1            70.5        76.3
DM phase margin (deg)     60       66.9         68.9            70.0            70.9        69.0
CM phase margin (deg)     45       62.6         74.2            73.8            68.8        72.5
settling (ns)             40       18.3         18.1            26.2            18.1        29.1
switch on-resistance      5        1.39         0.70            0.62            1.13        0.35
(kohm)
comparator decision at    -        4.20         4.14            4.23            5.29        2.19
10 uV (ns)
power-down current (uA)   1        0.12         0.48            0.48            0.14        0.19
========================  =======  ===========  ==============  ==============  ==========  ===========

Every block works and every figure meets its row at every crossing. The OTA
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
