transfer: integrator charge transfer per cycle, for the model
* ==============================================================================
* transfer.spice    integrator transfer per cycle, for the model
* ==============================================================================

* The model's block simulation of the analog core. A frame is run from a
* power-down release as in the conversion bench, with the decisions D set by
* the bench instead of the comparator, so that every sign of input and
* feedback occurs and the output walks over +/-VR. The comparator is present
* and strobed as a load. Each cycle's output and summing-node voltages are
* printed at the end of phase 1 and of phase 2.

.option method=gear reltol=1e-3 gmin=1e-10

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* As in the whole-circuit harness: supplies from zero, started with uic.
vvdda vdda_src 0 pwl(0 0 20n {vdd})
rvdda vdda_src vdda 1
cvdda vdda 0 1n
vvrh vrh_src 0 pwl(0 0 20n {vrh})
rvrh vrh_src vrh 100
cvrh vrh 0 20p
vvrl vrl_src 0 pwl(0 0 20n {vrl})
rvrl vrl_src vrl 100
cvrl vrl 0 20p

* ------------------------------------------------------------------------------
* Clock and enables
* ------------------------------------------------------------------------------

* Reset cycle 0 at 1.0 us as in the conversion bench, cycle 1 transfers with
* D = 0, cycles 2 to 18 and 29 to 31 with the D below. Cycles 19 to 28 and 32
* to 41 are held: C1 samples a differential zero in phase 1 and its bottom
* plates are shorted in phase 2, so the output moves only by what the
* integrator loses in a cycle. Phase-2 enables change 0.4 ns after the rising
* clock edge and phase-1 enables 0.4 ns after the falling edge, as the logic's
* registers and bridges set them. C1 samples in every other phase 1 from the
* end of the synchroniser's clearing, as while the logic waits for START.
vclk clk_src 0 pulse(0 {vdd} 0 0.3n 0.3n 49.7n 100n)
rclk clk_src clk 100
vpd   pd_src   0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vrst  rst_src  0 pwl(0 {vdd} 1100.4n {vdd} 1100.5n 0)
vshrt shrt_src 0 pwl(0 0 1100.4n 0 1100.5n {vdd} 1200.4n {vdd} 1200.5n 0 2900.4n 0 2900.5n {vdd}
+                    3900.4n {vdd} 3900.5n 0 4200.4n 0 4200.5n {vdd})
vdac  dac_src  0 pwl(0 0 1200.4n 0 1200.5n {vdd} 2900.4n {vdd} 2900.5n 0 3900.4n 0 3900.5n {vdd}
+                    4200.4n {vdd} 4200.5n 0)
vsamp samp_src 0 pwl(0 0 350.4n 0 350.5n {vdd} 2850.4n {vdd} 2850.5n 0 3850.4n 0 3850.5n {vdd}
+                    4150.4n {vdd} 4150.5n 0)
vzero zero_src 0 pwl(0 0 2850.4n 0 2850.5n {vdd} 3850.4n {vdd} 3850.5n 0 4150.4n 0 4150.5n {vdd})
vstrb strb_src 0 pwl(0 0 1150.4n 0 1150.5n {vdd})
vtrk  trk_src  0 0

* output resistance of a register's output stage, as in integ_settle
rpd   pd_src   pd   300
rrst  rst_src  rst  300
rshrt shrt_src shrt 300
rdac  dac_src  dac  300
rsamp samp_src samp 300
rstrb strb_src strb 300
rzero zero_src zero 300
rtrk  trk_src  trk  300

* ------------------------------------------------------------------------------
* Inputs and decisions
* ------------------------------------------------------------------------------

* Cycle k samples X(k) VR in its phase 1, and its phase 2 subtracts D(k) VR.
* The input changes 70 ns into the cycle before, while the sampling switch is
* open. Cycles 1 to 16:
*   X  0.975  0.5  -0.5  -0.975  0  0.975  0.975  0.975  -0.975  -0.5  0.5  0  -0.5  -0.975  -0.5  -0.975
*   D  0      1    1     -1      1  -1     1      -1     1       -1    1    -1 -1    1       -1    1
* The output then visits -VR, 0, +VR and the half-scale points, and each sign
* of X meets each sign of D. Cycles 17 and 18 (X = 0.75, D = -1) take it from
* -VR to +0.75 VR, where it is held, and cycles 29 to 31 (X = 0, D = 1) to
* -0.75 VR, where it is held again. X and D are zero in the held cycles.
.param span = {vrh - vrl}
.func xin(k) {k == 1 ? 0.975 : k == 2 ? 0.5 : k == 3 ? -0.5 : k == 4 ? -0.975 : k == 5 ? 0
+ : k == 6 ? 0.975 : k == 7 ? 0.975 : k == 8 ? 0.975 : k == 9 ? -0.975 : k == 10 ? -0.5
+ : k == 11 ? 0.5 : k == 12 ? 0 : k == 13 ? -0.5 : k == 14 ? -0.975 : k == 15 ? -0.5
+ : k == 16 ? -0.975 : k <= 18 ? 0.75 : 0}
.func dec(k) {k == 2 ? 1 : k == 3 ? 1 : k == 4 ? -1 : k == 5 ? 1 : k == 6 ? -1 : k == 7 ? 1
+ : k == 8 ? -1 : k == 9 ? 1 : k == 10 ? -1 : k == 11 ? 1 : k == 12 ? -1 : k == 13 ? -1
+ : k == 14 ? 1 : k == 15 ? -1 : k == 16 ? 1 : k <= 18 ? -1 : k >= 29 && k <= 31 ? 1 : 0}

