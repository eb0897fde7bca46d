ASSIRA OTA DC gain over the output range

* ==============================================================================
* ota_dc.spice    OTA incremental DC gain from a staircase
* ==============================================================================

* Adjacent stairs differ by 8 to 25 uV at the OTA input, so the tolerances are
* tight. At reltol=1e-6 the bias stops with a timestep too small in power-down.
.option method=gear reltol=1e-5 vntol=1e-9

* Blocks of the drawn core, simulated from their schematics here; signoff
* replaces those that a configuration lists with its own netlists.
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/caparray.spice

* ------------------------------------------------------------------------------
* Supplies and control
* ------------------------------------------------------------------------------

Vdda  vdda vssa {vdd}
Vssa  vssa 0    0

Vpd   pdsrc  vssa PWL(0 {vdd} 100n {vdd} 100.5n 0)
Rpd   pdsrc  pd   1k
Vph1  ph1src vssa PULSE(0 {vdd} 200n 0.3n 0.3n 44.7n 100n)
Rph1  ph1src ph1  200
Vph2  ph2src vssa PULSE(0 {vdd} 250n 0.3n 0.3n 44.7n 100n)
Rph2  ph2src ph2  200

* reset ends with ph2 of the cycle before the walk
Vrst  rstsrc  vssa PWL(0 {vdd} 1495n {vdd} 1495.3n 0)
Rrst  rstsrc  rst  200
Vrstb rstbsrc vssa PWL(0 0 1495n 0 1495.3n {vdd})
Rrstb rstbsrc rstb 200

* ------------------------------------------------------------------------------
* Staircase
* ------------------------------------------------------------------------------

