integ_settle: integrator settling after a 0.2 V differential output step
* ==============================================================================
* integ_settle.spice    integrator settling after a 0.2 V output step
* ==============================================================================

.option method=gear reltol=1e-4 vntol=1e-7

* The levels and blocks around the integrator; signoff replaces those that a
* configuration lists with its own netlists.
.include cells/integrator.spice
.include cells/bias.spice
.include cells/clkgen.spice
.include cells/comparator.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* Supplies ramp from zero and the transient starts there (uic), because the
* operating point with the comparator's latch does not converge.
vvdda vdda_src 0 pwl(0 0 20n {vdd})
rvdda vdda_src vdda 1
cvdda vdda 0 1n
vvrh vrh_src 0 pwl(0 0 20n {vrh})
rvrh vrh_src vrh 100
cvrh vrh 0 20p
vvrl vrl_src 0 pwl(0 0 20n {vrl})
rvrl vrl_src vrl 100
cvrl vrl 0 20p

* 0.4 V differential input, so the first transfer (D = 0) steps the output by 0.2 V
vvinp vinp_src 0 {vcm+0.2}
vvinn vinn_src 0 {vcm-0.2}
rvinp vinp_src vinp 500
rvinn vinn_src vinn 500

* 10 MHz clock whose cycle at 1.5 us keeps phase 2 for 300 ns, so that the
* step's final value is known
vclk clk_train 0 pulse(0 {vdd} 0 0.3n 0.3n 49.7n 100n)
vclk2 clk_long 0 pwl(0 0 1500n 0 1500.3n {vdd} 1550n {vdd} 1550.3n 0 1850n 0 1850.3n {vdd})
bclk clk_src 0 v = (time < 1499n) ? v(clk_train) : v(clk_long)
rclk clk_src clk 100

* Enable levels as the logic sets them: reset until the step cycle at 1.5 us,
* which samples in phase 1 (level set on the falling edge at 1450 ns) and
* transfers with D = 0 in phase 2 while the residue sampling switch tracks.
* The residue capacitors also track in the reset cycle at 1.3 us, so that they
* hold a level near vcmo as they do in a conversion, not 0 V.
vpd    pd_src   0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vrst   rst_src  0 pwl(0 {vdd} 1500.3n {vdd} 1500.6n 0)
vshrt  shrt_src 0 pwl(0 0 1500.3n 0 1500.6n {vdd})
vtrk   trk_src  0 pwl(0 0 1300.3n 0 1300.6n {vdd} 1400.3n {vdd} 1400.6n 0 1500.3n 0 1500.6n {vdd})
vsamp  samp_src 0 pwl(0 0 1450.3n 0 1450.6n {vdd} 1550.3n {vdd} 1550.6n 0)
rpd    pd_src   pd   300
rrst   rst_src  rst  300
rshrt  shrt_src shrt 300
rtrk   trk_src  trk  300
rsamp  samp_src samp 300
vzero  zero 0 0
vdac   dac  0 0
vstrb  strb 0 0

* ------------------------------------------------------------------------------
* Blocks and loads
* ------------------------------------------------------------------------------

xbias pd vbp vbpc vbn vbnc vcmi vcmo vdda 0 bias
xclk  clk pd samp zero rst shrt dac strb trk ph1 ph2 ph1d_samp ph1d_zero
+     ph2_rst ph2d_shrt ph2d_dac strobe track vdda 0 clkgen
xint  vinp vinn vrh vrl vcmi vcmo vbp vbpc vbn vbnc outp outn d db
+     ph1 ph2 ph1d_samp ph1d_zero ph2_rst ph2d_shrt ph2d_dac pd vdda 0 integrator
xcmp  outp outn strobe pd d db vdda 0 comparator

* residue sampling switches and capacitors of the SAR
xtinv track trackb vdda settle_inverter
XMTP  outp track heldp 0 sg13_lv_nmos w=4u l=0.13u ng=2
XMTPP outp trackb heldp vdda sg13_lv_pmos w=8u l=0.13u ng=4
XMTN  outn track heldn 0 sg13_lv_nmos w=4u l=0.13u ng=2
XMTNP outn trackb heldn vdda sg13_lv_pmos w=8u l=0.13u ng=4
XCSP  heldp 0 cap_cmim w=18.25u l=18.25u
XCSN  heldn 0 cap_cmim w=18.25u l=18.25u

.subckt settle_inverter a y vdd
XMN y a 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends settle_inverter

rhalf1 vdda vhalf 1meg
rhalf2 vhalf 0 1meg

.control
save v(outp) v(outn) v(ph2) v(ph2d_shrt) v(vhalf) v(xint.sump) v(xint.sumn)
tran 1n 1860n 1400n uic
let vod = v(outp) - v(outn)
* The step starts when the bottom plates move on ph2d_shrt, a deliberate
* delay after phase 2, so the settling time counts from there.
meas tran tphase when v(ph2)=v(vhalf) rise=1 from=1540n
meas tran tstart when v(ph2d_shrt)=v(vhalf) rise=1 from=1540n
let lead = (tstart - tphase)*1e9
meas tran vfinal find vod at=1845n
meas tran vbefore find vod at=1540n
let step = vfinal - vbefore
echo "step_start_s = $&tstart"
echo "phase_lead_ns = $&lead"
echo "final_v = $&vfinal"
echo "final_s = 1.845e-6"
echo "step_v = $&step"
set wr_singlescale
wrdata settle.txt vod
.endc
.end
