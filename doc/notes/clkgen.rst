=====================
Clock generator notes
=====================

1. Design
=========

Two cross-coupled three-input NOR gates make phase 1 from the clock and phase 2
from its complement. Each NOR also takes the other phase's delayed copy and PD,
so a phase can rise only after the other's delayed copy has fallen, and PD
holds both low. Four long-channel inverters (l = 1.5 um) delay each phase by
about 3.3 ns, which gives the bottom-plate phases and a non-overlap of 3.8 to
4.3 ns between phase 1 and phase 2 at every corner (a clock check deck run
with signoff sim at tt, slow and fast on 2026-12-20; the deck is not part of
the project's benches).

Every gated output comes from one gate cell. A transmission gate samples the
logic's enable during the opposite phase and leaves it on an inverter's gate,
and a NOR of the phase's complement and the stored enable's complement gives
the gated phase.

2. Failures met
===============

2.1 Enable changing with the phase that it gates
-------------------------------------------------

The first plan changed every enable on the rising clock edge. A phase-1 enable
latched through phase 2 then races phase 2's own fall: with the logic's
clock-to-output of 0.3 ns and phase 2 falling about 0.2 ns after the edge, the
latch could take the new level and gate phase 1 of the same cycle, one cycle
early. The phase-1 enables (samp, zero, strb) now change on the falling edge
and are sampled through phase 2, and the phase-2 enables on the rising edge and
are sampled through phase 1. Each enable is then stable for a whole phase
before and after its sampling window.

2.2 Stale enable after power-down
---------------------------------

The first dynamic gate cell kept whatever its storage node held during
power-down. At the slow corner the clock check showed a strobe and an input
sample in the first phase 1 after PD fell, before any phase 2 had sampled the
enables. A pull-down on the storage node, driven by PD, now clears every
stored enable, so the first phase after wake-up is never gated on.

2.3 Simulation time
-------------------

The first gate cell used a static latch and an AND gate, 16 transistors for
each of the seven enables, and the clock generator was the largest block of
the whole circuit. The dynamic cell has 9 transistors. A dynamic store is
enough because it holds for one phase only.
