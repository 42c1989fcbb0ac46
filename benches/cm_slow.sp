cm_slow: held output common mode after enable at 125 kS/s, then after a change to 1 MS/s
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp
.param fast=1u slow=8u
.param enable=8u change=120u

* EN AND SPEED
Ven en 0 pwl(0 0 {enable} 0 {enable+2n} {vdd})
Vspeed speed 0 pwl(0 0 {change} 0 {change+2n} {vdd})

* CLOCK, SLOW FOR 15 PERIODS THEN FAST
Vclks clks clkm dc 0 pulse(0 {vdd} 0 2n 2n {slow/2-2n} {slow} 15)
Vclkf clkm 0 dc 0 pulse(0 {vdd} {change} 2n 2n {fast/2-2n} {fast})

* ALTERNATING FULL-SCALE SAMPLES IN EITHER MODE
* The two sources of each input add, so the slow samples stop before the change.
* An eighth slow pulse overlapped the first fast ones and put the inputs at 0 V and 3 V.
Vinps inps inpm pulse(2.0 1.0 {0.75*slow} 2n 2n {slow-2n} {2*slow} 7)
Vinpf inpm 0 pulse(0 -1.0 {change+0.75*fast} 2n 2n {fast-2n} {2*fast})
Vinns inns innm pulse(1.0 2.0 {0.75*slow} 2n 2n {slow-2n} {2*slow} 7)
Vinnf innm 0 pulse(0 1.0 {change+0.75*fast} 2n 2n {fast-2n} {2*fast})

* A 20 ns step ceiling instead of 5 ns took 31 % less CPU and moved the held CM
* by 15 uV at ff_hot.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.p2) v(p2e) v(outp) v(outn) v(vcm)
tran 0.1n 135u 0 20n
wrdata cm.txt v(xdut.p2) v(p2e) v(outp) v(outn) v(vcm)
.endc
.end
