=============================
Whole-circuit testbench notes
=============================

1. Design
=========

The whole-circuit benches (conv, wake, power, pd) include one harness. It
feeds the macro from sources with real impedance and edges, runs the
SystemVerilog logic and a twin with the trim at zero inside ngspice through
d_cosim and Icarus, and stands in for the chip's SAR with a transistor
sampling switch, a 0.5 pF cap_cmim on each residue output and an ideal 6-bit
quantisation. The logic's outputs reach the clock generator through
register-sized transistor drivers. The co-simulation delays every logic
output by 0.3 ns, the clock-to-output of a kit flip-flop, the input bridges
add 10 ps and the output bridges a 0.1 ns edge. The integrator is its
extracted layout, and the bias, clock generator and comparator are their
schematics with estimated wire loads.

2. Failures met
===============

2.1 Icarus bridge hangs on a wide output
----------------------------------------

With 33 output bits the first co-simulation never advanced past its first time
step. Reduced cases showed ngspice's Icarus bridge hanging with any output
vector of more than 32 bits, and running normally with 32. The wrapper now has
exactly 32 outputs (the SAR's valid flag, which was only observed, was
dropped).

2.2 Operating point of the whole circuit
----------------------------------------

The operating point of the whole circuit, with the comparator's latch, the
dynamic gates and the co-simulated logic, did not converge (gmin and source
stepping both failed). The benches now ramp the supplies and references from
zero in 20 ns and start the transient there (uic), with PD high, as at power-up.

2.3 Simulation time
-------------------

ngspice limits the internal step to the print step, so `tran 0.1n` forced ten
points per nanosecond: 3 us of the whole circuit took over 8 minutes. A print
step of 2 ns lets the truncation-error control choose the step, and reltol of
1e-3 halves the time again. Against reltol of 1e-4, the residue after 19
cycles moved by 0.16 mV, which is 0.01 LSB of the output code.

2.4 Input change inside a sampling phase
----------------------------------------

The first conv deck changed its input at the start of cycle 32 of each frame,
which is still a sampling cycle. It was corrected before it ran, and each input
now changes as the hold cycle begins, after the frame's last sample and a whole
cycle before the next frame's first.

2.5 Settling counted from the phase edge
----------------------------------------

The first settling bench counted from the rising edge of phase 2. The step only
starts when the bottom plates move on ph2d_shrt, which the clock generator
delays by 3.3 ns at tt and about 4.3 ns at the slow corner, so that count
charged the integrator with the clock generator's deliberate delay and read
42.5 ns at slow, 1.08 V. The bench now counts from the rising edge of
ph2d_shrt and prints the delay as phase_lead_ns beside the figure. The
residue is sampled at the end of phase 2, about 42 ns after ph2d_shrt rises.

2.6 Residue capacitors starting at 0 V
--------------------------------------

The settling bench first connected the 0.5 pF residue capacitors for the first
time in the step cycle, so they started at 0 V and pulled both outputs down by
about 0.25 V in common mode at the start of the step, which the step's own
settling then had to recover. In a conversion they hold the previous residue
near vcmo. They now track once in a reset cycle before the step.

2.7 Balanced SR latch in power-down
-----------------------------------

The power-down bench at the fast corner first read 152 uA. Every node was at
its power-down level except d and db, which sat at 0.69 V together: starting
from zero with the supplies ramping, the comparator's SR latch is exactly
symmetric and the simulator kept it balanced, so each gate that d and db
drive conducted from rail to rail. On silicon noise ends such a state at once.
The estimated wire load of d was equal to that of db, although d also runs to
the logic; with its own estimate (20 fF against 12 fF) the latch settled at
power-up and the bench read 0.59 uA.

The loads no longer decide it. PD is now a third input of the NOR that gives
q, so power-down holds the latch at q low whatever the supply ramp left. In
hand runs of the pd deck at the fast corner with 20 fF on both d and db
(2026-12-21), the latch was started high and at mid-rail by .ic. The previous
comparator still held d at 1.32 V after 2 us of power-down, and the present
one holds it at 2 uV from both starts, with 0.583 uA from vdda.

2.8 Time step collapse at tt
----------------------------

In the clean-clone run with the second OTA the conv bench at tt stopped with
'timestep too small' at 16.0078 us, in cycle 14 of the fifth frame, and the
slow and fast runs finished. A rerun stopped at the same time point, so the
stop is repeatable. ngspice named no node or device ('cause unrecorded'). The
last 100 ns before the stop, saved node by node, show an ordinary cycle: the
comparator had decided, the delayed phase 1 was rising through mid-rail, no
logic input or output was switching, no junction was forward biased by more
than 0.15 V, and the held residue (5.7 mV) was far from a quantizer step.
The same frame converted first, from a fresh start, ran through.

