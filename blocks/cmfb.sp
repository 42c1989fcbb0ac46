* Switched-capacitor common-mode feedback onto the top-source gates
* Cr is refreshed from vcm and vbcm in p2 and shares its charge with Cc in p1e,
* so nothing switches on the sensing capacitors during hold.
.subckt cmfb outp outn vctl vcm vbcm p1e p1eb p2 p2b rdy rdyb vdd vss

* SENSING CAPACITORS
XCcp outp vctl cap_cmim w=11.5u l=11.5u                         ; 200 fF, sets the CM divider with the top-source gates
XCcn outn vctl cap_cmim w=11.5u l=11.5u

* REFRESH CAPACITORS
* Five times Cc rather than four, because the top-source gates add about 100 fF a
* side to the vctl plate of Cc. The first share after enable also loses charge,
* while the outputs sit at the rail and vctl is kicked above vdd, and at 4 x Cc the
* CM needed a fifth period at ff_hot and 125 kS/s.
XCrp rp vtp cap_cmim w=25.78u l=25.78u                          ; 1 pF, a CM error shrinks to about a fifth each period
XCrn rn vtn cap_cmim w=25.78u l=25.78u

* REFRESH IN P2
* vbcm, vctl and the top plates of Cr sit within 1.1 V of vdd, where an NMOS
* barely conducts, so the PMOS carries those switches. The NMOS beside the vbcm
* switch is kept because without it the operating point of the loop benches did
* not converge at tt.
XNrp1 rp p2 vcm vss sg13_hv_nmos w=1u l=0.5u                    ; transmission gate, vcm lies mid-rail
XPrp1 rp p2b vcm vdd sg13_hv_pmos w=1u l=0.5u
XNrp2 vtp p2 vbcm vss sg13_hv_nmos w=1u l=0.5u
XPrp2 vtp p2b vbcm vdd sg13_hv_pmos w=1u l=0.5u                 ; a few kOhm, below the diode impedance at vbcm, so width would not help
XNrn1 rn p2 vcm vss sg13_hv_nmos w=1u l=0.5u
XPrn1 rn p2b vcm vdd sg13_hv_pmos w=1u l=0.5u
XNrn2 vtn p2 vbcm vss sg13_hv_nmos w=1u l=0.5u
XPrn2 vtn p2b vbcm vdd sg13_hv_pmos w=1u l=0.5u

* SHARING IN P1E
XNsp1 rp p1e outp vss sg13_hv_nmos w=1u l=0.5u                  ; transmission gate, the outputs lie mid-rail
XPsp1 rp p1eb outp vdd sg13_hv_pmos w=1u l=0.5u
XPsp2 vtp p1eb vctl vdd sg13_hv_pmos w=1u l=0.5u                ; shares within a few ns into Cc and Cr in series
XNsn1 rn p1e outn vss sg13_hv_nmos w=1u l=0.5u
XPsn1 rn p1eb outn vdd sg13_hv_pmos w=1u l=0.5u
XPsn2 vtn p1eb vctl vdd sg13_hv_pmos w=1u l=0.5u

* DUMMY SWITCHES
* The channel charge that the PMOS switches leave on vctl and on the top plates of
* Cr set the static CM error (-7 mV at tt, -15 mV at ff_hot). A half-width dummy on
* each such node, clocked in antiphase, takes that charge back. clkgen drives p1eb
* and p2b one inverter ahead of p1e and p2, so each PMOS dummy turns on just after
* its switch has opened. The NMOS dummies cancel gate overlap charge, which does not
* depend on that order.
XNdtp vtp p2b vtp vss sg13_hv_nmos w=0.5u l=0.5u                ; half of XNrp2
XPdtp vtp p2 vtp vdd sg13_hv_pmos w=0.5u l=0.5u                 ; half of XPrp2
XNdtn vtn p2b vtn vss sg13_hv_nmos w=0.5u l=0.5u                ; half of XNrn2
XPdtn vtn p2 vtn vdd sg13_hv_pmos w=0.5u l=0.5u                 ; half of XPrn2
XPdcp vctl p1e vctl vdd sg13_hv_pmos w=0.5u l=0.5u              ; half of XPsp2
XPdcn vctl p1e vctl vdd sg13_hv_pmos w=0.5u l=0.5u              ; half of XPsn2

* PRESET UNTIL RDY
* In power-down and for the first period after enable the outputs are held at vcm
* and vctl at vbcm, so Cc and, through the p1 share, Cr hold their steady charge
* when rdy releases them and the first hold starts near vcm. vbcm sits within about
* 1.1 V of vdd, so the PMOS carries the switch.
XPz vctl rdy vbcm vdd sg13_hv_pmos w=2u l=0.5u                  ; a few kOhm into about 2 pF, settles within the wait
XNz vctl rdyb vbcm vss sg13_hv_nmos w=1u l=0.5u                 ; conducts only at the slow corners, where vbcm is lower

.ends cmfb
