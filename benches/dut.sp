* DEVICE
Xdut inp inn outp outn vcm iref clk speed en p2 p2b vdd 0 sha

* SAR LOAD
XNlp outp p2 loadp 0 sg13_hv_nmos w=4u l=0.5u
XPlp outp p2b loadp vdd sg13_hv_pmos w=8u l=0.5u
XNln outn p2 loadn 0 sg13_hv_nmos w=4u l=0.5u
XPln outn p2b loadn vdd sg13_hv_pmos w=8u l=0.5u
XClp loadp 0 cap_cmim w=31.57u l=31.57u
XCln loadn 0 cap_cmim w=31.57u l=31.57u

* START IN POWER-DOWN
* Every bench starts with en low, the state the circuit presets itself, so the
* operating point has clkgen at rest in p1 and the CMFB capacitors at 0 V.
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1e)={vdd} v(xdut.p1eb)=0 v(p2)=0 v(p2b)={vdd}
