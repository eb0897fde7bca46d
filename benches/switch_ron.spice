switch on-resistance bench

* ============================================================================
* switch_ron.spice    switch on-resistance over pass level
* ============================================================================

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and logic levels
* ----------------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VSSA  vssa 0 0

VHIGH high_source 0 {vdd}
RHIGH high_source logic_high 500
VLOW  low_source  0 0
RLOW  low_source  logic_low  500

* ----------------------------------------------------------------------------
* Phases, 10 MHz, 0.3 ns edges
* ----------------------------------------------------------------------------

* Both delayed phases follow their phase by 1 ns, as from the clock generator.
VP1   phase1_source  0 pulse(0 {vdd} 1n 0.3n 0.3n 44.7n 100n)
VP1D  phase1d_source 0 pulse(0 {vdd} 2n 0.3n 0.3n 44.7n 100n)
VP2   phase2_source  0 pulse(0 {vdd} 51n 0.3n 0.3n 44.7n 100n)
VP2D  phase2d_source 0 pulse(0 {vdd} 52n 0.3n 0.3n 44.7n 100n)
RP1   phase1_source  phase1  500
RP1D  phase1d_source phase1d 500
RP2   phase2_source  phase2  500
RP2D  phase2d_source phase2d 500

* ----------------------------------------------------------------------------
* Pass levels, one step a cycle
* ----------------------------------------------------------------------------

* Levels step 1.5 ns before each cycle, while every delayed phase is low.
VMID  mid_level 0 pwl(0 0.3   98.5n 0.3   99n 0.4   198.5n 0.4   199n 0.5   298.5n 0.5   299n 0.6   398.5n 0.6   399n 0.7   498.5n 0.7   499n 0.8   598.5n 0.8   599n 0.9)
VCMI  cmi_level 0 pwl(0 0.2   98.5n 0.2   99n 0.233 198.5n 0.233 199n 0.267 298.5n 0.267 299n 0.3   398.5n 0.3   399n 0.333 498.5n 0.333 499n 0.367 598.5n 0.367 599n 0.4)
VRH   rh_level  0 pwl(0 0.8   98.5n 0.8   99n 0.817 198.5n 0.817 199n 0.833 298.5n 0.833 299n 0.85  398.5n 0.85  399n 0.867 498.5n 0.867 499n 0.883 598.5n 0.883 599n 0.9)
VRL   rl_level  0 pwl(0 0.3   98.5n 0.3   99n 0.317 198.5n 0.317 199n 0.333 298.5n 0.333 299n 0.35  398.5n 0.35  399n 0.367 498.5n 0.367 499n 0.383 598.5n 0.383 599n 0.4)

* test current, about 5 uA through 20 kohm from 0.1 V above each level
VFMID mid_force mid_level 0.1
VFCMI cmi_force cmi_level 0.1
VFRH  rh_force  rh_level  0.1
VFRL  rl_force  rl_level  0.1

* idle ports
VIDLE idle_source 0 0.6
RIDLE idle_source idle 1k

* ----------------------------------------------------------------------------
* Input sampling and top plates to vcmi, then reset and output short
* ----------------------------------------------------------------------------

RSVP  mid_level  sample_vinp 100
RSVN  mid_level  sample_vinn 100
RSCM  cmi_level  sample_vcmi 100
RSOP  mid_level  sample_outp 100
RFPB  mid_force  sample_c1pb 20k
RFNB  mid_force  sample_c1nb 20k
RFPT  cmi_force  sample_c1pt 20k
RFNT  cmi_force  sample_c1nt 20k
RFSP  cmi_force  sample_sump 20k
RFSN  cmi_force  sample_sumn 20k
RFON  mid_force  sample_outn 20k

XSAMPLE sample_vinp sample_vinn idle idle sample_vcmi
+ sample_c1pt sample_c1pb sample_c1nt sample_c1nb sample_sump sample_sumn sample_outp sample_outn
+ logic_low logic_high phase1 logic_low phase1d logic_low phase2 logic_low logic_low logic_low
+ vdda vssa switches

