* INVERTER
.subckt clkgen_inv a y vdd vss wn=0.5u wp=1.2u lenp=0.45u
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
xp y a vdd vdd sg13_hv_pmos w={wp} l={lenp} ng=1
.ends clkgen_inv

* SLOW-RISING INVERTER
* The output charges through a poly resistor above the PMOS and carries a MIM capacitor,
* so it rises slowly and falls fast. A long pull-up PMOS gave the same delay but drew
* its channel charge from the output as it turned on, 1 V below vss.
.subckt clkgen_delay a y vdd vss wn=1u wp=1u len=80u side=8u
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
xp y a top vdd sg13_hv_pmos w={wp} l=0.45u ng=1 $ wide enough that the resistor sets the delay
xr vdd top vss rppd w=0.5u l={len}
xc y vss cap_cmim w={side} l={side}
xtop top vss cap_cmim w=6u l=6u $ takes the PMOS channel charge at turn-off, which lifted top 0.13 V over vdd
.ends clkgen_delay

* FLIP-FLOP
* Rising-edge D flip-flop, cleared while en is low. The master clears to a stored 0
* rather than forcing its output, so an en that rises in the middle of clk high
* cannot pass a 1 to the slave before the next rising edge.
.subckt clkgen_flop d q ck ckb en enb vdd vss
xm_pass_n a ckb d vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ master transparent while clk is low
xm_pass_p a ck d vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
xm_nand_n1 b a stack vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ small, its channel follows b and kicks a
xm_nand_n2 stack en vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm_nand_p1 b a vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
xm_nand_p2 b en vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
xm_back b back vdd vss clkgen_inv wn=0.5u wp=0.6u
xm_hold_n a ck back vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ master holds while clk is high
xm_hold_p a ckb back vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
xs_pass_n c ck b vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ slave transparent while clk is high
xs_pass_p c ckb b vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
xs_nor_n1 q c vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xs_nor_n2 q enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xs_nor_p1 q c mid vdd sg13_hv_pmos w=0.8u l=0.45u ng=1 $ small, its channel follows q and kicks c
xs_nor_p2 mid enb vdd vdd sg13_hv_pmos w=0.8u l=0.45u ng=1
xs_nor_tie mid en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum, holds mid at vdd in power-down, where it floated and enable pulled it below vss
xs_back q back_q vdd vss clkgen_inv wn=0.5u wp=0.6u
xs_hold_n c ckb back_q vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ slave holds while clk is low
xs_hold_p c ck back_q vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
xm_store a vss cap_cmim w=5u l=5u $ master node, kept steady against the NAND's gate-drain kick
xs_store c vss cap_cmim w=7u l=7u $ slave node, larger because it changes only with en
xm_slow b vss cap_cmim w=6u l=6u $ slows b when en falls, which lifted a through the NAND's top channel
xs_slow q vss cap_cmim w=4u l=4u $ slows q when en falls, which pulled c below vss
xs_back_cap back_q vss cap_cmim w=6u l=6u $ takes the hold gate's charge at the clk edge
xm_back_cap back vss cap_cmim w=4u l=4u $ as back_q
.ends clkgen_flop

.subckt clkgen clk en p1 p1b p1e p1eb p2 p2b p2e p2eb rdy rdyb vdd vss

* CLOCK INPUT
xclk_inv clk clk_b vdd vss clkgen_inv wn=1u wp=2.4u $ mid-rail trip keeps the duty cycle, twice minimum to hold clk_b when en falls
xclk_buf clk_b clk_a vdd vss clkgen_inv wn=1u wp=2.4u $ as xclk_inv, true clock for the flip-flops

