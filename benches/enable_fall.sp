enable_fall: en falls 20 ns into a hold while the stage slews, at 1 MS/s
.param period=1u speed_level={vdd} lead=0 fall=3.52u
.include benches/steps.inc

Ven en 0 pwl(0 0 0.2u 0 0.202u {vdd} {fall} {vdd} {fall+2n} 0)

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
