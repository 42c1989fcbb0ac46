# Design notes

Each failure met while designing Laosha, with its cause and fix. Figures name the run that made them.

## OTA and slew enhancer

- **Enhancer ratios off by half at low drain voltage.** In the first cut every enhancer device had L = 0.5 µm. The sense device, with its drain near 2.4 V, carried 6.8 µA against the clamp's 4 µA, and the boost NMOS, with its drain on the low folding node at 0.22 V, carried 11.5 µA against 16 µA. The slewing currents were then 31.7 µA up and 19.8 µA down, so the output common mode fell during every slew. Cause: channel-length modulation at L = 0.5 µm. Fix: L = 1 µm for the clamp, sense, mirror and boost devices, and a boost NMOS of five clamp units instead of four. The block bench then gives 23.2 µA up and 23.7 µA down at 1 MS/s (`signoff sim signoff/laosha.toml block_ota --corner tt`, schematic).
- **Tail equal to the sink leaves the enhancer undecided.** With a 14 µA tail and 14 µA sinks, the folding node that takes the whole tail has no spare current, so whether it climbs to the sense threshold depends on mismatch. Fix: the tail is 18 µA, 1.25 times the sink, and the spare 4 µA is taken by a diode clamp on each folding node. The clamp holds the node near 0.73 V (tt) while the stage slews and every enhancer device mirrors it, so the boost ceiling is a fixed multiple of the tail-sink difference and scales 8:1 with the bias. The top sources carry 5 µA, the sink less half the tail, and the boost PMOS is one clamp current larger than the boost NMOS so that both outputs slew at the same rate.

- **Open-loop gain changes sign at ff_hot.** The loop benches at ff_hot read a loop phase of -176° at 10 Hz, and the held-output figures were still met. At 125 °C the folding node rests at 0.30 V, close enough to the threshold that the sense device carried 26 nA and the top boost 0.13 µA. With the outputs open, a rise of a folding node lifts the output of its own branch through the top boost, and the cascode's drain conductance carries part of that rise back to the folding node, so this loop has a gain above one and the OTA's differential gain changes sign. The cross-coupled boost NMOS pair, whose gates sat on the folding nodes, added to it at 125 kS/s. Cause: a rest current that does not scale with the bias. Fix: every sense current first fills a dead zone, a PMOS on vbp at the sense drain, and the far-sink boost is fed from the dead-zoned sense branch through a PMOS output and an NMOS diode with a pull-down on vbn, so only the clamp and the sense device have their gates on a folding node. The clamp and sense devices went to W/L = 1/3 (L = 6 µm), which cuts their rest leak at ff_hot and 125 kS/s to 5 nA. loop_slow at ff_hot then reads 80.9 dB, 86.5° and a CM margin of 89.4° (`signoff sim signoff/laosha.toml loop_slow --corner ff_hot`, schematic).
- **Enhancer not reliably on at 125 kS/s.** On 30 mismatch samples of the OTA block bench at tt, one sample boosted only 0.53 µA against the 2.6 µA ceiling, and a single run at ss_cold found six such samples. The spare tail current is a quarter of the sink, so a few percent of error in either current moves it a lot, and the tail spread by 6.5 % (σ) at 125 kS/s. Cause: the bias branch that sets vbp had one sink unit and a replica of 8 µm², each carrying 0.25 µA in weak inversion. Fix: four units in that branch (8 µA at 1 MS/s), which halves the tail spread to 3.7 % and costs 6 µA of supply current at 1 MS/s. The worst sample then boosts 1.78 µA at tt (`signoff sim signoff/laosha.toml block_ota --corner tt`, schematic). One sample in 30 at ss_cold still reached only 1.29 µA against the row's 1.3 µA.
- **The dead zone took the slow boost below its row at ss_cold.** With a dead zone of a fifth of the spare current (tail/22.5) and boost ratios of 6 (top) and 2 × 3 (far sink), enhancer_on_slow read 0.831 µA on the worst of 30 samples at ss_cold, two samples under 1.3 µA, and 1.385 µA at tt (`signoff sim signoff/laosha.toml block_ota --samples 30` on commit ab1b2cf, schematic). In that sample the tail is 6 % low and the sink 4 % high, so the sense current falls to 0.25 µA, and the dead zone of 0.10 µA takes 40 % of it. The runs below are `signoff sim signoff/laosha.toml block_ota --corner C --samples 30`, schematic, each at ss_cold and ff_hot:
  1. Top and far-sink boosts at 8 and 2 × 4 times the diode. Worst sample 1.107 µA at ss_cold.
  2. Dead zone halved to tail/45, with ratios of 6. Worst sample 1.085 µA at ss_cold. The sense leak at ff_hot and 125 kS/s is 5 nA against 56 nA of dead zone.
  3. Both together, kept. Worst samples 1.444 µA (ss_cold), 2.191 µA (tt) and 3.059 µA (ff_hot). The rest current stays at or below 0.63 % of the slow sink on every sample at ff_hot, and the slewing currents at tt are 29.5 µA up and 32.2 µA down at 1 MS/s.

  The dead zone holds ten times the rest leak where the plan asked for four, so the smaller zone keeps the enhancer without gain at rest.

- **Rest leak above its row with ff devices and wcs resistors.** At the ff_hot_wcs crossing (ff, 125 °C, 3.6 V, wcs passives) quiescent_boost_slow read 1.56 % and the fast mode 0.25 %, because the reference resistor of the bias is 10 % high there and the folding node rests at 0.336 V (125 kS/s) and 0.350 V (1 MS/s). The sense current of 15 nA stays under the 56 nA dead zone, so the boosts stay off, and the figure is the leak of the clamp and the sense device (`make crossings`, schematic). Attempts, each by `signoff sim sweeps/crossings.toml block_ota --corner ff_hot_wcs`, schematic:
  1. Clamp and sense at L = 10 µm. 1.05 %, and enhancer_on_slow fell to 1.32 µA on the worst sample at ss_cold.
  2. At L = 12 µm. 0.90 %, and enhancer_on_slow missed at ss_cold (1.28 µA).
  3. Reference resistor of the bias from 303 µm to 270 µm, the folding node 30 mV lower. 0.90 %.
  4. Reference resistor at 255 µm (131 kΩ), kept. 0.70 %, with the folding node at 0.292 V and 0.306 V. At ss_cold_bcs it rests at 0.233 V and 0.249 V, and at ss_cold the sinks keep 56 mV of saturation margin while the stage slews (`make headroom`). The worst enhancer_on_slow sample at ss_cold is 1.31 µA (`block_ota --corner ss_cold --samples 30`) and gain_fast at ff_hot 75.6 dB (`loop_fast --corner ff_hot --schematic`), both by `signoff sim signoff/laosha.toml` on the schematic.

## Clock generator

- **Slow inverters drove their outputs above vdd.** The gap-setting inverters had their long pull-up PMOS (4.5 to 13 µm) switched at the gate. Its gate-drain capacitance, several times the load on the output, kicked the output 0.6 to 0.9 V above vdd on each rising input and 0.3 to 0.6 V below vss on each falling one, so the drain junction conducted into the well. In the whole SHA this stopped about one mismatch sample in four with "timestep too small" at the rising edge of p1. Cause: the input edge coupled straight into a small node through a large device. Fix: a minimum-size switch at the input with the long PMOS in series below it, its gate on vss. The gaps moved by less than 0.6 ns (`signoff sim signoff/laosha.toml block_clkgen --corner tt`, schematic: 4.3, 3.7, 4.0 and 3.7 ns).

