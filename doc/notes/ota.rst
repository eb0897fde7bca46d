=============
OTA and CMFB
=============

1. Design
=========

The OTA is a fully differential folded cascode with a PMOS input pair at
vcmi. The tail, the PMOS sources, the NMOS folding sinks and the NMOS
cascodes are whole multiples of the bias units and run at their current
density. The PMOS cascodes are eight unit widths carrying four units of
current, so they run at half the unit density. The input devices are nine
input units of the bias block (w=10u l=0.5u each) with the n-well tied to the
tail, the geometry for which the constant-gm bias holds the input gm. The
folding sinks are driven by vcmfb, whose nominal level is vbn.

Each output swings 0.2 V either side of vcmo, so at 1.08 V the sink and the
NMOS cascode of the low output must fit under 0.34 V, and so must the PMOS
source and cascode of the high output. A constant-gm bias fixes gm times R,
so the overdrive is largest with slow, hot transistors and low resistors
(ss, 85 C, bcs, the corner hot_ss_bcs), where the units carry 7.3 uA. The
units are wide and at a low current density (PMOS w=16u, NMOS sink w=4u,
NMOS cascode w=8u) to lower their saturation voltage. The PMOS cascodes at
half density sit lower than the vbpc replica and leave the PMOS sources a
margin of 33 to 65 mV. The booster reference holds the folding nodes 16 to
89 mV above the sink saturation voltage over the corners. vcmo stays at
vdda/2, which is the centre of the window left by the two stacks at every
corner.

The lv NMOS reaches a gm/gds of only 15 to 22 at l=0.5u and 1u, so each NMOS
cascode gate is driven by its own booster, a PMOS pair with a long NMOS
mirror load, which holds the folding node at a reference. The reference is
the folding-node level that vbnc sets on one unit sink under a cascode three
quarters of a unit wide, taken from a 5 uA replica. The narrow cascode puts
the folding nodes 13 to 19 mV lower than a unit cascode would, which is
headroom for the NMOS cascode of the low output. The PMOS cascodes are driven
from vbpc directly.

The output branches carry 20 uA and the tail 90 uA. The output resistance
rises with the lower branch current, and the input gm with the larger tail,
at the same total current. The sinks carry half the tail plus a branch, five
units short of the tail, so a fully steered pair cuts one NMOS cascode off,
and its booster then drives the cascode gate toward vssa. A source follower
on each booster output stops the gate 0.23 V below its running level at the
slow corner. Its gate sits one cascode Vgs above the reference sink diode, in
the same 5 uA branch, so the clamp level tracks the booster outputs and the
followers draw under 30 nA in normal operation.

The CMFB is a switched-capacitor circuit with no static current. Sense
capacitors of 35 fF connect each output to vcmfb. Four refresh capacitors of
75 fF are charged to vcmo - vbn in one phase and placed across the sense
capacitors in the other, one pair in ph1 and one pair in ph2, so the refresh
runs in every phase. The refresh pair is more than twice the sense pair, so
that each transfer removes most of the output common-mode error after
power-down release; larger refresh capacitors load the outputs and slow the
integrator's settling (section 6). All switches are transmission gates. The
phase-1 pairs switch on ph1 and its complement, made inside the cell. The
phase-2 pairs switch on a late phase made there too, which rises with ph2
through a NAND and falls one long-channel stage (1.5 to 2.1 ns) after it, so
that they open after C1's top plate has left the summing node and well
before phase 1 starts. Opened with ph2, their charge kicked the output by
about 1.2% of its level while C1 was still connected, and C1 carried that
away as a leak of 2e-3 a cycle at tt and 4e-3 at slow (model notes, section
3). With pd high an NMOS clamps vcmfb to vssa, which turns the sinks off.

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
nominal currents at 5 uA per unit. The PMOS cascode units count widths.

==================  ==============================  =====  =======
Branch              Devices                         Units  Current
==================  ==============================  =====  =======
tail                PMOS w=288u l=1u                18     90 uA
input pair          PMOS w=90u l=0.5u, each side    9      45 uA
folding sinks       NMOS w=52u l=1u, each side      13     65 uA
NMOS cascodes       NMOS w=32u l=0.5u, each side    4      20 uA
PMOS cascodes       PMOS w=128u l=0.5u, each side   8      20 uA
PMOS sources        PMOS w=64u l=1u, each side      4      20 uA
booster tails       PMOS w=32u l=1u, each side      2      10 uA
booster reference   3/4-width cascode, unit sink    1      5 uA
==================  ==============================  =====  =======

An operating point at tt and 1.2 V (hand run of the OTA with the bias at
zero output) gives 5.56 uA per unit. The OTA then draws 168.7 uA (202 uW),
which is 99.1 uA in the tail, 21.0 uA in each output branch, 11.0 uA in each
booster tail and 5.6 uA in the reference. That is 1.8 uA more than the
sizing with 30 uA branches. Each booster output carries 0.1 pF and each OTA
output 38 fF of cap_cmim for compensation. The input gm is 0.80 mS at the
slow corner and 1.08 V, 0.88 mS at tt and 0.99 mS at the fast corner and
1.32 V (operating points at zero output).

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