* differential input on the input common mode, each level from 70 ns into the
* cycle before
bvind vind 0 v = {span} * (time < 1170n ? {xin(1)}
+ : time < 1270n ? {xin(2)} : time < 1370n ? {xin(3)} : time < 1470n ? {xin(4)}
+ : time < 1570n ? {xin(5)} : time < 1670n ? {xin(6)} : time < 1770n ? {xin(7)}
+ : time < 1870n ? {xin(8)} : time < 1970n ? {xin(9)} : time < 2070n ? {xin(10)}
+ : time < 2170n ? {xin(11)} : time < 2270n ? {xin(12)} : time < 2370n ? {xin(13)}
+ : time < 2470n ? {xin(14)} : time < 2570n ? {xin(15)} : time < 2670n ? {xin(16)}
+ : time < 2870n ? {xin(17)} : {xin(19)})
bvinp vinp_src 0 v = {vcm} + v(vind)/2
bvinn vinn_src 0 v = {vcm} - v(vind)/2
rvinp vinp_src vinp 500
rvinn vinn_src vinn 500

* D of cycle k from 3 ns into the cycle, where the latch would hold it after
* the strobe
bdec dec 0 v = time < 1203n ? 0 : time < 1303n ? {dec(2)} : time < 1403n ? {dec(3)}
+ : time < 1503n ? {dec(4)} : time < 1603n ? {dec(5)} : time < 1703n ? {dec(6)}
+ : time < 1803n ? {dec(7)} : time < 1903n ? {dec(8)} : time < 2003n ? {dec(9)}
+ : time < 2103n ? {dec(10)} : time < 2203n ? {dec(11)} : time < 2303n ? {dec(12)}
+ : time < 2403n ? {dec(13)} : time < 2503n ? {dec(14)} : time < 2603n ? {dec(15)}
+ : time < 2703n ? {dec(16)} : time < 2903n ? {dec(17)} : time < 3903n ? {dec(19)}
+ : time < 4203n ? {dec(29)} : {dec(32)}
bd  d_src  0 v = v(dec) > 0 ? {vdd} : 0
bdb db_src 0 v = v(dec) < 0 ? {vdd} : 0
* The latch's outputs: 300 ohm of output stage into the wire loads of the
* macro (d also runs to the logic). The edge of some 6 ns is over long
* before phase 2 uses D.
rd  d_src  d  300
rdb db_src db 300
cd  d  0 20f
cdb db 0 12f

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

xbias pd vbp vbpc vbn vbnc vcmi vcmo vdda 0 bias
xclk  clk pd samp zero rst shrt dac strb trk ph1 ph2 ph1d_samp ph1d_zero
+     ph2_rst ph2d_shrt ph2d_dac strobe track vdda 0 clkgen
xint  vinp vinn vrh vrl vcmi vcmo vbp vbpc vbn vbnc outp outn d db
+     ph1 ph2 ph1d_samp ph1d_zero ph2_rst ph2d_shrt ph2d_dac pd vdda 0 integrator
xcmp  outp outn strobe pd q qb vdda 0 comparator
cq  q  0 20f                                        $ the wire loads of d and db
cqb qb 0 12f

* the SAR's sampling capacitors, switched off outside the hold cycle
XMTP  outp 0 heldp 0 sg13_lv_nmos w=4u l=0.13u ng=2          $ the harness's track switch, off
XMTPP outp vdda heldp vdda sg13_lv_pmos w=8u l=0.13u ng=4    $ as XMTP
XMTN  outn 0 heldn 0 sg13_lv_nmos w=4u l=0.13u ng=2          $ as XMTP
XMTNP outn vdda heldn vdda sg13_lv_pmos w=8u l=0.13u ng=4    $ as XMTP
XCSP  heldp 0 cap_cmim w=18.25u l=18.25u                     $ 0.5 pF
XCSN  heldn 0 cap_cmim w=18.25u l=18.25u                     $ 0.5 pF

* one capacitor unit of C1 and C2 on a 0.5 V/us ramp, for its value here
vunit unit 0 pwl(0 0 2000n 1)
Xunit unit 0 cap_cmim w=8u l=8u

rhalf1 vdda vhalf 1meg
rhalf2 vhalf 0 1meg

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Each phase is read 0.5 ns before the clock edge that ends it, settled and
* before the edge couples into the summing nodes: phase 1 of cycle k at
* 1049.5 + 100 k ns and its phase 2 at 1099.5 + 100 k ns.
.control
save v(outp) v(outn) v(xint.sump) v(xint.sumn) v(vhalf) v(vind) v(dec)
+ v(vrh) v(vrl) i(vunit)
tran 0.5n 5260n 0 1n uic
let vod = v(outp) - v(outn)
let vsd = v(xint.sump) - v(xint.sumn)
let span = v(vrh) - v(vrl)
meas tran span_v find span at=1500n
echo "span_v = $&span_v"
meas tran unit_a avg i(vunit) from=500n to=1500n
let unit_f = -unit_a/5e5
echo "unit_f = $&unit_f"
let k = 1
while k <= 42
  let t1 = 1049.5e-9 + 100e-9*k
  let t2 = t1 + 50e-9
  meas tran vo1 find vod at=$&t1
  meas tran vs1 find vsd at=$&t1
  echo "vo1_$&k = $&vo1"
  echo "vs1_$&k = $&vs1"
  if k <= 41
    meas tran vo2 find vod at=$&t2
    meas tran vs2 find vsd at=$&t2
    let t3 = t1 - 29.5e-9
    let t4 = t1 + 30.5e-9
    meas tran vin find v(vind) at=$&t3
    meas tran dk find v(dec) at=$&t4
    echo "vo2_$&k = $&vo2"
    echo "vs2_$&k = $&vs2"
    echo "vin_$&k = $&vin"
    echo "d_$&k = $&dk"
  end
  let k = k + 1
end
.endc
.end
