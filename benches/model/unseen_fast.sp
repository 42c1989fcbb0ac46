unseen_fast: whole SHA after 0.2 V steps and a pseudo-random sequence at 1 MS/s
.param period=1u speed_level={vdd} stop=13.1u
.include benches/model/unseen.inc

* INPUT LEVELS
* The first hold after rdy comes at 2.5 us. The holds alternate between +0.1 V and
* -0.1 V, and the comparison takes the 0.2 V steps of the second and third, where
* the held CM is already within 2 mV of vcm at every corner. Eight holds of a fixed
* pseudo-random sequence follow, six of them on steps of 0.5 V or more.
Vinp inps 0 pwl(0 1.55
+ {2.75*period} 1.55 {2.75*period+2n} 1.45
+ {3.75*period} 1.45 {3.75*period+2n} 1.55
+ {4.75*period} 1.55 {4.75*period+2n} 1.511
+ {5.75*period} 1.511 {5.75*period+2n} 1.928
+ {6.75*period} 1.928 {6.75*period+2n} 1.162
+ {7.75*period} 1.162 {7.75*period+2n} 1.926
+ {8.75*period} 1.926 {8.75*period+2n} 1.321
+ {9.75*period} 1.321 {9.75*period+2n} 1.427
+ {10.75*period} 1.427 {10.75*period+2n} 1.8115
+ {11.75*period} 1.8115 {11.75*period+2n} 1.4135)
Vinn inns 0 pwl(0 1.45
+ {2.75*period} 1.45 {2.75*period+2n} 1.55
+ {3.75*period} 1.55 {3.75*period+2n} 1.45
+ {4.75*period} 1.45 {4.75*period+2n} 1.489
+ {5.75*period} 1.489 {5.75*period+2n} 1.072
+ {6.75*period} 1.072 {6.75*period+2n} 1.838
+ {7.75*period} 1.838 {7.75*period+2n} 1.074
+ {8.75*period} 1.074 {8.75*period+2n} 1.679
+ {9.75*period} 1.679 {9.75*period+2n} 1.573
+ {10.75*period} 1.573 {10.75*period+2n} 1.1885
+ {11.75*period} 1.1885 {11.75*period+2n} 1.5865)
.end
