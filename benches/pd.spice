pd: analog supply current in power-down
* ==============================================================================
* pd.spice    analog supply current in power-down, clock running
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

* Asleep throughout with the clock and START toggling, so that any path the
* gating misses draws current. Taken from a transient because a failed
* operating point leaves latches undecided.
vpd pd_src 0 {vddd}
vstart start_src 0 pulse(0 {vddd} 230n 0.3n 0.3n 100n 400n)
vinp vinp_src 0 {vcm+0.2}
vinn vinn_src 0 {vcm-0.2}

.control
save i(vvdda) v(ready)
tran 2n 2u uic
set wr_singlescale
wrdata sleep.txt i(vvdda) v(ready)
.endc
.end
