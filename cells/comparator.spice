* ==============================================================================
* comparator.spice    StrongARM comparator with NOR SR latch
* ==============================================================================

.subckt comparator inp inn strobe pd q qb vdda vssa

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* A weak tail keeps the input pair near weak inversion while it integrates.
* The higher gain ahead of the cross-coupled pair cuts the share of its offset
* at the input from 0.32 (w=2u l=0.13u) to 0.12.
XMT   tail  strobe vssa  vssa  sg13_lv_nmos w=0.5u l=1u  ng=1    $ weak tail, input pair near weak inversion

* input pair, separate instances so that each draws its own mismatch
XM1   xn    inp    tail  vssa  sg13_lv_nmos w=10u l=0.6u  ng=5   $ 1.6 mV per device
XM2   xp    inn    tail  vssa  sg13_lv_nmos w=10u l=0.6u  ng=5   $ as XM1

* cross-coupled pair
XM3   outn  outp   xn    vssa  sg13_lv_nmos w=2u  l=0.5u  ng=1   $ 0.12 of its offset at the input
XM4   outp  outn   xp    vssa  sg13_lv_nmos w=2u  l=0.5u  ng=1   $ as XM3
XM5   outn  outp   vdda  vdda  sg13_lv_pmos w=2u  l=0.5u  ng=1   $ 0.04 of its offset at the input
XM6   outp  outn   vdda  vdda  sg13_lv_pmos w=2u  l=0.5u  ng=1   $ as XM5

* precharge
XM7   outn  strobe vdda  vdda  sg13_lv_pmos w=1u  l=0.13u ng=1   $ small, for little strobe load
XM8   outp  strobe vdda  vdda  sg13_lv_pmos w=1u  l=0.13u ng=1   $ as XM7
XM9   xn    strobe vdda  vdda  sg13_lv_pmos w=1u  l=0.13u ng=1   $ as XM7
XM10  xp    strobe vdda  vdda  sg13_lv_pmos w=1u  l=0.13u ng=1   $ as XM7

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* outp and outn see only these inverters, whose input capacitance does not
* depend on the stored decision, so the SR latch leaves no hysteresis. The
* thin PMOS holds both inverters low through the common dip of outp and outn
* at the start of a decision (the winner falls to 0.52 V at slow, 10 uV).
XMUN  up    outn   vssa  vssa  sg13_lv_nmos w=1u  l=0.13u ng=1   $ twice the PMOS, stays low through the dip
XMUP  up    outn   vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1  $ thin PMOS, half the NMOS width
XMDN  down  outp   vssa  vssa  sg13_lv_nmos w=1u  l=0.13u ng=1   $ as XMUN
XMDP  down  outp   vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as XMUP

* q = nor(down, qb, pd)
* Power-down pulls q low. With the strobe held low both set inputs are low, so
* without it the latch keeps whatever state the supply ramp left, mid-rail
* included.
XMQN1 q     down   vssa  vssa  sg13_lv_nmos w=1u  l=0.13u ng=1   $ one pull-down drives about 20 fF alone
XMQN2 q     qb     vssa  vssa  sg13_lv_nmos w=1u  l=0.13u ng=1   $ as XMQN1
XMQN3 q     pd     vssa  vssa  sg13_lv_nmos w=1u  l=0.13u ng=1   $ as XMQN1
* The PD device sits at the supply end of the stack, so that while awake it
* holds the node below it at vdda and leaves one floating node, as a two-input
* NOR has.
XMQP3 qm    pd     vdda  vdda  sg13_lv_pmos w=4.5u l=0.13u ng=3  $ three in series, 1.5 times the two-stack width
XMQP1 qp    down   qm    vdda  sg13_lv_pmos w=4.5u l=0.13u ng=3  $ as XMQP3
XMQP2 q     qb     qp    vdda  sg13_lv_pmos w=4.5u l=0.13u ng=3  $ as XMQP3

* qb = nor(up, q)
XMBN1 qb    up     vssa  vssa  sg13_lv_nmos w=1u  l=0.13u ng=1   $ as XMQN1
XMBN2 qb    q      vssa  vssa  sg13_lv_nmos w=1u  l=0.13u ng=1   $ as XMQN1
XMBP1 qbm   up     vdda  vdda  sg13_lv_pmos w=3u  l=0.13u ng=2   $ two in series drive about 20 fF
XMBP2 qb    q      qbm   vdda  sg13_lv_pmos w=3u  l=0.13u ng=2   $ as XMBP1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1  tail  vssa  cparasitic c=2f                                $ estimated short internal route
XCW2  xn    vssa  cparasitic c=2f                                $ as XCW1
XCW3  xp    vssa  cparasitic c=2f                                $ as XCW1
XCW4  outn  vssa  cparasitic c=3f                                $ as XCW1
XCW5  outp  vssa  cparasitic c=3f                                $ as XCW1

.ends comparator
