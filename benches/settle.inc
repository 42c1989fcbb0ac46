* period, speed_level and stop come from the deck that includes this body
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp
.csparam stop={stop}

Ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
Vspeed speed 0 {speed_level}
Vclk clks 0 pulse({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})
Vinp inps 0 pulse(2.0 1.0 {0.75*period} 2n 2n {period-2n} {2*period})
Vinn inns 0 pulse(1.0 2.0 {0.75*period} 2n 2n {period-2n} {2*period})

.control
set wr_singlescale
set wr_vecnames
save v(p2) v(outp) v(outn) v(vcm) i(vdd) v(xdut.xcore.foldp) v(xdut.xcore.foldn)
tran 0.1n $&stop 0 5n
wrdata settle.txt v(p2) v(outp) v(outn) i(vdd) v(xdut.xcore.foldp) v(xdut.xcore.foldn) v(vcm)
.endc
