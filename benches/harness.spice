* ==============================================================================
* harness.spice    whole-circuit testbench: sources, logic, bench quantizer
* ==============================================================================

* The deck that includes this sets .param trim and defines the sources vinp_src,
* vinn_src, pd_src and start_src, with a 0 V to {vddd} swing for the last two.

* A conductance of 1e-10 S (default 1e-12) beside every junction. With the
* default, transients with trtol above 1 stopped with a time step too small
* as the delayed phase 1 rose. At 0.6 V it moves a held 0.5 pF residue by
* 12 uV (0.001 LSB) in the 100 ns that it is held.
.option gmin=1e-10

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* Supplies ramp up in 20 ns and the transient starts from zero (uic), because
* the operating point of the whole circuit with its latches does not converge.
vvdda vdda_src 0 pwl(0 0 20n {vdd})
rvdda vdda_src vdda 1                         $ supply network
cvdda vdda 0 1n
vvddd vddd 0 pwl(0 0 20n {vddd})

vvrh vrh_src 0 pwl(0 0 20n {vrh})
rvrh vrh_src vrh 100                          $ reference buffer output
cvrh vrh 0 20p
vvrl vrl_src 0 pwl(0 0 20n {vrl})
rvrl vrl_src vrl 100
cvrl vrl 0 20p

rvinp vinp_src vinp 500                       $ input driver
rvinn vinn_src vinn 500

* 10 MHz clock with 0.3 ns edges through the clock tree's output impedance
vclk clk_src 0 pulse(0 {vddd} 0 0.3n 0.3n 49.7n 100n)
rclk clk_src clk 100
rpd pd_src pd 100
rstart start_src start 100

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

* The level below; signoff supplies the cells that it instantiates, the
* integrator extracted.
.include cells/assira.spice

xdut vdda 0 vinp vinn vrh vrl vresp vresn clk pd
+    samp zero rst shrt dac strb trk d db sar_track assira

* ------------------------------------------------------------------------------
* Bench quantizer
* ------------------------------------------------------------------------------

* The SAR's sampling switches and 0.5 pF capacitors load the residue outputs,
* then an ideal 6-bit quantisation is handed to the logic.
.subckt harness_track_switch a b on onb vdd
XMN a on b 0 sg13_lv_nmos w=4u l=0.13u ng=2          $ 2 kohm against 0.5 pF
XMP a onb b vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends harness_track_switch

xtrkinv sar_track sar_trackb vdda harness_inverter
xtrkp vresp heldp sar_track sar_trackb vdda harness_track_switch
xtrkn vresn heldn sar_track sar_trackb vdda harness_track_switch
XCSP heldp 0 cap_cmim w=18.25u l=18.25u              $ 0.5 pF
XCSN heldn 0 cap_cmim w=18.25u l=18.25u

bquant quant 0 v = max(0, min(63, floor(32*(v(heldp)-v(heldn))/({vrh}-{vrl})) + 32))
bq5 q5 0 v = {vddd}*(floor(v(quant)/32) - 2*floor(v(quant)/64))
bq4 q4 0 v = {vddd}*(floor(v(quant)/16) - 2*floor(v(quant)/32))
bq3 q3 0 v = {vddd}*(floor(v(quant)/8)  - 2*floor(v(quant)/16))
bq2 q2 0 v = {vddd}*(floor(v(quant)/4)  - 2*floor(v(quant)/8))
bq1 q1 0 v = {vddd}*(floor(v(quant)/2)  - 2*floor(v(quant)/4))
bq0 q0 0 v = {vddd}*(floor(v(quant))    - 2*floor(v(quant)/2))

* ------------------------------------------------------------------------------
* Trim pins, as a tester programs them
* ------------------------------------------------------------------------------

