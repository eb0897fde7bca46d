ASSIRA OTA differential and common-mode loop stability

* ==============================================================================
* ota_loop.spice    OTA and CMFB loop gain in both phases
* ==============================================================================

* A 1 Tohm shunt on every node gives the operating point a path where the
* switches leave a node floating. It is invisible to the loops above 1 kHz.
.option rshunt=1e12

* Blocks of the drawn core, simulated from their schematics here; signoff
* replaces those that a configuration lists with its own netlists.
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/caparray.spice

* ------------------------------------------------------------------------------
* Supplies and phase levels
* ------------------------------------------------------------------------------

Vdda  vdda   vssa {vdd}
Vssa  vssa   0    0

Vpd   pdsrc  vssa 0
Rpd   pdsrc  pd   1k
Vph1  ph1src vssa {vdd}
Rph1  ph1src ph1  200
Vph2  ph2src vssa 0
Rph2  ph2src ph2  200
Vsar  sarsrc vssa 0
Rsar  sarsrc sarg 200

* ------------------------------------------------------------------------------
* Integrator around the OTA
* ------------------------------------------------------------------------------

Xbias pd vbp vbpc vbn vbnc vcmi vcmo vdda vssa bias
Xota  sumn sump oxp oxn vcmfb vbp vbpc vbnc vdda vssa ota
Xcmfb outp outn vcmfb vcmo vbn ph1 ph2 pd vdda vssa cmfb
Xcap  c1pt c1pb c1nt c1nb sump outp sumn outn vssa caparray

* C1 top plates, to the summing nodes in ph2 and to vcmi in ph1
XT1P  c1pt ph2 sump vssa sg13_lv_nmos w=4u l=0.13u ng=1
XT1N  c1nt ph2 sumn vssa sg13_lv_nmos w=4u l=0.13u ng=1
XT2P  c1pt ph1 vcmi vssa sg13_lv_nmos w=4u l=0.13u ng=1
XT2N  c1nt ph1 vcmi vssa sg13_lv_nmos w=4u l=0.13u ng=1

* C1 bottom plates, at a DC level through the switch resistance
Vcm   cmsrc  vssa {vcm}
Rb1p  c1pb   cmsrc 1k
Rb1n  c1nb   cmsrc 1k

* residue sampling in ph2, 0.5 pF a side, with a DC path for the open phase
* The gate is driven a supply above the output common mode, as a bootstrapped
* switch would be. A plain transmission gate at ss, -40 C, 1.08 V sits in its
* dead band and turns the 0.5 pF into a doublet near 5 MHz.
XSNP  outp sarg sarp vssa sg13_lv_nmos w=4u l=0.13u ng=1
XSNN  outn sarg sarn vssa sg13_lv_nmos w=4u l=0.13u ng=1
XCSP  sarp vssa cap_cmim w=18.2u l=18.2u
XCSN  sarn vssa cap_cmim w=18.2u l=18.2u
Rsdp  sarp vssa 1G
Rsdn  sarn vssa 1G

* comparator input, estimated
XCLP  outp vssa cparasitic c=20f
XCLN  outn vssa cparasitic c=20f

* ------------------------------------------------------------------------------
* Loop break and DC fixtures
* ------------------------------------------------------------------------------

* series voltage and shunt current injection at the OTA outputs
Vinjp outp oxp  dc 0 ac 0
Vinjn outn oxn  dc 0 ac 0
Iinjp vssa outp dc 0 ac 0
Iinjn vssa outn dc 0 ac 0

* The summing nodes and vcmfb have no DC path. The 1 GH chokes give them the
* levels that the switched circuit settles to, with C2 holding vcmo - vcmi and
* the sense caps holding vcmo - vbn. They are open above 1 kHz, so the sources
* behind them take no part in the loops that are measured.
Bshp  outp  shp  v = v(vcmo) - v(vcmi)
Lshp  shp   sump 1G
Bshn  outn  shn  v = v(vcmo) - v(vcmi)
Lshn  shn   sumn 1G
Bfb   fbsrc vssa v = 0.5*(v(outp) + v(outn)) - v(vcmo) + v(vbn)
Lfb   fbsrc vcmfb 1G

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set wr_singlescale

* supply level for the phase sources
op
let supply = v(vdda)
let boost  = v(vdda) + v(vcmo)
set supply = "$&supply"
set boost  = "$&boost"

foreach phase 1 2

  * phase levels
  if $phase = 1
    alter vph1  dc = $supply
    alter vph2  dc = 0
    alter vsar  dc = 0
  else
    alter vph1  dc = 0
    alter vph2  dc = $supply
    alter vsar  dc = $boost
  end
  op

  * operating point, checked by measure.py
  wrdata levels_ph{$phase}.txt v(outp) v(outn) v(vcmo) v(sump) v(sumn) v(vcmi)

  * mode 1 differential, mode 2 common
  foreach mode 1 2
    if $mode = 1
      set second = 180
      set kind   = dm
    else
      set second = 0
      set kind   = cm
    end

    * voltage injection
    alter @vinjp[acmag]   = 1
    alter @vinjn[acmag]   = 1
    alter @vinjn[acphase] = $second
    alter @iinjp[acmag]   = 0
    alter @iinjn[acmag]   = 0
    ac dec 20 1k 10g
    if $mode = 1
      let tv = -(v(oxp) - v(oxn))/(v(outp) - v(outn))
    else
      let tv = -(v(oxp) + v(oxn))/(v(outp) + v(outn))
    end
    set vplot = $curplot

    * current injection
    alter @vinjp[acmag]   = 0
    alter @vinjn[acmag]   = 0
    alter @iinjp[acmag]   = 1
    alter @iinjn[acmag]   = 1
    alter @iinjn[acphase] = $second
    ac dec 20 1k 10g
    if $mode = 1
      let ix = i(vinjp) - i(vinjn)
    else
      let ix = i(vinjp) + i(vinjn)
    end
    let ti = ix/(2 - ix)
    let tv = {$vplot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)

    * frequency, real and imaginary loop gain for measure.py
    wrdata loop_{$kind}_ph{$phase}.txt loop

    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
  end
end
.endc

.end