* READY AFTER ENABLE
* rdy rises on the second rising clk edge after en, one to two periods later, when
* the bias has settled. Until then clkgen rests in p1 and the SHA holds its outputs
* at vcm and the CMFB output at vbcm, so the first hold starts near its steady CM.
xen_inv en en_b vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives four small gates
xfirst vdd armed clk_a clk_b en en_b vdd vss clkgen_flop
xsecond armed ready_q clk_a clk_b en en_b vdd vss clkgen_flop
xready_inv ready_q rdyb vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, a slow rdyb edge keeps rdy within the rails
xready rdyb rdy vdd vss clkgen_inv wn=1u wp=2.5u $ drives the output clamps and the CMFB preset
xrdyb_cap rdyb vss cap_cmim w=4u l=4u $ slow ready edges, which switch only with en
xrdy_cap rdy vss cap_cmim w=4u l=4u $ as rdyb

* SAMPLE REQUEST
xreq_n1 sample_req clk_b stack0 vss sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, twice the inverter width
xreq_n2 stack0 rdy vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, twice the inverter width
xreq_p1 sample_req clk_b vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 $ same pull-up as the inverter
xreq_p2 sample_req rdy vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 $ same pull-up as the inverter
xhold_req sample_req hold_req vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum
xsample_req_cap sample_req vss cap_cmim w=4u l=4u $ 24 fF against the turn-off charge of the gates it feeds
xhold_req_cap hold_req vss cap_cmim w=4u l=4u $ as sample_req

* BREAK-BEFORE-MAKE FEEDBACK
* The resistor in the pull-up puts the trip point near 1.3 V, so the other phase is
* released only once this output is well below mid-rail.
xp1_low p1 p1_low vdd vss clkgen_delay wn=0.5u len=20u side=6u $ 54 fF holds p1_low against the NAND above it
xp2_low p2 p2_low vdd vss clkgen_delay wn=0.5u len=20u side=6u $ as xp1_low

* CROSS-COUPLED NAND PAIR
* In each NAND the input that switches last sits at the top of the stack. The stack node
* is then charged high, not floating at vss, when that input falls, so its edge cannot
* pull the node below vss.
xsample_n1 sample_set_n p2_low stack1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ small gates, light load on p2_low
xsample_n2 stack1 sample_req vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ small gates, light load on p2_low
xsample_p1 sample_set_n sample_req vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small gates, light load on p2_low
xsample_p2 sample_set_n p2_low vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small gates, light load on p2_low
xhold_n1 hold_set_n p1_low stack2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ small gates, light load on p1_low
xhold_n2 stack2 hold_req vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ small gates, light load on p1_low
xhold_p1 hold_set_n hold_req vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small gates, light load on p1_low
xhold_p2 hold_set_n p1_low vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 $ small gates, light load on p1_low
xsample_set_cap sample_set_n vss cap_cmim w=4u l=4u $ as sample_req
xhold_set_cap hold_set_n vss cap_cmim w=4u l=4u $ as sample_req

* EARLY SAMPLE PHASE
xsample_slow sample_set_n sample_slow vdd vss clkgen_delay len=45u side=6u $ sets the p2 to p1e gap
xsample_sharp sample_slow sample_sharp vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, restores the edge
xearly sample_sharp early vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver and two small gates
xearly_n early early_n vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver
xdrive_p1eb early p1eb vdd vss clkgen_inv wn=1u wp=2.5u $ about 1.7 ns edges into 200 fF
xdrive_p1e early_n p1e vdd vss clkgen_inv wn=3u wp=2.5u $ wide pull-down holds p1e at vss when en falls in hold
xearly_cap early vss cap_cmim w=3u l=3u $ slow driver input edges keep the clock lines within the rails
xearly_n_cap early_n vss cap_cmim w=3u l=3u $ as early

* SAMPLE PHASE
* Only the falling edge of p1 is held back here. Its rising edge follows p1e within a few gate delays.
xdelay early delay vdd vss clkgen_delay len=160u side=7u $ sets the p1e to p1 gap
xlate delay late vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver and one small gate
xlate_n late late_n vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver
xdrive_p1b late p1b vdd vss clkgen_inv wn=1u wp=2.5u $ about 1.7 ns edges into 200 fF
xdrive_p1 late_n p1 vdd vss clkgen_inv wn=1u wp=2.5u $ about 1.7 ns edges into 200 fF
xlate_cap late vss cap_cmim w=3u l=3u $ as early
xlate_n_cap late_n vss cap_cmim w=3u l=3u $ as early

