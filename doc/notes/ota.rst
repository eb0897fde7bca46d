=============
OTA and CMFB
=============

1. Design
=========

The OTA is a fully differential folded cascode with a PMOS input pair at
vcmi. The tail, the PMOS sources, the NMOS folding sinks and both cascodes
are whole multiples of the bias units and run at their current density. The
input devices are seven input units of the bias block (w=10u l=0.5u each)
with the n-well tied to the tail, the geometry for which the constant-gm bias
holds the input gm. The folding sinks are driven by vcmfb, whose nominal
level is vbn.

At ff, 85 C and 1.08 V the output stack must fit a sink, an NMOS cascode, a
PMOS cascode and a PMOS source under 0.65 V, because the output swings
0.43 V. The units are therefore wide and at a low current density (PMOS
w=16u, NMOS sink w=4u, NMOS cascode w=8u), which lowers their saturation
voltage by 40 to 60 mV each at that corner against the first cut. The vbpc
replica leaves the PMOS sources a margin of 15 to 35 mV, and the booster
reference holds the folding nodes 50 to 100 mV above the sink saturation
voltage. vcmo stays at vdda/2, which is the centre of the window left by the
two stacks at every corner.

The lv NMOS reaches a gm/gds of only 15 to 22 at l=0.5u and 1u, so each NMOS
cascode gate is driven by its own booster, a PMOS pair with a long NMOS
mirror load, which holds the folding node at a reference. The reference is
the folding-node level that vbnc sets on one unit sink, taken from a 5 uA
replica. The PMOS cascodes are driven from vbpc directly.

The output branches carry 30 uA, set by the slew of the settling step. The
sinks are one unit short of the tail, so a fully steered pair cuts one NMOS
cascode off, and its booster then drives the cascode gate to vssa. A source
follower on each booster output stops the gate about 0.3 V below its running
level. Its gate sits one cascode Vgs above the reference sink diode, in the
same 5 uA branch, so the clamp level tracks the booster outputs and the
followers draw under 10 nA in normal operation.

The CMFB is a switched-capacitor circuit with no static current. Sense
capacitors of 50 fF connect each output to vcmfb. Four refresh capacitors of
50 fF are charged to vcmo - vbn in one phase and placed across the sense
capacitors in the other, one pair in ph1 and one pair in ph2, so the refresh
runs in every phase. All switches are transmission gates, and the phase
complements are made inside the cell. With pd high an NMOS clamps vcmfb to
vssa, which turns the sinks off.

2. Ports
========

The ports of the two cells are listed in the following table. Both port lists
are those of the block interfaces.

======  =======  =========  ================================================
Cell    Port     Direction  Function
======  =======  =========  ================================================
ota     inp      input      non-inverting input, outp - outn = +A(inp - inn)
ota     inn      input      inverting input
ota     outp     output     positive output
ota     outn     output     negative output
ota     vcmfb    input      gate of the folding sinks
ota     vbp      input      gate of the PMOS source unit
ota     vbpc     input      gate of the PMOS cascode unit
ota     vbnc     input      gate of the NMOS cascode unit
cmfb    outp     input      OTA positive output
cmfb    outn     input      OTA negative output
cmfb    vcmfb    output     gate of the folding sinks
cmfb    vcmo     input      output common-mode reference
cmfb    vbn      input      nominal sink gate level
cmfb    ph1      input      phase 1
cmfb    ph2      input      phase 2
cmfb    pd       input      power-down, active high
======  =======  =========  ================================================

3. Devices
==========

The branches of the OTA are listed in the following table, with their
currents at tt and 1.2 V. The OTA draws about 167 uA (200 uW) at that corner.

==================  ==============================  =====  =======
Branch              Devices                         Units  Current
==================  ==============================  =====  =======
tail                PMOS w=224u l=1u                14     70 uA
input pair          PMOS w=70u l=0.5u, each side    7      35 uA
folding sinks       NMOS w=52u l=1u, each side      13     65 uA
NMOS cascodes       NMOS w=48u l=0.5u, each side    6      30 uA
PMOS cascodes       PMOS w=96u l=0.5u, each side    6      30 uA
PMOS sources        PMOS w=96u l=1u, each side      6      30 uA
booster tails       PMOS w=32u l=1u, each side      2      10 uA
booster reference   one unit source, cascode, sink  1      5 uA
==================  ==============================  =====  =======

Each booster output carries 0.1 pF and each OTA output 75 fF of cap_cmim for
compensation. The CMFB adds a 0.2 pF cap_cmim from vcmfb to vssa. The input
gm is 0.62 mS at the slow corner, 0.68 mS at tt and 0.77 mS at the fast
corner (operating point, zero output).

4. Testbenches
==============

