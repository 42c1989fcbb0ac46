offset: held output with both inputs at vcm, one mismatch sample a run
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp
.param period=1u
.ic v(xdut.vctl)={vdd-0.91}

Ven en 0 {vdd}
Vspeed speed 0 {vdd}
Vclk clks 0 dc 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
Vinp inps 0 1.5
Vinn inns 0 1.5

.control
set wr_singlescale
set wr_vecnames
save v(p2) v(outp) v(outn)
tran 0.5n 4u 0 5n
wrdata offset.txt v(p2) v(outp) v(outn)
.endc
.end
