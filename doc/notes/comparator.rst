==========
Comparator
==========

1. Design
=========

The comparator is a StrongARM latch followed by a NOR SR latch. While strobe
is low, four PMOS devices precharge the latch outputs (outp, outn) and the
input-pair drains (xn, xp) to vdda, and the tail is off, so the block draws
only leakage between decisions. On the rising strobe edge the input pair
discharges xn and xp at rates set by inp and inn. The cross-coupled pair
regenerates once the drains have fallen by about one NMOS threshold, and outn
falls when inp is above inn. Each latch output drives one inverter, and the
inverters set and reset the SR latch. q is high when inp > inn, and q and qb
hold through precharge and phase 2 until the next decision.

The input pair (w=10u l=0.6u, separate instances) sets most of the offset.
The tail is a weak device (w=0.5u l=1u) that keeps the input pair near weak
inversion while it integrates, which raises the gain ahead of the
cross-coupled pair. The share of each device pair was found by placing a
10 mV source in series with the gate of one device and running the
comp_offset testbench at tt. The resulting budget is given in the following
table, using the kit's threshold mismatch per device.

============================  ==========  ==============  =============
Pair                          Per device  Share at input  Pair at input
============================  ==========  ==============  =============
input M1, M2 (10u/0.6u)       1.59 mV     1               2.25 mV
NMOS latch M3, M4 (2u/0.5u)   3.90 mV     0.12            0.66 mV
PMOS latch M5, M6 (2u/0.5u)   2.20 mV     0.04            0.12 mV
sum of squares                                            2.35 mV
============================  ==========  ==============  =============

The inverters between the StrongARM and the SR latch present a load whose
capacitance does not depend on the stored decision. Their PMOS is half the
width of their NMOS, so they stay low through the common dip of outp and
outn at the start of a decision. At the slow corner with a 10 uV input the
winning output falls to 0.52 V and neither inverter output rises above
0.08 V.

2. Ports
========

The ports are listed in the following table.

=======  =========  =========================================================
Port     Direction  Function
=======  =========  =========================================================
inp      input      positive input, from the OTA output (vresp)
inn      input      negative input, from the OTA output (vresn)
strobe   input      decides on the rising edge, precharges while low
q        output     high when inp > inn, held until the next decision (d)
qb       output     complement of q (db)
vdda     supply     1.08 to 1.32 V
vssa     supply     0 V
=======  =========  =========================================================

The cell holds estimated wire loads of 2 to 3 fF on its internal nodes. The
12 fF of wire on each of q and qb belongs to the level above and is placed in
the testbench.

3. Performance
==============

The comp_offset testbench feeds each input from vdda/2 through 1 kohm, with
0.8 pF of cap_cmim to vssa for the sense of the OTA output. strobe comes from
an inverter of the clock generator's output-stage size with 10 fF of wire,
driven by a 0.3 ns source edge, at 100 ns period and 45 ns high. q and qb each
carry an inverter of DAC-gate size, one of logic-input size and 12 fF of
cparasitic. The first run ramps the differential input by 0.8 mV per strobe
from -39.6 mV to +39.6 mV over 100 strobes. The offset is the mean of the
input levels at the first strobe with q high and at the strobe before it, so
a sample's reading is within 0.4 mV of its trip level. The second run alternates +/-1 mV about that level
for six strobes (decide_ns, from strobe to q at vdda/2, and power), then
+/-10 uV for six strobes (decide_10uv_ns, from strobe until outp and outn and
also q and qb differ by 0.8 vdda). No figure is printed if the ramp does not
cross, if q does not follow a 1 mV input, or if a decision takes longer than
20 ns. Kickback is the peak disturbance of the inputs against their sources
over the 1 mV decisions.

The figures of the schematic without mismatch are listed in the following
table (signoff sim with the 0.8 mV ramp, 2026-12-21). CPU time is that of
one signoff sim run, four runs side by side.

=====================  ======  ======  ======  ======
Corner                 tt      slow    fast    fast
vdda (V)               1.20    1.08    1.32    1.08
=====================  ======  ======  ======  ======
offset (mV)            0.00    0.00    0.00    0.00
decide, 1 mV (ns)      2.35    3.28    2.15    2.69
decide, 10 uV (ns)     3.35    4.41    3.45    4.15
power (uW)             2.20    1.49    3.40    2.05
kickback diff. (mV)    1.68    1.28    2.07    1.44
kickback CM (mV)       21.9    11.9    34.4    24.6
CPU time (s)           17      17      14      14
=====================  ======  ======  ======  ======

