* DEVICE
Xdut inp inn outp outn vcm iref clk speed en p2 p2b vdd 0 sha

* SAR LOAD
XNlp outp p2 loadp 0 sg13_hv_nmos w=4u l=0.5u
XPlp outp p2b loadp vdd sg13_hv_pmos w=8u l=0.5u
XNln outn p2 loadn 0 sg13_hv_nmos w=4u l=0.5u
XPln outn p2b loadn vdd sg13_hv_pmos w=8u l=0.5u
XClp loadp 0 cap_cmim w=31.57u l=31.57u
XCln loadn 0 cap_cmim w=31.57u l=31.57u

* START IN HOLD
* The clock starts low, and the floating nodes of the hold phase need a hint
* for the operating point to converge.
.nodeset v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p1e)=0 v(xdut.p1eb)={vdd} v(p2)={vdd} v(p2b)=0
.nodeset v(xdut.xp)=1.5 v(xdut.xn)=1.5 v(outp)=1.5 v(outn)=1.5 v(xdut.vctl)={vdd-0.91}