The gain and settling figures with the bias block are listed in the
following table. The ota_dc figures (dB) are of the schematic, from the
clean-clone CI run of commit dc00661. The settling of the integ_settle bench
(ns) is given for the schematic (signoff sim with --schematic on the
circuits of commit dc00661, 2026-12-22) and for the drawn integrator after
extraction (the same CI run).

=================  =====  =====  =====  =====  =====  =====
Corner             tt     tt     slow   slow   fast   fast
vdda (V)           1.08   1.32   1.08   1.32   1.08   1.32
=================  =====  =====  =====  =====  =====  =====
gain_min_db        71.5   74.2   74.9   75.7   65.3   71.1
gain_zero_db       72.8   74.9   75.3   76.4   69.9   71.8
settle_ns          23.3   21.9   31.1   22.5   17.7   20.5
settle_ns, ext.    27.5   25.7   37.0   26.2   21.1   24.7
=================  =====  =====  =====  =====  =====  =====

The ota_loop figures at the corner supply, from the clean-clone CI run of
commit dc00661, are listed in the following table, with the phase margins
in degrees.

=================  =====  =====  =====
Corner             tt     slow   fast
=================  =====  =====  =====
dm_pm_ph1_deg      69.7   67.7   68.1
dm_pm_ph2_deg      81.8   84.7   80.2
cm_pm_ph1_deg      71.8   62.8   74.8
cm_pm_ph2_deg      80.9   65.4   81.8
ugf_mhz (ph2)      54.9   51.0   63.9
ugf_ph1_mhz        140    151    153
cm_ugf_mhz (ph2)   39.5   31.8   40.9
dm_loop_gain_db    66.2   68.5   63.1
=================  =====  =====  =====

The figures at the crossing corners, from `make crossings` on the circuits
of commit dc00661 (Crossings note, section 2), are listed in the following
table. Both benches run at the corner supply.

=================  ======  ======  ======  ======  ======
Corner             cold    hot     hot     hot     cold
                   ss bcs  ss bcs  ff bcs  ff wcs  ff wcs
vdda (V)           1.08    1.08    1.08    1.08    1.32
=================  ======  ======  ======  ======  ======
gain_min_db        73.7    63.6    65.3    67.4    75.7
gain_zero_db       74.8    70.5    69.9    70.1    76.3
settle_ns          18.3    18.0    18.0    26.2    29.0
=================  ======  ======  ======  ======  ======

The saturation margins at zero output, from operating points of the OTA with
the bias in a hand run whose deck is not one of the project's benches, are
listed in the following table in mV. The margin is the drain-source voltage
less the model's saturation voltage.

=================  ====  ====  ====  ====  ====  ====  =======  =======
Corner             tt    tt    slow  slow  fast  fast  hot ss   cold ff
                                                       bcs      wcs
vdda (V)           1.08  1.32  1.08  1.32  1.08  1.32  1.08     1.32
=================  ====  ====  ====  ====  ====  ====  =======  =======
folding sink       39    43    41    89    34    38    72       16
PMOS source        45    52    33    49    57    65    58       38
NMOS cascode       248   366   307   371   198   316   160      449
PMOS cascode       243   355   314   405   177   288   179      425
OTA tail           263   421   264   408   268   425   201      488
=================  ====  ====  ====  ====  ====  ====  =======  =======

With the estimated layout loads added to a scratch copy of the netlist
(25 fF on each output, 10 fF on each input, 20 fF on each folding node and
40 fF on the tail), a hand run of the integ_settle deck at the slow corner and
1.08 V settles in 30.8 ns, and hand runs of the ota_loop deck give a phase-1
margin of 66.9, 67.4 and 66.5 deg at the slow, tt and fast corners. The
phase-2 unity-gain frequency at the slow corner, 50.3 MHz on the schematic
and 49.1 MHz with the layout loads, is a closed-loop time constant of 3.2 ns.

The output common mode after pd falls was measured with the integrator held
in its reset state (summing nodes on vcmi, outputs shorted in ph2) and the
clocks running, sampled at the end of each ph2, in a hand run whose deck is
not one of the project's benches. The run was made with 30 uA output
branches and has not been repeated with the present sizing. The times from
pd falling until the output common mode and vcmo stay within 5 mV of their
final values are listed in the following table, in ns.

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