Power is taken over decisions that change q every cycle, so 2.20 uW at tt is
220 fJ per decision against the 15 uW budget.

The mismatch run at tt (30 samples, signoff seeds) of the clean-clone CI run
of commit c916415 on 2026-12-21 (signoff run signoff/assira.toml) is
summarised in the following table.

=====================  ======  ======  ======  ======
Figure                 sigma   mean    least   most
=====================  ======  ======  ======  ======
offset (mV)            2.76    0.46    -4.80   5.60
decide, 1 mV (ns)              2.37    2.30    2.46
decide, 10 uV (ns)             2.96    2.81    3.38
power (uW)                     2.20    2.18    2.22
=====================  ======  ======  ======  ======

The sigma of 2.76 mV is within the 4 mV design budget and the
specification's 10 mV. With the 0.4 mV ramp step the same seeds gave
2.75 mV (clean-clone CI run of commit d3e32fe). In the c916415 run the 30
samples took 0.2 to 0.4 min of wall time each beside up to 18 other runs.

A version of the testbench that follows the rising ramp with a falling one
found the same trip strobes in both directions at tt, slow and fast and at
one mismatch sample (seed 5, -2.8 mV). The hysteresis is therefore below the
0.4 mV step, and the falling ramp was dropped to halve the CPU time.

With +/-0.43 V at the inputs at the slow corner, q follows every strobe in
1.5 to 1.7 ns, and the differential kickback peaks at 7.5 mV.

4. Design failures
==================

The first cut drove a NAND SR latch straight from outp and outn. At tt
without mismatch the ramp tripped at +10.4 mV, and +/-1 mV inputs never moved
q. The NAND input capacitance on each latch output depended on the stored
state, so the latch favoured its last decision. Inverters now sit between
the StrongARM and a NOR latch.

With a strong tail (w=2u l=0.13u) and an 8u/0.6u input pair, ten samples gave
a sigma of 3.5 mV, close to the 4 mV budget. A 10 mV offset on one
cross-coupled NMOS moved the trip level by 3.2 mV. The weak tail cut that
share to 0.12 and the input pair was widened to 10u. The decision at tt went
from 1.0 to 2.3 ns.

In the testbench, 'timestep too small' stopped one to four samples of each
mismatch run at the start of a strobe edge, always on a node of the strobe
inverters (the gate behind a 200 ohm feed, or the node between two
inverters). A wire load on that gate, a raised abstol, trapezoidal
integration and bench devices without mismatch each cleared known cases but
stopped on other samples, and a sine source squared up by four inverters stopped
even without mismatch. The source now drives the output-stage inverter
directly, with trapezoidal integration, and all 30 samples run. Fixed seeds
make this repeatable, but a change to the cell or the testbench can bring a
stop back.

An aborted transient still left vectors behind, and one stopped sample
printed an offset from them. benches/measure.py now checks the final time of
each run from the waveforms that the testbench writes.

The first testbench limited the step to 0.1 ns and ran both ramps, which took
5 min at tt. The ramp run now allows 10 ns steps between strobes.

The ramp then still took 20.6 s of a sample's 24 s at tt (82,670 iterations
against 9,680 for the pattern run, hand run of a copied sample folder on
2026-12-21), and the 30 samples were the largest block bench of the sign-off.
Its step was doubled to 0.8 mV. A uniform error of at most 0.4 mV adds
0.23 mV rms, which moves a sigma of 2.75 mV by 0.01 mV. Two samples at tt
(signoff sim, 2026-12-21) read -2.00 and -2.40 mV with the 0.4 mV step and
-1.60 and -2.40 mV with the 0.8 mV step, in 14.6 s a sample instead of
25 s.

5. Open points
==============

The common-mode kickback (12 to 34 mV peak through 1 kohm) is equal on both
inputs, and the differential part peaks at 1.3 to 2.1 mV near the decision.
Neither has been run against the OTA.

Only an input common mode of vdda/2 has been run. The crossing of the slow
corner with 1.32 V has not been run.
