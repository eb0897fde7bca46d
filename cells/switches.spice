* ============================================================================
* switches.spice    integrator switches, bootstraps and 1-bit DAC
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt switches_inverter in out vdda vssa
XMP out in vdda vdda sg13_lv_pmos w=1u   l=0.18u ng=1
XMN out in vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends switches_inverter

* top-plate pair (16 um) and DAC switches
.subckt switches_driver in out vdda vssa
XMP out in vdda vdda sg13_lv_pmos w=3u   l=0.18u ng=2
XMN out in vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends switches_driver

.subckt switches_nand2 a b out vdda vssa
XMPA out a    vdda vdda sg13_lv_pmos w=1u l=0.18u ng=1
XMPB out b    vdda vdda sg13_lv_pmos w=1u l=0.18u ng=1
XMNA out a    mid  vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMNB mid b    vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
.ends switches_nand2

* out = not ((a or b) and c)
.subckt switches_oai21 a b c out vdda vssa
XMPA pmid a    vdda vdda sg13_lv_pmos w=2u l=0.18u ng=1
XMPB out  b    pmid vdda sg13_lv_pmos w=2u l=0.18u ng=1
XMPC out  c    vdda vdda sg13_lv_pmos w=1u l=0.18u ng=1
XMNA out  a    nmid vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMNB out  b    nmid vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMNC nmid c    vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
.ends switches_oai21

* ----------------------------------------------------------------------------
* Bootstrap gate drive
* ----------------------------------------------------------------------------

* While on is high, gate sits one boosted VDDA above in. The capacitor bottom
* is grounded by late, one gate delay after on falls, so that gate is already
* low and the capacitor draws no charge from in at turn-off.
.subckt switches_bootstrap in gate on off late vdda vssa

* boost capacitor, 74 fF for a boost of 0.78 VDDA on the gate
XCB  top bottom cap_cmim w=7u l=7u
XCPB bottom vssa cparasitic c=7.5f
XCPG gate   vssa cparasitic c=2f

* recharge while off
XMCT top    gate vdda   top  sg13_lv_pmos w=1u   l=0.13u ng=1
XMCB bottom late vssa   vssa sg13_lv_nmos w=1u   l=0.13u ng=1

* gate pull-down, cascoded because gate rises above vdda
XMGC gate   vdda hold   vssa sg13_lv_nmos w=1u   l=0.13u ng=1
XMGO hold   off  vssa   vssa sg13_lv_nmos w=1u   l=0.13u ng=1

* gate pull-up from the boosted plate. XMPP is kept weak so that on can
* pull its drain down at turn-on at ss -40 C.
XMGP gate   pull top    top  sg13_lv_pmos w=1.5u l=0.18u ng=1
XMPP pull   gate top    top  sg13_lv_pmos w=0.3u l=0.5u  ng=1
XMPN pull   on   bottom vssa sg13_lv_nmos w=1u   l=0.13u ng=1
XMPG pull   gate bottom vssa sg13_lv_nmos w=0.5u l=0.13u ng=1

* capacitor bottom follows in
XMCI bottom gate in     vssa sg13_lv_nmos w=1u   l=0.13u ng=1
.ends switches_bootstrap

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

.subckt switches vinp vinn vrh vrl vcmi c1pt c1pb c1nt c1nb sump sumn outp outn
+ d db ph1 ph2 ph1d_samp ph1d_zero ph2_rst ph2d_shrt ph2d_dac pd vdda vssa

* power-down gating
XRUN   pd         run         vdda vssa switches_inverter
XCLAMP run        clamp       vdda vssa switches_inverter

* phase drivers
XT1N   ph1        run         top1_off    vdda vssa switches_nand2
XT1D   top1_off   top1_on     vdda vssa   switches_inverter
XT2N   ph2        run         top2_off    vdda vssa switches_nand2
XT2D   top2_off   top2_on     vdda vssa   switches_driver

