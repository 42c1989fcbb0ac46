bootsw testbench
.include blocks/bootsw.sp

* Trapezoidal integration rings on the small stack node and showed a false overshoot of about 0.2 V, so gear is used.
.option method=gear

* CLOCKS AND REFERENCES
Vss vss 0 0
Vcm cm 0 1.5
Vp1 p1 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
Vp1b p1b 0 PULSE({vdd} 0 0.5u 1n 1n 499n 1u)
Vp1slow p1slow 0 PULSE(0 {vdd} 0.5u 1n 1n 3999n 8u)
Vp1bslow p1bslow 0 PULSE({vdd} 0 0.5u 1n 1n 3999n 8u)

* RON AT FIVE INPUT LEVELS
* Each copy has its own supply. The test current runs only inside the second p1 so that the held charge is not disturbed.
Vdd1 vdd1 0 {vdd}
Vin1 source1 0 1.0
Xrin1 source1 in1 vss rppd w=2u l=1.66u ; 250 Ohm at tt
X1 in1 out1 p1 p1b vdd1 vss bootsw
Xcs1 cm out1 cap_cmim w=25.78u l=25.78u
Itest1 vss out1 PULSE(0 50u 1.7u 2n 2n 250n 10u)

Vdd2 vdd2 0 {vdd}
Vin2 source2 0 1.25
Xrin2 source2 in2 vss rppd w=2u l=1.66u
X2 in2 out2 p1 p1b vdd2 vss bootsw
Xcs2 cm out2 cap_cmim w=25.78u l=25.78u
Itest2 vss out2 PULSE(0 50u 1.7u 2n 2n 250n 10u)

Vdd3 vdd3 0 {vdd}
Vin3 source3 0 1.5
Xrin3 source3 in3 vss rppd w=2u l=1.66u
X3 in3 out3 p1 p1b vdd3 vss bootsw
Xcs3 cm out3 cap_cmim w=25.78u l=25.78u
Itest3 vss out3 PULSE(0 50u 1.7u 2n 2n 250n 10u)

Vdd4 vdd4 0 {vdd}
Vin4 source4 0 1.75
Xrin4 source4 in4 vss rppd w=2u l=1.66u
X4 in4 out4 p1 p1b vdd4 vss bootsw
Xcs4 cm out4 cap_cmim w=25.78u l=25.78u
Itest4 vss out4 PULSE(0 50u 1.7u 2n 2n 250n 10u)

Vdd5 vdd5 0 {vdd}
Vin5 source5 0 2.0
Xrin5 source5 in5 vss rppd w=2u l=1.66u
X5 in5 out5 p1 p1b vdd5 vss bootsw
Xcs5 cm out5 cap_cmim w=25.78u l=25.78u
Itest5 vss out5 PULSE(0 50u 1.7u 2n 2n 250n 10u)

* STRESS WITH A MOVING INPUT
* The 2.6 us input period puts its edges in hold, in sample and on the p1 edges.
Vdd6 vdd6 0 {vdd}
Vin6 source6 0 PULSE(1.0 2.0 0.3u 2n 2n 1.2u 2.6u)
Xrin6 source6 in6 vss rppd w=2u l=1.66u
X6 in6 out6 p1 p1b vdd6 vss bootsw
Xcs6 cm out6 cap_cmim w=25.78u l=25.78u

* SUPPLY AT 125 KHZ
Vdd7 vdd7 0 {vdd}
Vin7 source7 0 1.5
Xrin7 source7 in7 vss rppd w=2u l=1.66u
X7 in7 out7 p1slow p1bslow vdd7 vss bootsw
Xcs7 cm out7 cap_cmim w=25.78u l=25.78u

* The sampling capacitors float in hold, so the operating point needs a start value on every out node.
.ic v(out1)=1.0 v(out2)=1.25 v(out3)=1.5 v(out4)=1.75 v(out5)=2.0 v(out6)=1.5 v(out7)=1.5

.control
tran 0.5n 9u

* RON FROM THE TEST CURRENT
let rons = vector(5)
let index = 0
foreach level 1 2 3 4 5
  meas tran out_idle find v(out$level) at=1.68u
  meas tran out_loaded find v(out$level) at=1.94u
  meas tran in_idle find v(in$level) at=1.68u
  meas tran in_loaded find v(in$level) at=1.94u
  let rons[index] = ((out_loaded - in_loaded) - (out_idle - in_idle)) / 50u
  let index = index + 1
end
let ron_min = vecmin(rons)
let ron_max = vecmax(rons)
* One ohm on the 1 pF sampling capacitor is 1 ps.
let ron_cs_var = ron_max - ron_min

* DEVICE TERMINAL VOLTAGES
* Order: switch track reset charge lift liftoff start follow shield discharge clamp
set drains = ( in6 in6 x6.bottom vdd6 x6.gate x6.drive x6.drive x6.drive x6.gate x6.stack vdd6 )
set gates = ( x6.gate x6.gate p1b x6.gate x6.drive x6.gate p1 x6.gate vdd6 p1b p1 )
set sources = ( out6 x6.bottom vss x6.top x6.top x6.top x6.bottom x6.bottom x6.stack vss x6.stack )
let vgs_all = vector(11)
let vgd_all = vector(11)
let vds_all = vector(11)
* Word lists count from 1 and vectors from 0.
let index = 0
let item = 1
repeat 11
  let vgs_all[index] = vecmax(abs(v($gates[$&item]) - v($sources[$&item])))
  let vgd_all[index] = vecmax(abs(v($gates[$&item]) - v($drains[$&item])))
  let vds_all[index] = vecmax(abs(v($drains[$&item]) - v($sources[$&item])))
  let index = index + 1
  let item = item + 1
end
let vgs_max = vecmax(vgs_all)
let vgd_max = vecmax(vgd_all)
let vds_max = vecmax(vds_all)

* SUPPLY CURRENT
meas tran charge_fast integ i(vdd3) from=2.5u to=8.5u
meas tran charge_slow integ i(vdd7) from=0.5u to=8.5u
let idd = -charge_fast / 6u * 1e6
let idd_slow = -charge_slow / 8u * 1e6

* FIGURES
echo ron_min_ohm = $&ron_min
echo ron_max_ohm = $&ron_max
echo ron_cs_var_ps = $&ron_cs_var
echo vgs_max_v = $&vgs_max
echo vgd_max_v = $&vgd_max
echo vds_max_v = $&vds_max
echo idd_ua = $&idd
echo idd_slow_ua = $&idd_slow
.endc
.end
