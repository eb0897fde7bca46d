* ==============================================================================
* integrator.spice    OTA, CMFB, capacitor array and switches
* ==============================================================================

.subckt integrator vinp vinn vrh vrl vcmi vcmo vbp vbpc vbn vbnc outp outn d db
+ ph1 ph2 ph1d_samp ph1d_zero ph2_rst ph2d_shrt ph2d_dac pd vdda vssa

* The P-side summing node takes C1p and C2p and drives the OTA's inverting
* input, so outp rises with vinp.
xsw   vinp vinn vrh vrl vcmi c1pt c1pb c1nt c1nb sump sumn outp outn d db
+     ph1 ph2 ph1d_samp ph1d_zero ph2_rst ph2d_shrt ph2d_dac pd vdda vssa switches
xcap  c1pt c1pb c1nt c1nb sump outp sumn outn vssa caparray
xota  sumn sump outp outn vcmfb vbp vbpc vbnc vdda vssa ota
xcmfb outp outn vcmfb vcmo vbn ph1 ph2 pd vdda vssa cmfb

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------

XW1 sump vssa cparasitic c=6f     $ 60 um of Metal2 from the array to the OTA
XW2 sumn vssa cparasitic c=6f     $ as XW1
XW3 c1pt vssa cparasitic c=4f     $ top plates to their switches
XW4 c1nt vssa cparasitic c=4f     $ as XW3
XW5 c1pb vssa cparasitic c=8f     $ bottom plates to the input and DAC switches
XW6 c1nb vssa cparasitic c=8f     $ as XW5
XW7 outp vssa cparasitic c=15f    $ outputs across the core to the comparator and pins
XW8 outn vssa cparasitic c=15f    $ as XW7

.ends integrator
