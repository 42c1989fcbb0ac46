cm_fast: held output common mode after enable at 1 MS/s, then after a change to 125 kS/s
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp
.param fast=1u slow=8u
.param enable=2u change=16u

* EN AND SPEED
Ven en 0 pwl(0 0 {enable} 0 {enable+2n} {vdd})
Vspeed speed 0 pwl(0 {vdd} {change} {vdd} {change+2n} 0)

* CLOCK, FAST FOR 16 PERIODS THEN SLOW
Vclkf clks clkm dc 0 pulse(0 {vdd} 0 2n 2n {fast/2-2n} {fast} 16)
Vclks clkm 0 dc 0 pulse(0 {vdd} {change} 2n 2n {slow/2-2n} {slow})

* ALTERNATING FULL-SCALE SAMPLES IN EITHER MODE
Vinpf inps inpm pulse(2.0 1.0 {0.75*fast} 2n 2n {fast-2n} {2*fast} 8)
Vinps inpm 0 pulse(0 -1.0 {change+0.75*slow} 2n 2n {slow-2n} {2*slow})
Vinnf inns innm pulse(1.0 2.0 {0.75*fast} 2n 2n {fast-2n} {2*fast} 8)
Vinns innm 0 pulse(0 1.0 {change+0.75*slow} 2n 2n {slow-2n} {2*slow})

* A 20 ns step ceiling instead of 5 ns took 31 % less CPU and moved the held CM
* by 15 uV at ff_hot.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.p2) v(p2e) v(outp) v(outn) v(vcm)
tran 0.1n 128u 0 20n
wrdata cm.txt v(xdut.p2) v(p2e) v(outp) v(outn) v(vcm)
.endc
.end
