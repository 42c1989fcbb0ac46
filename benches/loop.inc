* period, speed_level and stop come from the deck that includes this body
* The sha level is built here from its hold network and core, with a break in
* each loop (Middlebrook injection, Vinj in series and Iinj beside it), because
* the breaks must sit between Cs and the core inputs and between vctl and vtop.
.include blocks/sha.sp
.include benches/fixture.sp
.csparam stop={stop}

* CONTROL AND BIAS
Ven en 0 dc {vdd} pwl(0 0 0.2u 0 0.202u {vdd})
Venb enb 0 dc 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
Vspeed speed 0 {speed_level}
Vclk clks 0 dc 0 pulse({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})
Vinp inps 0 1.5
Vinn inns 0 1.5
Xclk clk en p1 p1b p1e p1eb p2 p2b p2e p2eb rdy rdyb vdd 0 clkgen
* The .ac run takes an operating point of its own with en high, in which the two
* flip-flops of clkgen can settle either way and leave the SHA in p1. Their slave
* nodes are pulled low at time zero only, so rdy is high there and the transient
* runs as it would.
Bready_first xclk.xfirst.c 0 i = time > 0 ? 0 : v(xclk.xfirst.c)
Bready_second xclk.xsecond.c 0 i = time > 0 ? 0 : v(xclk.xsecond.c)
Xbias iref speed en vbp vbpc vbnc vbn vbcm vdd 0 bias
Xwires vbp vbpc vbnc vbn vbcm 0 bias_wires

* HOLD NETWORK AND CORE AS IN THE SHA
Xhold inp inn xp xn bp bn outp outn vcm p1 p1b p1e p1eb p2 p2b rdy rdyb vdd 0 sha_hold
Xcore xgn xgp outp outn vctl vtop vcm vbp vbpc vbnc vbn vbcm p1e p1eb p2 p2b rdy rdyb enb vdd 0 ota_core

* SAR LOAD
Xload outp outn p2e p2eb vdd 0 sar_load

* LOOP BREAKS
Vinjp xgp xp dc 0 ac 0
Iinjp 0 xgp dc 0 ac 0
Vinjn xgn xn dc 0 ac 0
Iinjn 0 xgn dc 0 ac 0 180
Vinjc vtop vctl dc 0 ac 0
Iinjc 0 vtop dc 0 ac 0

* DC HOLD OF THE FLOATING NODES
* Each floating node is tied through 1 GOhm to the voltage its capacitors held
* at the end of the sample phase, which closes both loops below about 200 Hz.
* 1 TOhm lost to the simulator's rshunt and the off switches' leakage, and the
* operating point put the outputs at the rail.
Ehp hp1 0 outp 0 1
Vhp hp hp1 dc 0
Rhp hp xp 1G
Ehn hn1 0 outn 0 1
Vhn hn hn1 dc 0
Rhn hn xn 1G
Ehc hc1 0 value={(v(outp)+v(outn))/2}
Vhc hc hc1 dc 0
Rhc hc vctl 1G

.control
* The operating point is taken at the end of p1 five periods after enable. With
* the CMFB preset to vbcm, every figure at ff_hot in both modes was the same as
* twelve periods after enable to the printed digit, and the sampled CM within
* 0.1 mV of it. Before the preset, three periods left the CM 0.42 V high.
set wr_singlescale
set wr_vecnames
save v(xp) v(xn) v(bp) v(bn) v(vctl) v(outp) v(outn) v(xgp) v(xgn) v(vtop) i(vinjp) i(vinjn) i(vinjc)
tran 0.1n $&stop 0 5n
let last = length(time) - 1
let hold_p = v(xp)[last] - v(bp)[last]
let hold_n = v(xn)[last] - v(bn)[last]
let hold_c = v(vctl)[last] - (v(outp)[last] + v(outn)[last]) / 2
alter vhp dc = hold_p
alter vhn dc = hold_n
alter vhc dc = hold_c
let end_cm = (v(outp)[last] + v(outn)[last]) / 2
echo "sample_end_cm_v = $&end_cm"

alter vinjp acmag = 1
alter vinjn acmag = 1
alter vinjn acphase = 180
ac dec 20 10 1g
wrdata loop_dm_v.txt v(xgp) v(xgn) v(xp) v(xn) v(outp) v(outn)
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 20 10 1g
wrdata loop_dm_i.txt i(vinjp) i(vinjn)
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vinjc acmag = 1
ac dec 20 10 1g
wrdata loop_cm_v.txt v(vtop) v(vctl)
alter vinjc acmag = 0
alter iinjc acmag = 1
ac dec 20 10 1g
wrdata loop_cm_i.txt i(vinjc)
.endc
