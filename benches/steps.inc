* period and speed_level come from the deck, which also gives en
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp

Vspeed speed 0 {speed_level}
Vclk clks 0 pulse({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})
Vinp inps 0 pulse(2.0 1.0 {0.75*period} 2n 2n {period-2n} {2*period})
Vinn inns 0 pulse(1.0 2.0 {0.75*period} 2n 2n {period-2n} {2*period})
