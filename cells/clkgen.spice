* ==============================================================================
* clkgen.spice    non-overlapping phases and gated switch enables
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt clkgen_inv a y vdda vssa
XMN y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum-length logic
XMP y a vdda vdda sg13_lv_pmos w=1.1u l=0.13u ng=1  $ about equal edges
.ends clkgen_inv

.subckt clkgen_drv a y vdda vssa
XMN y a vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2    $ drives the switch gates of a phase
XMP y a vdda vdda sg13_lv_pmos w=4.4u l=0.13u ng=4  $ 2.2 times XMN, as in the inverter
.ends clkgen_drv

* Long-channel stage for the phase delay. At ff, 85 C a chain of four still
* gives well over 1 ns, the least non-overlap that the top plates need.
.subckt clkgen_slow a y vdda vssa
XMN y a vssa vssa sg13_lv_nmos w=0.3u l=1.5u ng=1  $ 1.5 um length sets the phase delay
XMP y a vdda vdda sg13_lv_pmos w=0.6u l=1.5u ng=1  $ twice XMN for the weaker PMOS
.ends clkgen_slow

.subckt clkgen_nor3 a b c y vdda vssa
XMN1 y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as the inverter NMOS
XMN2 y b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XMN1
XMN3 y c vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XMN1
XMP1 p1 a vdda vdda sg13_lv_pmos w=2u l=0.13u ng=2   $ three in series
XMP2 p2 b p1 vdda sg13_lv_pmos w=2u l=0.13u ng=2     $ as XMP1
XMP3 y c p2 vdda sg13_lv_pmos w=2u l=0.13u ng=2      $ as XMP1
.ends clkgen_nor3

.subckt clkgen_nor2 a b y vdda vssa
XMN1 y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1   $ as the inverter NMOS
XMN2 y b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1   $ as XMN1
XMP1 p1 a vdda vdda sg13_lv_pmos w=1.6u l=0.13u ng=2  $ two in series
XMP2 y b p1 vdda sg13_lv_pmos w=1.6u l=0.13u ng=2     $ as XMP1
.ends clkgen_nor2

* The enable is sampled while hold is high and kept on the inverter's gate
* while it is low; the output is the gated phase, phase AND enable, formed as
* a NOR of their complements. A dynamic latch is enough because it holds for
* one phase only, under 50 ns. Power-down clears the stored enable, so the
* first phase after wake-up cannot act on a level that was never sampled.
.subckt clkgen_gate enable hold holdb phaseb out pd vdda vssa
XMN1 enable hold x vssa sg13_lv_nmos w=0.3u l=0.13u ng=1   $ small pass device, holds one phase only
XMN3 x pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1       $ power-down clear, no speed needed
XMP1 enable holdb x vdda sg13_lv_pmos w=0.6u l=0.13u ng=1  $ twice XMN1 for the weaker PMOS
XMN2 xb x vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1       $ as in clkgen_inv
XMP2 xb x vdda vdda sg13_lv_pmos w=1.1u l=0.13u ng=1       $ as in clkgen_inv
xout phaseb xb out vdda vssa clkgen_nor2
.ends clkgen_gate

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------

.subckt clkgen clk pd samp zero rst shrt dac strb trk ph1 ph2 ph1d_samp ph1d_zero
+ ph2_rst ph2d_shrt ph2d_dac strobe track vdda vssa

* input buffer
xin1 clk  clkb vdda vssa clkgen_inv
xin2 clkb clkt vdda vssa clkgen_inv

* Each phase starts only after the other's delayed copy has fallen, so the
* comparator strobe (phase 1) always follows the end of the DAC phase.
xnor1 clkb ph2d pd ph1n vdda vssa clkgen_nor3
xnor2 clkt ph1d pd ph2n vdda vssa clkgen_nor3

* phase buffers
xb1a ph1n ph1m vdda vssa clkgen_inv
xb1b ph1m ph1  vdda vssa clkgen_drv
xb2a ph2n ph2m vdda vssa clkgen_inv
xb2b ph2m ph2  vdda vssa clkgen_drv

* delayed phases
xd1a ph1  d1a  vdda vssa clkgen_slow
xd1b d1a  d1b  vdda vssa clkgen_slow
xd1c d1b  d1c  vdda vssa clkgen_slow
xd1d d1c  ph1d vdda vssa clkgen_slow
xd2a ph2  d2a  vdda vssa clkgen_slow
xd2b d2a  d2b  vdda vssa clkgen_slow
xd2c d2b  d2c  vdda vssa clkgen_slow
xd2d d2c  ph2d vdda vssa clkgen_slow

* phase complements
xc1  ph1  ph1b  vdda vssa clkgen_inv
xc2  ph2  ph2b  vdda vssa clkgen_inv
xc1d ph1d ph1db vdda vssa clkgen_inv
xc2d ph2d ph2db vdda vssa clkgen_inv

* Phase-2 enables change on the rising clock edge and are sampled through
* phase 1; phase-1 enables change on the falling edge and are sampled through
* phase 2. Neither can move while the phase that uses it is high.
xg_rst  rst  ph1 ph1b ph2b  ph2_rst   pd vdda vssa clkgen_gate
xg_shrt shrt ph1 ph1b ph2db ph2d_shrt pd vdda vssa clkgen_gate
xg_dac  dac  ph1 ph1b ph2db ph2d_dac  pd vdda vssa clkgen_gate
xg_trk  trk  ph1 ph1b ph2b  track     pd vdda vssa clkgen_gate
xg_samp samp ph2 ph2b ph1db ph1d_samp pd vdda vssa clkgen_gate
xg_zero zero ph2 ph2b ph1db ph1d_zero pd vdda vssa clkgen_gate
xg_strb strb ph2 ph2b ph1b  strobe_n  pd vdda vssa clkgen_gate

* strobe buffer for the comparator's clock input and its wire
xs1 strobe_n strobe_m vdda vssa clkgen_inv
xs2 strobe_m strobe   vdda vssa clkgen_drv

.ends clkgen
