# Laosha

Laosha is a fully differential flip-around sample-and-hold amplifier for the 12-bit SAR of a sensor-interface chip, built from the 3.3 V sg13_hv devices of IHP SG13G2. One 1 pF cap_cmim per side samples the input on its bottom plate and then flips around the OTA as the feedback capacitor, so the held output equals the sampled input with no capacitor ratio in the gain. The speed pin selects 1 MS/s or 125 kS/s and scales every bias current 8:1.

The OTA is a PMOS-input folded cascode with adaptive biasing of its output branch. Sense devices on the folding nodes are off at rest and, while the stage slews, add current to the top source of their own side and to the folding sink of the other side. A diode clamp on each folding node takes the spare tail current (tail 1.25 times the sink), so the boost has a ceiling set by the bias and scales with the speed pin.

```
              clk ──► clkgen ──► p1 p1e p2 (and complements), p2 to the SAR
  iref, speed, en ──► bias ────► vbp vbpc vbnc vbn vbcm

                     p1 (bootstrapped)        p2
  inp ──[bootsw]──┬── Cs 1 pF ──┬───────────[flip]──┬── outp ──[p2]── 1.5 pF
                  │             │                   │
                  │   p1e ─[sw]─┴─ vcm      ota_core = ota (folded cascode, slew enhancer)
                  │                                  + cmfb (switched capacitor)
  inn: the mirror image                       p1 shorts outp to outn
```

## Results

Every figure below is from the schematic (no block is drawn yet) at the typical corner (tt, 3.3 V, 27 °C). They come from the CI run of `signoff run signoff/laosha.toml` on a fresh clone of commit 129fe82, on 2026-12-25, with the bench named in the last column. The same run covers ss_cold and ff_hot. At ff_hot the enhancer's rest current is too large, so the quiescent_boost rows miss and the loop benches read no gain or margin there. These rows, the model rows and the parts not yet built are listed in signoff/pending. Rows marked "own" are the project's own, beside the specification's.

| Row | Limit | Figure at tt | From | Bench |
|---|---|---|---|---|
| settle_fast | ≤ 1 mV | 0.081 mV | schematic | settle_fast |
| settle_slow | ≤ 1 mV | 0.020 mV | schematic | settle_slow |
| gain_fast | ≥ 66 dB | 80.2 dB | schematic | loop_fast |
| pm_fast | ≥ 55° | 87.8° | schematic | loop_fast |
| cm_pm_fast | ≥ 55° | 90.3° | schematic | loop_fast |
| gain_slow | ≥ 66 dB | 85.2 dB | schematic | loop_slow |
| pm_slow | ≥ 55° | 86.3° | schematic | loop_slow |
| cm_pm_slow | ≥ 55° | 89.4° | schematic | loop_slow |
| thd_tt, thd | ≤ -70 dBc, ≤ -64 dBc | -85.8 dBc | schematic | tone |
| function_tt, function | ±0.2 %, ±0.5 % | -0.004 % | schematic | tone |
| offset | σ ≤ 3 mV | 2.31 mV (30 samples) | schematic | offset |
| cm_enable_fast | ≤ 20 mV | 9.7 mV | schematic | cm_fast |
| cm_to_slow | ≤ 20 mV | 11.1 mV | schematic | cm_fast |
| cm_enable_slow | ≤ 20 mV | 10.8 mV | schematic | cm_slow |
| cm_to_fast | ≤ 20 mV | 10.1 mV | schematic | cm_slow |
| idd_fast | ≤ 60 µA | 41.6 µA | schematic | settle_fast |
| idd_slow | ≤ 10 µA | 5.2 µA | schematic | settle_slow |
| settle_fast_mismatch (own) | ≤ 1 mV, 30 samples | 0.101 mV at worst | schematic | settle_fast |
| settle_slow_mismatch (own) | ≤ 1 mV, 30 samples | 0.026 mV at worst | schematic | settle_slow |
| enhancer_on_fast (own) | ≥ 9 µA, 30 samples | 14.9 µA at worst | schematic | block_ota |
| enhancer_on_slow (own) | ≥ 1.3 µA, 30 samples | 1.78 µA at worst | schematic | block_ota |
| quiescent_boost_fast (own) | ≤ 1 % | 0.014 % (1.85 % at ff_hot, missed) | schematic | block_ota |
| quiescent_boost_slow (own) | ≤ 1 % | 0.075 % (9.5 % at ff_hot, missed) | schematic | block_ota |
| model_fast, model_slow, sndr_model | | not built | | |

The mismatch draws follow the order of the devices in the netlist. When the hold network moved into a subcircuit of its own (commit 129fe82, no device changed), the offset σ over the same 30 seeds moved from 2.03 mV to 2.31 mV and the worst settle_fast_mismatch sample from 0.117 mV to 0.101 mV. With 30 samples the σ itself is known only to about ±13 %.

![Held tone at tt](doc/tone_tt.png)

The plot is from the schematic at tt, made by `make tone` on commit 129fe82 on 2026-12-25 (THD -85.8 dBc, gain error -0.004 %).

## Use

The main job simulates the held tone at tt and plots it to doc/tone_tt.png:

    make tone

The test command, which CI runs, passes the measurement tests and then runs `signoff run` on each configuration in signoff/, printing signoff/pending:

    make check

The project needs ngspice (45 was used), the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command of this workplace. `signoff run` judges every row of the specification at the three corners and on the mismatch samples. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit per block: sha, ota_core, ota, cmfb, bias, bootsw, clkgen |
| benches/ | ngspice decks for the whole SHA, and benches/blocks/ for each block alone |
| meas/ | measurement scripts run after each deck |
| tests/ | pytest tests of meas/ on the synthetic waveforms in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | review table, design notes and plots |

## Simulation time

One settle_fast run (5.1 µs of the whole SHA) takes 15 s of CPU at tt. The whole CI job, `.ci/run` on a fresh clone of commit 129fe82 with 8 cores, took 6 min 22 s of wall time and 49 min of CPU on 2026-12-25. Its slowest benches were the tone runs at ss_cold and ff_hot, about 156 s each, read from the file times of their run folders.
