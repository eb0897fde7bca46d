* ============================================================================
* switches.spice    integrator switches, bootstraps and 1-bit DAC
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt switches_inverter in out vdda vssa
XMP out in vdda vdda sg13_lv_pmos w=1u   l=0.18u ng=1  $ 2x XMN, l=0.18u cuts pd leakage to 30%
XMN out in vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum length, logic only
.ends switches_inverter

* top-plate pair (16 um) and DAC switches
.subckt switches_driver in out vdda vssa
XMP out in vdda vdda sg13_lv_pmos w=3u   l=0.18u ng=2  $ 3x the inverter, up to 16 um of gate
XMN out in vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1  $ 3x the inverter NMOS
.ends switches_driver

.subckt switches_nand2 a b out vdda vssa
XMPA out a    vdda vdda sg13_lv_pmos w=1u l=0.18u ng=1  $ as the inverter PMOS, in parallel
XMPB out b    vdda vdda sg13_lv_pmos w=1u l=0.18u ng=1  $ as XMPA
XMNA out a    mid  vssa sg13_lv_nmos w=1u l=0.13u ng=1  $ 2x the inverter NMOS, two in series
XMNB mid b    vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMNA
.ends switches_nand2

* out = not ((a or b) and c)
.subckt switches_oai21 a b c out vdda vssa
XMPA pmid a    vdda vdda sg13_lv_pmos w=2u l=0.18u ng=1  $ 2x the inverter PMOS, two in series
XMPB out  b    pmid vdda sg13_lv_pmos w=2u l=0.18u ng=1  $ as XMPA
XMPC out  c    vdda vdda sg13_lv_pmos w=1u l=0.18u ng=1  $ as the inverter PMOS, alone
XMNA out  a    nmid vssa sg13_lv_nmos w=1u l=0.13u ng=1  $ as the NAND NMOS, in series with XMNC
XMNB out  b    nmid vssa sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMNA
XMNC nmid c    vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1  $ as the NAND NMOS, in series
.ends switches_oai21

* ----------------------------------------------------------------------------
* Bootstrap gate drive
* ----------------------------------------------------------------------------

* While on is high, gate sits one boosted VDDA above in. The capacitor bottom
* is grounded by late, one gate delay after on falls, so that gate is already
* low and the capacitor draws no charge from in at turn-off.
.subckt switches_bootstrap in gate on off late vdda vssa

* boost capacitor and its wire loads
XCB  top bottom cap_cmim w=7u l=7u  $ 74 fF for a boost of about 0.78 VDDA
XCPB bottom vssa cparasitic c=7.5f  $ estimated bottom plate and its wiring
XCPG gate   vssa cparasitic c=2f    $ estimated wire to the switch gate

* recharge while off
XMCT top    gate vdda   top  sg13_lv_pmos w=1u   l=0.13u ng=1  $ recharges 74 fF in about 5 ns between phases
XMCB bottom late vssa   vssa sg13_lv_nmos w=1u   l=0.13u ng=1  $ as XMCT, grounds the bottom plate

* gate pull-down, cascoded because gate rises above vdda
XMGC gate   vdda hold   vssa sg13_lv_nmos w=1u   l=0.13u ng=1  $ cascode, as wide as XMGO
XMGO hold   off  vssa   vssa sg13_lv_nmos w=1u   l=0.13u ng=1  $ turn-off pull-down, minimum length

* gate pull-up from the boosted plate. XMPP is kept weak so that on can
* pull its drain down at turn-on at ss -40 C.
XMGP gate   pull top    top  sg13_lv_pmos w=1.5u l=0.18u ng=1  $ passes the boost, l=0.18u for pd leakage
XMPP pull   gate top    top  sg13_lv_pmos w=0.3u l=0.5u  ng=1  $ weak, so XMPN flips the loop at ss
XMPN pull   on   bottom vssa sg13_lv_nmos w=1u   l=0.13u ng=1  $ widened to 1u to overpower XMPP
XMPG pull   gate bottom vssa sg13_lv_nmos w=0.5u l=0.13u ng=1  $ only holds XMGP on, half of XMPN

* capacitor bottom follows in
XMCI bottom gate in     vssa sg13_lv_nmos w=1u   l=0.13u ng=1  $ lifts the bottom plate to in
.ends switches_bootstrap

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

.subckt switches vinp vinn vrh vrl vcmi c1pt c1pb c1nt c1nb sump sumn outp outn
+ d db ph1 ph2 ph1d_samp ph1d_zero ph2_rst ph2d_shrt ph2d_dac pd vdda vssa

* power-down gating
XRUN   pd         run         vdda vssa switches_inverter  $ run feeds seven gate inputs
XCLAMP run        clamp       vdda vssa switches_inverter  $ twelve 0.3 um clamp gates, 3.6 um

* phase drivers
XT1N   ph1        run         top1_off    vdda vssa switches_nand2  $ standard NAND, drives one inverter
XT1D   top1_off   top1_on     vdda vssa   switches_inverter         $ 4 um of top-plate gate, inverter enough
XT2N   ph2        run         top2_off    vdda vssa switches_nand2  $ standard NAND, drives XT2D
XT2D   top2_off   top2_on     vdda vssa   switches_driver           $ 16 um of top-plate gate needs the driver