* bootstrap phases, each with its late copy
XSAN   ph1d_samp  run         sample_off  vdda vssa switches_nand2
XSAI   sample_off sample_on   vdda vssa   switches_inverter
XSAL   sample_on  sample_late vdda vssa   switches_inverter
XBOO   ph1d_zero  ph2d_shrt   run         bottom_off vdda vssa switches_oai21
XBOI   bottom_off bottom_on   vdda vssa   switches_inverter
XBOL   bottom_on  bottom_late vdda vssa   switches_inverter
XREN   ph2_rst    run         reset_off   vdda vssa switches_nand2
XREI   reset_off  reset_on    vdda vssa   switches_inverter
XREL   reset_on   reset_late  vdda vssa   switches_inverter

* DAC gating, d high sends c1pb to vrh and c1nb to vrl
XDAN   ph2d_dac   run         dac_off     vdda vssa switches_nand2
XDAI   dac_off    dac_on      vdda vssa   switches_inverter
XDHP   dac_on     d           vrh_p_gate  vdda vssa switches_nand2
XDHN   dac_on     db          vrh_n_gate  vdda vssa switches_nand2
XDLN   vrh_p_gate vrl_n_gate  vdda vssa   switches_driver
XDLP   vrh_n_gate vrl_p_gate  vdda vssa   switches_driver

* driver wire loads
XCW1   top2_on    vssa cparasitic c=5f
XCW2   top1_on    vssa cparasitic c=3f
XCW3   reset_on   vssa cparasitic c=3f
XCW4   vrh_p_gate vssa cparasitic c=3f
XCW5   vrh_n_gate vssa cparasitic c=3f
XCW6   vrl_p_gate vssa cparasitic c=3f
XCW7   vrl_n_gate vssa cparasitic c=3f

* top plates to vcmi, 3.9 kohm at 0.4 V, slow corner
XMT1P  c1pt top1_on vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1
XMT1N  c1nt top1_on vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1

* top plates to summing nodes, 0.9 kohm at 0.4 V, slow corner
XMT2P  c1pt top2_on sump vssa sg13_lv_nmos w=8u l=0.13u ng=4
XMT2N  c1nt top2_on sumn vssa sg13_lv_nmos w=8u l=0.13u ng=4

* input sampling, 1.1 kohm at 0.9 V, slow corner
XBSP   vinp gate_sample_p sample_on sample_off sample_late vdda vssa switches_bootstrap
XBSN   vinn gate_sample_n sample_on sample_off sample_late vdda vssa switches_bootstrap
XMSP   c1pb gate_sample_p vinp vssa sg13_lv_nmos w=3u l=0.13u ng=2
XMSN   c1nb gate_sample_n vinn vssa sg13_lv_nmos w=3u l=0.13u ng=2

* bottom-plate short, 1.1 kohm at 0.9 V, slow corner
XBBO   c1pb gate_bottom bottom_on bottom_off bottom_late vdda vssa switches_bootstrap
XMBO   c1nb gate_bottom c1pb vssa sg13_lv_nmos w=3u l=0.13u ng=2

* summing-node reset, 3.9 kohm at 0.4 V, and output short, 1.1 kohm at
* 0.9 V, slow corner
XMRP   sump reset_on vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1
XMRN   sumn reset_on vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1
XBOS   outp gate_output reset_on reset_off reset_late vdda vssa switches_bootstrap
XMOS   outn gate_output outp vssa sg13_lv_nmos w=3u l=0.13u ng=2

* DAC, 0.8 kohm at vrh and 0.7 kohm at vrl, slow corner
XMHP   c1pb vrh_p_gate vrh vdda sg13_lv_pmos w=8u  l=0.13u ng=4
XMLP   c1pb vrl_p_gate vrl vssa sg13_lv_nmos w=10u l=0.13u ng=4
XMHN   c1nb vrh_n_gate vrh vdda sg13_lv_pmos w=8u  l=0.13u ng=4
XMLN   c1nb vrl_n_gate vrl vssa sg13_lv_nmos w=10u l=0.13u ng=4

* power-down clamps, minimum length because halo implants make long
* devices leak more, and stacked where they load a summing node
XMPD1A c1pt   clamp stack1 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD1B stack1 clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD2A c1nt   clamp stack2 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD2B stack2 clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD3A sump   clamp stack3 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD3B stack3 clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD4A sumn   clamp stack4 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD4B stack4 clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD5  c1pb   clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD6  c1nb   clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD7  outp   clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD8  outn   clamp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends switches