- **The SAR sampled on the edge that released the output.** The SAR's switch was on p2, so the flip switches opened on the edge at which the SAR took its sample. Against the same SAR load on an ideal held source, the SHA added up to 0.91 % of gain error and 1.70 mV of residual after a straight line (design review, DR38). Fix: clkgen makes p2e for the SAR. It rises about 1 ns after p2, through a NAND of the hold request and p2, and p2 falls only after a 10 µm pull-up delay behind it. block_clkgen gives 3.24 ns from p2e falling to p2 falling at tt and ss_cold and 3.65 ns at ff_hot (`signoff sim signoff/laosha.toml block_clkgen`, schematic, commit f3d04f1).
- **A preset in power-down is the wrong state after enable.** The bias and vbcm are off in power-down, so no preset there holds the steady charge of the CMFB capacitors. Fix: two flip-flops cleared by en raise rdy on the second rising clk edge after en rises, one to two periods later. Until rdy clkgen rests in p1 and the output clamps hold outp and outn at vcm, and the CMFB preset uses the same signal. The master latch clears to a stored 0 rather than forcing its output, so an en that rises in the middle of clk high does not pass a 1 to the slave early. block_clkgen gives rdy 1750.8 ns after en at tt (`signoff sim signoff/laosha.toml block_clkgen`, schematic, commit f3d04f1).

- **Delay cells pulled their outputs 1 V below vss.** The stress bench on the whole SHA read -1019 mV of margin at tt (4.319 V gate-source on the slow inverter after the late hold phase), -998 mV at ss_cold and -992 mV at ff_hot (`signoff sim signoff/laosha.toml stress`, schematic and extracted, commit 70e64f5). Every gap-setting inverter took its output 0.54 to 1.02 V below vss when its input fell, because the long PMOS below the pull-up switch fills its channel from the floating output as it turns on. Fix: each delay is an inverter whose pull-up runs through an rppd resistor and a 1 µm PMOS into a MIM capacitor at the output, with a second capacitor on the node between resistor and PMOS. The gaps then follow R·C. Attempts, each a stress run at tt on the schematic with the worst clkgen device given:
  1. RC cells and each NAND stack ordered with its last input on top (the stack nodes had gone to -0.29 V). 3.525 V, set by the flip-flops when en falls.
  2. Capacitors on the feedback and resistor nodes, p2b pull-down 2.5 µm, clock inverters doubled. 3.526 V.
  3. 37.5 fF on the flip-flop storage nodes. 3.423 V.
  4. to 10. Slower rdyb, wider p2b, p2eb and p2 drivers against the switches they drive, small capacitors on the request, set, predriver and flip-flop nodes, smaller flip-flop devices, and a minimum PMOS that holds the flip-flop's NOR node at vdd in power-down (it floated and enable pulled it to -0.178 V at ss_cold). 3.337 V at tt, 3.040 V at ss_cold and 3.643 V at ff_hot (commit 6cac356).

  What is left is gate-drain and channel charge on small logic nodes and the kick of the switches on their gate lines, 37 to 43 mV over vdd. Each further halving needs about twice the node capacitance, and clkgen already draws 39 % more current (9.42 µA at 1 MHz, tt, against 6.76 µA). Every gap holds from 2.78 ns (p2e to p2, ff_cold_hv) to 8.82 ns (p2 to p1, ss_hot_lv) at the sign-off corners and the six crossings (`block_clkgen`, schematic, commit 6cac356).
- **p2eb led p2e.** p2eb came from one inverter fewer than p2e, so the SAR switch's PMOS opened 0.31 ns before its NMOS at ff_hot. The PMOS's charge then kicked the SHA's outputs while the NMOS still connected them to the SAR's capacitor, and the SHA's share read 0.34 mV against 0.25 mV (`signoff sim signoff/laosha.toml sar_view --corner ff_hot`, schematic). Fix: an always-on transmission gate and 24 fF hold p2eb back, so both edges cross mid-rail within 0.03 ns (block_clkgen at ff_hot) and the share reads 0.22 mV. With the SAR's switch aligned, the output capacitors are still needed (0.39 mV without them).

## SAR load

- **p2e alone left the SHA's share over half an LSB at ff_hot.** With p2e in place, sar_view read the SHA's share as 0.224 mV of residual at tt, 0.291 mV at ff_hot and 0.077 mV at ss_cold, against 0.25 mV (`signoff sim signoff/laosha.toml sar_view`, schematic, commit f3d04f1). The residual is odd in the level and peaks near ±0.4 V. The SAR's switch kicks its channel charge back onto the outputs as it opens, by up to 21 mV differential at a 0.77 V level at tt, and part of the kick reaches the SAR's capacitor before the switch is off. The ideal held source takes the same charge without a kick. Attempts, each a sar_view run at ff_hot on the schematic:
  1. Flip switches opening later, with the p2e to p2 gap at 7.0 ns. 0.291 mV, no change, because the SAR's switch is off long before.
  2. p2e and p2eb drivers four times wider, for sharper edges. 0.412 mV, worse.
  3. 0.5 pF from each output to vss. 0.136 mV, kept.
  4. 250 fF across the outputs, which loads only the differential kick. 0.209 mV.

  With the 0.5 pF capacitors the share reads 0.091 mV and -0.00002 % at tt, 0.027 mV and -0.020 % at ss_cold and 0.136 mV and +0.028 % at ff_hot (commit 4d96d8d, schematic).

## Common-mode feedback

The figures of this section are from the cm_fast, cm_slow and loop benches on the schematic, by `signoff sim signoff/laosha.toml BENCH --corner C` on 2026-12-25, unless another run is named.

- **Charge injection set the static CM error.** The first cut held its CM 10 mV (tt) to 17 mV (ff_hot) below vcm. The PMOS channel charge left on vctl when p1e opens, and the charge of the vbcm refresh switch carried in by Cr, gave -7.3 mV at tt and -15 mV at ff_hot at 1 MS/s, and -19 mV at ff_hot at 125 kS/s. The vbcm replica gave only -2.6 to -2.8 mV. Fix: half-width dummies clocked in antiphase on vctl and on the vbcm plates of Cr. clkgen drives p1eb and p2b one inverter ahead of p1e and p2, so each PMOS dummy turns on just after its switch has opened. The static error is now -2.3 to +2.5 mV.
- **PMOS-only switches alone made it worse.** Removing the NMOS halves of the switches near vdd gave -21.8 mV at ff_hot, because the NMOS overlap charge had been cancelling part of the PMOS channel charge. The dummies are needed.
- **No operating point for the loop benches with a PMOS-only vbcm switch.** At tt the .ac operating point failed (gmin and source stepping) while the transients ran. The NMOS half of the vbcm refresh switch is kept, with its own NMOS dummy.
- **Remaining static error from the mirror ratios.** At tt and 1 MS/s the top sources need 5.07 µA and the replica sets 5.01 µA, because the tail comes out 1 % under its ratio and each sink 0.8 % over. This leaves -2.3 to -2.6 mV at 1 MS/s, inside the 5 mV budget, so bias.sp is unchanged.
- **The first share after enable loses charge.** With the outputs at the rail, the share kicks vctl to 3.9 V at ff_hot, above vdd, and the PMOS junctions on vctl conduct. The top-source gates (about 100 fF a side) also take charge while vctl rises from vcm. With Cr = 4 Cc the CM was still 21 mV from vcm at the fourth hold at ff_hot and 125 kS/s. Fix: Cr = 5 Cc (1 pF), which reaches 15 mV there and about a fifth of the error each later period. The CM is now within 20 mV of vcm by the fourth hold in every case.
- **Overlapping stimulus in cm_slow.** The eighth slow input pulse overlapped the first fast ones, and the two sources add, so the inputs went to 0 V and 3 V after the speed change. The rows start at the twelfth hold and did not change, but the held CM of holds 4 and 6 read up to 84 mV. The bench now gives seven slow pulses.

- **Static CM error of the drawn core over its budget.** On the extracted core, with the reference resistor of the bias at 131 kΩ, the held CM at 1 MS/s (cm_slow) stood -3.85 mV (ss_cold), -4.41 mV (tt) and -5.71 mV (ff_hot) from vcm, against ±5 mV (`signoff run signoff/laosha.toml` on commit e68c5af, stopped once these benches had run), and settle_fast read 6.94 mV at the ff_hot_lv crossing (`make crossings` on the same commit). At ff_hot the extracted core had read -4.74 mV against -3.35 mV on the schematic before the resistor changed (full runs of commits b8a5449 and 39e9b0e). Fix: the replica top source 2.5 % narrower (3.9 µm), which moves vbcm down. At ff_hot the static error is then -1.25 mV at 1 MS/s and +1.40 mV at 125 kS/s, and settle_fast reads 2.99 mV. A replica 5 % narrower overshot to +3.37 mV and +3.58 mV, and 7.69 mV in settle_fast (`signoff sim signoff/laosha.toml settle_fast cm_slow cm_fast --corner ff_hot`, extracted core).

