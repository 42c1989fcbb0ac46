Design review
=============

This table lists every fault found in the Laosha plan and design, with its severity, its fix and the run that covers it. DR1 to DR19 come from three independent readings of the plan before any design work, each given only the specification and the plan. DR20 comes from a second reading, in which nothing was simulated. DR21 to DR25 come from a reading of the plan as amended after the first cut, and DR26 to DR33 from the review of the first cut, whose figures are from its CI run on commit 22af3e6. DR34 to DR37 come from building the model, the sweeps and the crossings, and DR38 to DR47 from the review of the signed-off design of commit 0d9e5de.

Unless a row names another run, results are from ``signoff run signoff/laosha.toml`` on commit 957d8e6 on 2026-12-25, at tt, ss_cold and ff_hot. The whole-SHA benches simulate the extracted OTA core with the other blocks as schematics, and the block benches the schematic. DR34 to DR37 and the covers of DR13 and the enhancer fault come from the model, the sweeps and the results run of commit b624c0b, after the vbcm replica change of DR37.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR1
     - The boost followed the folding-node excursion, so it was as large at 125 kS/s as at 1 MS/s. The slow mode overshoots, fires the other side and rings through the hold.
     - serious
     - A diode clamp on each folding node takes the spare tail current (tail minus sink) and holds the node near 0.6 to 1.1 V while the stage slews. The boosts mirror the sense device, so the ceiling is a multiple of the spare current and scales 8:1 with the bias.
     - settle_slow: one boost turn-on per step at every corner, 0.0035 mV at worst (ss_cold), overshoot 30 to 37 mV per side. settle_slow_mismatch: 0.0038 mV on the worst of 60 samples (tt and ss_cold). Step-size sweep (Sweeps, Settling against step size, ``make step-sweep`` on commit 5859935): the enhancer stays off after a 0.1 V step and turns on once per hold from 0.2 V (ss_cold) or 0.5 V (ff_hot), never twice, and the error grows with the step, so the full-scale rows cover the smaller steps.
   * - DR2
     - The boost peaked at the end of the slew and was still on during linear settling. Overshoot of 0.14 V per side at ss_cold fired the other side.
     - serious
     - The clamp of DR1 limits the folding node, so the sense device turns off once the node falls back to its rest level.
     - settle_fast and settle_slow: one turn-on per step at every corner. Overshoot per side 71 to 81 mV at 1 MS/s and 30 to 37 mV at 125 kS/s, above the 20 mV line of the budget, while the error is 0.016 mV and 0.0035 mV at worst. The headroom benches show that no conducting device of the output branch leaves saturation meanwhile (DR29). Step-size sweep (``make step-sweep`` on commit 5859935): the overshoot does not shrink with the step. It peaks at a 1.0 V step at 1 MS/s (103.9 mV at ff_hot) and at 0.5 V at 125 kS/s and ff_hot (63.8 mV), where the settling time grows from 480 ns to 898 ns, still far inside 3.5 µs.
   * - DR3
     - The enhancer's budget lines did not describe the enhancer (no ceiling, no scaling, 2.5 times spread over corners).
     - serious
     - Ceiling from the bias as in DR1. The settling budget has separate lines for turn-on, slew at the ceiling and turn-off.
     - OTA block bench: boost PMOS at the ceiling 17.1 to 30.8 µA at 1 MS/s and 1.31 to 5.70 µA at 125 kS/s over 30 samples at each corner. Slewing currents at tt 29.1 µA up and 30.5 µA down at 1 MS/s (``signoff sim signoff/laosha.toml block_ota``, schematic).
   * - DR4
     - Linear settling was budgeted at -40 °C, but gm/Id is lowest at ff_hot.
     - minor
     - Input pair near L = 0.5 µm and 30 µm² per device, τ taken at ff_hot.
     - settle_fast at ff_hot: 0.011 mV, settled to 1 mV 204 ns after p2 rises.
   * - DR5
     - About 70 whole-SHA transients at 3 min each come close to the CI allowance.
     - minor
     - The CPU time of settle_fast was measured first. Benches start from power-down and measure from the fourth period after enable.
     - CI wall time, recorded in the README. The CI run of commit 02fa95f took 58 min and 395 CPU-minutes against 30 min and 180 CPU-minutes, which is not met (README, Simulation time).
   * - DR6
     - The offset was budgeted at the OTA input, but the held output carries Vos/β.
     - minor
     - Budget at the output. Input pair 30 µm², sinks 56 µm².
     - offset, 30 samples at tt: σ = 2.35 mV against 3 mV.
   * - DR7
     - Small sinks need 0.35 V of drain voltage at ff_hot and leave the sense device too close to its threshold.
     - minor
     - Sinks of 56 µm², the folding node at rest near 0.26 V at ff_hot, and the dead zone of DR21 and DR25.
     - quiescent_boost_fast and quiescent_boost_slow on 30 samples at every corner: 0.057 % and 0.34 % at worst (ff_hot), against 1 %. At the ff_hot_wcs crossing 0.11 % and 0.70 % (Crossings).
   * - DR8
     - The bootstrapped gate sits up to 5.6 V above the substrate, and the discharge device saw 4.6 V.
     - minor
     - Device voltages limited to vdd in Vgs, Vgd and Vds, with a series NMOS (gate at vdd) in the discharge path.
     - bootsw block bench at ff_hot: largest Vgs, Vgd and Vds 3.607 V at vdd = 3.6 V, 7 mV over. Open, see DR28.
   * - DR9
     - Unequal plain slewing currents dip the output CM during each slew.
     - minor
     - CM judged on the held outputs at the end of each hold, and the peak excursion printed.
     - cm_fast and cm_slow: end-of-hold rows met. The CM moves by up to 150 mV (tt) while the stage slews, against 25 mV foreseen. The headroom benches show that the output branch stays in saturation at that peak (DR29).
   * - DR10
     - With en falling during a slew, the high folding node keeps the enhancer on in power-down.
     - minor
     - Both folding nodes are pulled to vss while en is low.
     - enable_fall bench (DR30): supply 0.11 µA and folding nodes at 4.0 mV at worst (ff_hot).
   * - DR11
     - After enable at ss_cold, vctl parked at vdd left Cc far from its final charge, and 12 periods were not enough.
     - minor
     - Outputs and vctl held at vcm in power-down, and Cr of five times Cc (DR23).
     - cm_enable_fast and cm_enable_slow: 1.33 mV and 1.46 mV at worst (ff_hot), against 20 mV.
   * - DR12
     - The OTA input CM moves with the input CM in hold, and the tail runs out of headroom at ss_cold with both inputs at 1.0 V.
     - minor
     - Input CM range stated as vcm ± 0.3 V.
     - Tone at input CM vcm ± 0.3 V at ss_cold (Sweeps, Tone against input common mode, ``make tone-cm-sweep`` on commit 5859935, extracted core): THD -122.0 dBc (1.8 V) and -123.1 dBc (1.2 V), gain error -0.0187 % at both, so the tail keeps its headroom over the range.
   * - DR13
     - Sampled noise is kT/(β·Cs), not kT/Cs, so the noise total was under-budgeted.
     - minor
     - Budget of 185 µV, SNR ≥ 71.5 dB. Only the stretch SNDR row depends on it.
     - Model bench (results run of commit b624c0b): held differential noise 115 to 160 µV rms at 1 MS/s (82 to 120 µV from .noise of the hold configuration, the rest 2kT/(β·Cs)), within the 185 µV budget. Model SNDR over 4096 samples 73.0 dB at worst (ff_hot) against the 70 dB stretch row. ``make sndr-sweep``: noise-limited, 20 dB per decade of amplitude (Sweeps).
   * - DR14
     - A gain of 2000 over the swing allows HD3 near -74 dBc from the OTA alone.
     - minor
     - Gain of at least 5000 over ±1 V differential for the stretch row.
     - tone: THD -122.3 dBc at tt and -118.7 dBc at worst (ff_hot), 64 held samples, no noise. The first cut read -85.8 dBc while its CM stood 55 to 250 mV high (schematic, CI run of commit 129fe82).
   * - DR15
     - Body effect moves the bootstrapped switch's Ron by about 12 % over the swing.
     - minor
     - Ron ≤ 400 Ω and a 60 ps line for Ron·Cs.
     - bootsw block bench: Ron 240 Ω and a Ron·Cs variation of 24 ps at worst (ff_hot).
   * - DR16
     - With a sense-to-boost gain of 1 the enhancer averages about 9 µA.
     - minor
     - A top-boost gain of 8 and a far-sink gain of 2 × 4 after the dead zone.
     - idd_fast: 42.5 µA at tt against 60 µA, 43.6 µA at ff_hot.
   * - DR17
     - A vbcm replica error leaves a static CM error of ΔV/0.8.
     - minor
     - vbcm from a replica of the top source and its cascode at the same drain voltages, the replica 2.5 % narrower to centre the error of the drawn core.
     - cm_static_fast and cm_static_slow: -1.25 mV and +1.40 mV at worst (ff_hot), within ±5 mV. After the vbcm replica change (DR37, results run of commit b624c0b): -1.34 mV and +1.60 mV.
   * - DR18
     - At ss_cold the folding node climbs slowly, so full boost arrives late.
     - minor
     - The spare tail current lifts the node to the clamp. The sense device has the clamp's length.
     - settle_fast at ss_cold: 0.016 mV, settled to 1 mV 205 ns after p2 rises.
   * - DR19
     - Each boost mirror gate discharged through its own diode, so the boost decayed slowly and moved the held output late in the hold.
     - minor
     - The sense devices stop once the clamp releases the folding node, the dead zone takes the sense current first, and the far-sink mirror gate has a pull-down on vbn.
     - Settling rows take the final value at the end of the hold: 0.013 mV at tt.
   * - DR20
     - With the tail equal to the folding sink, the folding node that takes the whole tail has no spare current to reach the sense threshold, so mismatch decides whether the enhancer turns on.
     - serious
     - Tail of 1.25 times the sink, the clamp diode that takes the spare current, and four units in the tail's bias branch.
     - enhancer_on_fast and enhancer_on_slow on 30 samples at every corner: 17.1 µA and 1.31 µA at worst (ss_cold), against 9 µA and 1.3 µA. settle_fast_mismatch and settle_slow_mismatch on 30 samples at tt and ss_cold: every sample turns the enhancer on once per step, 0.081 mV and 0.0038 mV at worst.
   * - DR21
     - The far-sink boost NMOS took its gate straight from the folding node, so no dead zone could be subtracted there. At ff_hot it leaked 0.13 µA, negative conductance across the folding nodes that is not scaled down at 125 kS/s.
     - serious
     - Only the clamp and the sense device sit on a folding node. The far sink is fed from the dead-zoned sense branch through a PMOS output and an NMOS diode with a 0.5 µA pull-down on vbn.
     - loop_fast and loop_slow at ff_hot: 75.7 dB and 80.9 dB, phase margin 85.9° and 84.8°, CM margin 89.9° and 89.2°. quiescent_boost on 30 samples at ff_hot: 0.057 % and 0.34 %. settle_fast at ss_cold: 0.016 mV.
   * - DR22
     - The plan gave tail 14, sinks 14 and top sources 7 µA, so the enhancer would never fire. The built split (18, 14, 5) slews 5 µA up and 9 µA down and pushes the CM during the slew.
     - serious
     - The built currents are those of the plan now. Top boost 8 times and far-sink boost 2 × 4 times the dead-zoned sense current, so both outputs slew within 12 % of each other.
     - OTA block bench: 29.1 µA up and 30.5 µA down at 1 MS/s and 4.4 µA both ways at 125 kS/s at tt, 27.5 µA and 30.8 µA at 1 MS/s at ff_hot. CM peak printed by cm_fast and cm_slow: 150 mV (tt), 139 mV (ss_cold), 135 mV (ff_hot).
   * - DR23
     - A preset of Cc in power-down cannot track, because the bias and vbcm are off there, and the first held CM stood up to 1.54 V from vcm.
     - serious
     - Cr of five times Cc (1 pF), so a CM error shrinks to about a fifth each period.
     - cm_fast and cm_slow print the held CM of each of the first 12 holds: within 20 mV of vcm by the third or fourth hold at every corner. The settle, tone and offset benches measure only holds within 20 mV and print their held CM.
   * - DR24
     - The drawn core's row was its DC gain, which a capacitance-only extraction cannot change, and the core alone has no DC path at its inputs or at vctl.
     - minor
     - The row is the phase margin at 1 MS/s, built as the loop benches with the switches and capacitors as bench parts.
     - core_pm_fast on the extracted core: 86.9° (tt), 88.9° (ss_cold), 85.9° (ff_hot). ``signoff run signoff/ota_core.toml`` on commit 957d8e6: SIGNOFF PASS.
   * - DR25
     - The dead zone scales with the bias and the leak does not. A 10 % dead zone at 125 kS/s and ff_hot was only 1.9 times the 26 nA leak of the first cut.
     - minor
     - The plan asked for a 20 % dead zone with a top ratio of 6. The built enhancer has clamp and sense devices at L = 6 µm, whose leak at ff_hot and 125 kS/s is 5 nA, so a dead zone of tail/45 (56 nA there, 11 times the leak) with ratios of 8 and 2 × 4 keeps the slow boost on at ss_cold on every sample. The design notes record the attempts.
     - quiescent_boost_slow on 30 samples at ff_hot: 0.34 % at worst. enhancer_on_slow at ss_cold: 1.31 µA at worst. settle_fast at ss_cold: 0.016 mV.
   * - DR26
     - The enhancer was on at rest at ff_hot. The sense device leaked 26 nA and the top boost 0.13 µA at a 0.30 V folding node, the loop phase at 10 Hz read -176° (1 MS/s) and -179° (125 kS/s), gain, pm and cm_pm gave no value at ff_hot, and quiescent_boost read 1.85 % and 9.5 %.
     - serious
     - Dead zone on both boost paths and the far-sink feed of DR21, clamp and sense at W/L = 1/3, and the folding node resting lower (reference resistor of 131 kΩ).
     - Every loop row met at ff_hot (DR21). quiescent_boost met at every corner on 30 samples. enhancer_on met on 30 samples at every corner (DR20). settle_fast_mismatch and settle_slow_mismatch at tt and ss_cold (DR20). The dead zone costs no settling time at ss_cold. With its two devices taken out, settle_fast and settle_slow settled to 1 mV after 252 ns and 1422 ns, against 191 ns and 1051 ns with them (single-bench runs at ss_cold on the schematic of commit 2df198f).
   * - DR27
     - The held CM settled to -10 mV (tt) and -17 mV (ff_hot) from vcm, and after enable the first held CM stood 1.07 V (tt) and 1.54 V (ff_hot) high and only halved each period, so the settle, tone and offset benches measured while the CM was 55 to 250 mV high.
     - serious
     - Half-width antiphase dummies on vctl and on the vbcm plates of Cr, PMOS-only switches on vctl, Cr of five times Cc, and the replica of DR17. Benches that do not judge start-up skip holds whose CM is more than 20 mV from vcm, and print the held CM.
     - cm_static_fast and cm_static_slow within ±1.4 mV at every corner, cm_held_fast 2.99 mV at worst. Within 20 mV of vcm by the fourth hold (DR23). The planted fault cmfb_dummy_phase is caught by cm_held_fast.
   * - DR28
     - The bootstrapped switch put 3.607 V across a device at ff_hot, above the 3.6 V supply.
     - minor
     - None kept. Three attempts are recorded in the design notes, the best at 3.604 V.
     - bootsw block bench at ff_hot: largest Vgs 3.607 V, Vgd 3.607 V, Vds 3.607 V. At the ss_cold_hv crossing 3.6075 V (crossings on commit b739b6c). Open, listed in signoff/pending.
   * - DR29
     - Overshoot of 60 and 97 mV per side (tt, ff_hot) against the 20 mV budget line, and the CM moved by up to 161 mV while the stage slewed.
     - minor
     - Shown, not mended: no device of the output branch that carries current leaves saturation at the CM peak.
     - ``make headroom`` at ss_cold, schematic: the sinks, cascodes and top sources keep at least 15.5 mV of saturation margin at 1 MS/s and 120 mV at 125 kS/s while the CM swings from -148 mV to +69 mV. The NMOS cascode whose folding node sits at the clamp is cut off (below 0.1 µA) and drops below its saturation voltage for about 19 ns, which the bench leaves out (its deck rerun by hand with the device currents written out, commit a0ee1e3). After the vbcm replica change (``make headroom`` on commit 0456b8f): at least 19.0 mV and 124 mV, with the CM from -148 mV to +67 mV (1 MS/s).
   * - DR30
     - en falling in the middle of a hold had no bench (DR10).
     - minor
     - The enable_fall bench drops en 20 ns into a slewing hold and reads the supply and the folding nodes in the third microsecond after.
     - enable_fall_idd 0.11 µA (at most 1 µA) and enable_fall_fold 4.0 mV (at most 50 mV) at worst (ff_hot).
   * - DR31
     - The settle benches did not print the settling time.
     - minor
     - settle.py prints t_settle_ns, the time after p2 rises from which the differential error stays within 1 mV, for both step directions. A synthetic case tests it.
     - 1 MS/s: 201 ns (tt), 205 ns (ss_cold), 204 ns (ff_hot) of the 380 ns. 125 kS/s: 1.10 µs, 1.19 µs and 1.10 µs of the 3.5 µs. No row is set on it.
   * - DR32
     - The bias lines to the core carried no wire load.
     - minor
     - 30 fF on each of vbp, vbpc, vbnc, vbn and vbcm at the sha level, an estimate for about 200 µm of Metal2 to the drawn core until the top level is drawn.
     - Every whole-SHA bench includes it.
   * - DR33
     - Small mends: the loop and settle decks came in pairs that differ only in period, speed and stop time, the review table and the README did not say plainly what they are, and ``make tone`` needed packages that only the CI script installed.
     - minor
     - One body per pair (benches/loop.inc and benches/settle.inc). The opening sentences below and in the README. ``make tone`` and ``make check`` install requirements.txt first.
     - Every bench of the signoff run. ``.ci/run`` on a fresh clone, README.

   * - DR34
     - The specification's agreement rows compare settling errors at 380 ns and 3.5 µs, where the transistors read below 0.1 mV, so a model that settles at once meets them.
     - minor
     - Rows of the project's own: the model's time to settle within 1 mV within 10 % of the whole SHA's, and its error 60 ns (1 MS/s) or 240 ns (125 kS/s) into the hold, inside the slew, within 10 %, both modes at every corner.
     - model bench: -1.6 % to +1.0 % and -2.6 % to 0.0 % for the time to settle, -2.7 % to +2.1 % for the slew error. The design notes (Model) record the three attempts of the fit, the first of which read -15.9 %.
   * - DR35
     - Slewing currents taken from the OTA with its outputs held by sources describe the hold badly: in the flip-around hold the OTA inputs move with the output, the tail node climbs and takes part of the spare tail current, and the boost reaches 15 to 19 µA against 25 µA.
     - minor
     - The model's slewing is fitted from the core in the SHA's own hold network with ideal phases (benches/model/slew_fast.sp and slew_slow.sp), as slew rates of the differential output.
     - model bench: boosted rate 18.5 to 22.7 V/µs (1 MS/s) and 2.26 to 3.29 V/µs (125 kS/s), held by model_boost_fast and model_boost_slow against the budget's 18 and 2.25 V/µs.
   * - DR36
     - The step-size sweep shows that the overshoot does not shrink with the step (104 mV after a 1 V step at ff_hot) and that the enhancer turns on from a 0.2 V step.
     - minor
     - None. The error stays below 0.02 mV at every step size, because the full-scale step is the worst case, and the turn-on happens once per hold.
     - ``make step-sweep`` on commit 5859935 (Sweeps).
   * - DR37
     - At the ff_hot_wcs crossing the held CM stood 6.04 mV from vcm in the holds that settle_fast judges, over the project's own 5 mV. Each refresh of Cr pulls vbcm down by most of the CM error of the last sample phase, and the 2 µA replica diode recovers it with about 200 ns, so Cr stores part of the error.
     - minor
     - The vbcm replica branch at twice the current (4 µA at 1 MS/s). Three attempts in the design notes (Common-mode feedback).
     - Crossings on commit b739b6c: 2.1 mV at ff_hot_wcs, 3.1 mV at worst (ff_hot_lv). Results run of commit b624c0b: cm_held_fast 1.00 mV at worst, supply current +2 µA (44.5 µA at tt).
   * - DR38
     - The SAR sampled on p2, the edge that also opened the flip switches. Against the same SAR load on an ideal held source, 18 pseudo-random samples at 1 MS/s gave the SHA a share of +0.91 % gain error and 1.70 mV of residual after a straight line at ff_hot.
     - serious
     - clkgen makes p2e for the SAR, high within the hold and falling at least 2 ns before p2, with p2eb crossing mid-rail together with it. 0.5 pF on each output takes the SAR switch's kick. From en to rdy p2e is high, so the clamps preset the SAR's capacitors as well. The settle, tone, offset and cm benches read the held output 1 ns before p2e falls.
     - sar_view, rows sar_share_residual (at most 0.25 mV) and sar_share_gain (±0.1 %), and clkgen_gap_p2e_p2 (block_clkgen). CI run of commit 02fa95f, extracted core: share 0.086 mV and +0.030 % at tt, 0.028 mV and +0.004 % at ss_cold, 0.143 mV and +0.065 % at ff_hot; p2e falls 3.02 ns or more before p2. Design notes, SAR load and Clock generator, give the attempts.
   * - DR39
     - The held CM was never judged on mismatch. On 30 samples at tt it reached 10.9 mV against the 5 mV static budget. The current mirrors of the bias dominated (σ of 3.4 mV from the tail sink alone), amplified by the low gm/I of the top sources.
     - serious
     - Top sources in weak inversion (40/1 µm), the vbn mirrors at L = 3 µm, and the vbcm replica in ota_core in common centroid with the top sources. A DC run with one gate shifted at a time puts σ at 2.0 mV (tt) and 2.3 mV (ff_hot) against 5.6 mV before.
     - cm_held_fast_mismatch and cm_held_slow_mismatch (at most 10 mV on every sample at every corner). settle_fast on 30 samples (extracted, commit a05c150): σ 1.84 mV (tt), 1.73 mV (ss_cold), 2.05 mV (ff_hot). CI run of commit 02fa95f: 9.72 mV at worst (1 MS/s, ss_cold) and 9.19 mV (125 kS/s, ff_hot). The CI run of commit 63ba694, before the bias and clkgen changes of DR40, read 8.94 mV and 7.46 mV.
   * - DR40
     - Only the bootstrapped switch had a device-voltage check. In the first holds after enable at ff_hot, outp and a Cr plate rose 44 mV over vdd. The stress bench then found clkgen's delay cells 1 V beyond the rails.
     - minor
     - CMFB preset to vbcm until rdy, with the outputs and, through p2e, the SAR's capacitors clamped to vcm. Delay cells from resistors and MIM capacitors in place of long pull-up devices. In bias, the own sinks on vbn and the PMOS clamps released late. A power-down hold on the vbcm replica's drain in ota_core, and 3 µm pull-downs in the p2 and p1e drivers.
     - stress bench, rows stress_margin and stress_margin_all. The CI run of commit 63ba694 read 3.480 V (tt), 3.216 V (ss_cold) and 3.726 V (ff_hot) across the bias's tail-sink cascode as en rises. CI run of commit 02fa95f: 3.355 V (tt), 3.062 V (ss_cold) and 3.652 V (ff_hot), margins -54.7, -61.8 and -51.5 mV, on the enhancer's drive PMOS in power-down and clkgen's p2 delay cell, with the bias within 0.4 mV of vdd; the bootstrapped switches 3.362, 3.065 and 3.650 V. Both rows stay in signoff/pending (design notes, Device voltages).
   * - DR41
     - The settling rows read the error at one instant, so a 5 mV ringing that passes through zero at 380 ns read 0.8 mV.
     - serious
     - settle.py takes the largest error from the window to p2e falling. Rows on the settling time (380 ns and 3.5 µs) and on boost turn-ons (one per hold), and the settle mismatch rows at ff_hot too.
     - settle_time_fast, settle_time_slow, boost_turnons_fast, boost_turnons_slow and the mismatch rows; the ringing case settle_ringing.txt in the tests. CI run of commit 02fa95f: 239 ns and 1500 ns at worst over every corner and sample, one turn-on in every run, error at most 0.158 mV.
   * - DR42
     - The model's pole came from the settling time of the run it was compared with, and its threshold let the boost fire on any step.
     - serious
     - The threshold and linear pole are fitted from a ladder of nine small steps in the slew benches. New rows compare model and transistors, signed, on 0.2 V steps in both modes and on a pseudo-random sequence. The t_settle rows are relabelled as a check of the slew run against the whole SHA.
     - model bench, rows model_small_fast, model_small_slow, model_random_held and model_random_slew. CI run of commit 02fa95f: every model row met at every corner except model_small_slow, +14.3 % at ss_cold against ±10 %, and model_random_slew, +5.15 % at ff_hot against ±5 %. Both stay in signoff/pending with three and six attempts (design notes, Model).
   * - DR43
     - The model was compiled only when no binary existed, so a rerun in a kept folder used old parameters.
     - serious
     - Every parameter write compiles the model again.
     - tests/test_model.py builds twice in one folder at 150 µV and 1500 µV of noise and sees the change.
   * - DR44
     - The tone cases had no CM error, and tone.py accepted cycle counts that share a factor with the record.
     - minor
     - A case with 25 mV of CM error in hold only, refused at 20 mV. Cycle counts that share a factor with the record are refused.
     - tests of tone.py.
   * - DR45
     - The top-plate PMOS was said to cancel the NMOS's charge, though it opens first, and model_slew_slow's description gave 480 ns where the code reads 240 ns.
     - minor
     - Both corrected in blocks/sha.sp and signoff/laosha.toml.
     - read back against the circuit and meas/model.py.
   * - DR46
     - The datasheet gave the offset's σ only, and 1.33 mV where the review table gave 2.35 mV.
     - minor
     - The datasheet gives mean and σ over the 30 samples at tt, with what the nominal run shows about the mean.
     - offset bench, CI run of commit 02fa95f: mean +0.36 mV (1.3 standard errors), σ 1.57 mV. The CI run of commit 63ba694 gave -0.29 mV and 1.89 mV. The nominal offset of the extracted core is 0.0005 mV (commit 0d9e5de).
   * - DR47
     - The bias was tuned to the bench's 20 MΩ iref source.
     - minor
     - ``make iref-source`` runs the bias, the OTA and settle_fast at 2 MΩ and 200 MΩ.
     - doc/crossings.md, iref source, ``make iref-source`` on commit 02fa95f: at 200 MΩ the bias settles in 1007 ns (ss_cold) and 1022 ns (ff_hot) against the 1000 ns of bias_settle_fast, since its own sinks moved to vbn for DR40, and this stands in signoff/pending; every other row holds. At 2 MΩ the source puts 2.6 to 2.9 µA into the pin and the supply current reads up to 64.8 µA against 60 µA.

