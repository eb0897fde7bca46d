* ==============================================================================
* ota.spice    fully differential folded-cascode OTA
* ==============================================================================

.subckt ota inp inn outp outn vcmfb vbp vbpc vbnc vdda vssa

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* tail, 18 units
XMT   tail  vbp   vdda  vdda  sg13_lv_pmos w=288u l=1u   ng=18  $ 90 uA, two units taken from each branch

* input pair, bulk on the tail
* Tying the n-well to the tail removes the body effect, which gives the tail
* source its headroom at ss, -40 C, 1.08 V.
XM1   foldn inp   tail  tail  sg13_lv_pmos w=90u  l=0.5u ng=9   $ nine input units, gm 0.88 mS at tt
XM2   foldp inn   tail  tail  sg13_lv_pmos w=90u  l=0.5u ng=9   $ as XM1

* ------------------------------------------------------------------------------
* Folding branches
* ------------------------------------------------------------------------------

* folding sinks, 13 units
XM3   foldp vcmfb vssa  vssa  sg13_lv_nmos w=52u  l=1u   ng=13  $ 65 uA at vbn, half the tail plus a branch
XM4   foldn vcmfb vssa  vssa  sg13_lv_nmos w=52u  l=1u   ng=13  $ as XM3

* nmos cascodes, 4 units, gates from the boosters
XM5   outp  gcasp foldp vssa  sg13_lv_nmos w=32u  l=0.5u ng=4   $ 20 uA
XM6   outn  gcasn foldn vssa  sg13_lv_nmos w=32u  l=0.5u ng=4   $ as XM5

* pmos cascodes, 8 units wide for 4 units of current
XM7   outp  vbpc  topp  vdda  sg13_lv_pmos w=128u l=0.5u ng=8   $ half density, gives the sources 20 to 32 mV more
XM8   outn  vbpc  topn  vdda  sg13_lv_pmos w=128u l=0.5u ng=8   $ as XM7

* pmos sources, 4 units
XM9   topp  vbp   vdda  vdda  sg13_lv_pmos w=64u  l=1u   ng=4   $ 20 uA
XM10  topn  vbp   vdda  vdda  sg13_lv_pmos w=64u  l=1u   ng=4   $ as XM9

* ------------------------------------------------------------------------------
* Cascode boosters
* ------------------------------------------------------------------------------

* Booster reference is the folding-node level that vbnc sets on a unit sink.
* The same 5 uA branch gives the clamp level kref.
XMR1  kref  vbp   vdda  vdda  sg13_lv_pmos w=16u  l=1u   ng=1   $ 5 uA
XMR4  kref  kref  rtop  vssa  sg13_lv_nmos w=8u   l=0.5u ng=1   $ clamp level, one cascode Vgs up
XMR2  rtop  vbnc  fref  vssa  sg13_lv_nmos w=6u   l=0.5u ng=1   $ three-quarter cascode unit, fref 13 to 19 mV lower
XMR3  fref  rtop  vssa  vssa  sg13_lv_nmos w=4u   l=1u   ng=1   $ unit sink, fref is the folding-node level

* booster, outp side
XMBT1 btp   vbp   vdda  vdda  sg13_lv_pmos w=32u  l=1u   ng=2   $ 10 uA
XMB1  gcasp foldp btp   vdda  sg13_lv_pmos w=4u  l=1u   ng=2    $ narrow pair, n-well on vdda, out of triode
XMB2  bdp   fref  btp   vdda  sg13_lv_pmos w=4u  l=1u   ng=2    $ as XMB1
XMB3  bdp   bdp   vssa  vssa  sg13_lv_nmos w=2u  l=2u   ng=2    $ long mirror for booster gain
XMB4  gcasp bdp   vssa  vssa  sg13_lv_nmos w=2u  l=2u   ng=2    $ as XMB3

* booster, outn side
XMBT2 btn   vbp   vdda  vdda  sg13_lv_pmos w=32u  l=1u   ng=2   $ as XMBT1
XMB5  gcasn foldn btn   vdda  sg13_lv_pmos w=4u  l=1u   ng=2    $ as XMB1
XMB6  bdn   fref  btn   vdda  sg13_lv_pmos w=4u  l=1u   ng=2    $ as XMB1
XMB7  bdn   bdn   vssa  vssa  sg13_lv_nmos w=2u  l=2u   ng=2    $ as XMB3
XMB8  gcasn bdn   vssa  vssa  sg13_lv_nmos w=2u  l=2u   ng=2    $ as XMB3

* booster output clamps
* A fully steered pair cuts one NMOS cascode off, and its booster then drives
* the gate toward vssa, from where it needs 20 ns to return at ss, -40 C. The
* followers stop each gate 0.23 V below its running level at the slow corner.
* kref sits one cascode Vgs above the reference sink diode, so it tracks the
* booster outputs over the corners, and the followers draw under 30 nA in
* normal operation.
XMK4  vdda  kref  gcasp vssa  sg13_lv_nmos w=1u   l=0.5u ng=1   $ weak follower, under 30 nA when running
XMK5  vdda  kref  gcasn vssa  sg13_lv_nmos w=1u   l=0.5u ng=1   $ as XMK4

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* booster outputs
* The booster loop closes through the folding node. Without these caps its
* unity-gain frequency reaches the folding-node pole and it rings at 330 MHz.
XCBP  gcasp vssa  cap_cmim w=8.2u l=8.2u                        $ 0.1 pF
XCBN  gcasn vssa  cap_cmim w=8.2u l=8.2u                        $ as XCBP

* outputs
* Phase 1 has almost no load, so this sets its phase margin. The phase-2
* load does not need it, so it is kept small.
XCCP  outp  vssa  cap_cmim w=5u   l=5u                          $ 38 fF
XCCN  outn  vssa  cap_cmim w=5u   l=5u                          $ as XCCP

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1  tail  vssa  cparasitic c=5f                               $ estimated tail route
XCW2  foldp vssa  cparasitic c=5f                               $ estimated folding-node route
XCW3  foldn vssa  cparasitic c=5f                               $ as XCW2
XCW4  outp  vssa  cparasitic c=10f                              $ estimated output route
XCW5  outn  vssa  cparasitic c=10f                              $ as XCW4

.ends ota