The stop appears to belong to one sequence of time points rather than to the
circuit. In hand runs at tt (signoff sim, 2026-12-21) the same deck ran to the
end, with codes within 1 LSB, with each of these changes: trapezoidal
integration (11, 255, 511, 768, 1012), trtol of 7 for the XSPICE devices (12,
255, 511, 768, 1011), and the logic's output delay corrected as in 2.9 (11,
255, 511, 768, 1012). The last is the circuit as it now stands, and its conv
bench keeps gear integration and reltol of 1e-3. The cause inside ngspice is
not found, so a later change of the circuit or the benches can meet such a
stop again. The next step is to rebuild ngspice with its step debugging
enabled and rerun the stopping deck of the clean-clone run.

2.9 Logic outputs 1 ns late
---------------------------

In a hand run of the conv deck at tt with its nodes saved (signoff sim,
2026-12-21), the enables reached the clock generator 1.38 ns after the clock
crossed mid-rail, where the wrapper's 0.3 ns clock-to-output was meant.
d_cosim adds its own output delay, 1 ns unless the model sets it, on top of
any delay in the Verilog. The harness now sets the d_cosim delay to 0.3 ns and
the wrapper has none. A hand run of the harness at tt (signoff sim,
2026-12-21) reads the enables 0.37 to 0.38 ns after the clock crossing: 10 ps
of input bridge, 0.3 ns of register and half the output bridge's edge.

2.10 Time step collapse with a looser trtol
-------------------------------------------

ngspice lowers trtol to 1 in any deck with XSPICE devices, and `set xtrtol`
raises it again. With xtrtol of 3 or 5 the conv deck stopped with 'timestep
too small' at every corner (signoff sim and hand runs, 2026-12-21): at tt at
8.91 us (xtrtol 3) and 10.41 us (xtrtol 5), at the slow corner at 5.11 us and
at the fast corner at 8.31 us. Every stop fell 7 to 8.5 ns after a rising
clock edge. The nodes of the last 27 ns before the tt stop, saved one by one,
show the delayed phase 1 rising from an undershoot of -0.14 V while the
comparator was still regenerating. More Newton iterations per step (itl4 of
100) stopped at the same time point, trapezoidal integration stopped at
2.46 us, and a shunt of 1e10 ohm on every node stopped at 9.65 us.

A conductance of 1e-10 S beside every junction (gmin, default 1e-12 S) let
the slow-corner deck run through its stop with xtrtol of 5. So did xtrtol of
2 and reltol of 5e-4, both more slowly. gmin is set in the harness, so it
applies to every whole-circuit bench. At 0.6 V it moves a held 0.5 pF residue
by 12 uV in the 100 ns that the residue is held, 0.001 LSB of the code. The
stop is not understood inside ngspice, and 2.8 still holds: a later change can
meet it again, and the whole-circuit runs of each clean-clone run are the
check.

2.11 Last code cut off by a shorter transient
---------------------------------------------

To save time the wake deck was cut from 16.3 to 14.2 us and the conv deck
from 21.5 to 19 us, on the reckoning that each code follows its frame's hold
cycle after the SAR's four cycles. The wake run at the slow corner then found
no third code (signoff sim, 2026-12-21): the corrected code follows a valid
SAR code only after the 24 cycles of the correction datapath, about 16 us in
that deck. Both decks kept their lengths, and their present forms (one run
for each sequence or release, section 3) end 3.49 us after the last
power-down, the same margin after the last frame as the 21.5 us conv deck.

2.12 Integrator lost from the pd deck at the crossings
------------------------------------------------------

When the conv bench became a command bench, the harness stopped including
the integrator's schematic, because the command's deck gets the extracted
integrator from signoff's netlist. In the converter's configuration signoff
supplies the integrator to every deck, but the crossings' configuration
lists the integrator's four blocks and not the integrator itself, and its
pd run stopped with 'unknown subckt: xdut.xint' (make crossings,
2026-12-21). The pd and power decks now include cells/integrator.spice
themselves; signoff drops that copy where the integrator is a cell. pd at
the fast corner of the converter's configuration still reads 0.587309 uA,
as in CI, and pd at cold_ss_bcs 0.125 uA (signoff sim, 2026-12-21).

2.13 First sampling after power-down in cycle 1
-----------------------------------------------