* HOLD PHASE
xhold_slow hold_set_n hold_slow vdd vss clkgen_delay len=45u side=6u $ sets the p1 to p2 gap
xhold_sharp hold_slow hold_sharp vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, restores the edge
xhold hold_sharp hold vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives two small gates
xhold_cap hold vss cap_cmim w=3u l=3u $ as early

* LATE END OF HOLD
* The flip switches open only after the SAR's switch (p2e) has opened, so the SHA
* still drives the SAR load through a closed loop while the SAR samples.
xrelease hold release vdd vss clkgen_delay len=160u side=7u $ sets the p2e to p2 gap
xhold_late release hold_late vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver and one small gate
xhold_n hold_late hold_n vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver
xdrive_p2b hold_late p2b vdd vss clkgen_inv wn=6u wp=2.5u $ wide pull-down holds p2b at vss while the flip switches swing
xdrive_p2 hold_n p2 vdd vss clkgen_inv wn=3u wp=5u $ wide pull-up and pull-down hold p2 at either rail while the flip switches swing
xhold_late_cap hold_late vss cap_cmim w=3u l=3u $ as early
xhold_n_cap hold_n vss cap_cmim w=3u l=3u $ as early

* SAR PHASE
* p2e rises only once p2 is high and falls as soon as the hold ends. p2 switches last
* and sits at the top of the stack, as in the NAND pair. While rdy is low, in
* power-down and for a period after en, p2e is high as well, so the output clamps
* hold the SAR's capacitors at vcm with the outputs. Its fall at rdy is a sample of vcm.
xsar_n1 sar_n p2 stack3 vss sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, twice the inverter width
xsar_n2 stack3 hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, twice the inverter width
xsar_p1 sar_n hold vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 $ same pull-up as the inverter
xsar_p2 sar_n p2 vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 $ same pull-up as the inverter
xsar_cap sar_n vss cap_cmim w=4u l=4u $ as sample_req
xsar_ready_n1 sar rdy stack4 vss sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, twice the inverter width, rdy on top so that stack4 never floats while sar_n switches
xsar_ready_n2 stack4 sar_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as xsar_ready_n1
xsar_ready_p1 sar sar_n vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 $ same pull-up as the inverter it replaces
xsar_ready_p2 sar rdy vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 $ as xsar_ready_p1, holds p2e high until rdy
xsar_b sar sar_b vdd vss clkgen_inv wn=0.5u wp=1.2u $ minimum, drives one driver
* The SAR's switch kicks least when its NMOS and PMOS open together. An always-on
* transmission gate and 24 fF hold p2eb back by the inverter that p2e has more, so
* both cross mid-rail within 0.03 ns at ff_hot. p2eb leading by 0.3 ns left 0.34 mV
* of residual on the SAR's capacitor at ff_hot against 0.22 mV.
xalign_n sar vdd sar_late vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
xalign_p sar vss sar_late vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 $ same pull-up as the inverter
xalign_cap sar_late vss cap_cmim w=4u l=4u $ 24 fF, sets the alignment
xdrive_p2eb sar_late p2eb vdd vss clkgen_inv wn=2.5u wp=2.5u $ wide pull-down holds p2eb at vss while the SAR switch closes
xdrive_p2e sar_b p2e vdd vss clkgen_inv wn=1u wp=2.5u $ about 1.7 ns edges into 200 fF
xsar_out_cap sar vss cap_cmim w=3u l=3u $ as early
xsar_b_cap sar_b vss cap_cmim w=4u l=4u $ as early, larger for the light load of p2e

.ends clkgen