- **Held CM over its line at the ff_hot_wcs crossing.** settle_fast held its CM 6.04 mV from vcm at ff_hot_wcs and 2.99 mV at ff_hot, against the 5 mV of cm_held_fast (`signoff sim sweeps/crossings.toml settle_fast --corner ff_hot_wcs,ff_hot --samples 0` on commit 7827b44, extracted core). The static error is not the cause, because cm_slow and cm_fast at ff_hot_wcs read +0.18 mV at 1 MS/s and +1.19 mV at 125 kS/s (same command with those benches). settle_fast judges the fifth and sixth holds after enable, where the CM is still settling from enable: 94, 23.4, 6.04 and 1.71 mV at holds 3 to 6, a quarter of the error left each period where Cr = 5 Cc should leave a sixth. The deck of that run, rerun by hand with more probes, shows why. At each rising p2 the refresh switch joins the Cr plate to vbcm while the other plate falls from the CM of the last p1e to vcm, so vbcm is pulled down by most of that CM error (79 mV at the start of hold 3, after +94 mV in p1e). The replica diode carries 2 µA and recovers vbcm with a time constant near 200 ns, so vbcm is still 8.5 mV low when p2 ends and Cr stores part of the error. At ff_hot it is 5.4 mV low there, and the static error of -1.3 mV takes part of the tail off the figure. With the core's vbcm driven from an ideal source at its settled 2.8214 V the same deck reads 1.96 mV, and a sixth of the error is left each period. Attempts, each run as that crossing command and as `signoff sim signoff/laosha.toml settle_fast cm_fast cm_slow --corner tt,ss_cold,ff_hot --samples 0` on the extracted core, with bias.sp changed on commit 7827b44:
  1. The top-source replica branch at twice the current (4 µA at 1 MS/s), with the stack sink, the replica, its cascode and the slow-mode short twice as wide and a second stack resistor of each length in parallel, so vbcm and vbpc keep their levels and the diode has twice the transconductance. 2.06 mV at ff_hot_wcs. At tt, ss_cold and ff_hot cm_held_fast reads 0.63, 0.66 and 1.00 mV, the static error -0.84, -0.78 and -1.34 mV at 1 MS/s and -0.05, -1.02 and +1.60 mV at 125 kS/s, and the enable and change rows 1.66 mV at most. The supply current rises by 2 µA (idd_fast 45.6 µA at ff_hot). Kept.
  2. A 2 pF capacitor from vbcm to vdd with the replica unchanged. 9.93 mV at ff_hot_wcs and 6.39 mV at ff_hot (settle_fast only, cm_fast and cm_slow were not run). The capacitor takes a smaller step, but the diode needs longer in proportion to recover it, so more of the error is left when p2 ends. Dropped.
  3. The replica 1.25 % narrower than 2/5 of the top source instead of 2.5 % (3.95 µm), which moves the static error down to offset the tail. 3.75 mV at ff_hot_wcs, and every CM row is met at tt, ss_cold and ff_hot (cm_held_fast 2.52 mV at most), but the static error at 1 MS/s goes to -2.60, -2.28 and -3.50 mV, most of the ±5 mV budget, and the slow tail stays. Dropped.

  With the kept branch the bias settles after enable within 707 ns at 1 MS/s and 2496 ns at 125 kS/s at ss_cold, against 762 ns and 2930 ns in the results run of commit 957d8e6 (`signoff sim signoff/laosha.toml block_bias --corner ss_cold,ff_hot --samples 0`, schematic).

- **Held CM σ of 5.6 mV under mismatch.** On 30 samples at tt the held CM reached 10.9 mV. A DC bench of the OTA and bias with an ideal CM loop and 1 mV in series with one gate at a time, scaled by the kit's Pelgrom coefficients, put σ at 5.64 mV (tt), 5.47 mV (ss_cold) and 5.66 mV (ff_hot) at 1 MS/s. The bias mirrors set it (tail sink 3.39 mV, stack sink 2.75 mV, the OTA sinks 2.02 mV each, tail replica 1.41 mV, top replica 1.14 mV at tt), amplified by the low gm/I of the top sources, so moving the replica alone could not reach 2 mV. Fix: top sources at 40/1 µm in weak inversion, which about doubles gm/I, the vbn mirrors at L = 3 µm and 1.5 times the width, and the replica of the top source and its cascode in ota_core in common centroid with the top sources. The same bench then gives 2.02 mV (tt) and 2.25 mV (ff_hot), and settle_fast on 30 samples gives σ of 1.84, 1.73 and 2.05 mV at tt, ss_cold and ff_hot (extracted, commit a05c150).
- **Top boost starved by the wider top sources.** In weak inversion the top sources raised vbcm and vbpc and left their drains 0.17 to 0.2 V below vdd, so at ff_hot the top boost gave 10.5 µA and the stage slewed 13.7 µA up against 31 µA down with 160 mV of overshoot. Fix: stack resistors from 277 µm to 400 µm, for a 16.4 µA boost and 73.5 mV of overshoot (settle_fast, schematic, commit d01b654).
- **CMFB preset to vbcm, but the SAR's capacitors dumped their charge.** With vctl tied to vbcm until rdy, vctl equals vbcm (3.078 V at ff_hot) when rdy releases. The SAR's capacitors were never preset and started at 3.37 V at ff_hot, so the first p2e kicked vctl to 4.075 V, and the first held CM stood +254 mV (1 MS/s) and +614 mV (125 kS/s) at ff_hot (cm_fast and cm_slow, schematic, commit 8e78853). Fix: p2e is high while rdy is low, so the output clamps hold the SAR's capacitors at vcm with the outputs. The first held CM then reads -4.6 mV at ff_hot (cm_fast, schematic, before commit 63ba694) and -3.7 mV at 125 kS/s (cm_slow).
- **Boost rates below their rows with the output capacitors.** The 0.5 pF on each output slowed the boosted slew to 16.7 V/µs (1 MS/s) and 2.06 V/µs (125 kS/s) at ss_cold against 18 and 2.25 V/µs (`signoff sim signoff/laosha.toml model_slew --corner ss_cold`, schematic). Fix: the tail replica 4.5 % narrower, so the tail carries 3.5 % more and the spare current that sets the boost ceiling about 15 % more, which gives 19.5 and 2.41 V/µs. The top sources then carry 6 % less, which moved the held CM to 4.5 mV at ff_hot, so the replica's feed in bias is 6 % smaller as well (0.86 mV at ff_hot, settle_fast, schematic, commit 63ba694).
- **Slow boost rate still short on the extracted core.** The CI run of commit 63ba694 read model_boost_slow at 2.241 V/µs at ss_cold against 2.25 V/µs, and `signoff sim signoff/laosha.toml model_slew --corner ss_cold --samples 0` on commit 350f025 (extracted core) gives 2.2411 V/µs, with 18.80 V/µs at 1 MS/s. Those figures already include the two attempts of the entry above, the tail replica 4.5 % narrower and the replica feed 6 % smaller. The third attempt raises every current at 125 kS/s alike. The extra reference units of the bias are 6.65 units wide instead of seven, so the slow currents are 4.7 % larger, while the ratios between the branches, and with them the held CM, stay as they were. The boost ceiling follows the spare tail current. On commit 8f9edde the same command gives:

  | Corner | sr_boost_v_us_fast | sr_boost_v_us_slow |
  |---|---|---|
  | tt | 19.98 | 2.914 |
  | ss_cold | 18.90 | 2.345 |
  | ff_hot | 19.23 | 3.374 |

  On the same commit settle_slow gives idd_ua of 6.27 µA and cm_held_mv of 0.28 mV at tt and 0.74 mV at ss_cold, and block_bias gives i_tail_ua_slow of 2.440 µA against 2.331 µA at tt. block_ota on 30 samples at tt gives 3.55 µA on the worst enhancer_on_slow sample and 0.0013 % in quiescent_boost_slow.

## Drawn core