The logic let C1 sample only in cycles 1 to 32, so the first sampling after
power-down, which moves the C1 bottom plates from VSSA to the input and
kicks VCMI, fell in cycle 1 of the first frame. The logic bench around the
model checks every enable against the frame of the architecture and failed
on cycle 0 and on idle cycles. The sequencer now lets C1 sample in every
phase 1 while awake except the hold cycle's, and the reset discards that
charge in phase 2, so the kick reaches VCMI during the wake-up count. In the
clean-clone CI run of commit 8bf6f22 (2026-12-21), the first run with this
logic, the conv codes at every corner equal those of commit c916415, the
summing-node common mode at cycle 1 moved from -2.8 to -3.0 mV at tt and
stayed at 0.1 and -3.6 mV at slow and fast, and the wake bench's first
conversion at slow now equals the settled one (0 LSB, was 1 LSB).

3. Simulation cost
==================

Device evaluation is most of a whole-circuit transient ('Matrix load time' in
`rusage all`), so the cost follows the number of iterations. The first
5.2 us of the conv deck at tt (one frame and a half) was run by hand with
each setting on 2026-12-21, on the schematic of the OTA before its last
resizing, one core each with other runs beside it. Each was compared with a
reference run at reltol 1e-4 and trtol 1 at the end of every clock cycle
(51 cycles), as listed in the following table.

=============================  ==========  ===========  ===============
Setting (reltol 1e-3, gear)    Iterations  Time points  Largest residue
                                                        difference (mV)
=============================  ==========  ===========  ===============
reference (reltol 1e-4)        198,810     59,377       0
trtol 1 (ngspice's own)        100,944     26,942       0.50
xtrtol 3                       77,259      17,607       0.33
xtrtol 3, print step 5 ns      74,372      16,509       0.44
xtrtol 5                       67,627      13,949       0.25
=============================  ==========  ===========  ===============

xtrtol of 5 is used (signoff/assira.toml), with gmin of 1e-10 S in the
harness (2.10). A residue difference of 1 mV is 0.08 LSB of the code.

The setting was then checked over the whole conv bench at tt with the
extracted integrator, on the circuit of commit f2e941c with the trim at
T = 22 (signoff sim, 2026-12-21). The reference ran at reltol 1e-4 and trtol
1 with the same gmin. Both gave the codes 11, 255, 510, 767 and 1011, raw and
corrected, and the residues at the ends of all 214 clock cycles agreed within
0.73 mV (0.24 mV on average), the largest difference at the end of the first
frame's last cycle. The reference took about 77 CPU minutes (87 minutes of
wall time beside other runs).

The extracted integrator has 306 transistors (one for each finger) and 1,187
wiring capacitances. The same 5.2 us at xtrtol 5 took 317 s against 221 s on
the schematic, in the same number of iterations (65,000), because each
iteration loads more devices (274 s against 198 s). Merging each
transistor's parallel fingers back into one device cut it only to 307 s,
so the benches simulate Magic's netlist as it is.

The power bench averages the first frame instead of the second, which
shortens it from 7.9 to 4.5 us. On the schematic at tt the two frames gave
250.89 and 250.91 uW (signoff sim, 2026-12-21).

The conv and wake benches are command benches (benches/conv.py and
benches/wake.py). Each writes one deck for each of its runs and starts them
side by side, one ngspice process with one thread each (benches/runs.py), so
that the whole-circuit time of the bench is that of its longest run:

- conv converts its five inputs in three sequences of benches/conv.spice,
  -0.39 V alone, then -0.2 V and +10 uV back to back, then +0.2 V and
  +0.39 V back to back. Each sequence starts from power-down release as the
  single deck did, so the first frames of the second and third sequences are
  now first conversions after release rather than the second and fourth of a
  row. Its longest run simulates 11.3 us instead of 21.5 us, at the cost of
  two more releases and power-down tails (9.0 us more in all). A first split
  into two sequences of three and two inputs (commit 88514d1) gave at tt,
  with the circuit of commit a308c5e, the same codes as the single deck of
  the CI run of commit f2e941c (11, 255, 510, 767 and 1011, raw and
  corrected) and the same summing-node figures, in 13.8 and 10.0 minutes of
  wall time beside eight other runs (signoff sim, 2026-12-21); its
  three-input run was then the last to end in CI.
- wake runs its two releases of benches/wake.spice separately, each from
  power-up with PD high: release A, 37 ns after a clock edge, with its first
  frame and the settled one after it (11.3 us), and release B, 0.5 ns before
  the edge that the synchroniser samples, with its first frame (8.7 us).
  Release B used to follow release A's frames after 1.09 us of power-down in
  one 16.3 us deck; it now wakes from power-up, as release A does, so the
  case of a short power-down after a conversion is no longer run.

