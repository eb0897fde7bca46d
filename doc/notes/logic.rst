===========
Logic notes
===========

1. Design
=========

The logic (rtl/) is a sequencer with the power-down synchroniser and the
wake-up count, an accumulator of N and S, a result register with the SAR
handshake and OVERRUN, and a correction datapath of ten shift-and-add steps
and eleven restoring-division steps. M, the number of cycles without DAC and
the residue bits are parameters (32, 1 and 6), from which every cycle number,
width and constant of the datapath follows (model notes, section 1).

Two benches in Icarus judge it (benches/logic.py). The logic bench
(tb/logic_bench.sv) runs the RTL around the real-number analog model with
ideal parameters and drives the SAR handshake itself. Its cases are listed
in the following table, with the number of checks of each in the
clean-clone CI run of commit 61d68e4 (2026-12-21, logic_bench.log in the
logic bench's run folder), which found no failure.

| Case | Checks | What it covers |
|---|---|---|
| power-on | 4 | reset state during the asynchronous reset, first wake-up |
| known answers | 132 | six inputs at T = 0 and T = 1023 with N, S, R and codes worked by hand, both clamps |
| SAR_VALID late | 38 | 20 and 32 edges late while the chained frame runs, 150 edges late while idle |
| SAR_VALID early | 48 | a pulse in cycle 20, a pulse at the end of the hold cycle, levels held high across its end |
| SAR_VALID missing | 34 | one OVERRUN, no code for the lost frame, the next two codes right |
| START while BUSY | 362 | START in each of cycles 0 to 32 |
| START in the hold cycle | 57 | chains of 2 to 4 frames, reset cycle at once |
| RST_N mid-frame | 103 | six points from cycle 5 to the datapath's division |
| PD in a frame | 619 | every cycle 0 to 33 and both clock phases, frame aborted without a code |
| PD after the hold cycle | 71 | SAR_VALID during PD, during wake-up and during the next frame |
| READY after PD | 525 | 104 releases across a clock period: READY 700.01 to 799.99 ns, reset cycle by 899.99 ns |
| START before READY | 182 | START across each edge from PD's fall to READY, the synchroniser window included |
| ramp | 3988 | 1,280 back-to-back frames at 8 and 16 inputs per LSB and T = 0, 66, 517 and 1023, each code against the formula written in the bench and, at T = 0, against floor(512 Vin/VR + 512) |
| enables | 490 | every enable in every frame cycle and idle cycle against the frame |

The reset test (tb/logic_reset.sv) starts the RTL with every register
unknown, holds RST_N low with PD high and then low, and counts the output
bits that are unknown at any time after reset, through a wake-up and a
frame. The planted fault tests/faults/overrun_inverted.patch (the OVERRUN
condition written as coded instead of !coded) gave 48 failures of the logic
bench against 2 without it, in a copy before the sampling change of 2.1;
the directed cases of tests/test_logic.py do not see it.

The stock OpenROAD flow (flow/) takes the RTL to a routed block, and
flow/run.py times it one Liberty corner at a time with a 5% derate on cell
and net delays. The choices of its configuration and constraints are listed
in the following table.

| Choice | Reason |
|---|---|
| die 270 by 270 µm, core 20 µm inside, placement density 0.55 | the kit's power ring needs 20 µm around a core of at least 100 µm, and at about half utilisation detailed routing converges in four passes |
| slang front end, the flow's ABC area script, no Kogge-Stone carry map | the carry map costs about 160 cells that a 100 ns period does not need; it is left out by giving SYNTH_OPERATIONS_ARGS another value |
| the kit's typical, slow and fast Liberty in place of the platform's copies | the flow repairs against the views that the figures are taken with |
| clock-tree clusters of 8, buffer distance 100 µm | the kit's Liberty limits fanout to 8 on clock nets too |
| timing repair after the clock tree, with the constraints read again | port budgets count from the built tree |
| hold margin 0.1 ns | 0.12 ns of hold slack remains at the fast corner timed alone (CI run of 61d68e4) |
| tracks on a 0.48 by 0.42 µm grid, layer adjustment 0.3 | the grid of the cells' pins |
| fill cells without decap cells | decap cells break rule M1.b |
| router seed 1, at most 2 cores | repeatable figures and a small CPU cost |
| clock 100 ns, uncertainty 0.2 ns setup and 0.05 ns hold | the 10 MHz clock |
| inputs from the microcontroller and the SAR up to 30 ns after the clock, outputs to the microcontroller with 30 ns budgets | two thirds of the period for the other side |
| D up to 20 ns after the rising edge, taken on the falling edge | clock generator, comparator and SR latch |
| phase-1 enables settled 5 ns before the rising edge, phase-2 enables 5 ns before the falling edge | the clock generator's latches close on those edges, so all are half-cycle paths |
| RST_N released on the clock, its recovery and removal timed as data | an asynchronous assertion with a synchronous release |
| PD bounded at 10 ns, without hold or removal checks | its release is resolved by the two-stage synchroniser and the wake-up count before READY |

The constraints assume that SAR_VALID and START are driven from CLK, since
the logic samples them without a synchroniser, and that RST_N is released
on the clock.

2. Failures met
===============

2.1 No sampling in cycle 0 and while idle
-----------------------------------------

The logic bench's enable case failed on cycle 0 and on every idle cycle: the
sequencer let C1 sample only in cycles 1 to 32, while the frame samples in
every phase 1 except the hold cycle's, also while waiting for START. The
sequencer now sets samp in every phase 1 while awake but the hold cycle's
(whole-circuit notes, section 2.13). The directed case that required samp
low in idle cycles now requires it high.

2.2 Cells over budget
---------------------

The stock flow maps the logic to 1,949 cells and 25,929 µm² (clean-clone CI
run of commit 61d68e4, 2026-12-21), against the architecture's budget of
1,600 cells and 0.025 mm². Its ABC area script adds about 124 buffers and maps to more
inverters and two-input NAND gates than a plain mapping, which gave 1,625
cells and 24,326 µm² with this Yosys. The flow's speed script gave 2,300 to
2,374 cells and the flow without ABC 2,142 to 2,519. The budget is not met,
and the area script, the smallest of the flow's, is kept.

2.3 Frame parameters
--------------------

Making M, the cycles without DAC and the residue bits parameters first cost
64 cells of Yosys's generic synthesis (1,429 against 1,365). A constant
multiplication by M + 1 and a range comparison for the cycles without DAC
that did not fold to the old equality were the visible part; written as
shifts and as a comparison with zero they left 1,413 cells. The stock flow,
whose ABC script differs, mapped the parameterised RTL to 1,949 cells
(commit ae50e12) against 1,969 before (commit 8bf6f22).
