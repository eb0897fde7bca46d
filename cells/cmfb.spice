* ==============================================================================
* cmfb.spice    switched-capacitor common-mode feedback
* ==============================================================================

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------

.subckt cmfb_tg a b on onb vdda vssa
XMN   a  on   b  vssa  sg13_lv_nmos w=2u   l=0.13u ng=1    $ w=0.5u left a dead band at slow, 1.08 V
XMP   a  onb  b  vdda  sg13_lv_pmos w=4u   l=0.13u ng=1    $ twice XMN, clears the same dead band
.ends cmfb_tg

* ------------------------------------------------------------------------------
* Late phase
* ------------------------------------------------------------------------------

* on follows ph2 up at once and down only after a long-channel stage, so the
* switches of the phase-2 pairs open after C1's top plate has left the
* summing node and before phase 1 starts. Opened with ph2, their charge
* kicked the output by about 1% of its level while C1 was still connected,
* and C1 took that kick away as a leak. Phase 1 needs no delay, because C1's
* top plate sits on vcmi then.
.subckt cmfb_phase ph on onb vdda vssa
XMIN  phb ph  vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum size, NAND input only
XMIP  phb ph  vdda vdda sg13_lv_pmos w=1u   l=0.13u ng=1   $ twice XMIN
XMDN  da  ph  vssa vssa sg13_lv_nmos w=0.3u l=3u    ng=1   $ 1.5 to 2 ns to the NAND's trip, opens after the top plate
XMDP  da  ph  vdda vdda sg13_lv_pmos w=0.6u l=3u    ng=1   $ twice XMDN for the weaker PMOS
XMNA  on  phb mid  vssa sg13_lv_nmos w=2u   l=0.13u ng=1   $ two in series, turn-off is already late
XMNB  mid da  vssa vssa sg13_lv_nmos w=2u   l=0.13u ng=1   $ as XMNA
XMPA  on  phb vdda vdda sg13_lv_pmos w=2u   l=0.13u ng=1   $ turns 16 um of NMOS gate on in 0.2 ns at slow
XMPB  on  da  vdda vdda sg13_lv_pmos w=2u   l=0.13u ng=1   $ as XMPA
XMON  onb on  vssa vssa sg13_lv_nmos w=2u   l=0.13u ng=1   $ drives 32 um of PMOS gate
XMOP  onb on  vdda vdda sg13_lv_pmos w=4u   l=0.13u ng=2   $ twice XMON
.ends cmfb_phase

* ------------------------------------------------------------------------------
* CMFB
* ------------------------------------------------------------------------------

.subckt cmfb outp outn vcmfb vcmo vbn ph1 ph2 pd vdda vssa

* switch drives
XMI1N ph1b ph1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum size, local complement only
XMI1P ph1b ph1 vdda vdda sg13_lv_pmos w=1u   l=0.13u ng=1  $ twice the NMOS width, balanced edges
XP2   ph2  on2 on2b vdda vssa cmfb_phase                   $ late fall of ph2
XCW1  on2  vssa cparasitic c=3f                            $ estimated, to eight NMOS gates
XCW2  on2b vssa cparasitic c=4f                            $ estimated, to eight PMOS gates

* sense caps, bottom plate on the output
XCSP  vcmfb outp cap_cmim w=4.85u l=4.85u                  $ 35 fF, under half the refresh pair for a fast wake
XCSN  vcmfb outn cap_cmim w=4.85u l=4.85u                  $ as XCSP
XCPSP outp  vssa cparasitic c=5f                           $ estimated bottom plate and route
XCPSN outn  vssa cparasitic c=5f                           $ as XCPSP

* refresh caps, one pair per phase
* Bottom plates face vbn and vcmfb, which sit within a few millivolts of each
* other, so their parasitic carries almost no charge between phases.
XCR1P r1pa r1pb cap_cmim w=7.1u l=7.1u                     $ 75 fF, refreshed in ph1; more slows the output's settling
XCR1N r1na r1nb cap_cmim w=7.1u l=7.1u                     $ as XCR1P
XCR2P r2pa r2pb cap_cmim w=7.1u l=7.1u                     $ 75 fF, refreshed in ph2
XCR2N r2na r2nb cap_cmim w=7.1u l=7.1u                     $ as XCR2P
XCP1P r1pb vssa cparasitic c=5f                            $ estimated bottom plate and route
XCP1N r1nb vssa cparasitic c=5f                            $ as XCP1P
XCP2P r2pb vssa cparasitic c=5f                            $ as XCP1P
XCP2N r2nb vssa cparasitic c=5f                            $ as XCP1P

* refresh in ph1, transfer in ph2
XS1  r1pa vcmo  ph1 ph1b vdda vssa cmfb_tg                 $ gate sized in cmfb_tg
XS2  r1pb vbn   ph1 ph1b vdda vssa cmfb_tg                 $ as XS1
XS3  r1na vcmo  ph1 ph1b vdda vssa cmfb_tg                 $ as XS1
XS4  r1nb vbn   ph1 ph1b vdda vssa cmfb_tg                 $ as XS1
XS5  r1pa outp  on2 on2b vdda vssa cmfb_tg                 $ as XS1
XS6  r1pb vcmfb on2 on2b vdda vssa cmfb_tg                 $ as XS1
XS7  r1na outn  on2 on2b vdda vssa cmfb_tg                 $ as XS1
XS8  r1nb vcmfb on2 on2b vdda vssa cmfb_tg                 $ as XS1

* refresh in ph2, transfer in ph1
XS9  r2pa vcmo  on2 on2b vdda vssa cmfb_tg                 $ as XS1
XS10 r2pb vbn   on2 on2b vdda vssa cmfb_tg                 $ as XS1
XS11 r2na vcmo  on2 on2b vdda vssa cmfb_tg                 $ as XS1
XS12 r2nb vbn   on2 on2b vdda vssa cmfb_tg                 $ as XS1
XS13 r2pa outp  ph1 ph1b vdda vssa cmfb_tg                 $ as XS1
XS14 r2pb vcmfb ph1 ph1b vdda vssa cmfb_tg                 $ as XS1
XS15 r2na outn  ph1 ph1b vdda vssa cmfb_tg                 $ as XS1
XS16 r2nb vcmfb ph1 ph1b vdda vssa cmfb_tg                 $ as XS1

* power-down clamp
XMPD vcmfb pd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1     $ minimum length, power-down clamp only

.ends cmfb