* ----------------------------------------------------------------------------
* Top plates to summing nodes, DAC with d high
* ----------------------------------------------------------------------------

RTSP  cmi_level  transfer_sump 100
RTSN  cmi_level  transfer_sumn 100
RTRH  rh_level   transfer_vrh  100
RTRL  rl_level   transfer_vrl  100
RFTP  cmi_force  transfer_c1pt 20k
RFTN  cmi_force  transfer_c1nt 20k
RFHP  rh_force   transfer_c1pb 20k
RFLN  rl_force   transfer_c1nb 20k

XTRANSFER idle idle transfer_vrh transfer_vrl idle
+ transfer_c1pt transfer_c1pb transfer_c1nt transfer_c1nb transfer_sump transfer_sumn idle idle
+ logic_high logic_low logic_low phase2 logic_low logic_low logic_low logic_low phase2d logic_low
+ vdda vssa switches

* ----------------------------------------------------------------------------
* DAC with d low
* ----------------------------------------------------------------------------

RDRH  rh_level   dac_vrh  100
RDRL  rl_level   dac_vrl  100
RFLP  rl_force   dac_c1pb 20k
RFHN  rh_force   dac_c1nb 20k

XDAC idle idle dac_vrh dac_vrl idle
+ idle dac_c1pb idle dac_c1nb idle idle idle idle
+ logic_low logic_high logic_low logic_low logic_low logic_low logic_low logic_low phase2d logic_low
+ vdda vssa switches

* ----------------------------------------------------------------------------
* Bottom-plate short in both phases
* ----------------------------------------------------------------------------

RBPB  mid_level  short_c1pb 100
RFBN  mid_force  short_c1nb 20k

XSHORT idle idle idle idle idle
+ idle short_c1pb idle short_c1nb idle idle idle idle
+ logic_low logic_high logic_low logic_low logic_low phase1d logic_low phase2d logic_low logic_low
+ vdda vssa switches

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
save mid_force cmi_force rh_force rl_force
+ sample_vinp sample_vinn sample_vcmi sample_outp sample_outn
+ sample_c1pb sample_c1nb sample_c1pt sample_c1nt sample_sump sample_sumn
+ transfer_sump transfer_sumn transfer_vrh transfer_vrl
+ transfer_c1pt transfer_c1nt transfer_c1pb transfer_c1nb
+ dac_vrh dac_vrl dac_c1pb dac_c1nb short_c1pb short_c1nb
let points = 0
tran 1n 700n
linearize
let points = length(v(mid_force))

* Every switch is read 1 ns before its phase ends, from the 1 ns grid. The
* force drop is floored at 1 uV, so an open switch reads about 2e9 ohm.
let rforce = 20k
let floor = 1u
let lowest = 0
foreach name ron_samp ron_bottom ron_output ron_vrh ron_vrl ron_top_vcmi ron_top_sum ron_reset
  let $name = 0
end

