power: analog supply power over back-to-back conversions at 10 MHz
* ==============================================================================
* power.spice    analog supply power over back-to-back conversions
* ==============================================================================

* Half the CPU of reltol=1e-4; the residue moved by 0.16 mV (0.01 LSB) in a
* three-microsecond comparison at tt.
.option method=gear reltol=1e-3
.param trim=0
.include benches/harness.spice

* The integrator's schematic, for a configuration that does not list the drawn
* integrator (the crossings'); where it is a cell, signoff simulates its
* extracted netlist instead.
.include cells/integrator.spice

* Awake from 0.1 us and converting from 1.0 us. The average is taken over the
* first whole frame, from its reset cycle at 1.0 us to the next at 4.4 us. At
* tt it was within 0.03 uW of the second frame's (signoff sim, 2026-12-21).
vpd pd_src 0 pwl(0 {vddd} 100n {vddd} 100.5n 0)
vstart start_src 0 pwl(0 0 950n 0 950.5n {vddd})
vinp vinp_src 0 {vcm+0.05}
vinn vinn_src 0 {vcm-0.05}

.control
save i(vvdda) v(vdda) v(busy) v(vhalf)
tran 2n 4.5u uic
set wr_singlescale
wrdata supply.txt i(vvdda) v(vdda) v(busy) v(vhalf)
.endc
.end