With 30 uA branches and a 14-unit tail the gain at hot_ss_bcs was 57.2 dB
(signoff sim of the crossing configuration). At +/-0.4 V the NMOS cascode of
the low output sat 63 mV inside triode and the PMOS cascode of the high output
had 4 mV of margin. The vbnc replica left the folding sinks 91 mV at that
corner against 29 to 64 mV elsewhere, because the drain voltage of its triode
device grows as the mobility falls. The sizing figures below come from a DC
sweep of the OTA with the bias, its output servoed and its common mode held
by an ideal loop, which read within 0.4 dB of ota_dc at hot_ss_bcs, and from
hand runs of the integ_settle deck at the slow corner and 1.08 V.

Two units taken from each branch and given to the tail raised hot_ss_bcs to
60.3 dB and brought the settling from 38.6 to 30.8 ns. PMOS cascodes at half
density added 0.4 dB at hot_ss_bcs and 1.6 dB at tt. At a third of the
density they lost 0.4 dB at hot_ss_bcs and at the fast corner and 1.08 V.
PMOS sources of l=2u lost 0.1 to 1.3 dB at every corner. With the changes
below, NMOS cascodes at half density lost 0.9 dB at the fast corner and
1.08 V, and a 16-unit tail with 5-unit branches gave 62.8 dB at hot_ss_bcs
and 30.8 ns.

A booster reference cascode of half a unit width gave 64.6 dB at hot_ss_bcs,
but it left the folding sinks -2 to 17 mV at the ff corners, and the clamp
followers drew 34 to 47 nA there, which cost 0.7 dB at the fast corner and
1.08 V. The three-quarter width is kept. A clamp diode of twice the width cut
the follower current at the ff corners but let the gate fall 11 mV further at
the slow corner, and the settling rose by 1.5 ns.

Without the output compensation caps the phase-1 margin was 66.9 deg at the
slow corner (65.8 deg with the layout loads) and the settling 1.2 ns shorter
than with 75 fF. 38 fF is kept as a compromise.

With 50 fF sense and 50 fF refresh capacitors, the output common mode of the
drawn integrator stayed 6.4 mV from its final value at the cycle end 762 ns
after release at the slow corner, and the common_mode_wake row read 862 ns
against 800 ns, while VCMO was within 2 mV and VCMI within 1 mV. Hand runs of
the wake deck at the slow corner on the extracted netlist, with the
capacitors changed in place, gave the following output common-mode errors at
that cycle end, and hand runs of integ_settle at the slow corner and 1.08 V
the settling: 50 and 75 fF (sense and refresh) 4.4 mV and 37.6 ns, 50 and
100 fF 3.7 mV and 39.1 ns, 35 and 50 fF 5.1 mV, 35 and 65 fF 4.1 mV and
36.2 ns, 35 and 75 fF 3.7 mV and 37.0 ns, against 35.7 ns before (hand runs
of copies of the slow run folders from the clean-clone CI run of commit
ac54664, 2026-12-21, all with the 5 uA VCMI sink of the bias note). 35
and 75 fF were drawn: the redrawn integrator settles in 37.1 ns there after
extraction (signoff sim of integ_settle, slow corner), and the common-mode
phase margin at the slow corner fell from 68.2 to 62.8 deg (signoff sim of
ota_loop).

A start window that tied vcmfb to vbn for about 300 ns after pd fell made
the wake-up worse. The outputs fell to 0.18 V during the window and the
refresh caps then pulled vcmo down by 20 mV, which the divider removes
slowly. The CMFB start was left as it is.

7. Open points
==============

The settling at the slow corner and 1.08 V ends on an overshoot of 3 mV,
which decays as the clamped booster gate returns. The clamp level follows
rtop, which sits 0.06 V above fref at the fast corner and 0.23 V at the slow
corner, so the clamp is deepest at the slow corner, where the booster current
is lowest.

At ss, -40 C and 1.2 V or more the bias start-up node stays above 0.39 V in
the DC operating point, and its pull on the core gate raises the unit current
at the slow corner and 1.32 V to 5.74 uA, against 3.70 uA at 1.08 V.

After pd falls, vcmfb starts from vssa, so the outputs rise before the
refresh caps lift vcmfb, the refresh caps kick vcmo, which its divider then
restores, and vcmi is pushed up by the same excursion through C2. The wake
bench's common-mode figure, the last of vcmo, vcmi and the output common
mode to stay within 5 mV, reads 662, 762 and 562 ns at tt, slow and fast on
the extracted integrator (clean-clone CI run of commit dc00661), against
800 ns. At the slow corner the output common mode is the last, 3.7 mV from
its final value at the cycle end 762 ns after release (signoff sim of wake
at the slow corner, 2026-12-21), so a small change can move the figure by a
whole cycle.

The folding sinks have 16 mV of margin at cold_ff_wcs and 23 mV at
hot_ff_low_wcs, and none of the margins has been run with mismatch.

The OTA draws 168.7 uA at tt and 1.2 V (202 uW), and the whole analog part
268 uW (row analog_power, clean-clone CI run of commit dc00661), above the
architecture's 250 uW budget and within the 300 uW row.