let cycle = 0
while cycle < 7

  * first phase
  let point = cycle * 100 + 45
  let fm = v(mid_force)[point]
  let fc = v(cmi_force)[point]
  let va = v(sample_vinp)[point]
  let vb = v(sample_c1pb)[point]
  let vc = v(sample_vinn)[point]
  let vd = v(sample_c1nb)[point]
  let ve = v(sample_vcmi)[point]
  let vf = v(sample_c1pt)[point]
  let vg = v(sample_c1nt)[point]
  let vh = v(short_c1pb)[point]
  let vi = v(short_c1nb)[point]
  let r1 = rforce * (vb - va) / max(fm - vb, floor)
  let r2 = rforce * (vd - vc) / max(fm - vd, floor)
  let r3 = rforce * (vf - ve) / max(fc - vf, floor)
  let r4 = rforce * (vg - ve) / max(fc - vg, floor)
  let r5 = rforce * (vi - vh) / max(fm - vi, floor)
  let ron_samp     = max(ron_samp, max(r1, r2))
  let ron_top_vcmi = max(ron_top_vcmi, max(r3, r4))
  let ron_bottom   = max(ron_bottom, r5)
  let lowest = min(lowest, min(min(r1, r2), min(min(r3, r4), r5)))

  * second phase
  let point = cycle * 100 + 95
  let fm = v(mid_force)[point]
  let fc = v(cmi_force)[point]
  let fh = v(rh_force)[point]
  let fl = v(rl_force)[point]
  let va = v(sample_vcmi)[point]
  let vb = v(sample_sump)[point]
  let vc = v(sample_sumn)[point]
  let vd = v(sample_outp)[point]
  let ve = v(sample_outn)[point]
  let vf = v(transfer_sump)[point]
  let vg = v(transfer_c1pt)[point]
  let vh = v(transfer_sumn)[point]
  let vi = v(transfer_c1nt)[point]
  let ha = v(transfer_vrh)[point]
  let hb = v(transfer_c1pb)[point]
  let hc = v(dac_vrh)[point]
  let hd = v(dac_c1nb)[point]
  let la = v(transfer_vrl)[point]
  let lb = v(transfer_c1nb)[point]
  let lc = v(dac_vrl)[point]
  let ld = v(dac_c1pb)[point]
  let sa = v(short_c1pb)[point]
  let sb = v(short_c1nb)[point]
  let r1  = rforce * (vb - va) / max(fc - vb, floor)
  let r2  = rforce * (vc - va) / max(fc - vc, floor)
  let r3  = rforce * (ve - vd) / max(fm - ve, floor)
  let r4  = rforce * (vg - vf) / max(fc - vg, floor)
  let r5  = rforce * (vi - vh) / max(fc - vi, floor)
  let r6  = rforce * (hb - ha) / max(fh - hb, floor)
  let r7  = rforce * (hd - hc) / max(fh - hd, floor)
  let r8  = rforce * (lb - la) / max(fl - lb, floor)
  let r9  = rforce * (ld - lc) / max(fl - ld, floor)
  let r10 = rforce * (sb - sa) / max(fm - sb, floor)
  let ron_reset   = max(ron_reset, max(r1, r2))
  let ron_output  = max(ron_output, r3)
  let ron_top_sum = max(ron_top_sum, max(r4, r5))
  let ron_vrh     = max(ron_vrh, max(r6, r7))
  let ron_vrl     = max(ron_vrl, max(r8, r9))
  let ron_bottom  = max(ron_bottom, r10)
  let lowest = min(lowest, min(min(min(r1, r2), min(r3, r4)), min(min(r5, r6), min(r7, r8))))
  let lowest = min(lowest, min(r9, r10))

  let cycle = cycle + 1
end

* A negative reading or a run cut short prints 1e6 kohm for every class.
foreach name ron_samp ron_bottom ron_output ron_vrh ron_vrl ron_top_vcmi ron_top_sum ron_reset
  if points < 701
    let $name = 1e9
  end
  if lowest < 0
    let $name = 1e9
  end
  let $name = min($name / 1k, 1e6)
end
let ron_max = max(ron_samp, max(ron_bottom, ron_output))

echo "ron_samp_kohm = $&ron_samp"
echo "ron_bottom_kohm = $&ron_bottom"
echo "ron_output_kohm = $&ron_output"
echo "ron_vrh_kohm = $&ron_vrh"
echo "ron_vrl_kohm = $&ron_vrl"
echo "ron_top_vcmi_kohm = $&ron_top_vcmi"
echo "ron_top_sum_kohm = $&ron_top_sum"
echo "ron_reset_kohm = $&ron_reset"
echo "ron_max_kohm = $&ron_max"
.endc

.end
