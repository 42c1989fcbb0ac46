offset: held output with both inputs at vcm, one mismatch sample a run
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp
.param period=1u

Ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
Vspeed speed 0 {vdd}
Vclk clks 0 pulse({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})
Vinp inps 0 1.5
Vinn inns 0 1.5

* The offset is read in the third hold after rdy. On two mismatch samples at tt it
* was within 0.1 uV of the fifth hold's.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.p2) v(p2e) v(outp) v(outn) v(vcm)
tran 0.1n 5.2u 0 5n
wrdata offset.txt v(xdut.p2) v(p2e) v(outp) v(outn) v(vcm)
.endc
.end