Vsrcp srcp vssa PWL(
+ 0n {vcm+0.0000}  1500n {vcm+0.0000}  1500.5n {vcm+0.4375}  1800n {vcm+0.4375}
+ 1800.5n {vcm+0.4125}  1900n {vcm+0.4125}  1900.5n {vcm+0.3875}  2000n {vcm+0.3875}
+ 2000.5n {vcm+0.3625}  2100n {vcm+0.3625}  2100.5n {vcm+0.3375}  2200n {vcm+0.3375}
+ 2200.5n {vcm+0.3125}  2300n {vcm+0.3125}  2300.5n {vcm+0.2875}  2400n {vcm+0.2875}
+ 2400.5n {vcm+0.2625}  2500n {vcm+0.2625}  2500.5n {vcm+0.2375}  2600n {vcm+0.2375}
+ 2600.5n {vcm+0.2125}  2700n {vcm+0.2125}  2700.5n {vcm+0.1875}  2800n {vcm+0.1875}
+ 2800.5n {vcm+0.1625}  2900n {vcm+0.1625}  2900.5n {vcm+0.1375}  3000n {vcm+0.1375}
+ 3000.5n {vcm+0.1125}  3100n {vcm+0.1125}  3100.5n {vcm+0.0875}  3200n {vcm+0.0875}
+ 3200.5n {vcm+0.0625}  3300n {vcm+0.0625}  3300.5n {vcm+0.0375}  3400n {vcm+0.0375}
+ 3400.5n {vcm+0.0125}  3500n {vcm+0.0125}  3500.5n {vcm-0.0125}  3600n {vcm-0.0125}
+ 3600.5n {vcm-0.0375}  3700n {vcm-0.0375}  3700.5n {vcm-0.0625}  3800n {vcm-0.0625}
+ 3800.5n {vcm-0.0875}  3900n {vcm-0.0875}  3900.5n {vcm-0.1125}  4000n {vcm-0.1125}
+ 4000.5n {vcm-0.1375}  4100n {vcm-0.1375}  4100.5n {vcm-0.1625}  4200n {vcm-0.1625}
+ 4200.5n {vcm-0.1875}  4300n {vcm-0.1875}  4300.5n {vcm-0.2125}  4400n {vcm-0.2125}
+ 4400.5n {vcm-0.2375}  4500n {vcm-0.2375}  4500.5n {vcm-0.2625}  4600n {vcm-0.2625}
+ 4600.5n {vcm-0.2875}  4700n {vcm-0.2875}  4700.5n {vcm-0.3125}  4800n {vcm-0.3125}
+ 4800.5n {vcm-0.3375}  4900n {vcm-0.3375}  4900.5n {vcm-0.3625}  5000n {vcm-0.3625}
+ 5000.5n {vcm-0.3875}  5100n {vcm-0.3875}  5100.5n {vcm-0.4125}  5200n {vcm-0.4125}
+ 5200.5n {vcm-0.4375}
+ )
Vsrcn srcn vssa PWL(
+ 0n {vcm+0.0000}  1500n {vcm+0.0000}  1500.5n {vcm-0.4375}  1800n {vcm-0.4375}
+ 1800.5n {vcm-0.4125}  1900n {vcm-0.4125}  1900.5n {vcm-0.3875}  2000n {vcm-0.3875}
+ 2000.5n {vcm-0.3625}  2100n {vcm-0.3625}  2100.5n {vcm-0.3375}  2200n {vcm-0.3375}
+ 2200.5n {vcm-0.3125}  2300n {vcm-0.3125}  2300.5n {vcm-0.2875}  2400n {vcm-0.2875}
+ 2400.5n {vcm-0.2625}  2500n {vcm-0.2625}  2500.5n {vcm-0.2375}  2600n {vcm-0.2375}
+ 2600.5n {vcm-0.2125}  2700n {vcm-0.2125}  2700.5n {vcm-0.1875}  2800n {vcm-0.1875}
+ 2800.5n {vcm-0.1625}  2900n {vcm-0.1625}  2900.5n {vcm-0.1375}  3000n {vcm-0.1375}
+ 3000.5n {vcm-0.1125}  3100n {vcm-0.1125}  3100.5n {vcm-0.0875}  3200n {vcm-0.0875}
+ 3200.5n {vcm-0.0625}  3300n {vcm-0.0625}  3300.5n {vcm-0.0375}  3400n {vcm-0.0375}
+ 3400.5n {vcm-0.0125}  3500n {vcm-0.0125}  3500.5n {vcm+0.0125}  3600n {vcm+0.0125}
+ 3600.5n {vcm+0.0375}  3700n {vcm+0.0375}  3700.5n {vcm+0.0625}  3800n {vcm+0.0625}
+ 3800.5n {vcm+0.0875}  3900n {vcm+0.0875}  3900.5n {vcm+0.1125}  4000n {vcm+0.1125}
+ 4000.5n {vcm+0.1375}  4100n {vcm+0.1375}  4100.5n {vcm+0.1625}  4200n {vcm+0.1625}
+ 4200.5n {vcm+0.1875}  4300n {vcm+0.1875}  4300.5n {vcm+0.2125}  4400n {vcm+0.2125}
+ 4400.5n {vcm+0.2375}  4500n {vcm+0.2375}  4500.5n {vcm+0.2625}  4600n {vcm+0.2625}
+ 4600.5n {vcm+0.2875}  4700n {vcm+0.2875}  4700.5n {vcm+0.3125}  4800n {vcm+0.3125}
+ 4800.5n {vcm+0.3375}  4900n {vcm+0.3375}  4900.5n {vcm+0.3625}  5000n {vcm+0.3625}
+ 5000.5n {vcm+0.3875}  5100n {vcm+0.3875}  5100.5n {vcm+0.4125}  5200n {vcm+0.4125}
+ 5200.5n {vcm+0.4375}
+ )
Rsrcp srcp c1pb 500
Rsrcn srcn c1nb 500

* ------------------------------------------------------------------------------
* Integrator around the OTA
* ------------------------------------------------------------------------------

Xbias pd vbp vbpc vbn vbnc vcmi vcmo vdda vssa bias
Xota  sumn sump outp outn vcmfb vbp vbpc vbnc vdda vssa ota
Xcmfb outp outn vcmfb vcmo vbn ph1 ph2 pd vdda vssa cmfb
Xcap  sump c1pb sumn c1nb sump outp sumn outn vssa caparray

* reset switches
XMRP  sump rst  vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1
XMRN  sumn rst  vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1
XMSN  outp rst  outn vssa sg13_lv_nmos w=2u l=0.13u ng=1
XMSP  outp rstb outn vdda sg13_lv_pmos w=4u l=0.13u ng=1

* comparator input, estimated
XCLP  outp vssa cparasitic c=20f
XCLN  outn vssa cparasitic c=20f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
save outp outn sump sumn
* The internal step is held to 2 ns, not to the 0.2 ns print step: at tt and
* 1.08 V that took 58 s instead of 85 s and moved gain_min_db by 0.002 dB
* (71.4136 against 71.4157) and gain_zero_db by 0.002 dB (hand runs of a copy
* of the bench's folder from the clean-clone CI run of commit ac54664,
* 2026-12-21).
tran 0.2n 5300n 0 2n
let vod = v(outp) - v(outn)
let vid = v(sumn) - v(sump)

* measure.py averages each stair on the 0.2 ns grid
linearize vod vid
set wr_singlescale
wrdata staircase.txt vod vid
.endc

.end
