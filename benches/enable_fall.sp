enable_fall: en falls 20 ns into a hold while the stage slews, at 1 MS/s
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp
.param period=1u
.param fall=3.52u

Ven en 0 pwl(0 0 0.2u 0 0.202u {vdd} {fall} {vdd} {fall+2n} 0)
Vspeed speed 0 {vdd}
Vclk clks 0 pulse({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})
Vinp inps 0 pulse(2.0 1.0 {0.75*period} 2n 2n {period-2n} {2*period})
Vinn inns 0 pulse(1.0 2.0 {0.75*period} 2n 2n {period-2n} {2*period})

.control
save i(vdd) v(xdut.xcore.foldp) v(xdut.xcore.foldn)
tran 0.1n 6.5u 0 5n

* AFTER POWER-DOWN
* The clock keeps running, so the last microsecond holds leakage and the clock input's own charge.
meas tran charge integ i(vdd) from=5.5u to=6.5u
meas tran foldp_high max v(xdut.xcore.foldp) from=5.5u to=6.5u
meas tran foldn_high max v(xdut.xcore.foldn) from=5.5u to=6.5u
meas tran charge_on integ i(vdd) from=2.5u to=3.5u
let idd_off = -charge / 1u * 1e6
let idd_on = -charge_on / 1u * 1e6
let fold_off = max(foldp_high, foldn_high) * 1e3
echo idd_off_ua = $&idd_off
echo idd_on_ua = $&idd_on
echo fold_off_mv = $&fold_off
.endc
.end
