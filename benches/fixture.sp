* SUPPLIES
* iref comes from its own supply so that the supply current excludes it.
Vdd vdds 0 {vdd}
Rdd vdds vdd 1
Vref vrefs 0 {vdd}
Iref vrefs iref 2u
Rref vrefs iref 20meg
Cref vrefs iref 2p

* REFERENCE
Vcm vcms 0 1.5
Rcm vcms vcm 500

* INPUT AND CLOCK SOURCE RESISTANCE
Rinp inps inp 250
Rinn inns inn 250
Rclk clks clk 1k
