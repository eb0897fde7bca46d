switch on-resistance bench

* ============================================================================
* switch_ron.spice    switch on-resistance over pass level
* ============================================================================

.option method=gear reltol=1e-4

* Blocks of the drawn core, simulated from their schematics here; signoff
* replaces those that a configuration lists with its own netlists.
.include cells/switches.spice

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
tran 1n 700n

* measure.py reads every switch 1 ns before its phase ends, on the 1 ns grid
linearize
set wr_singlescale
wrdata levels.txt mid_force cmi_force rh_force rl_force
+ sample_vinp sample_vinn sample_vcmi sample_outp sample_outn
+ sample_c1pb sample_c1nb sample_c1pt sample_c1nt sample_sump sample_sumn
+ transfer_sump transfer_sumn transfer_vrh transfer_vrl
+ transfer_c1pt transfer_c1nt transfer_c1pb transfer_c1nb
+ dac_vrh dac_vrl dac_c1pb dac_c1nb short_c1pb short_c1nb
.endc

.end
