wake: first conversion after power-down release against a settled one
* ==============================================================================
* wake.spice    first conversion after power-down release
* ==============================================================================

* Half the CPU of reltol=1e-4; the residue moved by 0.16 mV (0.01 LSB) in a
* three-microsecond comparison at tt.
.option method=gear reltol=1e-3
.param trim=0
.include benches/harness.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* START waits from the beginning. Release A falls 37 ns after a clock edge and
* is followed by two frames; the second is the settled reference, and the third
* is cut short by power-down. Release B falls 0.5 ns before the edge that the
* synchroniser samples, which gives the earliest start that READY allows.
.param tpda=137n tpdb=8899.5n
vpd pd_src 0 pwl(0 {vddd} {tpda} {vddd} {tpda+0.5n} 0 7810n 0 7810.5n {vddd}
+ {tpdb} {vddd} {tpdb+0.5n} 0 13110n 0 13110.5n {vddd})
vstart start_src 0 {vddd}
vinp vinp_src 0 {vcm+0.125}
vinn vinn_src 0 {vcm-0.125}
vta ta 0 {tpda}
vtb tb 0 {tpdb}

.control
save v(code) v(code_valid) v(busy) v(vhalf) v(ta) v(tb)
+ v(xdut.vcmo) v(xdut.vcmi) v(vresp) v(vresn)
tran 2n 16.3u uic
set wr_singlescale
wrdata cm.txt v(xdut.vcmo) v(xdut.vcmi) v(vresp) v(vresn)

meas tran first_a find v(code) when v(code_valid)=v(vhalf) fall=1
meas tran settled find v(code) when v(code_valid)=v(vhalf) fall=2
meas tran first_b find v(code) when v(code_valid)=v(vhalf) fall=3
meas tran busy_a when v(busy)=v(vhalf) rise=1
meas tran busy_b when v(busy)=v(vhalf) rise=2
let start_a = (busy_a - v(ta)[0])*1e9
let start_b = (busy_b - v(tb)[0])*1e9

echo "code_first_a = $&first_a"
echo "code_first_b = $&first_b"
echo "code_settled = $&settled"
echo "start_a_ns = $&start_a"
echo "start_b_ns = $&start_b"
let release_a = v(ta)[0]
echo "release_a_s = $&release_a"
echo "busy_a_s = $&busy_a"
.endc
.end
