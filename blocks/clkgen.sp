* INVERTER
.subckt clkgen_inv a y vdd vss wn=0.5u wp=1.2u lenp=0.45u
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
xp y a vdd vdd sg13_hv_pmos w={wp} l={lenp} ng=1
.ends clkgen_inv

* SLOW-RISING INVERTER
* The long pull-up has its gate on vss, so the input edge does not reach the output
* through its large gate-drain capacitance. With the long device switched at its gate,
* a rising input kicked the output 0.8 V above vdd into the drain junction.
.subckt clkgen_slow a y vdd vss wn=0.5u wp=0.5u lenp=4.5u
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
xp pull a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
xlong y vss pull vdd sg13_hv_pmos w={wp} l={lenp} ng=1
.ends clkgen_slow

.subckt clkgen clk en p1 p1b p1e p1eb p2 p2b vdd vss

* CLOCK INPUT AND ENABLE
xclk_inv clk clk_b vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, mid-rail trip keeps the duty cycle
xreq_n1 sample_req clk_b stack0 vss sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, twice the inverter width
xreq_n2 stack0 en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, twice the inverter width
xreq_p1 sample_req clk_b vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 $ same pull-up as the inverter
xreq_p2 sample_req en vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 $ same pull-up as the inverter
xhold_req sample_req hold_req vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum

* BREAK-BEFORE-MAKE FEEDBACK
* The weak pull-up puts the trip point near 0.8 V, so the other phase is released only
* once this output is well below mid-rail.
xp1_low p1 p1_low vdd vss clkgen_slow wn=0.5u wp=0.5u lenp=4.5u $ longer would load p1 and slow its edges
xp2_low p2 p2_low vdd vss clkgen_slow wn=0.5u wp=0.5u lenp=4.5u $ longer would load p2 and slow its edges

* CROSS-COUPLED NAND PAIR
xsample_n1 sample_set_n sample_req stack1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ small gates, light load on p2_low
xsample_n2 stack1 p2_low vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ small gates, light load on p2_low
xsample_p1 sample_set_n sample_req vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small gates, light load on p2_low
xsample_p2 sample_set_n p2_low vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small gates, light load on p2_low
xhold_n1 hold_set_n hold_req stack2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ small gates, light load on p1_low
xhold_n2 stack2 p1_low vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ small gates, light load on p1_low
xhold_p1 hold_set_n hold_req vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small gates, light load on p1_low
xhold_p2 hold_set_n p1_low vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small gates, light load on p1_low

* EARLY SAMPLE PHASE
xsample_slow sample_set_n sample_slow vdd vss clkgen_slow wn=0.5u wp=0.5u lenp=5u $ 5u pull-up sets the p2 to p1e gap
xsample_sharp sample_slow sample_sharp vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, restores the edge
xearly sample_sharp early vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver and two small gates
xearly_n early early_n vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver
xdrive_p1eb early p1eb vdd vss clkgen_inv wn=1u wp=2.5u $ about 1.7 ns edges into 200 fF
xdrive_p1e early_n p1e vdd vss clkgen_inv wn=1u wp=2.5u $ about 1.7 ns edges into 200 fF

* SAMPLE PHASE
* Only the falling edge of p1 is held back here. Its rising edge follows p1e within a few gate delays.
xdelay early delay vdd vss clkgen_slow wn=0.5u wp=0.5u lenp=13u $ 13u pull-up sets the p1e to p1 gap
xlate delay late vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver and one small gate
xlate_n late late_n vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver
xdrive_p1b late p1b vdd vss clkgen_inv wn=1u wp=2.5u $ about 1.7 ns edges into 200 fF
xdrive_p1 late_n p1 vdd vss clkgen_inv wn=1u wp=2.5u $ about 1.7 ns edges into 200 fF

* HOLD PHASE
xhold_slow hold_set_n hold_slow vdd vss clkgen_slow wn=0.5u wp=0.5u lenp=5u $ 5u pull-up sets the p1 to p2 gap
xhold_sharp hold_slow hold_sharp vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, restores the edge
xhold hold_sharp hold vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver and one small gate
xhold_n hold hold_n vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver
xdrive_p2b hold p2b vdd vss clkgen_inv wn=1u wp=2.5u $ about 1.7 ns edges into 200 fF
xdrive_p2 hold_n p2 vdd vss clkgen_inv wn=1u wp=2.5u $ about 1.7 ns edges into 200 fF

.ends clkgen
