* SUPPLIES
* iref comes from its own supply so that the supply current excludes it. The
* source resistance is a parameter, so that a run can set it from 2 MOhm to 200 MOhm.
.param rref=20meg
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Vref vrefs 0 {vdd}
Iref vrefs iref 2u
Rref vrefs iref {rref}
Cref vrefs iref 2p

* REFERENCE
Vcm vcms 0 1.5
Rcm vcms vcm 500

* INPUT AND CLOCK SOURCE RESISTANCE
Rinp inps inp 250
Rinn inns inn 250
Rclk clks clk 1k

* SAR LOAD
* A plain transmission gate on p2e and 1.5 pF per side, as a SAR's sampling input
* would have. Its channel charge follows the signal, which is the SAR's own error,
* so sar_view places the same load on an ideal held source to tell it apart.
.subckt sar_load outp outn sample sampleb vdd vss
XNlp outp sample loadp vss sg13_hv_nmos w=4u l=0.5u      ; a plausible SAR sampling switch, half the flip switch
XPlp outp sampleb loadp vdd sg13_hv_pmos w=8u l=0.5u     ; twice the NMOS
XNln outn sample loadn vss sg13_hv_nmos w=4u l=0.5u      ; as XNlp
XPln outn sampleb loadn vdd sg13_hv_pmos w=8u l=0.5u     ; as XPlp
XClp loadp vss cap_cmim w=31.57u l=31.57u                ; 1.5 pF, the load of the specification
XCln loadn vss cap_cmim w=31.57u l=31.57u                ; as XClp
.ends sar_load