ota_dc places the OTA, its CMFB and the bias in a transient with C2 from each
output to its summing node and C1 from a staircase source through 500 ohm.
The summing nodes are reset to vcmi and the outputs shorted by bench
transistors for 1.4 us after pd falls. The staircase then walks the
differential output from -0.4375 V to +0.4375 V in 36 stairs of 25 mV, one
clock cycle each. Output and input are averaged over the last 10 ns of ph2 in
each stair. gain_min_db is the least incremental gain of the intervals whose
midpoint lies within 0.41 V of zero, and gain_zero_db is the interval
centred on zero. The deck writes the two waveforms to staircase.txt in its
run folder, and benches/measure.py takes the figures from them. The figure is
not printed if the walk fails to cover +/-0.4 V. A step with a falling input
or output counts as -100 dB. The staircase file holds the DC transfer curve of
the OTA.

ota_loop runs an AC analysis for each phase with the switch transistors at
their phase levels. Phase 1 has C2 and the C1 top plates on vcmi. Phase 2
has C1 on the summing nodes, the bottom plates at a DC level through 1 kohm,
and 0.5 pF of residue sampling load on each output. Both phases carry 20 fF
of estimated comparator input. The loop is broken at the OTA outputs by
Middlebrook's double injection (a series voltage source and a shunt current
source on each side), driven in antiphase for the differential loop and in
phase for the common-mode loop. The summing nodes and vcmfb have no DC path,
so 1 GH chokes give them the levels to which the switched circuit settles.
C2 holds vcmo - vcmi, and vcmfb is set so that the sense caps hold
vcmo - vbn. The deck writes each phase's operating point and loop gains to
its run folder, and benches/measure.py prints no figure if the outputs are
more than 50 mV from vcmo, more than 10 mV apart, or the summing nodes more
than 50 mV from vcmi.

5. Performance
==============

The gain and settling figures of the schematic with the bias block, from
the clean-clone run of commit 7b5f4bd on 2026-12-21 (signoff run
signoff/assira.toml), are listed in the following table. The ota_dc figures
are in dB and the settling of the integ_settle bench in ns.

=================  =====  =====  =====  =====  =====  =====
Corner             tt     tt     slow   slow   fast   fast
vdda (V)           1.08   1.32   1.08   1.32   1.08   1.32
=================  =====  =====  =====  =====  =====  =====
gain_min_db        66.0   69.6   68.7   70.2   60.7   67.1
gain_zero_db       68.1   70.6   70.2   71.1   65.8   68.3
settle_ns          24.4   20.4   38.6   20.9   17.0   15.1
=================  =====  =====  =====  =====  =====  =====

The ota_loop figures of the same run at the corner supply are listed in the
following table, with the phase margins in degrees.

=================  =====  =====  =====
Corner             tt     slow   fast
=================  =====  =====  =====
dm_pm_ph1_deg      74.4   74.4   73.3
dm_pm_ph2_deg      85.7   87.9   84.7
cm_pm_ph1_deg      82.1   74.9   84.2
cm_pm_ph2_deg      87.2   78.7   87.6
ugf_mhz (ph2)      45.9   41.2   54.1
ugf_ph1_mhz        131    133    145
cm_ugf_mhz (ph2)   29.9   26.2   31.4
dm_loop_gain_db    63.1   64.3   61.1
=================  =====  =====  =====

The output common mode after pd falls was measured with the integrator held
in its reset state (summing nodes on vcmi, outputs shorted in ph2) and the
clocks running, sampled at the end of each ph2, in a hand run whose deck is
not one of the project's benches. The times from pd falling until the output common mode
and vcmo stay within 5 mV of their final values are listed in the following
table, in ns.

=================  =====  =====  =====
Corner             tt     slow   fast
=================  =====  =====  =====
output CM          995    1295   795
vcmo               795    1195   495
=================  =====  =====  =====

6. Design failures
==================

The plain folded cascode gave 46.8 dB at zero output. The NMOS cascode and
sink each showed a gm/gds near 20, so the lower branch held the output
resistance near 0.5 Mohm. Boosters were added on the NMOS cascode gates,
which raised the gain at zero to 65 dB at tt.

A booster pair of w=8u l=0.5u sat in triode with 0.09 V across it, because
its drain sits one cascode Vgs above the folding node and its source one
booster Vsg above it. A narrower pair with the n-well on vdda gives it
0.2 V.

A booster with a w=4u l=2u pair and a w=2u l=1u mirror oscillated at 50 MHz
in the staircase bench. The mirror pole sat at the booster unity-gain
frequency. Smaller devices moved it up.

With two-unit boosters the booster loop rang at 330 MHz at 1.32 V, where its
unity-gain frequency reached the folding-node pole. The loop breaks at the
OTA outputs do not see this local loop, only the staircase bench did. A
0.1 pF cap on each booster output fixed it.

