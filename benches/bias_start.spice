bias start-up testbench
* ============================================================================
* bias_start.spice    bias start-up from power-down release
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and power-down drive
* ----------------------------------------------------------------------------

vdda   vdda   0      {vdd}
vbias  vdda   vddb   0
vpd    pdsrc  0      pwl(0 {vdd} 250n {vdd} 250.5n 0)
rpd    pdsrc  pd     1k

xdut   pd vbp vbpc vbn vbnc vcmi vcmo vddb 0 bias

* ----------------------------------------------------------------------------
* Next-stage loads
* ----------------------------------------------------------------------------

* routes to the consumers
XRW1   vbp    0      cparasitic c=50f
XRW2   vbpc   0      cparasitic c=50f
XRW3   vbn    0      cparasitic c=50f
XRW4   vbnc   0      cparasitic c=50f
XRW5   vcmi   0      cparasitic c=50f
XRW6   vcmo   0      cparasitic c=50f

* drains held at mid-supply
vout   out    0      {vdd/2}

* vbp: 23 plain sources (tail, booster tails and reference) and 8 under cascodes
XPT    out    vbp    vdda   vdda   sg13_lv_pmos w=16u l=1u ng=1 m=23
XPS1   ps1    vbp    vdda   vdda   sg13_lv_pmos w=16u l=1u ng=1
XPS2   ps2    vbp    vdda   vdda   sg13_lv_pmos w=16u l=1u ng=1 m=7

* vbpc: 16 cascode fingers at half density, two over each source, two of them
* through the unit ammeter
XPC1   pc1    vbpc   ps1    vdda   sg13_lv_pmos w=16u l=0.5u ng=1 m=2
XPC2   out    vbpc   ps2    vdda   sg13_lv_pmos w=16u l=0.5u ng=1 m=14
vunit  pc1    out    0

* vbnc: the booster reference's three-quarter cascode on a unit sink
XNC1   out    vbnc   ns1    0      sg13_lv_nmos w=6u l=0.5u ng=1
XNS1   ns1    vsink  0      0      sg13_lv_nmos w=4u l=1u ng=1

* vbn: 26 folding sinks
XNS2   out    vsink  0      0      sg13_lv_nmos w=4u l=1u ng=1 m=26

* The OTA drives its sinks from vcmfb, so their gates follow vbn through a
* large resistor to keep the gate charge off vbn while it starts.
XRS    vbn    vsink  0      rhigh w=0.5u l=100u b=0

* vbn: CMFB sense capacitors
XCN1   vbn    0      cap_cmim w=5.77u l=5.77u
XCN2   vbn    0      cap_cmim w=5.77u l=5.77u
XCN3   vbn    0      cap_cmim w=5.77u l=5.77u
XCN4   vbn    0      cap_cmim w=5.77u l=5.77u

* vcmi: two summing nodes
XCI1   vcmi   0      cap_cmim w=31.6u l=31.6u
XCI2   vcmi   0      cap_cmim w=31.6u l=31.6u

* vcmo: CMFB switched capacitors
XCO1   vcmo   0      cap_cmim w=5.77u l=5.77u
XCO2   vcmo   0      cap_cmim w=5.77u l=5.77u
XCO3   vcmo   0      cap_cmim w=5.77u l=5.77u
XCO4   vcmo   0      cap_cmim w=5.77u l=5.77u

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* measure.py finds the release, the last output to settle and the currents
.control
save v(vdda) v(pd) v(vbp) v(vbpc) v(vbn) v(vbnc) v(vcmi) v(vcmo) i(vbias) i(vunit)
tran 0.2n 2250n 0 1n
set wr_singlescale
wrdata startup.txt v(vdda) v(pd) v(vbp) v(vbpc) v(vbn) v(vbnc) v(vcmi) v(vcmo) i(vbias) i(vunit)
.endc

.end
