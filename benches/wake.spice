wake: first conversion after a power-down release
* ==============================================================================
* wake.spice    conversions after one power-down release
* ==============================================================================

* benches/wake.py runs this deck once for each release, the releases side by
* side, and puts the corner's header, the cells and the line
*     .param trel=... tdown=... codes=N
* ahead of it: PD falls at trel and rises again at tdown, after the hold
* cycle of the last frame, and the first N codes are read.

* Half the CPU of reltol=1e-4; the residue moved by 0.16 mV (0.01 LSB) in a
* three-microsecond comparison at tt.
.option method=gear reltol=1e-3
.param trim=0
.include benches/harness.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* START waits from the beginning, so a frame starts as soon as READY allows and
* the frames follow back to back until power-down. The last corrected code
* comes 24 cycles after its SAR_VALID, within 3.49 us of power-down.
.csparam tend = {tdown + 3490n}
.csparam ncodes = {codes}
vpd pd_src 0 pwl(0 {vddd} {trel} {vddd} {trel+0.5n} 0 {tdown} 0 {tdown+0.5n} {vddd})
vstart start_src 0 {vddd}
vinp vinp_src 0 {vcm+0.125}
vinn vinn_src 0 {vcm-0.125}
vtr tr 0 {trel}

.control
save v(code) v(code_valid) v(busy) v(vhalf) v(tr)
+ v(xdut.vcmo) v(xdut.vcmi) v(vresp) v(vresn)
tran 2n $&tend uic
set wr_singlescale
wrdata cm.txt v(xdut.vcmo) v(xdut.vcmi) v(vresp) v(vresn)

meas tran busy_rise when v(busy)=v(vhalf) rise=1
let start = (busy_rise - v(tr)[0])*1e9
let release = v(tr)[0]
echo "start_ns = $&start"
echo "release_s = $&release"
echo "busy_s = $&busy_rise"

* Each code is cleared first, so a measure that finds nothing cannot repeat
* the code before it.
let k = 1
while k <= ncodes
  let code_k = 0
  unlet code_k
  meas tran code_k find v(code) when v(code_valid)=v(vhalf) fall=$&k
  echo "code_$&k = $&code_k"
  let k = k + 1
end
.endc
.end