- **Magic waits at its prompt after a script error.** The layout target runs Magic with standard input from /dev/null, deletes the GDS first and tests it afterwards, so an error fails the build.
- **Block testbench included in place of the block.** ngspice resolves `.include blocks/bootsw.sp` from the deck's own folder first and found the block testbench benches/blocks/bootsw.sp. The core bench includes `../blocks/...`.
- **Well enclosure of thick-oxide n-taps (NW.e1).** The n-well must enclose an n-tap by 0.62 µm there, and the first wells gave 0.5 to 0.6 µm. Wells now reach 0.7 µm past every n-tap, and wells of different nets stay 1.9 µm apart.
- **Contacts at the edge of the tie bars (Cnt.c, Cnt.g2).** Painting a tie bar wholly as a contact type puts cuts at the active edge. Ties are painted as 0.6 µm of diffusion with the contact type 0.15 µm inside.
- **Gate vias too close to the drain straps (M2.b).** With `conn_gates 1` and gate vias on, the generator draws Metal2 gate pieces 0.1 µm from the ends of the source and drain straps. The script sets `viagate 0` and brings each gate down from its Metal1 bar through its own via, 0.6 µm below the active.
- **Small metal pieces (M2.d, M3.d, TV1.d).** A lone via pad or a track touched at one point falls below the minimum area, so tracks are at least 0.6 µm long and the via stack at the tail ring has 0.5 µm pads. The top-plate tab runs 1.0 µm past TopVia1.
- **Device origin.** gencell places a device by its Magic bounding box, which includes the well of a PMOS and the poly overhang of an NMOS. The script offsets for both and stops with an error if a device lands anywhere else.
- **Unequal folding-node tracks.** In the common-centroid rows the outer device had the longer track, so foldp carried 50.8 fF against 48.7 fF on foldn. Each mirror pair now has tracks of mirror-image extent, which gives 51.05 fF against 50.03 fF, and outp and outn 33.3 fF and 33.2 fF (`signoff extract signoff/ota_core.toml`).
- **Enhancer and CMFB redrawn.** Each mirror of the redesigned enhancer is placed in one row with its reference. The clamp and sense devices (L = 6 µm) share row N3 with the far-sink diode and boost, and the top-boost diode sits between the top boost and the far-sink PMOS in row P2. The dead-zone PMOS is placed at the ends of the tail row, because it copies the tail from vbp, and the far-sink pull-down at the ends of the sink row, because it copies the sinks from vbn. drivep and driven have trunks of their own at x = ∓6 µm. In the CMFB rows the vctl switches are PMOS only, and the antiphase dummies sit at the row ends (vtp, vtn) and beside the vctl power-down switch (vctl). Their clocks add one gate track to the NMOS switch row and two to the PMOS row.
- **Cr trunks outside the 1 pF capacitors.** The 25.78 µm Cr reaches x = 28.1 µm, over the old rn and vtn trunks at 28 and 29 µm, where the Metal5 landing of the rn trunk would short to the Cr bottom plate. The rn and vtn trunks now run at 30 and 31 µm.
- **Fault patch context moved.** With the dead zone added to the tail row, the input-pair fault patch applied only with an offset of 9 lines and a fuzz of 2 (`patch --dry-run -p1`), because the tail row is part of its context. The patch was regenerated against the new script with the same swap, and the run below catches it in LVS.
- **Circuit fault without effect on the drawn core.** Once the whole-SHA benches simulated the extracted core, the planted CMFB fault (a dummy on vctl clocked in phase with its switch) changed only blocks/cmfb.sp. signoff then simulated the unchanged layout, extracted without the schematic's net names because LVS no longer matched, and the fold probes found no vector. The fault now patches the layout script too and is rebuilt by `make layout`, as the same slip would reach both. It reads 8.1 mV (tt), 5.2 mV (ss_cold) and 12.4 mV (ff_hot) in cm_held_fast, against 5 mV (`signoff run signoff/laosha.toml --only faults`, commit 957d8e6 with the new patch).
- **Probes of the folding nodes.** The extracted core names a net of a subcircuit instance xota_foldp, the schematic xota.foldp, so no one probe served both. ota_core now names foldp and foldn at its own level, and the benches probe v(xdut.xcore.foldp) on either netlist.
- **Replica hold in the CMFB switch row.** XMpark (Mpark in the script) is placed at the right end of row N4, where its gate joins the enb track of the power-down switches and its vbcm strip the vbcm track. replica gets a track in N4 at the height of vctl, whose track ends at x = 0, and its trunk at x = 7 µm now runs down from row P4 to N4. The device has no mirror partner, because replica is a single net and its capacitance does not enter a matched pair. The outline stays 63.6 µm by 181.3 µm (11,529 µm²), and LVS matches 60 devices and 21 ports (`signoff run signoff/ota_core.toml`, commit c8d3c2e). `make rules` gives an LU.b distance of 9.202 µm, as before. Each fault patch of the layout script was moved down one line with the row.

The extracted core (`signoff run signoff/ota_core.toml`, commit 2132e6e) gives:

| Corner | Open-loop gain (dB) | Loop unity gain (MHz) | Phase margin (deg) | CM phase margin (deg) |
|---|---|---|---|---|
| tt | 80.1 | 11.4 | 86.9 | 90.1 |
| ss_cold | 80.6 | 12.2 | 88.9 | 90.6 |
| ff_hot | 77.7 | 10.1 | 85.8 | 89.9 |

DRC finds no violation and LVS matches 57 devices and 20 ports. The core measures 63.6 µm by 176.0 µm (11192 µm² against the 15000 µm² target). Its wiring adds 56.79 fF to foldp against 55.94 fF to foldn, and 31.55 fF to outp against 31.47 fF to outn. `make rules` gives an LU.b distance of 9.204 µm (10.796 µm margin) and 1.500 µm of space beside wide Metal5, 1.260 µm above the 0.24 µm rule and 0.900 µm above the 0.6 µm rule for lines past 10 µm. No other metal layer has a wide line with a neighbour within 10 µm.

## Bootstrapped switch

- **A device sees 3.607 V at ff_hot.** The bootsw block bench at ff_hot (3.6 V) reads 3.607 V as the largest Vgs, Vgd and Vds, against vdd. In hold the topology puts exactly vdd across six devices (the charge, lift and liftoff PMOS against the switch gate, the shield NMOS gate to drain, the clamp and the start device against the stack and the bottom plate). The input edges in hold couple the switch gate 7 mV below vss through the switch's overlap capacitance, and the p1b edge kicks the bottom plate 5 mV below vss through the reset device, so each of these devices reads a few mV above vdd for about a nanosecond. Three attempts, each a `signoff sim signoff/laosha.toml block_bootsw --corner ff_hot` run on the schematic on 2026-12-25:
  1. The discharge path ended in an NMOS diode, to rest the gate above vss. The diode starved the discharge, the gate still stood at 1.56 V 300 ns into hold, and the supply current rose to 18 µA. Dropped.
  2. Wider hold-down devices. A 2 µm shield gave 3.606 V. A 4 µm shield with a 2 µm clamp gave 3.604 V and 18 % more supply current, because the larger devices couple the p1b edge in more strongly. Dropped for the cost.
  3. A half-size dummy on the bottom plate, gated by p1, to cancel the reset's injection. No change (3.607 V), because the gate dip sets the figure.

  Any undershoot of a node held at vss reads above vdd here, so a strict bound needs those nodes to rest above vss by more than the coupling, which takes a static bias current. The first cut is kept and the figure stays listed in signoff/pending with its best value, 3.604 V.

## Device voltages

