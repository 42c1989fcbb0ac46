unseen_slow: whole SHA after 0.2 V steps at 125 kS/s
.param period=8u speed_level=0 stop=40.4u
.include benches/model/unseen.inc

* INPUT LEVELS
* The first hold after rdy comes at 20 us. The holds alternate between +0.1 V and
* -0.1 V, and the comparison takes the 0.2 V steps of the second and third, where
* the held CM is already within 2 mV of vcm at every corner.
Vinp inps 0 pwl(0 1.55
+ {2.75*period} 1.55 {2.75*period+2n} 1.45
+ {3.75*period} 1.45 {3.75*period+2n} 1.55)
Vinn inns 0 pwl(0 1.45
+ {2.75*period} 1.45 {2.75*period+2n} 1.55
+ {3.75*period} 1.55 {3.75*period+2n} 1.45)
.end
