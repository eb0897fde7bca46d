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

* vbp: 19 plain sources (tail, booster tails and reference) and 12 under cascodes
XPT    out    vbp    vdda   vdda   sg13_lv_pmos w=16u l=1u ng=1 m=19
XPS1   ps1    vbp    vdda   vdda   sg13_lv_pmos w=16u l=1u ng=1
XPS2   ps2    vbp    vdda   vdda   sg13_lv_pmos w=16u l=1u ng=1 m=11

* vbpc: 12 cascodes, one of them through the unit ammeter
XPC1   pc1    vbpc   ps1    vdda   sg13_lv_pmos w=16u l=0.5u ng=1
XPC2   out    vbpc   ps2    vdda   sg13_lv_pmos w=16u l=0.5u ng=1 m=11
vunit  pc1    out    0

* vbnc: the booster reference cascode on a unit sink
XNC1   out    vbnc   ns1    0      sg13_lv_nmos w=8u l=0.5u ng=1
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
* Run and figures
* ----------------------------------------------------------------------------

.control
save v(vdda) v(pd) v(vbp) v(vbpc) v(vbn) v(vbnc) v(vcmi) v(vcmo) i(vbias) i(vunit)
tran 0.2n 2250n 0 1n

let supply  = v(vdda)[0]
let half    = supply/2
let band    = 0.01*supply
let last    = length(time) - 1
let tend    = time[last]
let release = vecmin(time + (v(pd) gt half))

* window averages of the supply and unit currents
let running  = (time ge tend - 200n)
let shutdown = (time ge 150n)*(time le 245n)
let idd_ua   = 1e6*mean(i(vbias)*running)/mean(running)
let ipd_na   = 1e9*mean(i(vbias)*shutdown)/mean(shutdown)
let iunit_ua = 1e6*mean(i(vunit)*running)/mean(running)

* last sample outside the band, per output
let vbp_v  = v(vbp)[last]
let vbpc_v = v(vbpc)[last]
let vbn_v  = v(vbn)[last]
let vbnc_v = v(vbnc)[last]
let vcmi_v = v(vcmi)[last]
let vcmo_v = v(vcmo)[last]
let outside = (abs(v(vbp)-vbp_v) gt band) + (abs(v(vbpc)-vbpc_v) gt band)
let outside = outside + (abs(v(vbn)-vbn_v) gt band) + (abs(v(vbnc)-vbnc_v) gt band)
let outside = outside + (abs(v(vcmi)-vcmi_v) gt band) + (abs(v(vcmo)-vcmo_v) gt band)
let tlast = vecmax(time*(outside gt 0))

let startup_ns = (tlast - release)*1e9

* A dead core leaves every output at its off level, which would pass as settled
* at once, so the figure is failed when the unit current is missing. An output
* still moving in the last 100 ns fails it too.
if release gt tend
  let startup_ns = 99999
end
if iunit_ua < 1
  let startup_ns = 99999
end
if tlast > tend - 100n
  let startup_ns = 99999
end

echo "startup_ns = $&startup_ns"
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
echo "iunit_ua = $&iunit_ua"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vcmi_v = $&vcmi_v"
echo "vcmo_v = $&vcmo_v"
.endc

.end