- **Stress line crossed in the whole SHA.** The stress bench reads every MOS terminal node of the SHA and judges the largest voltage across two terminals against the corner's vdd. After the delay cells of clkgen were mended (Clock generator), the CI run of commit 63ba694 reads 3.480 V (tt), 3.216 V (ss_cold) and 3.726 V (ff_hot), each across the bias's tail-sink cascode just after en rises, when its source node is kicked about 0.12 V below vss. Every clkgen device stays within 99 mV of vdd, the worst on the PMOS of the p2e NAND. The bootstrapped switches read 3.647 V at ff_hot in the whole SHA, against 3.607 V in their block bench, because the clock lines that drive them overshoot too. The mends so far are the CMFB preset to vbcm with the SAR's capacitors clamped (first hold after enable within 5 mV of vcm instead of 44 mV over vdd at ff_hot), the RC delay cells, and the p2e NAND with rdy on top of its stack, which took its stack node off vss (3.562 V at tt before, `signoff sim signoff/laosha.toml stress`, schematic). The bias's enable step is mended in the next entry, and both stress rows stay in signoff/pending.
- **Bias cascodes across more than vdd at enable.** The sinks of the tail and stack branches of the bias had their gates on ref_gate, so they stayed on in power-down and held their drains at vss, under cascodes whose drains (vbp and vbpc) were clamped to vdd. When en rises, vbn and vbnc take their charge from ref_gate and ref_top, which fall by 0.32 V and 0.61 V within 2 ns at tt. A sink in triode has half of its channel capacitance on its drain, so both drains followed the gate to 0.167 V below vss, and the tail cascode read 3.480 V (`signoff sim signoff/laosha.toml stress --corner tt --samples 0` on commit 350f025, extracted core). The same edge lifted en_b 12 mV over vdd through the inverter's gate-drain capacitance, and the clamp gates lifted vbp 14 mV and vbcm 6 mV over vdd. The CMFB nodes tied to vbcm carried this into the core (3.311 V on the NMOS of the vbcm refresh switch). The fix is in bias alone:
  - Both bias sinks have their gates on vbn and both cascodes theirs on ref_top. The sinks are off in power-down and the cascodes hold the sink drains near 0.69 V (tt), and the dip of ref_top at enable leaves them above 0.6 V. Neither pass switch carries DC, so the operating point does not change.
  - The PMOS clamps of vbp, vbpc and vbcm take en through 200 kΩ and 0.49 pF. They open about 150 ns after en rises, when the sinks already draw current and pull the three nodes down, and they close after vbn and vbnc are at vss when en falls.
  - en_b is pulled up through an NMOS diode and rests near 2.65 V (tt), so the en edge cannot kick it over vdd.
  - The speed inverter takes speed through 100 kΩ and 200 fF and has a 4 µm NMOS. The speed edge had pulled speed_b 4.3 mV below vss.

  Attempts, each by `signoff sim signoff/laosha.toml stress --corner tt --samples 0` on a working copy of commit 350f025 (extracted core, bias on the schematic), with the largest voltage on a bias device:
  1. Sinks on vbn, cascodes on ref_top, the clamp RC at 100 ns and the en_b diode. 3.3044 V on the speed inverter at the speed change and 3.3012 V from speed_b at enable. No node of the tail or stack branch left the rails.
  2. The clamp RC at 30 ns. vbp rose 3.9 mV over vdd as its clamp opened, because the tail branch did not yet draw current, and the bias settled no faster. Dropped.
  3. The first attempt with 4 µm clamps and the speed inverter behind its RC, kept (commit 8f9edde). 3.30028 V at tt, 3.00041 V at ss_cold and 3.60027 V at ff_hot, the last two by the same command with `--corner ss_cold` and `--corner ff_hot`.
  4. 8 µm clamps and 200 fF on speed_b. 3.00041 V at ss_cold, now from vbpc as its wider clamp opened. Dropped.

  The bias now stays within 0.41 mV of vdd at every corner. What is left is speed_b, which ref_gate pulls 0.27 mV below vss at enable through the extra-unit switch, the clock edges that reach vbp and vbcm through the core in power-down (0.2 mV), and about 0.03 mV where the en edge lifts the internal vdd over the corner's supply through its 1 Ω while a control pin stays at the rail. The cost is settling. block_bias gives t_settle_all_ns_fast of 971 ns (tt), 986 ns (ss_cold) and 988 ns (ff_hot) against the 1000 ns row, where commit 350f025 gave 928 ns and 937 ns at ss_cold and ff_hot, because the bias sinks now charge from iref together with the OTA sinks (`signoff sim signoff/laosha.toml block_bias --corner tt,ss_cold,ff_hot --samples 0`, schematic).
- **Replica drain of vbcm below vss at ss_cold.** With the bias mended, stress at ss_cold reads 3.147 V across the replica top source in ota_core, 0.93 µs after enable. The node replica, between that top source (XMtr) and its cascode (XMcr), floats near vss in power-down, where the bias holds vbcm and vbpc at vdd and both devices are off. vbcm then pulls it to -0.147 V as it falls, before the replica conducts. The bias of commit 350f025 gives the same 3.147 V (`signoff sim signoff/laosha.toml stress --corner ss_cold --samples 0`, extracted core), where the tail cascode's 3.216 V had hidden it. On commit 8f9edde the stress margins are -86.3 mV at tt and -98.7 mV at ff_hot, both set by the p2 driver in clkgen, and -147.3 mV at ss_cold, set by this replica. The bootstrapped switches read 3.360 V, 3.062 V and 3.648 V.

  Fix: XMpark, a 0.5/0.5 µm NMOS from vbcm to replica with its gate on enb (commit c8d3c2e). In power-down it holds replica a threshold below vdd, at 2.18 V (ss_cold) and 2.60 V (tt). At ff_hot the node already rests at vdd. After enable the node falls no lower than 2.00 V at ss_cold. In operation its gate is at vss, 2.18 V or more below both its other terminals, so it carries no current. At the ends of the clock phases at ss_cold, vbcm, replica and vctl agree with the run before within 5 µV from 2.3 µs after en rises on, and vbcm differs by up to 1.1 mV while the bias settles before that. The drain is on vbcm rather than vdd because enb dips 11 mV (ss_cold) to 20 mV (ff_hot) below vss at clock edges, and a drain on vdd would have added that dip to vdd. On vbcm the device reads 0.6 to 0.7 mV over vdd at en rising, where vbcm is kicked up to 0.5 mV over vdd and enb 0.2 to 0.4 mV below vss. The same kick puts the bias's vbcm clamp 0.4 mV over vdd.

  `signoff sim signoff/laosha.toml stress --corner C --samples 0` on commit c8d3c2e (extracted core) gives:

  | Corner | margin_mv | Worst device | ota_core alone (mV) | Worst ota_core device |
  |---|---|---|---|---|
  | ss_cold | -68.9 | clkgen p2 driver PMOS, 26.01 µs | -61.8 | XMop, gate-source, 28.00 µs |
  | tt | -86.3 | clkgen p2 driver PMOS, 18.01 µs | -54.8 | XMop, gate-source, 28.00 µs |
  | ff_hot | -98.7 | clkgen p2 driver PMOS, 10.01 µs | -42.6 | XMop, gate-source, 26.12 µs |

  The bootstrapped switches read -61.8 mV, -60.0 mV and -47.7 mV. The core's figure was there before the fix, behind the replica's (3.062 V on XMop in the ss_cold run of commit ec715ba). It comes from the slew enhancer. As en falls, drivep and driven are pulled 41 to 52 mV below vss and stay there in power-down, with their NMOS off, while the sense nodes rise up to 14 mV over vdd. At the start of a hold a sense node is kicked up to 34 mV over vdd (ss_cold), which reads across the sense device (XMsp2, XMsn2). The power-down switches XMzp and XMzn read 3.025 V at en falling, when enb rises 22 mV over vdd. None of these has been mended. settle_fast at tt and settle_slow at ss_cold (`signoff sim signoff/laosha.toml BENCH --corner C --samples 0`, extracted core) give:

  | Bench | Commit | err_mv | cm_held_mv | idd_ua |
  |---|---|---|---|---|
  | settle_fast, tt | ec715ba | 0.0264 | 1.839 | 48.484 |
  | settle_fast, tt | c8d3c2e | 0.0267 | 1.903 | 48.476 |
  | settle_slow, ss_cold | ec715ba | 0.1411 | 0.740 | 6.153 |
  | settle_slow, ss_cold | c8d3c2e | 0.1411 | 0.754 | 6.153 |

  settle_fast judges holds that still settle from enable (Common-mode feedback), which is where the 0.06 mV of cm_held_mv comes from.
