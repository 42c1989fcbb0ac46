* Fully differential flip-around sample-and-hold amplifier
* The blocks below are supplied beside this file (ota_core, bias, bootsw, clkgen).

* HOLD NETWORK
* Everything of the sha level between the clock phases and the core: sampling
* switches, Cs, top-plate, flip and short switches, power-down clamps and wire loads.
* The loop benches use it too, with their loop breaks between xp, xn and the core.
.subckt sha_hold inp inn xp xn bp bn outp outn vcm p1 p1b p1e p1eb p2 p2b rdy rdyb vdd vss

* SAMPLING
Xswp inp bp p1 p1b vdd vss bootsw
Xswn inn bn p1 p1b vdd vss bootsw
XCsp xp bp cap_cmim w=25.78u l=25.78u                    ; 1 pF, top plate on the floating OTA input
XCsn xn bn cap_cmim w=25.78u l=25.78u                    ; as XCsp

* TOP-PLATE SWITCHES
* Opening them first (p1e) makes the top-plate charge, not the input switch, set the sample.
* The PMOS opens one inverter before the NMOS (p1eb leads p1e), so its channel charge
* drains to vcm through the NMOS and does not cancel the NMOS's, which lands as common mode.
XNtp xp p1e vcm vss sg13_hv_nmos w=2u l=0.5u              ; small, charge injection lands as common mode
XPtp xp p1eb vcm vdd sg13_hv_pmos w=2u l=0.5u             ; same size as the NMOS, lowers the on-resistance at vcm
XNtn xn p1e vcm vss sg13_hv_nmos w=2u l=0.5u              ; as XNtp
XPtn xn p1eb vcm vdd sg13_hv_pmos w=2u l=0.5u             ; as XPtp

* FLIP SWITCHES
XNfp bp p2 outp vss sg13_hv_nmos w=8u l=0.5u              ; about 1 kOhm over 1.0 to 2.0 V, well below the OTA output impedance in the loop
XPfp bp p2b outp vdd sg13_hv_pmos w=16u l=0.5u            ; twice the NMOS for the PMOS's lower mobility, it carries the upper half of 1.0 to 2.0 V
XNfn bn p2 outn vss sg13_hv_nmos w=8u l=0.5u              ; as XNfp
XPfn bn p2b outn vdd sg13_hv_pmos w=16u l=0.5u            ; as XPfp

* OUTPUT CAPACITORS
* The SAR's switch kicks its channel charge back onto the outputs as it opens, and
* part of that kick reaches the SAR's capacitor before the switch is off. 0.5 pF on
* each output halves the kick. A 250 fF capacitor across the outputs, which loads
* only the differential kick, left 0.21 mV of residual at ff_hot against 0.14 mV.
XCop outp vss cap_cmim w=18.23u l=18.23u                    ; 0.5 pF
XCon outn vss cap_cmim w=18.23u l=18.23u                    ; as XCop

* OUTPUT SHORT
XNsh outp p1 outn vss sg13_hv_nmos w=4u l=0.5u             ; half the flip switch, the outputs only need to meet within p1
XPsh outp p1b outn vdd sg13_hv_pmos w=8u l=0.5u            ; twice the NMOS, as in the flip switch

* OUTPUT CLAMPS
* They hold the outputs at vcm in power-down and until rdy, the first period after
* enable, so that the first hold starts from the steady CM.
XNzp outp rdyb vcm vss sg13_hv_nmos w=1u l=0.5u            ; minimum, pulls 1.5 pF to vcm within a period and leaks little in hold
XPzp outp rdy vcm vdd sg13_hv_pmos w=1u l=0.5u             ; minimum, as XNzp
XNzn outn rdyb vcm vss sg13_hv_nmos w=1u l=0.5u            ; as XNzp
XPzn outn rdy vcm vdd sg13_hv_pmos w=1u l=0.5u             ; as XPzp

* ESTIMATED WIRE LOADS
* Until the top level is drawn, each net carries the capacitance of a plausible route.
Cwire_outp outp vss 50f                                      ; to the SAR switch and both flip switches
Cwire_outn outn vss 50f                                      ; as outp
Cwire_xp xp vss 5f                                           ; short, the top plate sits beside the OTA inputs
Cwire_xn xn vss 5f                                           ; as xp
Cwire_bp bp vss 10f                                          ; from the input switch to Cs and the flip switch
Cwire_bn bn vss 10f                                          ; as bp
Cwire_p1 p1 vss 20f                                          ; clock lines run to both halves
Cwire_p1b p1b vss 20f                                        ; as p1
Cwire_p1e p1e vss 20f                                        ; as p1
Cwire_p1eb p1eb vss 20f                                      ; as p1
Cwire_p2 p2 vss 20f                                          ; as p1
Cwire_p2b p2b vss 20f                                        ; as p1

.ends sha_hold

* BIAS LINES
* Estimated wire loads from bias to the core until the top level is drawn. The loop
* benches place this too, so both see the same lines.
.subckt bias_wires vbp vbpc vbnc vbn vbcm vss
Cwire_vbp vbp vss 30f                                        ; about 200 um of Metal2 from bias to the core
Cwire_vbpc vbpc vss 30f                                      ; as vbp
Cwire_vbnc vbnc vss 30f                                      ; as vbp
Cwire_vbn vbn vss 30f                                        ; as vbp
Cwire_vbcm vbcm vss 30f                                      ; as vbp, to the CMFB refresh switches
.ends bias_wires

.subckt sha inp inn outp outn vcm iref clk speed en p2e p2eb vdd vss

* CONTROL
Xclk clk en p1 p1b p1e p1eb p2 p2b p2e p2eb rdy rdyb vdd vss clkgen
XNe enb en vss vss sg13_hv_nmos w=1u l=0.5u                ; small, en is static and enb drives only a few gates
XPe enb en vdd vdd sg13_hv_pmos w=2u l=0.5u                ; twice the NMOS for a balanced trip point

* BIAS
Xbias iref speed en vbp vbpc vbnc vbn vbcm vdd vss bias
Xwires vbp vbpc vbnc vbn vbcm vss bias_wires

* HOLD NETWORK
Xhold inp inn xp xn bp bn outp outn vcm p1 p1b p1e p1eb p2 p2b rdy rdyb vdd vss sha_hold

* CORE
* Cs top plate xp feeds the OTA input that pulls outp down, which closes the loop through Cs.
Xcore xn xp outp outn vctl vctl vcm vbp vbpc vbnc vbn vbcm p1e p1eb p2 p2b rdy rdyb enb vdd vss ota_core

.ends sha
