* period and speed_level come from the deck, which also gives en
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp

* STEP SIZE
* Differential step between holds, each input centred on 1.5 V. A later .param,
* such as one from signoff sim --at vstep=0.5, overrides this full-scale default.
.param vstep=2

Vspeed speed 0 {speed_level}
Vclk clks 0 pulse({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})
Vinp inps 0 pulse({1.5+vstep/4} {1.5-vstep/4} {0.75*period} 2n 2n {period-2n} {2*period})
Vinn inns 0 pulse({1.5-vstep/4} {1.5+vstep/4} {0.75*period} 2n 2n {period-2n} {2*period})
