* ==============================================================================
* assira.spice    analog top level of the ASSIRA macro
* ==============================================================================

.subckt assira vdda vssa vinp vinn vrh vrl vresp vresn clk pd
+ samp zero rst shrt dac strb trk d db sar_track

xbias pd vbp vbpc vbn vbnc vcmi vcmo vdda vssa bias

xclk  clk pd samp zero rst shrt dac strb trk ph1 ph2 ph1d_samp ph1d_zero
+     ph2_rst ph2d_shrt ph2d_dac strobe sar_track vdda vssa clkgen

xint  vinp vinn vrh vrl vcmi vcmo vbp vbpc vbn vbnc vresp vresn d db
+     ph1 ph2 ph1d_samp ph1d_zero ph2_rst ph2d_shrt ph2d_dac pd vdda vssa integrator

xcmp  vresp vresn strobe pd d db vdda vssa comparator

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------

XW1 strobe vssa cparasitic c=10f      $ clock generator to comparator
XW2 d      vssa cparasitic c=20f      $ latch to the DAC drivers and across to the logic
XW3 db     vssa cparasitic c=12f      $ latch to the DAC drivers only
XW4 vcmi   vssa cparasitic c=20f      $ bias to the switches across the core
XW5 vbp    vssa cparasitic c=15f      $ bias to the OTA and boosters
XW6 vbn    vssa cparasitic c=15f      $ bias to the CMFB across the core

.ends assira