* bootstrap phases, each with its late copy
XSAN   ph1d_samp  run         sample_off  vdda vssa switches_nand2             $ standard NAND
XSAI   sample_off sample_on   vdda vssa   switches_inverter                    $ drives XMPN of both bootstraps
XSAL   sample_on  sample_late vdda vssa   switches_inverter                    $ one inverter delay for late
XBOO   ph1d_zero  ph2d_shrt   run         bottom_off vdda vssa switches_oai21  $ either bottom-short phase, gated by run
XBOI   bottom_off bottom_on   vdda vssa   switches_inverter                    $ drives XMPN of one bootstrap
XBOL   bottom_on  bottom_late vdda vssa   switches_inverter                    $ one inverter delay for late
XREN   ph2_rst    run         reset_off   vdda vssa switches_nand2             $ standard NAND
XREI   reset_off  reset_on    vdda vssa   switches_inverter                    $ 4 um of reset gate and XBOS
XREL   reset_on   reset_late  vdda vssa   switches_inverter                    $ one inverter delay for late

* DAC gating, d high sends c1pb to vrh and c1nb to vrl
XDAN   ph2d_dac   run         dac_off     vdda vssa switches_nand2  $ standard NAND
XDAI   dac_off    dac_on      vdda vssa   switches_inverter         $ two NAND inputs only
XDHP   dac_on     d           vrh_p_gate  vdda vssa switches_nand2  $ drives the 8 um XMHP and XDLN
XDHN   dac_on     db          vrh_n_gate  vdda vssa switches_nand2  $ drives the 8 um XMHN and XDLP
XDLN   vrh_p_gate vrl_n_gate  vdda vssa   switches_driver           $ 10 um XMLN needs the driver
XDLP   vrh_n_gate vrl_p_gate  vdda vssa   switches_driver           $ 10 um XMLP needs the driver

* driver wire loads
XCW1   top2_on    vssa cparasitic c=5f  $ estimated, to both 8 um top-plate switches
XCW2   top1_on    vssa cparasitic c=3f  $ estimated, to both vcmi top-plate switches
XCW3   reset_on   vssa cparasitic c=3f  $ estimated, to both reset switches and XBOS
XCW4   vrh_p_gate vssa cparasitic c=3f  $ estimated, to XMHP and XDLN
XCW5   vrh_n_gate vssa cparasitic c=3f  $ estimated, to XMHN and XDLP
XCW6   vrl_p_gate vssa cparasitic c=3f  $ estimated, to XMLP
XCW7   vrl_n_gate vssa cparasitic c=3f  $ estimated, to XMLN

* top plates to vcmi
XMT1P  c1pt top1_on vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1  $ 3.9 kohm at 0.4 V, slow corner
XMT1N  c1nt top1_on vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1  $ as XMT1P

* top plates to summing nodes
XMT2P  c1pt top2_on sump vssa sg13_lv_nmos w=8u l=0.13u ng=4  $ 0.9 kohm at 0.4 V, slow corner
XMT2N  c1nt top2_on sumn vssa sg13_lv_nmos w=8u l=0.13u ng=4  $ as XMT2P

* input sampling
XBSP   vinp gate_sample_p sample_on sample_off sample_late vdda vssa switches_bootstrap  $ gate drive for XMSP, refers to vinp
XBSN   vinn gate_sample_n sample_on sample_off sample_late vdda vssa switches_bootstrap  $ gate drive for XMSN, refers to vinn
XMSP   c1pb gate_sample_p vinp vssa sg13_lv_nmos w=3u l=0.13u ng=2                       $ 1.1 kohm at 0.9 V, slow corner
XMSN   c1nb gate_sample_n vinn vssa sg13_lv_nmos w=3u l=0.13u ng=2                       $ as XMSP

* bottom-plate short
XBBO   c1pb gate_bottom bottom_on bottom_off bottom_late vdda vssa switches_bootstrap  $ gate drive for XMBO, refers to c1pb
XMBO   c1nb gate_bottom c1pb vssa sg13_lv_nmos w=3u l=0.13u ng=2                       $ 1.1 kohm at 0.9 V, slow corner

* summing-node reset and output short
XMRP   sump reset_on vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1                       $ 3.9 kohm at 0.4 V, slow corner
XMRN   sumn reset_on vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1                       $ as XMRP
XBOS   outp gate_output reset_on reset_off reset_late vdda vssa switches_bootstrap  $ gate drive for XMOS, refers to outp
XMOS   outn gate_output outp vssa sg13_lv_nmos w=3u l=0.13u ng=2                    $ 1.1 kohm at 0.9 V, slow corner

* DAC
XMHP   c1pb vrh_p_gate vrh vdda sg13_lv_pmos w=8u  l=0.13u ng=4  $ 0.8 kohm at vrh, slow corner
XMLP   c1pb vrl_p_gate vrl vssa sg13_lv_nmos w=10u l=0.13u ng=4  $ 0.7 kohm at vrl, slow corner
XMHN   c1nb vrh_n_gate vrh vdda sg13_lv_pmos w=8u  l=0.13u ng=4  $ as XMHP
XMLN   c1nb vrl_n_gate vrl vssa sg13_lv_nmos w=10u l=0.13u ng=4  $ as XMLP

* power-down clamps, minimum length because halo implants make long
* devices leak more, and stacked where they load a summing node
XMPD1A c1pt   clamp stack1 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1  $ stacked, 0.10 nA at 0.3 V, fast corner
XMPD1B stack1 clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1    $ as XMPD1A
XMPD2A c1nt   clamp stack2 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XMPD1A
XMPD2B stack2 clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1    $ as XMPD1A
XMPD3A sump   clamp stack3 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XMPD1A
XMPD3B stack3 clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1    $ as XMPD1A
XMPD4A sumn   clamp stack4 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XMPD1A
XMPD4B stack4 clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1    $ as XMPD1A
XMPD5  c1pb   clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1    $ single, 0.24 nA at 0.3 V, fast corner
XMPD6  c1nb   clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1    $ as XMPD5
XMPD7  outp   clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1    $ as XMPD5
XMPD8  outn   clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1    $ as XMPD5
.ends switches
