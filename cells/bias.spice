* ============================================================================
* bias.spice    constant-gm bias with start-up and power-down
* ============================================================================

.subckt bias pd vbp vbpc vbn vbnc vcmi vcmo vdda vssa

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------

XMI1   pdb      pd       vdda     vdda   sg13_lv_pmos w=2u    l=0.13u ng=1  $ drives the vcmo kick capacitor
XMI2   pdb      pd       vssa     vssa   sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ minimum size, only pulls pdb low

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------

* PMOS gm pair, 1 : 4 on the OTA input unit (w=10u l=0.5u at 5 uA)
XMP1   pgate    pgate    vdda     vdda   sg13_lv_pmos w=5u    l=0.5u  ng=1  $ half input unit at 2.5 uA
XMP2   vbn      pgate    degen    degen  sg13_lv_pmos w=20u   l=0.5u  ng=2  $ K = 4
XR1    vdda     degen    vssa            rppd w=1u l=19u b=4                $ 25.8 kohm, 5 uA per unit at tt

* NMOS mirror, cascoded so both sinks see the same drain voltage
XMN1C  pgate    vbnc     sink1    vssa   sg13_lv_nmos w=8u    l=0.5u  ng=1  $ cascode unit, equal drains in both legs
XMN1   sink1    vbn      stack1   vssa   sg13_lv_nmos w=4u    l=1u    ng=1  $ two units in series for 2.5 uA
XMN1B  stack1   vbn      vssa     vssa   sg13_lv_nmos w=4u    l=1u    ng=1  $ as XMN1
XMN2C  vbn      vbnc     sink2    vssa   sg13_lv_nmos w=8u    l=0.5u  ng=1  $ as XMN1C
XMN2   sink2    vbn      stack2   vssa   sg13_lv_nmos w=4u    l=1u    ng=1  $ as XMN1
XMN2B  stack2   vbn      vssa     vssa   sg13_lv_nmos w=4u    l=1u    ng=1  $ as XMN1

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The kick capacitor lifts start as pdb rises, so the core is forced on
* without waiting for the 0.14 uA pull-up. The weak sense device pulls start
* below 0.3 V once vbn is within 15 mV of its final value, and while start is
* high vbp and vbpc are pulled down so that their diodes settle them from
* below. start then rests below 80 mV, far under the switches' threshold.
XMS1   pgate    start    vssa     vssa   sg13_lv_nmos w=0.3u  l=0.5u  ng=1  $ narrow, start-up pull on pgate only
XMS2   start    pd       vdda     vdda   sg13_lv_pmos w=0.15u l=40u   ng=1  $ 0.14 uA at tt
XMS3   start    vbn      vssa     vssa   sg13_lv_nmos w=0.3u  l=2u    ng=1  $ W/L 1/27 of a unit sink
XMS4   start    pd       vssa     vssa   sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ minimum length, holds start low in power-down
XMS5   vbp      start    vssa     vssa   sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ small switch, pulls vbp below its final value
XMS6   vbpc     start    vssa     vssa   sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ small switch, pulls vbpc below its final value
XCS    start    pdb      cap_cmim w=4u l=4u                                 $ 24 fF kick from pdb at release

* ----------------------------------------------------------------------------
* Unit PMOS source reference (vbp)
* ----------------------------------------------------------------------------

XMN3   nref     vbn      vssa     vssa   sg13_lv_nmos w=4u    l=1u    ng=1  $ unit sink
XMN3C  vbp      vbnc     nref     vssa   sg13_lv_nmos w=8u    l=0.5u  ng=1  $ unit cascode
XMP3C  vbp      vbpc     pref     vdda   sg13_lv_pmos w=16u   l=0.5u  ng=1  $ unit cascode
XMP3   pref     vbp      vdda     vdda   sg13_lv_pmos w=16u   l=1u    ng=1  $ unit source

* ----------------------------------------------------------------------------
* Cascode bias replicas
* ----------------------------------------------------------------------------

* vbpc, half-width cascode over a narrow source held in triode
XMP4   ptriode  vbpc     vdda     vdda   sg13_lv_pmos w=1.34u l=1u    ng=1  $ 15 to 35 mV source margin
XMP5   vbpc     vbpc     ptriode  vdda   sg13_lv_pmos w=8u    l=0.5u  ng=1  $ half-width cascode unit
XMN4   vbpc     vbn      stack4   vssa   sg13_lv_nmos w=4u    l=1u    ng=1  $ two unit sinks in series for 2.5 uA
XMN4B  stack4   vbn      vssa     vssa   sg13_lv_nmos w=4u    l=1u    ng=1  $ as XMN4

