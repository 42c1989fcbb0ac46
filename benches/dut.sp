* DEVICE
Xdut inp inn outp outn vcm iref clk speed en p2e p2eb vdd 0 sha

* SAR LOAD
Xload outp outn p2e p2eb vdd 0 sar_load

* START IN POWER-DOWN
* Every bench starts with en low, the state the circuit presets itself, so the
* operating point has clkgen at rest in p1, the outputs and the SAR's capacitors
* clamped to vcm and vctl tied to vbcm.
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1e)={vdd} v(xdut.p1eb)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd} v(p2e)={vdd} v(p2eb)=0 v(xdut.rdy)=0 v(xdut.rdyb)={vdd}
