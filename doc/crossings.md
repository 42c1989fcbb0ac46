# Crossings

The sign-off corners are tt, ss_cold (ss, -40 °C, 3.0 V, wcs passives) and ff_hot (ff, 125 °C, 3.6 V, bcs passives). The specification's ranges also allow the crossings below, so each block's shortest bench was run there once, outside CI:

    make crossings

This runs `signoff sim sweeps/crossings.toml` with the benches block_ota, block_bias, block_bootsw, block_clkgen, settle_fast and loop_fast. For the figures below its command was run with `-j 3` and `--out build/crossings` added, in 4 min of wall time. The corners live in sweeps/crossings.toml, so `signoff run` never takes them. The figures below are from commit b739b6c on 2026-12-25, after the vbcm replica branch was doubled (design notes, Common-mode feedback). The whole-SHA benches (settle_fast, loop_fast) ran on the extracted core with the other blocks as schematics, and the block benches on the schematic. No mismatch samples were run.

| Corner | Devices | Temperature | vdd | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | -40 °C | 3.6 V | wcs |
| ss_hot_lv | ss | 125 °C | 3.0 V | wcs |
| ff_hot_lv | ff | 125 °C | 3.0 V | bcs |
| ff_cold_hv | ff | -40 °C | 3.6 V | bcs |
| ss_cold_bcs | ss | -40 °C | 3.0 V | bcs |
| ff_hot_wcs | ff | 125 °C | 3.6 V | wcs |

## Whole SHA at 1 MS/s

| Corner | Settling error (mV) | Settling time (ns) | Held CM (mV) | Supply (µA) | Gain (dB) | Phase margin (°) | CM phase margin (°) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0.013 | 199 | 1.7 | 44.7 | 79.8 | 86.5 | 90.0 |
| ss_hot_lv | 0.021 | 240 | 1.2 | 44.3 | 77.8 | 89.9 | 90.8 |
| ff_hot_lv | 0.012 | 209 | 3.1 | 44.5 | 75.4 | 87.1 | 90.3 |
| ff_cold_hv | 0.007 | 171 | 1.2 | 44.9 | 78.8 | 84.7 | 89.7 |
| ss_cold_bcs | 0.013 | 189 | 1.4 | 43.3 | 78.4 | 87.5 | 90.4 |
| ff_hot_wcs | 0.011 | 219 | 2.1 | 45.9 | 78.1 | 87.0 | 90.1 |

Every specification row of these benches holds at every crossing, and so does the project's own 5 mV line for the held CM (cm_held_fast). The run before the vbcm replica change, on commit 957d8e6, read 6.0 mV at ff_hot_wcs. There the vbcm replica recovered too slowly from each refresh of Cr, so the CM was still settling from enable in the holds that settle_fast judges. The design notes (Common-mode feedback) give the cause and the three attempts.

## Blocks

| Corner | Folding node at rest, 1 MS/s and 125 kS/s (V) | Rest leak, 1 MS/s and 125 kS/s (%) | Boost at 125 kS/s (µA) | Largest device voltage in bootsw (V) | Bootsw Ron (Ω) | Smallest clock gap (ns) |
|---|---|---|---|---|---|---|
| ss_cold_hv | 0.293, 0.282 | 0.000, 0.000 | 3.43 | 3.6075 | 146 | 3.34 |
| ss_hot_lv | 0.302, 0.285 | 0.018, 0.107 | 4.17 | 3.009 | 317 | 5.96 |
| ff_hot_lv | 0.261, 0.242 | 0.050, 0.298 | 4.07 | 3.008 | 288 | 4.71 |
| ff_cold_hv | 0.253, 0.239 | 0.000, 0.000 | 3.31 | 3.605 | 132 | 2.54 |
| ss_cold_bcs | 0.249, 0.233 | 0.000, 0.000 | 3.06 | 3.007 | 175 | 3.86 |
| ff_hot_wcs | 0.306, 0.292 | 0.112, 0.699 | 4.46 | 3.607 | 231 | 4.07 |

The rest leak is the quiescent_boost figure (at most 1 %), and the boost is the figure of enhancer_on_slow (at least 1.3 µA). Both are met at every crossing. At 3.6 V the bootstrapped switch puts up to 3.6075 V across a device in its block bench, the same few millivolts over vdd as that bench reads at ff_hot. In the whole SHA its devices go higher (3.650 V at ff_hot in the stress bench of the CI run of commit 02fa95f, extracted core), which stands in signoff/pending (stress_margin_all). Bias settling after enable is 742 ns at most at 1 MS/s (ss_hot_lv) and 2488 ns at 125 kS/s (ss_cold_hv), against 1000 ns and 8000 ns.

The first run of the crossings, on the schematic at commit a0ee1e3, found the rest leak at 1.56 % (125 kS/s) at ff_hot_wcs. The reference resistor of the bias was shortened to rest the folding node lower, as the design notes describe under the OTA.

## iref source

The bias was tuned with the benches' iref source, 2 µA with 20 MΩ and 2 pF across it, which puts about 2.08 µA into the pin. `make iref-source` runs block_bias, block_ota and settle_fast at tt, ss_cold and ff_hot with 2 MΩ and 200 MΩ across the source instead. The figures below are from its run on commit 02fa95f on 2026-12-26, after the bias change of the design notes (Device voltages), with the extracted core in settle_fast and block_bias and block_ota on the schematic.

| Corner | Source | iref into the pin (µA) | Supply current, 1 MS/s (µA) | Settling error (mV) | Held CM (mV) | Bias within 1 %, 1 MS/s / 125 kS/s (ns) |
|---|---|---|---|---|---|---|
| tt | 2 MΩ | 2.73 | 61.1 | 0.025 | 1.41 | 811 / 2129 |
| tt | 200 MΩ | 2.01 | 47.3 | 0.027 | 2.36 | 999 / 2466 |
| ss_cold | 2 MΩ | 2.60 | 57.7 | 0.140 | 1.98 | 858 / 2414 |
| ss_cold | 200 MΩ | 2.01 | 46.3 | 0.146 | 4.99 | 1007 / 2754 |
| ff_hot | 2 MΩ | 2.86 | 64.8 | 0.014 | 1.96 | 798 / 1826 |
| ff_hot | 200 MΩ | 2.01 | 48.7 | 0.014 | 2.80 | 1022 / 2102 |

With 200 MΩ the current into the pin is about 3.5 % lower, and the bias now settles within 1 % in 1007 ns at ss_cold and 1022 ns at ff_hot, over the 1000 ns of bias_settle_fast, and in 999 ns at tt. The run of commit 572acb4, before the bias's own sinks moved to vbn, gave 949 ns and 972 ns there. With the bench's 20 MΩ the row holds (988 ns at ff_hot). The held CM of settle_fast reads 4.99 mV at ss_cold against 5 mV with 200 MΩ. bias_settle_fast at 200 MΩ stands in signoff/pending. With 2 MΩ the source puts 2.73 µA into the pin at tt, a third more, because the resistor conducts beside the current source, and every current of the SHA scales with it. The supply current then reads 61.1 µA at tt and 64.8 µA at ff_hot, over the 60 µA of idd_fast, while settling, CM and bias settling still hold. A source that leaks this much is outside the specification's iref (2 µA through 20 MΩ), and the datasheet gives iref as 2 µA into the pin.
