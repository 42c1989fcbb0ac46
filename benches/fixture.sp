* SUPPLIES
* iref comes from its own supply so that the supply current excludes it.
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Vref vrefs 0 {vdd}
Iref vrefs iref 2u
Rref vrefs iref 20meg
Cref vrefs iref 2p

* REFERENCE
Vcm vcms 0 1.5
Rcm vcms vcm 500

* INPUT AND CLOCK SOURCE RESISTANCE
Rinp inps inp 250
Rinn inns inn 250
Rclk clks clk 1k

* SAR LOAD
* The SAR's sampling switch on p2 and its 1.5 pF per side.
.subckt sar_load outp outn p2 p2b vdd vss
XNlp outp p2 loadp vss sg13_hv_nmos w=4u l=0.5u          ; a plausible SAR sampling switch, half the flip switch
XPlp outp p2b loadp vdd sg13_hv_pmos w=8u l=0.5u         ; twice the NMOS
XNln outn p2 loadn vss sg13_hv_nmos w=4u l=0.5u          ; as XNlp
XPln outn p2b loadn vdd sg13_hv_pmos w=8u l=0.5u         ; as XPlp
XClp loadp vss cap_cmim w=31.57u l=31.57u                ; 1.5 pF, the load of the specification
XCln loadn vss cap_cmim w=31.57u l=31.57u                ; as XClp
.ends sar_load
