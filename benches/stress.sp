stress: device voltages over enable, full-scale holds, a speed change and power-down
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp
.param fast=1u slow=8u
.param enable=0.2u change=6u fall={change+2.5*slow+20n} stop={change+3*slow+0.5u}
.csparam stop={stop}

* EN AND SPEED
* en falls 20 ns into the third slow hold, while the stage slews, and the clock runs on.
Ven en 0 pwl(0 0 {enable} 0 {enable+2n} {vdd} {fall} {vdd} {fall+2n} 0)
Vspeed speed 0 pwl(0 {vdd} {change} {vdd} {change+2n} 0)

* CLOCK, FAST FOR SIX PERIODS THEN SLOW
Vclkf clks clkm dc 0 pulse(0 {vdd} 0 2n 2n {fast/2-2n} {fast} 6)
Vclks clkm 0 dc 0 pulse(0 {vdd} {change} 2n 2n {slow/2-2n} {slow})

* ALTERNATING FULL-SCALE SAMPLES IN EITHER MODE
Vinpf inps inpm pulse(2.0 1.0 {0.75*fast} 2n 2n {fast-2n} {2*fast} 3)
Vinps inpm 0 pulse(0 -1.0 {change+0.75*slow} 2n 2n {slow-2n} {2*slow})
Vinnf inns innm pulse(1.0 2.0 {0.75*fast} 2n 2n {fast-2n} {2*fast} 3)
Vinns innm 0 pulse(0 1.0 {change+0.75*slow} 2n 2n {slow-2n} {2*slow})

* SAVED NODES
* Every terminal node of every MOS in the SHA, under both the schematic's and the
* extracted core's names. ngspice drops a .save of a node that does not exist.
* Rewrite the list with the command on its first line whenever a block changes its
* devices or nets, because meas/stress.py refuses a device on a node not saved.
.include benches/stress.inc

.control
set wr_singlescale
set wr_vecnames
tran 0.1n $&stop 0 5n
wrdata stress.txt all
.endc
.end
