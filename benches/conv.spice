conv: DC inputs back to back, raw and corrected codes
* ==============================================================================
* conv.spice    up to three DC inputs back to back, raw and corrected codes
* ==============================================================================

* benches/conv.py runs this deck once for each sequence of the five function
* inputs, the sequences side by side, and puts the corner's header, the cells
* and the line
*     .param vi1=... vi2=... vi3=... frames=N trim=T
* ahead of it: N inputs of the sequence, in volts, with the unused ones
* repeating the last, and the trim code.

* Half the CPU of reltol=1e-4; the residue moved by 0.16 mV (0.01 LSB) in a
* three-microsecond comparison at tt.
.option method=gear reltol=1e-3

.include benches/harness.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Awake from 0.1 us and START at 0.95 us, so frame k of the sequence (k from 1)
* has its reset cycle at 1.0 + 3.4 (k - 1) us. Each input changes as the hold
* cycle of the frame before begins, after that frame's last sample.
* Power-down follows the last hold cycle: the result waits in its register for
* the SAR, and the idle analog part costs no simulation time. The last
* corrected code comes 24 cycles after its SAR_VALID, within 3.49 us.
.param tpd = {1010n + 3400n*frames}
.csparam tend = {tpd + 3490n}
.csparam nframes = {frames}
vpd pd_src 0 pwl(0 {vddd} 100n {vddd} 100.5n 0 {tpd} 0 {tpd+0.5n} {vddd})
vstart start_src 0 pwl(0 0 950n 0 950.5n {vddd})

vinp vinp_src 0 pwl(0 {vcm+vi1/2} 4300n {vcm+vi1/2} 4302n {vcm+vi2/2}
+ 7700n {vcm+vi2/2} 7702n {vcm+vi3/2})
vinn vinn_src 0 pwl(0 {vcm-vi1/2} 4300n {vcm-vi1/2} 4302n {vcm-vi2/2}
+ 7700n {vcm-vi2/2} 7702n {vcm-vi3/2})

* input levels for the measurement
vm1 m1 0 {vi1}
vm2 m2 0 {vi2}
vm3 m3 0 {vi3}
vmr mr 0 {vrh-vrl}

.control
save v(code) v(raw) v(code_valid) v(raw_valid) v(vhalf) v(m1) v(m2) v(m3) v(mr)
+ v(xdut.xint.sump) v(xdut.xint.sumn) v(xdut.vcmi) v(vresp) v(vresn)
tran 2n $&tend uic

* residue waveform for the datasheet's plot, left in the run folder
let residue = v(vresp) - v(vresn)
set wr_singlescale
wrdata residue.txt residue

* summing nodes and VCMI at the start of the first frame's cycle 1
meas tran sum_p_cycle1_v find v(xdut.xint.sump) at=1100.5n
meas tran sum_n_cycle1_v find v(xdut.xint.sumn) at=1100.5n
meas tran vcmi_cycle1_v find v(xdut.vcmi) at=1100.5n
echo "sum_p_cycle1_v = $&sum_p_cycle1_v"
echo "sum_n_cycle1_v = $&sum_n_cycle1_v"
echo "vcmi_cycle1_v = $&vcmi_cycle1_v"

* Codes are read on the falling edge of their valid strobe and handed, with the
* inputs, to conv.py. Each code is cleared first, so a measure that finds
* nothing cannot repeat the code before it.
let span = v(mr)[0]
echo "span_v = $&span"
let vin = v(m1)[0]
echo "vin_1 = $&vin"
let vin = v(m2)[0]
echo "vin_2 = $&vin"
let vin = v(m3)[0]
echo "vin_3 = $&vin"
let k = 1
while k <= nframes
  let code_k = 0
  let raw_k = 0
  unlet code_k
  unlet raw_k
  meas tran code_k find v(code) when v(code_valid)=v(vhalf) fall=$&k
  meas tran raw_k find v(raw) when v(raw_valid)=v(vhalf) fall=$&k
  echo "code_$&k = $&code_k"
  echo "raw_$&k = $&raw_k"
  let k = k + 1
end
.endc
.end