ve9 e9 0 {vddd*(floor(trim/512) - 2*floor(trim/1024))}
ve8 e8 0 {vddd*(floor(trim/256) - 2*floor(trim/512))}
ve7 e7 0 {vddd*(floor(trim/128) - 2*floor(trim/256))}
ve6 e6 0 {vddd*(floor(trim/64)  - 2*floor(trim/128))}
ve5 e5 0 {vddd*(floor(trim/32)  - 2*floor(trim/64))}
ve4 e4 0 {vddd*(floor(trim/16)  - 2*floor(trim/32))}
ve3 e3 0 {vddd*(floor(trim/8)   - 2*floor(trim/16))}
ve2 e2 0 {vddd*(floor(trim/4)   - 2*floor(trim/8))}
ve1 e1 0 {vddd*(floor(trim/2)   - 2*floor(trim/4))}
ve0 e0 0 {vddd*(floor(trim)     - 2*floor(trim/2))}
vrstn rst_n_src 0 pwl(0 0 40n 0 40.5n {vddd})

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* Threshold at half the logic supply. The 10 ps input delay is the input
* buffer of a register, the only delay meant on this side.
aadc [clk rst_n_src pd start d sar_track e9 e8 e7 e6 e5 e4 e3 e2 e1 e0 q5 q4 q3 q2 q1 q0]
+    [dclk drst_n dpd dstart dd dtrack de9 de8 de7 de6 de5 de4 de3 de2 de1 de0
+     dq5 dq4 dq3 dq2 dq1 dq0] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

alogic [dclk drst_n dpd dstart dd dtrack de9 de8 de7 de6 de5 de4 de3 de2 de1 de0
+       dq5 dq4 dq3 dq2 dq1 dq0]
+      [dsamp dzero drst dshrt ddac dstrb dtrk dready dbusy doverrun
+       dcode_valid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+       draw_valid dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] null assira_logic
* d_cosim adds its own delay to every output, 1 ns unless it is given, so it
* is set here to a kit flip-flop's clock-to-output of 0.3 ns.
.model assira_logic d_cosim delay=0.3n simulation="ivlng"
+      sim_args=["$ROOT/build/cosim/assira_cosim.vvp"]

* Ideal bridges into the output stage of a register, adding only their
* 0.1 ns edge.
adac [dsamp dzero drst dshrt ddac dstrb dtrk] [samp_l zero_l rst_l shrt_l dac_l strb_l trk_l] logic_out
adac2 [dready dbusy doverrun dcode_valid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+      draw_valid dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0]
+     [ready busy overrun code_valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+      raw_valid r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=0.1n t_fall=0.1n

* Register output stages, sized as the kit's two-times buffer, drive the
* clock generator's enable inputs.
.subckt harness_inverter a y vdd
XMN y a 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends harness_inverter

.subckt harness_driver a y vdd
xi1 a m vdd harness_inverter
XMN y m 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2
XMP y m vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends harness_driver

xdsamp samp_l samp vddd harness_driver
xdzero zero_l zero vddd harness_driver
xdrst  rst_l  rst  vddd harness_driver
xdshrt shrt_l shrt vddd harness_driver
xddac  dac_l  dac  vddd harness_driver
xdstrb strb_l strb vddd harness_driver
xdtrk  trk_l  trk  vddd harness_driver

* ------------------------------------------------------------------------------
* Codes as numbers, for measurement only
* ------------------------------------------------------------------------------

bcode code 0 v = (v(c9)>{vddd/2})*512 + (v(c8)>{vddd/2})*256 + (v(c7)>{vddd/2})*128
+ + (v(c6)>{vddd/2})*64 + (v(c5)>{vddd/2})*32 + (v(c4)>{vddd/2})*16
+ + (v(c3)>{vddd/2})*8 + (v(c2)>{vddd/2})*4 + (v(c1)>{vddd/2})*2 + (v(c0)>{vddd/2})
braw raw 0 v = (v(r9)>{vddd/2})*512 + (v(r8)>{vddd/2})*256 + (v(r7)>{vddd/2})*128
+ + (v(r6)>{vddd/2})*64 + (v(r5)>{vddd/2})*32 + (v(r4)>{vddd/2})*16
+ + (v(r3)>{vddd/2})*8 + (v(r2)>{vddd/2})*4 + (v(r1)>{vddd/2})*2 + (v(r0)>{vddd/2})
rhalf1 vddd vhalf 1meg
rhalf2 vhalf 0 1meg
