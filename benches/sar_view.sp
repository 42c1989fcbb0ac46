sar_view: what the SAR holds on its capacitors, from the SHA and from an ideal held source, at 1 MS/s
.include blocks/sha.sp
.include benches/fixture.sp
.include benches/dut.sp
.param period=1u

Ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})
Vspeed speed 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0.3u 2n 2n {period/2-2n} {period})

* INPUT SEQUENCE
* 18 levels evenly spaced over +-1 V differential, each visited once in a fixed
* shuffled order, so that the steps between samples vary in size and sign. The
* first two holds after rdy sample 0 V. Each level changes in the middle of a hold.
* The clock first rises just after en, so rdy comes one period later.
.func side(level) {0.5*(-1+2*level/17)}
Vinp inps 0 pwl(0 1.5 3.05u 1.5
+ 3.052u {1.5+side(16)} 4.05u {1.5+side(16)}
+ 4.052u {1.5+side(7)} 5.05u {1.5+side(7)}
+ 5.052u {1.5+side(12)} 6.05u {1.5+side(12)}
+ 6.052u {1.5+side(10)} 7.05u {1.5+side(10)}
+ 7.052u {1.5+side(8)} 8.05u {1.5+side(8)}
+ 8.052u {1.5+side(2)} 9.05u {1.5+side(2)}
+ 9.052u {1.5+side(5)} 10.05u {1.5+side(5)}
+ 10.052u {1.5+side(17)} 11.05u {1.5+side(17)}
+ 11.052u {1.5+side(11)} 12.05u {1.5+side(11)}
+ 12.052u {1.5+side(0)} 13.05u {1.5+side(0)}
+ 13.052u {1.5+side(6)} 14.05u {1.5+side(6)}
+ 14.052u {1.5+side(13)} 15.05u {1.5+side(13)}
+ 15.052u {1.5+side(14)} 16.05u {1.5+side(14)}
+ 16.052u {1.5+side(4)} 17.05u {1.5+side(4)}
+ 17.052u {1.5+side(15)} 18.05u {1.5+side(15)}
+ 18.052u {1.5+side(1)} 19.05u {1.5+side(1)}
+ 19.052u {1.5+side(9)} 20.05u {1.5+side(9)}
+ 20.052u {1.5+side(3)})
Vinn inns 0 pwl(0 1.5 3.05u 1.5
+ 3.052u {1.5-side(16)} 4.05u {1.5-side(16)}
+ 4.052u {1.5-side(7)} 5.05u {1.5-side(7)}
+ 5.052u {1.5-side(12)} 6.05u {1.5-side(12)}
+ 6.052u {1.5-side(10)} 7.05u {1.5-side(10)}
+ 7.052u {1.5-side(8)} 8.05u {1.5-side(8)}
+ 8.052u {1.5-side(2)} 9.05u {1.5-side(2)}
+ 9.052u {1.5-side(5)} 10.05u {1.5-side(5)}
+ 10.052u {1.5-side(17)} 11.05u {1.5-side(17)}
+ 11.052u {1.5-side(11)} 12.05u {1.5-side(11)}
+ 12.052u {1.5-side(0)} 13.05u {1.5-side(0)}
+ 13.052u {1.5-side(6)} 14.05u {1.5-side(6)}
+ 14.052u {1.5-side(13)} 15.05u {1.5-side(13)}
+ 15.052u {1.5-side(14)} 16.05u {1.5-side(14)}
+ 16.052u {1.5-side(4)} 17.05u {1.5-side(4)}
+ 17.052u {1.5-side(15)} 18.05u {1.5-side(15)}
+ 18.052u {1.5-side(1)} 19.05u {1.5-side(1)}
+ 19.052u {1.5-side(9)} 20.05u {1.5-side(9)}
+ 20.052u {1.5-side(3)})

* IDEAL HELD SOURCE
* Tracks the differential input while p1e is high and holds it from the sampling
* edge through the hold, about the ideal vcm. It drives a copy of the SAR load on
* the same p2e, so the copy carries the SAR switch's own error and the difference
* of the two loads is the SHA's share.
Etrack track 0 inps inns 1
Ssample track held xdut.p1e 0 sample_switch
Cheld held 0 10p
Erefp refp 0 value={1.5+v(held)/2}
Erefn refn 0 value={1.5-v(held)/2}
.model sample_switch sw vt={vdd/2} vh=0 ron=1 roff=1e12
Xref refp refn p2e p2eb vdd 0 sar_load

.control
set wr_singlescale
set wr_vecnames
save v(xdut.p2) v(p2e) v(xdut.p1e) v(inps) v(inns) v(xload.loadp) v(xload.loadn) v(xref.loadp) v(xref.loadn) v(outp) v(outn) v(vcm)
tran 0.1n 21.35u 0 5n
wrdata sar_view.txt v(xdut.p2) v(p2e) v(xdut.p1e) v(inps) v(inns) v(xload.loadp) v(xload.loadn) v(xref.loadp) v(xref.loadn) v(outp) v(outn) v(vcm)
.endc
.end
