* Switched-capacitor common-mode feedback onto the top-source gates
* Cr is refreshed from vcm and vbcm in p2 and shares its charge with Cc in p1e,
* so nothing switches on the sensing capacitors during hold.
.subckt cmfb outp outn vctl vcm vbcm p1e p1eb p2 p2b enb en vdd vss

* SENSING CAPACITORS
XCcp outp vctl cap_cmim w=11.5u l=11.5u                         ; 200 fF, sets the CM loop gain with the top-source gates
XCcn outn vctl cap_cmim w=11.5u l=11.5u

* REFRESH CAPACITORS
XCrp rp vtp cap_cmim w=11.5u l=11.5u                            ; Cr = Cc halves a CM error every period
XCrn rn vtn cap_cmim w=11.5u l=11.5u

* REFRESH IN P2
XNrp1 rp p2 vcm vss sg13_hv_nmos w=1u l=0.5u                    ; transmission gates, vcm and vbcm lie mid-rail
XPrp1 rp p2b vcm vdd sg13_hv_pmos w=1u l=0.5u
XNrp2 vtp p2 vbcm vss sg13_hv_nmos w=1u l=0.5u
XPrp2 vtp p2b vbcm vdd sg13_hv_pmos w=1u l=0.5u
XNrn1 rn p2 vcm vss sg13_hv_nmos w=1u l=0.5u
XPrn1 rn p2b vcm vdd sg13_hv_pmos w=1u l=0.5u
XNrn2 vtn p2 vbcm vss sg13_hv_nmos w=1u l=0.5u
XPrn2 vtn p2b vbcm vdd sg13_hv_pmos w=1u l=0.5u

* SHARING IN P1E
XNsp1 rp p1e outp vss sg13_hv_nmos w=1u l=0.5u
XPsp1 rp p1eb outp vdd sg13_hv_pmos w=1u l=0.5u
XNsp2 vtp p1e vctl vss sg13_hv_nmos w=1u l=0.5u
XPsp2 vtp p1eb vctl vdd sg13_hv_pmos w=1u l=0.5u
XNsn1 rn p1e outn vss sg13_hv_nmos w=1u l=0.5u
XPsn1 rn p1eb outn vdd sg13_hv_pmos w=1u l=0.5u
XNsn2 vtn p1e vctl vss sg13_hv_nmos w=1u l=0.5u
XPsn2 vtn p1eb vctl vdd sg13_hv_pmos w=1u l=0.5u

* POWER-DOWN
* vctl is held at vcm so that Cc starts from 0 V after enable.
XNz vctl enb vcm vss sg13_hv_nmos w=1u l=0.5u
XPz vctl en vcm vdd sg13_hv_pmos w=1u l=0.5u

.ends cmfb
