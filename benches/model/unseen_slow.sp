unseen_slow: whole SHA after 0.2 V steps at 125 kS/s
.param period=8u speed_level=0 stop=56.4u
.include benches/model/unseen.inc

* INPUT LEVELS
* The first hold after rdy comes at 20 us. The holds alternate between +0.1 V and
* -0.1 V, and the comparison takes the 0.2 V steps of the fourth and fifth, where
* the held CM has come within a few millivolts of vcm.
Vinp inps 0 pwl(0 1.55
+ {2.75*period} 1.55 {2.75*period+2n} 1.45
+ {3.75*period} 1.45 {3.75*period+2n} 1.55
+ {4.75*period} 1.55 {4.75*period+2n} 1.45
+ {5.75*period} 1.45 {5.75*period+2n} 1.55)
Vinn inns 0 pwl(0 1.45
+ {2.75*period} 1.45 {2.75*period+2n} 1.55
+ {3.75*period} 1.55 {3.75*period+2n} 1.45
+ {4.75*period} 1.45 {4.75*period+2n} 1.55
+ {5.75*period} 1.55 {5.75*period+2n} 1.45)
.end
