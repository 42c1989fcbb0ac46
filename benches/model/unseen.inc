* period, speed_level, stop and the input sources come from the deck that includes this body
* The whole SHA as in the settle benches, fed with levels that no fit of the model
* sees. Each differential level changes in the middle of a hold and is sampled at
* the next p1e falling, so the level of period k is held in period k.
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp
.csparam stop={stop}

Ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
Vspeed speed 0 {speed_level}
Vclk clks 0 pulse({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})

.control
set wr_singlescale
set wr_vecnames
save v(xdut.p2) v(p2e) v(outp) v(outn) v(vcm) v(inps) v(inns)
tran 0.1n $&stop 0 5n
wrdata unseen.txt v(xdut.p2) v(p2e) v(outp) v(outn) v(vcm) v(inps) v(inns)
.endc