With 100 fF sense caps the common-mode loop had 45.5 deg in phase 1, where
the load is light. Sense caps of 50 fF and 0.2 pF from vcmfb to vssa gave
64 deg. The differential loop then had 59.2 deg in phase 1 at the slow
corner, which 75 fF on each output raised above 60 deg.

The loop bench first found the vcmfb level by bisection through a voltage
source behind a choke. Its operating points failed at ss, -40 C, and the
ngspice fallback to a transient operating point cannot settle through 1 GH.
The level now comes from a source that follows the output common mode behind
the choke, which needs one operating point.

A transmission gate for the residue sampling load in the loop bench sat in
its dead band at ss, -40 C, 1.08 V and turned the 0.5 pF into a doublet near
5 MHz, which moved the phase-2 crossing to 77 MHz. The bench switch is now an
NMOS whose gate is a supply above vcmo, as a bootstrapped switch would be.

CMFB transmission gates of w=0.5u and 1u were in the same dead band at the
slow corner and 1.08 V. The refresh became signal dependent and the staircase
showed a falling input over two stairs near +/-0.1 V output. Gates of w=2u
and 4u removed it.

With tolerances of reltol=1e-6, vntol=1e-10 and abstol=1e-15 the staircase
bench stopped with a timestep too small in the power-down of the bias.
reltol=1e-5 and vntol=1e-9 run at every corner.

The sizing figures in this section come from an open-loop DC sweep of the OTA
with the bias, which agreed with ota_dc within 0.5 dB on the first cut, and
from hand runs of the integ_settle deck at ss, -40 C and 1.08 V.

The first cut, with units of w=4u (PMOS) and w=2u (NMOS) and 20 uA output
branches, gave 45.3 dB at ff and 1.08 V and 50.8 ns of settling at tt. At ff
and 1.08 V its gain was only 60 dB even at zero output, because the four
devices of the output stack needed about 0.78 V. A vcmo of 0.46 vdda with the
same units moved the loss to the NMOS side (43.4 dB). The units were widened
instead.

Units four times as wide on both sides (PMOS w=16u, NMOS w=8u) with 35 uA
branches and six input units gave 56 dB at ff and 1.08 V and 58 dB at the
slow corner and 1.32 V. Doubling the branch current had halved the output
resistance, and the wide sinks had a gm/gds of 14. NMOS sinks of w=4u with
cascodes of w=8u, a booster mirror of l=2u and seven input units against six
branch units gave 61 dB.

A PMOS cascode unit of w=32u lost 5 to 15 dB at every corner and was not
analysed further.

Without the booster clamps the settling was 60.6 ns at the slow corner and
1.08 V. The step leaves one cascode off for about 15 ns, the booster drives
its gate to 15 mV, and the gate then slews back at 25 mV/ns, so the output
overshot by 40%. A clamp follower of w=1u l=1u on two unit sink diodes drew
57 nA at ff, 85 C and cost 1.5 dB of gain. One of w=0.3u l=4u was too weak at
ss, -40 C (56.8 ns). One of w=2u l=0.5u on the cascode-geometry diode gave
45.1 ns and 60.2 dB, and the one of w=1u l=0.5u is kept. A booster cap of
75 fF with 50 fF on the outputs gave 43.8 ns, 50 fF on the outputs alone
41.7 ns and sense caps of 75 fF 41.4 ns, so all three stay as they were.

A start window that tied vcmfb to vbn for about 300 ns after pd fell made
the wake-up worse. The outputs fell to 0.18 V during the window and the
refresh caps then pulled vcmo down by 20 mV, which the divider removes
slowly. The CMFB start was left as it is.

7. Open points
==============

The settling row is missed at the slow corner and 1.08 V by 1.3 ns. At that
corner the units carry 3.4 uA, so the output branches slew with about
20 uA. In the integ_settle deck the residue sampling capacitors are
connected for the first time at the step, at 0 V, and pull both outputs about
0.25 V down at the start of ph2. The common-mode recovery then shares the
slew current with the step. In the converter they hold the previous residue,
which sits near vcmo.

The output common mode settles within 5 mV in 1.0 us at tt and 1.3 us at the
slow corner, against 800 ns. vcmfb starts from vssa, so the outputs rise to
0.8 V before the refresh caps lift vcmfb, and the refresh caps kick vcmo,
which its divider then restores. vcmi is pushed to 0.5 V by the same
excursion through C2.

The PMOS source margin of 15 to 35 mV is below the 50 to 100 mV of the first
cut, and at ff, 85 C and 1.08 V the gain row is met by 0.7 dB. Neither has
been run with mismatch.

The design target of 70 dB at zero output is met at the slow corner and at
tt and 1.32 V only.

The OTA draws about 167 uA at tt and 1.2 V (200 uW), the bias 24.4 uA. The
analog power row has not been run with this OTA.
