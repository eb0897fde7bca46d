* ==============================================================================
* clkgen.spice    non-overlapping phases and gated switch enables
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt clkgen_inv a y vdda vssa
XMN y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum-length logic
XMP y a vdda vdda sg13_lv_pmos w=1.1u l=0.13u ng=1   $ about equal edges
.ends clkgen_inv

.subckt clkgen_drv a y vdda vssa
XMN y a vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2   $ drives the switch gates of a phase
XMP y a vdda vdda sg13_lv_pmos w=4.4u l=0.13u ng=4
.ends clkgen_drv

* Long-channel stage for the phase delay. At ff, 85 C a chain of four gives
* about 1 ns, the least non-overlap that the top plates need.
.subckt clkgen_slow a y vdda vssa
XMN y a vssa vssa sg13_lv_nmos w=0.3u l=1.5u ng=1
XMP y a vdda vdda sg13_lv_pmos w=0.6u l=1.5u ng=1
.ends clkgen_slow

.subckt clkgen_nor3 a b c y vdda vssa
XMN1 y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 y b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN3 y c vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 p1 a vdda vdda sg13_lv_pmos w=2u l=0.13u ng=2   $ three in series
XMP2 p2 b p1 vdda sg13_lv_pmos w=2u l=0.13u ng=2
XMP3 y c p2 vdda sg13_lv_pmos w=2u l=0.13u ng=2
.ends clkgen_nor3

.subckt clkgen_and a b y vdda vssa
XMN1 n a x vssa sg13_lv_nmos w=0.8u l=0.13u ng=1   $ two in series
XMN2 x b vssa vssa sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP1 n a vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP2 n b vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
XMN3 y n vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMP3 y n vdda vdda sg13_lv_pmos w=2.2u l=0.13u ng=2
.ends clkgen_and

* Transparent while en is high, holds while it is low.
.subckt clkgen_latch d en enb q vdda vssa
XMN1 d en x vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 d enb x vdda sg13_lv_pmos w=1.1u l=0.13u ng=1
XMN2 qb x vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP2 qb x vdda vdda sg13_lv_pmos w=1.1u l=0.13u ng=1
XMN3 x enb k1 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1   $ weak keeper
XMN4 k1 qb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP3 x en k2 vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP4 k2 qb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN5 q qb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP5 q qb vdda vdda sg13_lv_pmos w=1.1u l=0.13u ng=1
.ends clkgen_latch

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

* phase complements for the latches
xc1 ph1 ph1b vdda vssa clkgen_inv
xc2 ph2 ph2b vdda vssa clkgen_inv

* Phase-2 enables change on the rising clock edge and are latched through
* phase 1; phase-1 enables change on the falling edge and are latched through
* phase 2. Neither can move while the phase that uses it is high.
xl_rst  rst  ph1 ph1b rst_l  vdda vssa clkgen_latch
xl_shrt shrt ph1 ph1b shrt_l vdda vssa clkgen_latch
xl_dac  dac  ph1 ph1b dac_l  vdda vssa clkgen_latch
xl_trk  trk  ph1 ph1b trk_l  vdda vssa clkgen_latch
xl_samp samp ph2 ph2b samp_l vdda vssa clkgen_latch
xl_zero zero ph2 ph2b zero_l vdda vssa clkgen_latch
xl_strb strb ph2 ph2b strb_l vdda vssa clkgen_latch

* gated phases
xg_rst  ph2  rst_l  ph2_rst   vdda vssa clkgen_and
xg_shrt ph2d shrt_l ph2d_shrt vdda vssa clkgen_and
xg_dac  ph2d dac_l  ph2d_dac  vdda vssa clkgen_and
xg_trk  ph2  trk_l  track     vdda vssa clkgen_and
xg_samp ph1d samp_l ph1d_samp vdda vssa clkgen_and
xg_zero ph1d zero_l ph1d_zero vdda vssa clkgen_and
xg_strb ph1  strb_l strobe    vdda vssa clkgen_and

.ends clkgen