Planted faults
--------------

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. The fault in the enhancer moves a figure of the model, the boosted slew rate that the model bench fits from the core.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Fault
     - Slip
     - Caught by
   * - cmfb_dummy_phase
     - One of the two dummies on vctl is clocked by p1eb, in phase with the switch it should cancel, in the schematic and in the layout script.
     - cm_held_fast (settle_fast) in ``signoff run signoff/laosha.toml``
   * - clkgen_feedback_phase
     - The break-before-make feedback of clkgen is taken from the wrong phase.
     - clkgen_gap_p1_p2 (block_clkgen) in ``signoff run signoff/laosha.toml``
   * - input_pair_crossed
     - The cross-connection of the common-centroid input pair is swapped in the layout script.
     - LVS in ``signoff run signoff/ota_core.toml``
   * - enhancer_diode_width
     - Both PMOS diodes of the enhancer are drawn 8 µm wide, the width of the far-sink feed beside them, in the schematic and in the layout script, which halves every boost mirror ratio. The transistors still settle within their rows (217 ns to 1 mV at tt).
     - model_boost_fast: the boosted rate that the model fits fell to 13.1 to 16.6 V/µs against 18 V/µs in ``signoff run signoff/laosha.toml`` on commit b624c0b. It is now read from the model_slew bench, which runs the model's slew decks alone, so the fault reruns those and not the whole model bench
