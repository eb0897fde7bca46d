conv: five DC inputs back to back, raw and corrected codes
* ==============================================================================
* conv.spice    five DC inputs back to back, raw and corrected codes
* ==============================================================================

.option method=gear reltol=1e-4

* Trim as a tester would program it, T = round(2^17 C1 / (C2 A)) with A the
* gain that ota_dc printed at tt.
.param trim=66

.include benches/harness.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Awake from the start, START at 1.95 us, so frame k has its reset cycle at
* 2.0 + 3.4 k us. Each input changes in the hold cycle of the frame before.
vpd pd_src 0 pwl(0 {vddd} 100n {vddd} 100.5n 0)
vstart start_src 0 pwl(0 0 1950n 0 1950.5n {vddd})

.param vi1=-0.39 vi2=-0.2 vi3=10u vi4=0.2 vi5=0.39
vinp vinp_src 0 pwl(0 {vcm+vi1/2} 5200n {vcm+vi1/2} 5202n {vcm+vi2/2}
+ 8600n {vcm+vi2/2} 8602n {vcm+vi3/2} 12000n {vcm+vi3/2} 12002n {vcm+vi4/2}
+ 15400n {vcm+vi4/2} 15402n {vcm+vi5/2})
vinn vinn_src 0 pwl(0 {vcm-vi1/2} 5200n {vcm-vi1/2} 5202n {vcm-vi2/2}
+ 8600n {vcm-vi2/2} 8602n {vcm-vi3/2} 12000n {vcm-vi3/2} 12002n {vcm-vi4/2}
+ 15400n {vcm-vi4/2} 15402n {vcm-vi5/2})

* input levels for the measurement
vm1 m1 0 {vi1}
vm2 m2 0 {vi2}
vm3 m3 0 {vi3}
vm4 m4 0 {vi4}
vm5 m5 0 {vi5}
vmr mr 0 {vrh-vrl}

.control
save v(code) v(raw) v(code_valid) v(raw_valid) v(vhalf) v(m1) v(m2) v(m3) v(m4) v(m5) v(mr)
+ v(xdut.xint.sump) v(xdut.xint.sumn) v(vresp) v(vresn) i(vvdda)
tran 0.1n 21u

* R1: summing-node common mode at the start of the first frame's cycle 1
meas tran sumcm1 avg par('(v(xdut.xint.sump)+v(xdut.xint.sumn))/2') from=2100n to=2101n

let worst = 0
let worst_raw = 0
let k = 1
let vr = v(mr)[0]
while k <= 5
  meas tran code_k find v(code) when v(code_valid)=v(vhalf) fall=$&k
  meas tran raw_k find v(raw) when v(raw_valid)=v(vhalf) fall=$&k
  if k = 1
    let vin = v(m1)[0]
  end
  if k = 2
    let vin = v(m2)[0]
  end
  if k = 3
    let vin = v(m3)[0]
  end
  if k = 4
    let vin = v(m4)[0]
  end
  if k = 5
    let vin = v(m5)[0]
  end
  let ideal = floor(512*vin/vr + 512)
  let error = abs(code_k - ideal)
  let error_raw = abs(raw_k - ideal)
  if error > worst
    let worst = error
  end
  if error_raw > worst_raw
    let worst_raw = error_raw
  end
  echo "code_$&k = $&code_k"
  echo "raw_$&k = $&raw_k"
  echo "ideal_$&k = $&ideal"
  let k = k + 1
end
echo "max_error_lsb = $&worst"
echo "raw_max_error_lsb = $&worst_raw"
echo "sum_cm_cycle1_v = $&sumcm1"
.endc
.end
