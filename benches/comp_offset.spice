ASSIRA comparator offset, decision time and power

* ==============================================================================
* comp_offset.spice    comparator offset from a slow input ramp
* ==============================================================================

* Trapezoidal integration, because gear stopped more often on strobe edges.
.option method=trap reltol=1e-4

* The first run walks the input ramp (ramp = 1). The second run replaces it by
* a pattern about the trip level that the first run found (pattern = 1, trip
* in volts).
.param ramp    = 1
.param pattern = 0
.param trip    = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdda  vdda  vssa {vdd}
Vssa  vssa  0    0

* strobe driver on its own supply so that Vdda carries the comparator alone
Vddc  vddc  vssa {vdd}

* ------------------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------------------

* Rising edge k at 100 ns + k x 100 ns, high for 45 ns, inverted at the source
* so that it drives the clock generator's output stage directly. A smaller
* inverter ahead of that stage stopped up to four of 30 mismatch samples with
* 'timestep too small' on the node between the two, at the start of a strobe
* edge. The bench devices carry no mismatch (mm_ok=0).
Vclk  strobeb vssa PULSE({vdd} 0 100n 0.3n 0.3n 44.7n 100n)

* clock generator output stage
XSN   strobe  strobeb vssa vssa sg13_lv_nmos w=1u   l=0.13u ng=1 mm_ok=0
XSP   strobe  strobeb vddc vddc sg13_lv_pmos w=2.2u l=0.13u ng=2 mm_ok=0
XCWS  strobe  vssa    cparasitic c=10f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

Vcm   cm    vssa {vdd/2}

* Differential ramp of 0.8 mV per strobe, from -39.6 mV at strobe 2 to
* +39.6 mV at strobe 101. No strobe sees 0 V, so a zero offset reads as zero.
* The step puts at most 0.4 mV on a sample's reading, 0.23 mV rms, which adds
* 0.01 mV to a sigma of 2.75 mV.
Vrampp rampp cm PWL(0 {-ramp*19.8m} 300n {-ramp*19.8m} 10200n {ramp*19.8m})
Vrampn rampn cm PWL(0 {ramp*19.8m}  300n {ramp*19.8m}  10200n {-ramp*19.8m})

* Pattern about the trip level, changed 30 ns before each strobe. Strobes 2
* to 7 alternate +/-1 mV and strobes 8 to 13 alternate +/-10 uV.
Vpatp srcp rampp PWL(0 {pattern*(trip-1e-3)/2}
+ 270n  {pattern*(trip-1e-3)/2}  271n  {pattern*(trip+1e-3)/2}
+ 370n  {pattern*(trip+1e-3)/2}  371n  {pattern*(trip-1e-3)/2}
+ 470n  {pattern*(trip-1e-3)/2}  471n  {pattern*(trip+1e-3)/2}
+ 570n  {pattern*(trip+1e-3)/2}  571n  {pattern*(trip-1e-3)/2}
+ 670n  {pattern*(trip-1e-3)/2}  671n  {pattern*(trip+1e-3)/2}
+ 770n  {pattern*(trip+1e-3)/2}  771n  {pattern*(trip-1e-3)/2}
+ 870n  {pattern*(trip-1e-3)/2}  871n  {pattern*(trip+1e-5)/2}
+ 970n  {pattern*(trip+1e-5)/2}  971n  {pattern*(trip-1e-5)/2}
+ 1070n {pattern*(trip-1e-5)/2}  1071n {pattern*(trip+1e-5)/2}
+ 1170n {pattern*(trip+1e-5)/2}  1171n {pattern*(trip-1e-5)/2}
+ 1270n {pattern*(trip-1e-5)/2}  1271n {pattern*(trip+1e-5)/2}
+ 1370n {pattern*(trip+1e-5)/2}  1371n {pattern*(trip-1e-5)/2})
Vpatn srcn rampn PWL(0 {-pattern*(trip-1e-3)/2}
+ 270n  {-pattern*(trip-1e-3)/2}  271n  {-pattern*(trip+1e-3)/2}
+ 370n  {-pattern*(trip+1e-3)/2}  371n  {-pattern*(trip-1e-3)/2}
+ 470n  {-pattern*(trip-1e-3)/2}  471n  {-pattern*(trip+1e-3)/2}
+ 570n  {-pattern*(trip+1e-3)/2}  571n  {-pattern*(trip-1e-3)/2}
+ 670n  {-pattern*(trip-1e-3)/2}  671n  {-pattern*(trip+1e-3)/2}
+ 770n  {-pattern*(trip+1e-3)/2}  771n  {-pattern*(trip-1e-3)/2}
+ 870n  {-pattern*(trip-1e-3)/2}  871n  {-pattern*(trip+1e-5)/2}
+ 970n  {-pattern*(trip+1e-5)/2}  971n  {-pattern*(trip-1e-5)/2}
+ 1070n {-pattern*(trip-1e-5)/2}  1071n {-pattern*(trip+1e-5)/2}
+ 1170n {-pattern*(trip+1e-5)/2}  1171n {-pattern*(trip-1e-5)/2}
+ 1270n {-pattern*(trip-1e-5)/2}  1271n {-pattern*(trip+1e-5)/2}
+ 1370n {-pattern*(trip+1e-5)/2}  1371n {-pattern*(trip-1e-5)/2})

