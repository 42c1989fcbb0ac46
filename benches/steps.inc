* period, speed_level and lead come from the deck, which also gives en
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp

* STEP SIZE
* Differential step between holds, each input centred on 1.5 V. A later .param,
* such as one from signoff sim --at vstep=0.5, overrides this full-scale default.
.param vstep=2

Vspeed speed 0 {speed_level}
* CLOCK AND INPUTS
* The clock rises first at lead, so a lead just after en rises brings rdy one
* period later instead of two. The inputs change in the middle of each hold.
Vclk clks 0 pulse(0 {vdd} {lead} 2n 2n {period/2-2n} {period})
Vinp inps 0 pulse({1.5+vstep/4} {1.5-vstep/4} {lead+0.75*period} 2n 2n {period-2n} {2*period})
Vinn inns 0 pulse({1.5-vstep/4} {1.5+vstep/4} {lead+0.75*period} 2n 2n {period-2n} {2*period})