- **Clock lines pulled below vss while low.** With the bias and the replica mended, stress reads -86.3 mV at tt and -98.7 mV at ff_hot, both on the PMOS of the p2 driver, whose 1 µm NMOS lets the flip switches' gate overlap pull the low p2 line below vss (`signoff sim signoff/laosha.toml stress --corner C --samples 0` on commit c8d3c2e, extracted core). Attempts, by the same command on a working copy of that commit:
  1. p2 driver NMOS 3 µm. -54.7 mV at tt and -61.8 mV at ss_cold, both now on the enhancer's drive PMOS in ota_core in power-down, and -57.7 mV at ff_hot, on the p1e driver at en falling, where p1e is pulled 58 mV below vss.
  2. p1e driver PMOS 5 µm as well. -57.4 mV at ff_hot, because p1e leaves the rail below vss, not above vdd. Dropped.
  3. p1e driver NMOS 3 µm instead. -51.5 mV at ff_hot, now on the NMOS of the p2 delay cell (3.652 V from gate to drain, 3.5 µs) and the p2e NAND (3.649 V). Kept with the first.

  The gap rows of block_clkgen read 3.02 ns (p2e falling to p2 falling, ff_hot) to 6.36 ns at every corner (`signoff sim signoff/laosha.toml block_clkgen --corner C --samples 0`, schematic, same working copy). What sets the margin now is spread over the enhancer of ota_core in power-down (drivep and driven 41 to 52 mV below vss after en falls), the bootstrapped switches (46 to 62 mV over vdd) and the clkgen edges above.

## Whole SHA

- **No operating point.** The bootstrap capacitor's top plate in sample and the CMFB capacitors have no DC path, and the full SHA did not converge from any preset that started in hold. Fix: every bench starts with en low, the state the circuit presets itself (clkgen at rest in p1, outputs and vctl at vcm), enables at 0.2 µs, and the simulator gives every node 1 TΩ to ground (rshunt). The settling, tone and offset benches measure from the third period after enable.
- **Loop operating point taken before the CM had settled.** The loop benches first took their operating point at the end of p1 three periods after enable. At ff_hot the switched-capacitor CMFB had then brought the output common mode only part of the way from its preset, and it still stood 0.42 V high, so the .ac run linearised a state the circuit never holds (`signoff sim signoff/laosha.toml loop_fast --corner ff_hot`, schematic). Fix: the operating point is taken at the end of p1 twelve periods after enable, where the CM rows are judged too. Once the CMFB was preset to vbcm until rdy (Common-mode feedback), five periods gave the same gain, margins and crossover as twelve to the printed digit at ff_hot in both modes, and the sampled CM within 0.1 mV, with 40.6 s of CPU against 87.7 s at 1 MS/s and 78 s against 170 s at 125 kS/s (`signoff sim signoff/laosha.toml loop_fast --corner ff_hot --samples 0 --at stop=5.45u`, and the same with stop=12.45u, and loop_slow with stop=43.6u and 99.6u, run side by side on commit 350f025, extracted core). The loop benches now stop five periods after enable.
- **Loop benches railed.** The loop benches break the loop with 1 TΩ resistors that hold the operating point of the end of p1 for the .ac run. With rshunt at 1 TΩ on every node and the junction leakage of the off switches, those resistors no longer set the outputs, which went to a rail, and the gain read some 40 dB low. Fix: 1 GΩ holding resistors; at 1 GΩ and the 1.5 pF loads the hold pole lies near 0.1 Hz, far below the unity-gain frequency.

