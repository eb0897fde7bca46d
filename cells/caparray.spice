* ==============================================================================
* caparray.spice    C1 and C2 of both sides from 0.1 pF units
* ==============================================================================

* Each unit is its own instance so that mismatch runs draw it apart. The 8 um
* square gives 96 fF of area and 1.3 fF of edge, 0.1 pF in all.

.subckt caparray c1pt c1pb c1nt c1nb sump outp sumn outn vssa

* C1, positive side, 0.4 pF
XC1P0 c1pt c1pb cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC1P1 c1pt c1pb cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC1P2 c1pt c1pb cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC1P3 c1pt c1pb cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square

* C1, negative side, 0.4 pF
XC1N0 c1nt c1nb cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC1N1 c1nt c1nb cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC1N2 c1nt c1nb cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC1N3 c1nt c1nb cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square

* C2, positive side, 0.8 pF, bottom plate on the OTA output
XC2P0 sump outp cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2P1 sump outp cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2P2 sump outp cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2P3 sump outp cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2P4 sump outp cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2P5 sump outp cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2P6 sump outp cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2P7 sump outp cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square

* C2, negative side, 0.8 pF
XC2N0 sumn outn cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2N1 sumn outn cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2N2 sumn outn cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2N3 sumn outn cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2N4 sumn outn cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2N5 sumn outn cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2N6 sumn outn cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square
XC2N7 sumn outn cap_cmim w=8u l=8u  $ 0.1 pF unit, 8 um square

* Bottom plates to substrate, 2 fF per unit, estimated for Metal5 over field oxide.
XCP1 c1pb vssa cparasitic c=8f   $ 4 units at 2 fF
XCP2 c1nb vssa cparasitic c=8f   $ 4 units at 2 fF
XCP3 outp vssa cparasitic c=16f  $ 8 units at 2 fF
XCP4 outn vssa cparasitic c=16f  $ 8 units at 2 fF

* Ring of 24 dummy units around the 6 x 4 array, both plates grounded.
XDUM0 vssa vssa cap_cmim w=8u l=8u   $ dummy, same 8 um square as the units
XDUM1 vssa vssa cap_cmim w=8u l=8u   $ dummy, same 8 um square as the units
XDUM2 vssa vssa cap_cmim w=8u l=8u   $ dummy, same 8 um square as the units
XDUM3 vssa vssa cap_cmim w=8u l=8u   $ dummy, same 8 um square as the units
XDUM4 vssa vssa cap_cmim w=8u l=8u   $ dummy, same 8 um square as the units
XDUM5 vssa vssa cap_cmim w=8u l=8u   $ dummy, same 8 um square as the units
XDUM6 vssa vssa cap_cmim w=8u l=8u   $ dummy, same 8 um square as the units
XDUM7 vssa vssa cap_cmim w=8u l=8u   $ dummy, same 8 um square as the units
XDUM8 vssa vssa cap_cmim w=8u l=8u   $ dummy, same 8 um square as the units
XDUM9 vssa vssa cap_cmim w=8u l=8u   $ dummy, same 8 um square as the units
XDUM10 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM11 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM12 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM13 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM14 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM15 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM16 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM17 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM18 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM19 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM20 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM21 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM22 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units
XDUM23 vssa vssa cap_cmim w=8u l=8u  $ dummy, same 8 um square as the units

.ends caparray
