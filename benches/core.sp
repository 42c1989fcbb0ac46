core: loop margins of the drawn OTA core alone in the hold configuration at 1 MS/s bias
* Only ota_core is a cell of this configuration. The hold network, bias, clock
* generator and SAR load are parts of the testbench, taken from their schematics,
* so that the margin moves with the core's own layout alone. The blocks are included
* by their path from this folder, because benches/blocks holds block testbenches of
* the same names.
.include ../blocks/bootsw.sp
.include ../blocks/bias.sp
.include ../blocks/clkgen.sp
.param period=1u speed_level={vdd} stop=12.45u
.include benches/loop.inc

* The .ac operating point is solved from the sources' DC values, where the ready
* latch of clkgen may settle either way. With rdy low the clamps hold the outputs
* at vcm and the loop gain is lost, so the guess starts the latch and rdy in hold.
.nodeset v(rdy)={vdd} v(rdyb)=0 v(xclk.ready_q)={vdd} v(xclk.xsecond.c)=0
.end
