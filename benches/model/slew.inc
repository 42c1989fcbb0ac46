* period, speed_level, stop and tmax come from the deck that includes this body
* The core and bias in the SHA's own hold network and load, with the clock phases
* as ideal bench sources, so the slewing seen here is that of the core and what it
* drives, without the clock generator.
.include blocks/sha.sp
.include benches/fixture.sp
.csparam stop={stop}
.csparam tmax={tmax}

* CONTROL AND BIAS
Ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
Venb enb 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
Vspeed speed 0 {speed_level}
Xbias iref speed en vbp vbpc vbnc vbn vbcm vdd 0 bias
Xwires vbp vbpc vbnc vbn vbcm 0 bias_wires

* PHASES
* Sample while p1 is high. p1e opens the top plates 4 ns before p1 opens the
* bottom plates, and p2 rises 4 ns after p1 falls. p2e closes the SAR's switch 1 ns
* after p2 rises and opens it 3 ns before p2 falls. The outputs are released with en.
Vp1e p1e 0 pulse({vdd} 0 {period/2} 2n 2n {period/2-4n} {period})
Vp1eb p1eb 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-4n} {period})
Vp1 p1 0 pulse({vdd} 0 {period/2+4n} 2n 2n {period/2-8n} {period})
Vp1b p1b 0 pulse(0 {vdd} {period/2+4n} 2n 2n {period/2-8n} {period})
Vp2 p2 0 pulse(0 {vdd} {period/2+10n} 2n 2n {period/2-18n} {period})
Vp2b p2b 0 pulse({vdd} 0 {period/2+10n} 2n 2n {period/2-18n} {period})
Vp2e p2e 0 pulse(0 {vdd} {period/2+11n} 2n 2n {period/2-22n} {period})
Vp2eb p2eb 0 pulse({vdd} 0 {period/2+11n} 2n 2n {period/2-22n} {period})

* INPUT STEPS
* Six alternating full-scale steps for the slew fit, then a ladder of small
* steps for the enhancer's threshold and the linear pole. Each differential level
* changes in the middle of a hold and is sampled at the next p1e falling. With
* about 0.7 of the last held value left on the output by the SAR load, the ladder
* starts each hold 0.12, 0.15, 0.19, 0.24, 0.30, 0.38, 0.48, 0.60 and 0.76 V from
* its target. The 0.2 V steps that the model is judged on start 0.17 V away and
* fall between two rungs.
Vinp inps 0 pwl(0 2
+ {0.75*period} 2 {0.75*period+2n} 1
+ {1.75*period} 1 {1.75*period+2n} 2
+ {2.75*period} 2 {2.75*period+2n} 1
+ {3.75*period} 1 {3.75*period+2n} 2
+ {4.75*period} 2 {4.75*period+2n} 1
+ {5.75*period} 1 {5.75*period+2n} 1.21
+ {6.75*period} 1.21 {6.75*period+2n} 1.372
+ {7.75*period} 1.372 {7.75*period+2n} 1.5055
+ {8.75*period} 1.5055 {8.75*period+2n} 1.384
+ {9.75*period} 1.384 {9.75*period+2n} 1.569
+ {10.75*period} 1.569 {10.75*period+2n} 1.3585
+ {11.75*period} 1.3585 {11.75*period+2n} 1.641
+ {12.75*period} 1.641 {12.75*period+2n} 1.2985
+ {13.75*period} 1.2985 {13.75*period+2n} 1.739)
Vinn inns 0 pwl(0 1
+ {0.75*period} 1 {0.75*period+2n} 2
+ {1.75*period} 2 {1.75*period+2n} 1
+ {2.75*period} 1 {2.75*period+2n} 2
+ {3.75*period} 2 {3.75*period+2n} 1
+ {4.75*period} 1 {4.75*period+2n} 2
+ {5.75*period} 2 {5.75*period+2n} 1.79
+ {6.75*period} 1.79 {6.75*period+2n} 1.628
+ {7.75*period} 1.628 {7.75*period+2n} 1.4945
+ {8.75*period} 1.4945 {8.75*period+2n} 1.616
+ {9.75*period} 1.616 {9.75*period+2n} 1.431
+ {10.75*period} 1.431 {10.75*period+2n} 1.6415
+ {11.75*period} 1.6415 {11.75*period+2n} 1.359
+ {12.75*period} 1.359 {12.75*period+2n} 1.7015
+ {13.75*period} 1.7015 {13.75*period+2n} 1.261)

* HOLD NETWORK AND CORE AS IN THE SHA
Xhold inp inn xp xn bp bn outp outn vcm p1 p1b p1e p1eb p2 p2b en enb vdd 0 sha_hold
Xcore xn xp outp outn vctl vctl vcm vbp vbpc vbnc vbn vbcm p1e p1eb p2 p2b en enb enb vdd 0 ota_core

* SAR LOAD
Xload outp outn p2e p2eb vdd 0 sar_load

.control
set wr_singlescale
set wr_vecnames
save v(p2) v(p2e) v(outp) v(outn) v(vcm) v(inps) v(inns)
tran 0.1n $&stop 0 $&tmax
wrdata slew.txt v(p2) v(p2e) v(outp) v(outn) v(vcm) v(inps) v(inns)
.endc
