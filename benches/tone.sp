tone: 64 held samples of a 29/64 fs coherent tone, 2 Vpp differential, at 1 MS/s
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp
.param period=1u
.param ftone={29/(64*period)}
.param vicm=1.5                 ; input common mode, swept by make tone-cm-sweep

Ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
Vspeed speed 0 {vdd}
Vclk clks 0 pulse({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})

* INPUTS
Vinp inps 0 sin({vicm} 0.5 {ftone})
Vinn inns 0 sin({vicm} -0.5 {ftone})

.control
set wr_singlescale
set wr_vecnames
save v(xdut.p2) v(p2e) v(xdut.p1e) v(outp) v(outn) v(inps) v(inns) v(vcm)
tran 0.1n 69u 0 5n
wrdata tone.txt v(xdut.p2) v(p2e) v(xdut.p1e) v(outp) v(outn) v(inps) v(inns) v(vcm)
.endc
.end
