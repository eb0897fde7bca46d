conv: five DC inputs back to back, raw and corrected codes
* ==============================================================================
* conv.spice    five DC inputs back to back, raw and corrected codes
* ==============================================================================

* Half the CPU of reltol=1e-4; the residue moved by 0.16 mV (0.01 LSB) in a
* three-microsecond comparison at tt.
.option method=gear reltol=1e-3

* Trim as a tester would program it, T = round(2^17 C1 / (C2 A)). A is the
* gain at zero output that ota_dc printed at tt, 72.80 dB at 1.08 V and
* 74.88 dB at 1.32 V (signoff sim of ota_dc at tt, 2026-12-21), taken as their
* mean, 73.84 dB or 4924, which gives T = 13.
.param trim=13

.include benches/harness.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Awake from 0.1 us and START at 0.95 us, so frame k has its reset cycle at
* 1.0 + 3.4 k us. Each input changes as the hold cycle of the frame before
* begins, after that frame's last sample.
* Power-down follows the last hold cycle: the result waits in its register for
* the SAR, and the idle analog part costs no simulation time.
vpd pd_src 0 pwl(0 {vddd} 100n {vddd} 100.5n 0 18010n 0 18010.5n {vddd})
vstart start_src 0 pwl(0 0 950n 0 950.5n {vddd})

.param vi1=-0.39 vi2=-0.2 vi3=10u vi4=0.2 vi5=0.39
vinp vinp_src 0 pwl(0 {vcm+vi1/2} 4300n {vcm+vi1/2} 4302n {vcm+vi2/2}
+ 7700n {vcm+vi2/2} 7702n {vcm+vi3/2} 11100n {vcm+vi3/2} 11102n {vcm+vi4/2}
+ 14500n {vcm+vi4/2} 14502n {vcm+vi5/2})
vinn vinn_src 0 pwl(0 {vcm-vi1/2} 4300n {vcm-vi1/2} 4302n {vcm-vi2/2}
+ 7700n {vcm-vi2/2} 7702n {vcm-vi3/2} 11100n {vcm-vi3/2} 11102n {vcm-vi4/2}
+ 14500n {vcm-vi4/2} 14502n {vcm-vi5/2})

* input levels for the measurement
vm1 m1 0 {vi1}
vm2 m2 0 {vi2}
vm3 m3 0 {vi3}
vm4 m4 0 {vi4}
vm5 m5 0 {vi5}
vmr mr 0 {vrh-vrl}

.control
save v(code) v(raw) v(code_valid) v(raw_valid) v(vhalf) v(m1) v(m2) v(m3) v(m4) v(m5) v(mr)
+ v(xdut.xint.sump) v(xdut.xint.sumn) v(xdut.vcmi) v(vresp) v(vresn)
tran 2n 21.5u uic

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
* inputs, to measure.py. Each code is cleared first, so a measure that finds
* nothing cannot repeat the code before it.
let span = v(mr)[0]
echo "span_v = $&span"
let vin = v(m1)[0]
echo "vin_1 = $&vin"
let vin = v(m2)[0]
echo "vin_2 = $&vin"
let vin = v(m3)[0]
echo "vin_3 = $&vin"
let vin = v(m4)[0]
echo "vin_4 = $&vin"
let vin = v(m5)[0]
echo "vin_5 = $&vin"
let k = 1
while k <= 5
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