* vbnc, half-width cascode over a narrow sink held in triode
XMP6   vbnc     pgate    vdda     vdda   sg13_lv_pmos w=5u    l=0.5u  ng=1  $ 2.5 uA
XMN5   vbnc     vbnc     ntriode  vssa   sg13_lv_nmos w=4u    l=0.5u  ng=1  $ half-width cascode unit
XMN6   ntriode  vbnc     vssa     vssa   sg13_lv_nmos w=0.3u  l=1u    ng=1  $ 50 to 100 mV sink margin

* ----------------------------------------------------------------------------
* Input common mode (vcmi)
* ----------------------------------------------------------------------------

* The reference is a resistor string with the follower replica in series, so
* it is up as soon as the switch closes and does not wait for the core. It
* sits lower at the cold slow corner, where the OTA tail has the least headroom.
XMP7   strtop   pd       vdda     vdda   sg13_lv_pmos w=1u    l=0.13u ng=1  $ string switch, 1 uA needs little width
XR2    strtop   follow   vssa            rhigh w=0.5u l=37u b=4             $ 1 uA string
XMN7   follow   follow   cmref    vssa   sg13_lv_nmos w=2u    l=0.5u  ng=1  $ follower replica at 1 uA
XR3    cmref    vssa     vssa            rhigh w=0.5u l=16u b=4             $ 0.3 V at tt

XMP11  drain    pd       vdda     vdda   sg13_lv_pmos w=4u    l=0.13u ng=1  $ cuts follower leakage in power-down
XMN8   drain    follow   vcmi     vssa   sg13_lv_nmos w=10u   l=0.5u  ng=1  $ replica density at 5 uA
XMN9   vcmi     vbn      vssa     vssa   sg13_lv_nmos w=4u    l=1u    ng=1  $ one unit sink, 5 uA pulls the release kick off the 1 pF
XCI    vcmi     vssa     cap_cmim w=26u l=26u                               $ 1 pF

* ----------------------------------------------------------------------------
* Output common mode (vcmo)
* ----------------------------------------------------------------------------

* The capacitive divider is charged from pdb at release and lands near
* vdda/2, so the divider only trims the rest. The CMFB refresh caps kick vcmo
* while the OTA outputs start up, and the divider must take that out within
* the wake-up budget at -40 C. rppd is used because rhigh is 2.7 times slower
* at the slow corner than at the fast one.
XMP10  top      pd       vdda     vdda   sg13_lv_pmos w=3u    l=0.13u ng=1  $ divider switch, 10.8 uA at 1.2 V
XR4    top      vcmo     vssa            rppd  w=0.5u l=21.3u b=4           $ about 55 kohm, 213 squares at 260 ohm
XR5    vcmo     bottom   vssa            rppd  w=0.5u l=21.3u b=4           $ as XR4
XMN10  bottom   pdb      vssa     vssa   sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ divider switch, half the PMOS width
XCOB   vcmo     vssa     cap_cmim w=28.9u l=28.9u                           $ 1.25 pF bottom half of the kick divider
XCOT   vcmo     pdb      cap_cmim w=30.5u l=30.5u                           $ bottom half plus CMFB and wire load
XCPT   pdb      vssa     cparasitic c=176f                                  $ bottom plates of XCOT and XCS

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

XMC1   pgate    pdb      vdda     vdda   sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ minimum size, static clamp in power-down
XMC2   vbp      pdb      vdda     vdda   sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as XMC1
XMC3   vbpc     pdb      vdda     vdda   sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as XMC1
XMC4   vbn      pd       vssa     vssa   sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ minimum size, static clamp in power-down
XMC5   vbnc     pd       vssa     vssa   sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as XMC4
XMC6   follow   pd       vssa     vssa   sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as XMC4
XMC7   vcmi     pd       vssa     vssa   sg13_lv_nmos w=1u    l=0.13u ng=1  $ twice XMC4, holds vcmi and its 1 pF
XMC8   vcmo     pd       vssa     vssa   sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as XMC4

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

XCW1   vbp      vssa     cparasitic c=20f                                   $ estimated output route inside the block
XCW2   vbpc     vssa     cparasitic c=20f                                   $ as XCW1
XCW3   vbn      vssa     cparasitic c=20f                                   $ as XCW1
XCW4   vbnc     vssa     cparasitic c=20f                                   $ as XCW1
XCW5   vcmi     vssa     cparasitic c=20f                                   $ as XCW1
XCW6   vcmo     vssa     cparasitic c=20f                                   $ as XCW1
XCW7   pgate    vssa     cparasitic c=10f                                   $ estimated, pgate also runs to XMP6
XCW8   degen    vssa     cparasitic c=5f                                    $ estimated short internal route
XCW9   start    vssa     cparasitic c=5f                                    $ as XCW8
XCW10  follow   vssa     cparasitic c=5f                                    $ as XCW8
XCW11  cmref    vssa     cparasitic c=5f                                    $ as XCW8

.ends bias
