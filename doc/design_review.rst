Design review
=============

The Laosha design review says that the plan was read before any design work in three independent readings, each given only the specification and the plan, and fixed as listed below. DR1 to DR19 come from that review. DR20 comes from a second reading of the plan and the specification, in which nothing was simulated.

Results name the run that made them. "tt" figures are from the schematic, by ``signoff sim signoff/laosha.toml BENCH --corner tt`` on 2026-12-25, and figures at ss_cold and ff_hot come from the same command with that corner on the same day. The slow and fast corners are run by ``signoff run`` in CI, and the rows not yet met there stand in signoff/pending. A cover marked "not built yet" comes with a later step and stands in signoff/pending too.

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
     - A diode clamp on each folding node takes the spare tail current (tail minus sink) and holds the node near 0.6 to 0.75 V while the stage slews. Every enhancer device copies the clamp by area, so the ceiling is five times the spare current and scales 8:1 with the bias.
     - settle_slow with overshoot and boost turn-ons per hold: at tt 0.020 mV, one turn-on per step, 38 mV overshoot per side. On 30 mismatch samples at tt, in the CI run of commit 129fe82, the worst error is 0.026 mV and the largest overshoot 69 mV. Step-size sweep: not built yet.
   * - DR2
     - The boost peaked at the end of the slew and was still on during linear settling. Overshoot of 0.14 V per side at ss_cold fired the other side.
     - serious
     - The clamp of DR1 limits the folding node, so the sense device turns off once the node falls back to its rest level.
     - settle_fast and settle_slow: at tt one turn-on per step at both speeds. The overshoot per side is 60 mV at 1 MS/s and 38 mV at 125 kS/s (97 mV and 68 mV at ff_hot, in the CI run of commit 129fe82), above the 20 mV line of the budget, while settling is met (0.081 mV and 0.020 mV). Still open for the overshoot line. Step-size sweep: not built yet.
   * - DR3
     - The enhancer's budget lines did not describe the enhancer (no ceiling, no scaling, 2.5 times spread over corners).
     - serious
     - Ceiling from the bias as in DR1. The settling budget has separate lines for turn-on, slew at the ceiling and turn-off.
     - OTA block bench at tt: boost PMOS 18.4 µA at 1 MS/s and 2.9 µA at 125 kS/s at the ceiling; slewing currents 23.2 µA up and 23.7 µA down. settle_fast at ss_cold and ff_hot in CI.
   * - DR4
     - Linear settling was budgeted at -40 °C, but gm/Id is lowest at ff_hot.
     - minor
     - Input pair near L = 0.5 µm and 30 µm² per device, τ taken at ff_hot.
     - settle_fast at ff_hot in CI.
   * - DR5
     - About 70 whole-SHA transients at 3 min each come close to the CI allowance.
     - minor
     - The CPU time of settle_fast was measured first: 15 s at tt. Benches start from power-down and measure from the third period after enable.
     - CI wall time, recorded in the README.
   * - DR6
     - The offset was budgeted at the OTA input, but the held output carries Vos/β.
     - minor
     - Budget at the output. Input pair 30 µm², sinks 56 µm².
     - offset row, 30 samples at tt: σ = 2.31 mV in the CI run of commit 129fe82.
   * - DR7
     - Small sinks need 0.35 V of drain voltage at ff_hot and leave the sense device too close to its threshold.
     - minor
     - Sinks of 56 µm².
     - Rows quiescent_boost_fast and quiescent_boost_slow (OTA block bench, at most 1 % of the sink). At tt the folding node rests at 0.314 V and 0.301 V and the quiescent boost is 0.014 % and 0.075 %. At ff_hot, on 30 mismatch samples, the node rests at 0.29 to 0.31 V and 0.27 to 0.29 V, and the quiescent boost is 1.5 to 2.2 % at 1 MS/s and 7.7 to 12 % at 125 kS/s, so the fix does not hold there. The rest current also makes the open-loop gain change sign at ff_hot (see the design notes). Still open, and listed in signoff/pending.
   * - DR8
     - The bootstrapped gate sits up to 5.6 V above the substrate, and the discharge device saw 4.6 V.
     - minor
     - Device voltages limited to vdd in Vgs, Vgd and Vds, with a series NMOS (gate at vdd) in the discharge path.
     - bootsw block bench at ff_hot: largest Vgs, Vgd and Vds 3.607 V at vdd = 3.6 V, 7 mV over. Still open.
   * - DR9
     - Unequal plain slewing currents dip the output CM during each slew.
     - minor
     - CM judged on the held outputs at the end of each hold, and the peak excursion printed.
     - cm_fast and cm_slow at tt: end-of-hold rows met; the peak CM excursion during slewing is 161 mV, far above the 25 mV foreseen. Still open.
   * - DR10
     - With en falling during a slew, the high folding node keeps the enhancer on in power-down.
     - minor
     - Both folding nodes are pulled to vss while en is low.
     - A cm bench case with en falling in a hold: not built yet.
   * - DR11
     - After enable at ss_cold, vctl parked at vdd left Cc far from its final charge, and 12 periods were not enough.
     - minor
     - Outputs and vctl held at vcm in power-down, Cr = Cc.
     - cm_enable_fast and cm_enable_slow: 9.8 mV and 10.8 mV at tt, 4.6 mV and 5.9 mV at ss_cold, 17.5 mV and 16.2 mV at ff_hot.
   * - DR12
     - The OTA input CM moves with the input CM in hold, and the tail runs out of headroom at ss_cold with both inputs at 1.0 V.
     - minor
     - Input CM range stated as vcm ± 0.3 V.
     - Tone at input CM vcm ± 0.3 V in the sweep: not built yet.
   * - DR13
     - Sampled noise is kT/(β·Cs), not kT/Cs, so the noise total was under-budgeted.
     - minor
     - Budget of 185 µV, SNR ≥ 71.5 dB. Only the stretch SNDR row depends on it.
     - Model bench with noise from .noise: not built yet.
   * - DR14
     - A gain of 2000 over the swing allows HD3 near -74 dBc from the OTA alone.
     - minor
     - Gain of at least 5000 over ±1 V differential for the stretch row.
     - tone: THD -85.8 dBc at tt.
   * - DR15
     - Body effect moves the bootstrapped switch's Ron by about 12 % over the swing.
     - minor
     - Ron ≤ 400 Ω and a 60 ps line for Ron·Cs.
     - bootsw block bench at ff_hot: Ron 216 to 240 Ω, Ron·Cs varies by 24 ps. tone rows.
   * - DR16
     - With a sense-to-boost gain of 1 the enhancer averages about 9 µA.
     - minor
     - The gain is 5 (boost PMOS five sense units). With the ceiling from the spare tail current this keeps the enhancer inside its supply budget.
     - idd_fast: 41.6 µA at tt in all, against 42 µA budgeted, after four units went into the tail's bias branch (DR20).
   * - DR17
     - A vbcm replica error leaves a static CM error of ΔV/0.8.
     - minor
     - vbcm from a replica of the top source and its cascode at the same drain voltages.
     - cm rows: the end-of-hold CM error is 9 to 11 mV at tt, above the 5 mV static budget and within the 20 mV rows. Still open for the budget.
   * - DR18
     - At ss_cold the folding node climbs slowly, so full boost arrives late.
     - minor
     - The spare tail current lifts the node to the clamp; the sense device has the clamp's density.
     - settle_fast at ss_cold in CI.
   * - DR19
     - Each boost mirror gate discharged through its own diode, so the boost decayed slowly and moved the held output late in the hold.
     - minor
     - None in the first cut: the sense devices stop once the clamp releases the folding node, and the mirror diodes then discharge their gates.
     - Settling rows take the final value at the end of the hold: 0.081 mV at tt.
   * - DR20
     - With the tail equal to the folding sink, the folding node that takes the whole tail has no spare current to reach the sense threshold, so mismatch decides whether the enhancer turns on.
     - serious
     - Tail of 1.25 times the sink, and the clamp diode that takes the spare current.
     - Rows enhancer_on_fast and enhancer_on_slow: boost at the ceiling on 30 mismatch samples of the OTA block bench. With one unit in the tail's bias branch the worst samples were 10.9 µA at 1 MS/s and 0.53 µA at 125 kS/s, against 9 µA and 1.3 µA, because the tail spread by 6.5 % (σ) at 125 kS/s. With four units the worst samples are 14.9 µA and 1.78 µA at tt. Rows settle_fast_mismatch and settle_slow_mismatch run the settling benches on the same 30 samples at tt: every sample turns the enhancer on once per step, and the worst errors are 0.101 mV and 0.026 mV in the CI run of commit 129fe82. A single-bench run at ss_cold meets enhancer_on_fast (13.6 µA at worst) and misses enhancer_on_slow on one sample of 30 (1.29 µA), which is listed in signoff/pending.