signoff starts the benches of a configuration in the order of the
specification's rows, as many at once as it has cores. The whole-circuit
benches come after the block benches and the 30 comparator samples, so the
block benches must be short for them to start early: ota_dc holds its
internal step to 2 ns instead of its 0.2 ns print step, which took 58 s
instead of 85 s at tt and 1.08 V and moved gain_min_db by 0.002 dB (hand
runs of a copy of the bench's folder from the clean-clone CI run of commit
ac54664, 2026-12-21). `make signoff` ran the drawn core's and the
crossings' configurations at the lowest priority from commit dc63c07, so
that they took the cores that the converter's left. On a 2-core machine the
converter's configuration keeps both cores busy for over an hour, and a run
at the lowest priority would wait behind it for longer than its 60-minute
limit, so from commit c916415 they run at normal priority on two cores and
one. The clean-clone CI runs on the way are listed in the following table.

=======  ==================================  ==================  =========
Commit   Whole-circuit runs                  Short configs       CI (min)
=======  ==================================  ==================  =========
ac54664  conv and wake one deck each         8 cores each        37.8
88514d1  conv 3 + 2 inputs, wake one deck    2 and 1 cores       30.1
dc63c07  conv 3 + 2 inputs, wake A and B     lowest priority     28.7
d3e32fe  conv 1 + 2 + 2 inputs, wake A, B    lowest priority     25.7
f2808e6  the same                            lowest priority     27.2
c5b2007  the same                            lowest priority     31.1
c916415  the same, no settling runs          2 and 1 cores       19.4
=======  ==================================  ==================  =========

In the runs of 88514d1 and dc63c07 the whole-circuit benches started 8.0 and
5.4 minutes in, and the three-input conv runs ended last. The runs of
d3e32fe, f2808e6 and c5b2007 simulate the same circuits and benches (the
later commits change comments and documents) and gave the same figures, yet
took 25.7 to 31.1 minutes: the 8 cores were busy throughout, so the time
followed the whole work, about 195 CPU minutes when summed from the CPU
times of each bench over all corners and samples, and on how much each run
slows when all cores are shared.

Commit c916415 took two cuts in work. The settling row now stands only in
the drawn core's configuration, which judges the extracted integrator at
the same corners and supplies, so the converter's configuration no longer
runs integ_settle's six runs. The comparator's ramp takes 0.8 mV a strobe
instead of 0.4 mV, which halves each of the 30 samples (Comparator notes,
section 4). Its clean-clone CI run took 19.4 minutes and 143 CPU minutes,
summed over all its runs with `/usr/bin/time` around `.ci/run`, and gave the
figures of the d3e32fe run but for the comparator's sigma (2.76 against
2.75 mV). The whole-circuit benches started 1.7 to 2.0 minutes after the
sign-off's first run and ended 18.0 minutes after it.

The time of a whole-circuit run goes to its frames. A copy of conv's
second sequence at tt from a signoff sim run of commit a1dfdc5, run by hand
on 2026-12-21, took 446 s for its 11.3 us, 50 s for the first 1.0 us
(release and wake-up, until the first reset cycle) and 431 s up to the last
power-down, so the 3.49 us that waits for the last code in power-down costs
15 s (3%). Each microsecond of frames costs about 56 s at tt.

Shorter integ_settle runs were tried and not adopted. Of integ_settle's
103 s at tt, 1.08 V, most goes to the 1.4 us before the step. A looser
reltol for the time before the step alone did not work: `option reltol=1e-3` before the
transient, a `stop` at 1.4 us, then `option reltol=1e-4` and `resume` gave
the same 16,013 iterations and the same settle_ns (27.01 against 26.92 ns
at reltol 1e-4) as reltol 1e-3 throughout, so the change did not reach the
resumed transient. Hand runs of copies of the extracted integrator's runs at
1.08 V (signoff sim of commit a1dfdc5, 2026-12-21) with the step cycle moved
from 1.5 to 1.0 us, with reltol 1e-3, and with both, are listed in the
following table against the deck as it stands.

=====================  ============  ============  ============  =========
Deck                   slow (ns)     tt (ns)       fast (ns)     CPU (s)
=====================  ============  ============  ============  =========
step at 1.5 us, 1e-4   37.12         27.38         20.90         about 103
step at 1.0 us, 1e-4   37.26         27.45         20.90         76 to 82
step at 1.5 us, 1e-3   37.23         27.44         21.01         55 to 61
step at 1.0 us, 1e-3   37.37         27.52         21.03         42 to 45
=====================  ============  ============  ============  =========

Each cut reads up to 0.25 ns later at the corner where the row has the
least margin, either because the core has not quite settled from its
release or from the looser tolerance, and saves 2 to 6 CPU minutes of the
whole run, so the bench keeps its 1.4 us lead-in and reltol 1e-4.