* OTA outputs, 1 kohm and the 0.8 pF feedback capacitance
Rsp   srcp  inp  1k
Rsn   srcn  inn  1k
XCP   inp   vssa cap_cmim w=23u l=23u
XCN   inn   vssa cap_cmim w=23u l=23u

* ------------------------------------------------------------------------------
* Comparator and its loads
* ------------------------------------------------------------------------------

Xdut  inp inn strobe vssa q qb vdda vssa comparator

* DAC gate input, logic input and 12 fF of wire on each output
XLDN1 dacq   q    vssa vssa sg13_lv_nmos w=1u   l=0.13u ng=1 mm_ok=0
XLDP1 dacq   q    vddc vddc sg13_lv_pmos w=1u   l=0.18u ng=1 mm_ok=0
XLLN1 logq   q    vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 mm_ok=0
XLLP1 logq   q    vddc vddc sg13_lv_pmos w=1.1u l=0.13u ng=1 mm_ok=0
XCWQ  q      vssa cparasitic c=12f

XLDN2 dacqb  qb   vssa vssa sg13_lv_nmos w=1u   l=0.13u ng=1 mm_ok=0
XLDP2 dacqb  qb   vddc vddc sg13_lv_pmos w=1u   l=0.18u ng=1 mm_ok=0
XLLN2 logqb  qb   vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 mm_ok=0
XLLP2 logqb  qb   vddc vddc sg13_lv_pmos w=1.1u l=0.13u ng=1 mm_ok=0
XCWQB qb     vssa cparasitic c=12f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
save vdda q qb strobe srcp srcn inp inn xdut.outp xdut.outn i(vdda)
set wr_singlescale

* ------------------------------------------------------------------------------
* Trip level from the rising ramp
* ------------------------------------------------------------------------------

tran 1n 10250n 0 10n
let vid = v(srcp) - v(srcn)
wrdata ramp.txt v(vdda) v(strobe) v(q) vid

* The second run needs the trip level before measure.py runs, so it is found
* here as well. measure.py takes the offset from ramp.txt and checks that the
* pattern sits on it.
let supply = v(vdda)[0]
let half   = supply/2
let bad    = 0

* Samples that fail a condition are moved 1 s late before vecmin.
let never  = 1

* An aborted transient still leaves vectors behind.
if time[length(time) - 1] < 10240n
  let bad = 1
end

* first strobe with q high after the ramp has started
let tup = vecmin(time + never*(1 - (time gt 350n)*(v(q) gt half)))
let kup = floor((tup - 100n)/100n)
if kup < 3
  let bad = 1
end
if kup > 101
  let bad = 1
end

* input level at that strobe and the one before, at each strobe edge
let trip = 0
if bad = 0
  let after  = time ge 100n + kup*100n
  let ts     = vecmin(time + never*(1 - after*(v(strobe) gt half)))
  let window = (time ge ts)*(time le ts + 0.5n)
  let above  = mean(vid*window)/mean(window)
  let after  = time ge kup*100n
  let ts     = vecmin(time + never*(1 - after*(v(strobe) gt half)))
  let window = (time ge ts)*(time le ts + 0.5n)
  let below  = mean(vid*window)/mean(window)
  let trip   = (above + below)/2
end

* Plain variables survive the second run, which starts a new plot.
set trip = $&trip

* ------------------------------------------------------------------------------
* Decision time, power and kickback about the trip level
* ------------------------------------------------------------------------------

alterparam ramp = 0
alterparam pattern = 1
alterparam trip = $trip
reset
tran 0.01n 1500n 0 1n
linearize vdda q qb strobe srcp srcn inp inn xdut.outp xdut.outn i(vdda)
wrdata pattern.txt v(vdda) v(strobe) v(q) v(qb) v(xdut.outp) v(xdut.outn)
+ v(srcp) v(srcn) v(inp) v(inn) i(vdda)
.endc

.end
