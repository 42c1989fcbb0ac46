* DEVICE
Xdut inp inn outp outn vcm iref clk speed en p2e p2eb vdd 0 sha

* SAR LOAD
Xload outp outn p2e p2eb vdd 0 sar_load

* START IN POWER-DOWN
* Every bench starts with en low, the state the circuit presets itself, so the
* operating point has clkgen at rest in p1 and the CMFB capacitors at 0 V.
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1e)={vdd} v(xdut.p1eb)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd} v(p2e)=0 v(p2eb)={vdd} v(xdut.rdy)=0 v(xdut.rdyb)={vdd}