- **Offset read before the CM had settled.** The offset bench ran 5 µs and measured the last complete hold, the fourth after enable. In `signoff run signoff/laosha.toml` on commit 39e9b0e (schematic), on mismatch sample 3 at tt the held CM there was still 20.3 mV from vcm, above the 20 mV at which offset.py refuses a hold, and it settled to 9.7 mV by the seventh (the bench's deck rerun by hand to 10 µs). Fix: the bench runs 8 µs.

- **Saturation margin of a device that is off.** The first headroom bench took vds - vdss of each output-branch device over the whole hold and read -78 mV at ss_cold for an NMOS cascode. Written out by hand, that cascode was the one whose folding node sat at the clamp, it carried no current and its margin was below zero for about 19 ns (deck of `make headroom` rerun with the currents written out, commit a0ee1e3, schematic). Fix: the bench counts the margin only while a device carries more than 2 % of its rest current (0.1 µA at 1 MS/s, 12.5 nA at 125 kS/s).

## Model

The model bench fits its parameters from three block runs at the corner it is given, on the extracted core: the loop bench in the hold configuration with a noise analysis added (β, loop crossover, held-output noise), and benches/model/slew_fast.sp and slew_slow.sp, which run the core and bias in the SHA's own hold network and SAR load with the clock phases as ideal bench sources, and whose held values also set A0. Unless an entry names its own runs, the attempts below are `signoff sim signoff/laosha.toml model` runs on 2026-12-25, between commits f7d8824 and 7827b44 and so before the vbcm replica change, schematic for bias, bootsw and clkgen and extracted for the core.

- **Slewing currents from the OTA alone do not describe the hold.** The OTA block bench, with the outputs held at 1.5 V by sources, reads about 25 µA of top boost at tt, where the whole SHA carries 15 to 19 µA while it slews (settle_fast deck rerun by hand with the device currents written out, schematic, tt). In the flip-around hold the OTA inputs move with the output, so the tail node climbs at about 9 V/µs and its capacitance takes 1.4 µA of the 4 µA of spare tail current, and the sense device gets less. Fix: the slewing is fitted from the core in its hold network (the slew benches), and expressed as slew rates of the differential output. With ideal bench switches in place of the SHA's hold network the core slewed 8 % faster and started each hold 0.08 V further from its target, so the slew benches use the real hold network and load.
- **Settling time of the model against the transistors, three attempts.** The row holds the model's time to settle within 1 mV within 10 % of the whole SHA's, in both modes at every corner.
  1. The model as first written: plain slewing, then the boosted rate while the error is above the threshold, then a single pole at the loop crossover (τ = 14.0 ns at tt, 79.8 ns at 125 kS/s), with the boosted rate taken at the steepest slope. At tt the model settled in 169 ns against 201 ns (-15.9 %) and in 929 ns against 1105 ns (-15.9 %), and at 125 kS/s its error 480 ns into the hold was 44 % low, because the boost surges as it turns on and the steepest slope overstates it.
  2. The boosted rate as the median over the boosted stretch, and a boost that runs on for a lag t_off past the threshold, fitted to the overshoot of the slew bench (88.6 mV at tt, 1 MS/s). The transistors overshoot because the boost mirrors take time to turn off. At tt: -12.6 % (1 MS/s) and -7.3 % (125 kS/s), slew errors within 1.5 %.
  3. The pole taken from the recovery of the slew bench, the time constant that takes its overshoot peak down to 1 mV in the time seen there: 19.3 ns against the loop's 14.0 ns at tt. After a full-scale slew the transistors settle more slowly than the loop crossover says. We have not traced this. The boost gates, which recover through the dead-zone current (DR19), are the likely cause. At tt: -0.6 % and +0.3 %.

  The third is kept, with two mends for 125 kS/s at ff_hot, where the boost surges to twice its plateau within 60 ns and no plain stretch is longer than 15 ns. There the boosted line is a straight line through the whole boosted stretch and meets the plain one before the hold starts, so the boost counts as on from the start, and the slope is taken every 0.5 ns and smoothed over 2 ns in both modes (it had been smoothed over 16 ns at 125 kS/s). The loop crossover is still fitted and printed (tau_loop_ns). The slew error is read at 60 ns (1 MS/s) and 240 ns (125 kS/s), inside the shortest slew of each mode. 480 ns had fallen within 75 mV of the end of the slew at ff_hot, where a 10 % row reads the last few millivolts.
- **Final value read during the load switch's own edge.** The slew bench read its held values 1 ns before p2 crosses its middle, as settle.py does. With the 2 ns bench edges the load switch is already opening there, and at ff_hot the held values read 1.1 % high. Fix: the model bench reads every final value, on the slew bench, the whole SHA and the model alike, 3 ns before p2 falls. Since p2e was added, it reads them 1 ns before p2e falls, where the SAR samples.
- **Plain rate hidden by the surge.** With the first smoothing window of 16 ns at 125 kS/s, the plain stretch at ss_cold started inside the charge sharing of the first nanoseconds and read a negative rate. Fix: the fit starts 5 ns into the hold plus the 2 ns smoothing window in both modes.
- **Noise analysis ran without data.** The first noise run, appended to the loop deck, stopped with "no data saved for Noise analysis", because the loop deck saves only the vectors its .ac runs need. Fix: `save all` before the noise analysis, which prints the integrated figures of the current plot.
- **Turn-off lag out of reach.** The lag that reproduces the overshoot is solved from the push of the boost against the pole. At 125 kS/s and ff_hot (before the finer slope grid of the third attempt) and with the enhancer fault at ss_cold, the boost fades out well above the target and no lag could reach the overshoot, so the bench stopped. Fix: there the lag is the time from the threshold to the overshoot peak.
- **Relative folder in the SNDR sweep.** The first `make sndr-sweep` stopped in its sweep script, which gave the model a folder relative to the project while the model runs in that folder. Fix: the model runs take absolute folders (commit 185d6f0).
- **Noise of the held output.** The 1 GΩ ties of the loop bench would add their kT/C across the top plates, so the noise analysis makes them silent. The sampled kT/C of both Cs, 2kT/(β·Cs), is added to the .noise figure. The fully-on load and flip switches read 22 µV and 10 µV of channel noise each at tt, where the switch alone would give kT/C of the load, because the closed-loop output resistance of the OTA (about 10 kΩ by estimate) shares that noise and is counted in the OTA's part. Every part of the print is checked for a negative or missing value.

- **The threshold was fitted from the runs it was judged on.** The pole came from the settling time of the same slew run the model was compared with, and a threshold of -0.02 let the boost fire on any step (design review, DR42). Fix: the slew benches add a ladder of nine small steps (start errors 0.12 to 0.76 V, about 25 % apart). The threshold lies halfway between the largest start error without a boost and the smallest with one, the linear pole is fitted on the holds without a boost, and the whole SHA is compared on 0.2 V steps and a pseudo-random sequence that no fit sees. The boost's turn-on is fitted against the start error, because smaller steps turn it on later (20 ns at full scale, 41 ns at a 0.84 V start).
- **Threshold known to about 13 %.** At every corner the threshold fell between the same two rungs (0.40 to 0.51 V at 1 MS/s, 0.24 to 0.32 V at 125 kS/s).
- **Folding-node test called every rung boosted.** The outputs sit at 0 V until p2e connects the SAR load, which kicks the folding nodes in every hold. Fix: a hold counts as boosted when its output passes its final value by more than 1 mV after 20 ns.
- **The error inside the slew on random steps is 6 to 8 % low.** model_random_slew reads -7.50 % (tt), -6.23 % (ss_cold) and -8.09 % (ff_hot) against ±5 % (`signoff sim signoff/laosha.toml model`, schematic, commit eeed3c7). With a fixed turn-on it read -25 % at tt, and the fitted turn-on brought it to -7.5 %. On steps that do not alternate, the start of a boosted hold differs from the share of the last held value by up to 60 mV, and mid-size steps boost at 16 to 20 V/µs against 21 to 24 V/µs at full scale. A fix needs a start model and a boosted rate fitted on boosted ladder steps with a spread of previous values.
- **Compiled model kept old parameters.** The model was compiled only when no binary existed, so a rerun in a kept folder used the old parameters (the SNDR sweep read 53.36 dB for 150 µV of noise where 1500 µV had run, DR43). Fix: every parameter write compiles the model again, and a test builds twice in one folder at 150 µV and 1500 µV and sees the 20 dB change.
- **Operating point with rdy low.** The .ac analysis takes an operating point of its own with en high, and clkgen's two flip-flops settled with rdy low at tt, so the loop deck sat in p1 and read a loop gain below one. Fix: the slave nodes are pulled low at time zero only, in the model bench's loop deck and in benches/loop.inc.

- **Ladder fit stops at ss_cold after the output capacitors.** In the CI run of commit 3a536a2 (extracted core) the model bench stopped at ss_cold with "the hold at 9.511e-06 s does not decay steadily from 20 mV to 1.5 mV", so every model row had no value there. That rung (-0.243 V after a held +0.011 V, 0.24 V of start error) has no boost by the 1 mV rule, since it passes its final value by only 0.80 mV, but the enhancer pushes it late in its settling, and it falls through the band in 8 ns where the 15 ns pole takes 39 ns. Rungs pushed in this way also pulled the pole down at the other corners: at tt the same rung read 8.1 ns against 15.6 ns for the others, and the 0.267 V rung at 125 kS/s read 27.5 ns against 85 ns, so the mean pole was 13.7 ns and 66.2 ns. Fix: a quiet rung counts for the pole only where its error stays within 0.15 in natural log (16 %) of one exponential over the whole band, and the fit stops only when no quiet rung does. Steady rungs stay within 0.001 to 0.11 at every corner and pushed ones are 0.18 to 0.34 off. At ss_cold two of four quiet rungs count at 1 MS/s and one of two at 125 kS/s.
- **Small steps settle sooner than the linear pole says.** With the steady pole alone, model_small_slow read +39.7 % at tt (fit rerun on the waveforms of the CI run of commit 3a536a2) and +18.2 % at ss_cold (`signoff sim signoff/laosha.toml model --corner ss_cold` on commit f949aea, extracted core). The 0.2 V steps start 0.16 to 0.17 V from their target, where the enhancer's sense current already speeds the last millivolts without a visible overshoot. At tt and 125 kS/s the rung at 0.18 V of start error settles in 345 ns, sooner than the one at 0.12 V (435 ns), and the 0.2 V steps take 360 ns. Fix: a quiet rung that settles more than 10 % sooner than the linear pole and dead time predict is sensed. Above the largest start error of the other quiet rungs (err_sense) the model's pole falls linearly to the pole that settles the sensed rung of largest start error in its own time (tau_sense, at err_sensed), and up to err_on it stays there. At tt this gives 41.9 ns from 0.124 V to 0.179 V at 125 kS/s and 10.8 ns from 0.186 V to 0.240 V at 1 MS/s, where the 0.2 V steps stay on the linear pole.
- **Boosted holds that do not alternate.** The start of a boosted hold and its boosted rate were fitted on the alternating full-scale steps alone (see the previous entry on the error inside the slew). The model now starts a boosted hold at share_held times the last held value plus share_target times the new target, fitted by least squares on the full-scale holds and every ladder rung that still slews 15 ns into its hold. The boosted rate grows with the start error e as plain + (boosted - plain)(1 - exp(-(e - err_on)/err_push)), with err_push fitted on the full-scale rate and the boosted rungs whose own slew fit finds the full-scale plain rate within 10 % (0.43 V at 1 MS/s at tt). The first four attempts below are fits rerun on the waveforms of the CI run of commit 3a536a2 (extracted core), with the model bench's own comparison, and give model_random_slew at tt and ff_hot:
  1. One start for every hold, boosted or not, fitted on every rung that still slews. +3.2 % and +4.0 %, but the quiet rungs that step in the direction of their held value do not start where these shares place them, so at ff_hot the dead time fitted on them rose from 3.2 ns to 14 ns and model_small_fast read +12.8 %.
  2. Shares fitted on the boosted rungs and full-scale holds only, for boosted holds. +2.9 % and +7.2 %. The boosted rungs of the slew run give a target share of -0.01 at ff_hot, where the whole SHA's boosted holds show about 0.05.
  3. The full-scale share alone, with the growth of the boosted rate. +6.0 % and +6.3 %.
  4. Shares fitted on the ladder rungs alone. +5.3 % and +3.4 %, and model_slew_slow reads +7.8 % at ff_hot.
  5. Kept: shares fitted on the full-scale holds and every slewing rung, used for boosted holds, quiet holds on share_lin as before. +3.1 % at tt (`signoff sim signoff/laosha.toml model --corner tt` on commit 0b7e831) and +5.06 % at ff_hot (the same with `--corner ff_hot` on commit 9277a68), both on the extracted core.
  6. On top of the fifth, the turn-on line fitted through the time at which each hold's own plain and boosted lines meet, as the full-scale turn-on is taken, in place of the onset of its boosted slope (fit rerun on the waveforms of the two runs above). -4.6 % at tt and -5.16 % at ff_hot, with a turn-on slope of 14.4 ns/V against 18.5 ns/V at tt. Not kept.

  The row stays 0.06 % outside its limit at ff_hot. Its worst hold is the step from +0.02 V to +0.86 V, and 30 ns into the hold, before any boost, the model is 28 mV behind the whole SHA there and 25 to 28 mV ahead of it on the steps from +0.85 V and +0.62 V. These are starts, which the shares fitted on the slew run place differently from the whole SHA. At 3 ns into the hold the slew run and the whole SHA agree on the shares (0.57 to 0.59 of the held value and 0.07 to 0.08 of the target), and they part in the next 10 ns, which we have not traced. After the bias change of Device voltages and the clkgen drivers, the row reads +2.9 % at tt, +2.3 % at ss_cold and +5.15 % at ff_hot (`signoff sim signoff/laosha.toml model --corner C --samples 0` on commit 6aa5c79, extracted core).
- **A weak boost never turned off.** With the growth law and the full-scale err_th, the model's SNDR fell to 46.6 dB at tt (fit rerun as above). A hold that started just above err_on pushed at 1.4 V/µs, which the 20.9 ns recovery pole balances 29 mV past the target, short of err_th at -39 mV, so its boost never ended and the held value was off by 29 mV. Fix: err_th scales with the same growth factor as the boosted rate, and the model's testbench holds a step 2 % above ERR_ON to 1 µV.
- **Held value of the random sequence at ss_cold.** Once the fit ran at ss_cold, model_random_held read +0.125 mV against ±0.12 mV (commit f949aea, as above). The model took its closed-loop gain from the loop's .ac gain, 0.99991 at tt, where the slew run holds its inputs at 0.999845 (tt) and 0.999864 (ss_cold), and the whole SHA at ss_cold holds +0.86 V a further 0.07 per mille low. Fix: the slew run also writes its input sources, and the model's A0 is the one that gives the gain of the slew run's held values, by least squares over its holds from the full-scale steps on (a0, with the .ac gain as a0_ac). model_random_held then reads +0.011 mV at tt. We have not traced why the held gain lies below the .ac gain.
- **Small steps at 125 kS/s and ss_cold pass their target.** There the 0.2 V steps start 0.16 V away, above err_on (0.133 V), and pass their target by 2.9 mV, so the model boosts them. Attempts, model_small_slow at ss_cold:
  1. The steady pole alone. +18.2 % (`signoff sim signoff/laosha.toml model --corner ss_cold` on commit f949aea, extracted core).
  2. The sensed pole, the start shares, the growth of the boosted rate and the scaled err_th (fit rerun on the waveforms of that run). +13.9 %. The model passes the target by 4.4 mV and recovers with the full-scale tau_rec of 96 ns.
  3. A recovery pole moved from tau towards tau_rec by the growth factor. +5.9 %, not kept: mid-size boosted steps at 1 MS/s then settled up to 16 % sooner in the model than in the whole SHA (161 ns against 191 ns at ff_hot), while the boosted rungs of the slew run recover with the full-scale pole within 2 % (21.3 ns and 21.0 ns against 20.9 ns at tt).

  The weakly boosted rung nearest the 0.2 V steps (0.17 V) settles in 491 ns against their 452 ns, so a model fitted on the ladder settles them at least 8 % late at this corner. With the kept model the row reads +13.9 % at ss_cold (`signoff sim signoff/laosha.toml model --corner ss_cold` on commit 5b22b89, extracted core), where every other model row is met. On commit 6aa5c79, after the bias change of Device voltages and the clkgen drivers, it reads +14.3 % at ss_cold, +1.4 % at tt and -0.8 % at ff_hot by the same command.
- **CPU of the unseen runs.** The unseen decks compared the 0.2 V steps of the fourth and fifth hold after rdy, and the held CM is within 2 mV of vcm from the second hold at every corner, with the same settling time to 0.1 ns. The decks now compare the second and third holds and run the random sequence two periods earlier, so they stop at 13.1 µs and 40.4 µs instead of 15.1 µs and 56.4 µs. The unseen runs at 1 MS/s and 125 kS/s took 95 s and 51 s of CPU at tt and 118 s and 79 s at ff_hot, against 146 s and 119 s, and 139 s and 111 s, in the CI run of commit 3a536a2. The whole bench took 736 s at tt and 848 s at ff_hot against 955 s and 911 s, and the decks that did not change ran up to 20 % faster than in CI, so about 60 s of each corner is the shorter decks. CPU figures on the shared machine spread widely: two ss_cold runs of the same decks an hour apart took 711 s and 904 s. The slew runs were left as they are, because their first full-scale holds still carry 6 to 13 mV of CM and the boost rows read the same runs.
- **Duplicated ready tie.** Once benches/loop.inc tied clkgen's flip-flops itself, the model bench's own tie repeated the element names and its loop deck stopped at every corner (CI run of commit 63ba694). Fix: the model bench uses the tie of loop.inc alone.

## Planted faults

- **Enhancer fault that no row caught.** The slip must move a figure of the model. A gate of a top boost on the other side's sense node cannot be drawn by the layout script without its gate track running over the other one, which shorts the two sense nodes, so it would not be the same slip in schematic and layout. Top boosts drawn with one finger instead of two moved the fitted boosted rate only from 21.1 to 18.3 V/µs at tt, still above the 18 V/µs of model_boost_fast, and shortened the transistors' settling (190 ns against 201 ns), because the smaller boost overshoots less (`signoff sim signoff/laosha.toml model --corner tt` on a patched copy, extracted core). Kept: both enhancer diodes at 8 µm, which halves every boost ratio and gives 13.1 to 16.6 V/µs.

## Bias

- **Slow enable settling.** With iref fed straight into the reference resistor, the 2 pF of the iref pin sat behind about 200 kΩ and the enable step recovered with a 450 ns time constant, so vbnc and vbpc took 1.15 µs to settle at 1 MS/s. Fix: a common-gate PMOS between the pin and the reference isolates the pin capacitance.
- **Folding node out of range.** The first reference resistor put the folding node at 0.357 V at ss_cold and 25 mV lower at 125 kS/s than at 1 MS/s. Fix: a shorter resistor plus a segment that is shorted at 1 MS/s. The resistors were shortened again when the OTA cascodes grew to 20 µm.
- **Currents 5 % high.** The 20 MΩ across the iref source adds 0.06 to 0.09 µA. Fix: the reference unit is 4 % wider than the mirror units.
- **PMOS resistor ratio.** The resistor that sets the top-source drain must be 10.2 times larger at 125 kS/s, not 8, because the cascode needs 80 mV more source-gate voltage than the top source in weak inversion.
- **Slow boost rate short of its row.** The boosted slew at 125 kS/s read 2.241 V/µs at ss_cold against 2.25 V/µs (Common-mode feedback). Fix: the extra reference units are 6.65 units wide instead of seven, so the slow currents are 1/7.62 of the fast ones rather than an eighth (i_tail_ua of 18.60 µA and 2.440 µA, `signoff sim signoff/laosha.toml block_bias --corner tt --samples 0` on commit 8f9edde).
- **Outputs released out of order at enable.** The bias's own sinks pulled their drains below vss under the clamped PMOS outputs. The order in which the outputs are now released is given under Device voltages.
- **Bias settling over its row with a high-impedance iref source.** With 200 MΩ across the iref source instead of the bench's 20 MΩ, 3.5 % less current reaches the pin, and the bias settles within 1 % in 1007 ns at ss_cold and 1022 ns at ff_hot against the 1000 ns of bias_settle_fast (`make iref-source` on commit 02fa95f, schematic). Before its own sinks moved to vbn (Device voltages) the same run gave 949 ns and 972 ns. Not mended yet. The row stands in signoff/pending under the crossings.

Unless an entry names its run, the figures of this section come from the block benches of the first cut, on the schematic: `signoff sim signoff/laosha.toml block_bias` for currents and settling, and `block_ota` for the folding-node voltage, at tt unless a corner is named.
