# Laosha sample-and-hold amplifier

Laosha is a fully differential flip-around sample-and-hold amplifier (SHA) for the 12-bit SAR of a sensor-interface chip, built from the 3.3 V sg13_hv devices of IHP SG13G2. It holds a 2 V differential full-scale input to within 1 mV for the SAR, at 1 MS/s on about 49 µA or at 125 kS/s on about 6.3 µA (run C below, extracted core, tt). A speed pin selects the rate and scales every bias current 8:1.

One 1 pF MIM capacitor per side samples the input on its bottom plate through a bootstrapped switch and then flips around the OTA as the feedback capacitor, so the held output equals the sampled input with no capacitor ratio in the gain. The OTA is a PMOS-input folded cascode whose output branch is biased adaptively. A sense device on each folding node is off at rest and, only while the stage slews, adds current to the top source of its own side and to the folding sink of the other side, up to a ceiling taken from the bias. A switched-capacitor CMFB sets the output common mode to vcm.

## Block diagram

```
              clk ──► clkgen ──► p1 p1e p2 p2e (and complements), p2e to the SAR
  iref, speed, en ──► bias ────► vbp vbpc vbnc vbn vbcm

                     p1 (bootstrapped)        p2
  inp ──[bootsw]──┬── Cs 1 pF ──┬───────────[flip]──┬── outp ──[p2e]── SAR
                  │             │                   │
                  │   p1e ─[sw]─┴─ vcm      ota_core = ota (folded cascode, slew enhancer)
                  │                                  + cmfb (switched capacitor)
  inn: the mirror image                       p1 shorts outp to outn
```

| Block | File | Contents |
|---|---|---|
| sha | blocks/sha.sp | Cs pair, top-plate, flip and short switches, output capacitor and clamps, instances |
| ota_core | blocks/ota_core.sp | OTA and CMFB, drawn in Magic by layout/ota_core.tcl |
| ota | blocks/ota.sp | PMOS-input folded cascode with the slew enhancer |
| cmfb | blocks/cmfb.sp | switched-capacitor CMFB driving the top-source gates |
| bias | blocks/bias.sp | cascode bias from iref with two mirror ratios, power-down |
| bootsw | blocks/bootsw.sp | bootstrapped bottom-plate sampling switch, one per side |
| clkgen | blocks/clkgen.sp | nonoverlapping two-phase generator with enable, ready delay and the SAR's phase |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | 1.0 to 2.0 V each | differential input, common mode vcm ± 0.3 V |
| outp, outn | out | 1.0 to 2.0 V each | held differential output about vcm |
| vcm | in | 1.5 V | output common-mode reference, also the top-plate reset level |
| iref | in | 2 µA into the pin | bias reference current |
| clk | in | 0 / vdd, 50 % duty | high samples, low holds; the falling edge is the sampling instant |
| speed | in | 0 / vdd | high for 1 MS/s, low for 125 kS/s |
| en | in | 0 / vdd | low powers down |
| p2e, p2eb | out | 0 / vdd | the SAR's sampling phase and its complement, high within the hold; the SAR samples on the falling edge of p2e |
| vdd | supply | 3.0 to 3.6 V | |
| vss | supply | 0 V | |

blocks/sha.sym is the xschem symbol, with the ports in this order: inp inn outp outn vcm iref clk speed en p2e p2eb vdd vss.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 125 | °C |
| Clock, speed high | | 1 | | MHz |
| Clock, speed low | | 125 | | kHz |
| Clock edges (through 1 kΩ) | | 2 | | ns |
| iref (through 20 MΩ, 2 pF) | | 2 | | µA |
| vcm (500 Ω source) | | 1.5 | | V |
| Input source resistance per side | | 250 | | Ω |
| Load per side, behind the SAR's p2e switch | | 1.5 | | pF |

## Electrical characteristics

All figures are from `signoff run signoff/laosha.toml` in the CI run of commit 02fa95f on 2026-12-26 (run C), at the corners tt (typical, 3.3 V, 27 °C), ss_cold (ss, 3.0 V, -40 °C, wcs passives) and ff_hot (ff, 3.6 V, 125 °C, bcs passives), unless the row names another run. Min and max are over the three corners and typ is tt. The From column says what was simulated: "extracted" is the whole SHA with the OTA core extracted from its layout (capacitance only) and the other blocks as schematics, "schematic" a block bench on the schematic, and "model" the real-number model with parameters fitted at the same corner.

| Parameter | Conditions | Min | Typ | Max | Unit | From |
|---|---|---|---|---|---|---|
| Settling error, 380 ns into hold to p2e falling | 1 MS/s, 2 V differential step | 0.014 | 0.026 | 0.144 | mV | extracted |
| Settling error, 3.5 µs into hold to p2e falling | 125 kS/s, 2 V differential step | 0.014 | 0.023 | 0.141 | mV | extracted |
| Settling error, 30 mismatch samples at each corner | 1 MS/s / 125 kS/s | | | 0.158 / 0.148 | mV | extracted |
| Time to settle within 1 mV | 1 MS/s / 125 kS/s | 215 / 1103 | 215 / 1103 | 226 / 1154 | ns | extracted |
| Time to settle within 1 mV, 30 mismatch samples at each corner | 1 MS/s / 125 kS/s | | | 239 / 1500 | ns | extracted |
| Open-loop DC gain, hold configuration | 1 MS/s / 125 kS/s bias | 77.1 / 82.6 | 81.0 / 85.8 | 82.0 / 85.8 | dB | extracted |
| Phase margin, differential loop | 1 MS/s / 125 kS/s | 85.5 / 85.0 | 86.3 / 85.5 | 87.8 / 86.0 | ° | extracted |
| Phase margin, CM loop | 1 MS/s / 125 kS/s | 89.4 / 89.1 | 89.5 / 89.1 | 90.1 / 89.2 | ° | extracted |
| THD of the held output | 1 MS/s, 2 Vpp differential, 29/64 fs, 64 samples | -115.3 | -115.3 | -88.5 | dBc | extracted |
| Gain error of the held tone | as THD | -0.026 | -0.019 | -0.019 | % | extracted |
| Input-referred offset, 30 fixed-seed mismatch samples at tt, untrimmed | mean / σ | | +0.36 / 1.57 | | mV | extracted |
| Held output CM from the 12th period after enable or a speed change | both modes | | 1.50 | 2.46 | mV | extracted |
| Static output CM error | 1 MS/s / 125 kS/s | -2.39 / -0.79 | -1.44 / -0.62 | -1.38 / -0.51 | mV | extracted |
| Held output CM, 30 mismatch samples at each corner | 1 MS/s / 125 kS/s | | | 9.72 / 9.19 | mV | extracted |
| SAR's held value, the SHA's share: gain error | 18 levels over ±1 V, 1 MS/s | +0.004 | +0.030 | +0.065 | % | extracted |
| SAR's held value, the SHA's share: residual after a straight line | as above | 0.028 | 0.086 | 0.143 | mV | extracted |
| Largest voltage across two terminals of a MOS, bootstrapped switches apart | enable, holds, speed change, power-down | 3.062 | 3.355 | 3.652 | V | extracted |
| Largest voltage across two terminals of a bootstrapped switch device | as above | 3.065 | 3.362 | 3.650 | V | extracted |
| Supply current, averaged over a period, iref excluded | 1 MS/s / 125 kS/s | | 48.6 / 6.28 | | µA | extracted |
| Supply current, 3rd µs after en falls in a slew | clock running | 0.28 | 0.35 | 0.44 | µA | extracted |
| Boosted slew rate, differential output | 1 MS/s / 125 kS/s | 18.9 / 2.34 | 20.0 / 2.91 | 20.0 / 3.37 | V/µs | fit from the core's slew run |
| Bootstrapped switch on-resistance | 1.0 to 2.0 V | 168 | 193 | 240 | Ω | schematic |
| Ron·Cs variation over the input range | 1.0 to 2.0 V | 17.7 | 18.3 | 23.8 | ps | schematic |
| Clock phase gaps, smallest | all five gaps | 3.02 | 3.50 | 4.43 | ns | schematic |
| Bias within 1 % after enable | 1 MS/s / 125 kS/s | 971 / 2065 | 971 / 2422 | 988 / 2712 | ns | schematic |
| OTA core area | drawn core | | 11 529 | | µm² | layout |
| Model against transistors, settling error at 380 ns / 3.5 µs | | 0.008 / 0.014 | 0.026 / 0.023 | 0.144 / 0.138 | mV | model |
| Model against transistors, time to settle | 1 MS/s / 125 kS/s | -2.3 / -3.5 | -0.9 / -2.2 | -0.9 / -2.2 | % | model |
| Model against transistors, 0.2 V steps, time to settle | 1 MS/s / 125 kS/s | -7.3 / -0.8 | +2.7 / +1.4 | +3.7 / +14.3 | % | model |
| Model SNDR, 4096 samples, noise from .noise | 1 MS/s | 73.1 | 74.6 | 75.9 | dB | model |

The model's settling time on 0.2 V steps at 125 kS/s is 14.3 % late at ss_cold against the ±10 % of its row, and its error inside the slew on a pseudo-random sequence reads +5.15 % at ff_hot against ±5 %. Both rows stand in signoff/pending with their attempts (design notes, Model).

The offset's mean over the 30 samples is 1.3 standard errors from zero. The SHA is mirror-symmetric and its nominal offset on the extracted core is 0.0005 mV (offset bench at tt without mismatch, commit 0d9e5de), so no systematic offset is expected. The same 30 fixed draws gave a mean of -0.86 mV (3.6 standard errors) in the CI run of commit 0d9e5de and -0.29 mV in that of commit 63ba694 (extracted core), so the mean has moved with each resizing of the core and the bias. We have not run a larger set. The largest device voltage exceeds vdd by 52 to 65 mV at every corner, in the enhancer of ota_core in power-down, in clkgen's p2 delay cell and in the bootstrapped switches, and stands in signoff/pending. The THD figures come from 64 held samples without noise, and below -110 dBc they are at the numerical floor of the simulation.

The crossings of the specification's ranges are recorded in doc/crossings.md, from earlier commits named there.

## Timing

clk high is the sample phase p1. p1e opens the top plates at least 2 ns before p1 opens the bootstrapped switches, so the falling edge of p1e is the sampling instant. p2 rises at least 2 ns after p1 falls, and p2e rises with p2 or about 1 ns after it. In hold the flip switches and the SAR's switch close. The SAR takes the held value on the falling edge of p2e, which comes at least 2 ns before p2 opens the flip switches, so the SHA's loop is still closed while the SAR's switch opens. p2eb crosses mid-rail together with p2e, so both devices of a transmission-gate switch open together. While rdy is low, in power-down and for one to two periods after en rises, clkgen rests in p1, the outputs are clamped to vcm and p2e is high, so the SAR's capacitors are held at vcm too. The fall of p2e when rdy rises is a sample of vcm that the SAR should discard. The SAR capacitor holds the previous sample when p2 rises, so a full-scale change reaches the load as a 2 V differential step.

With en low the bias is off, clkgen rests in p1, both folding nodes are pulled to vss, and the outputs and the CMFB output are held at vcm. At tt, after en rises at 1 MS/s, every held output CM is within 3.6 mV of vcm. After the change to 125 kS/s it is within 20 mV from the second hold (19 mV) and within 3 mV from the third (cm_fast at tt, `make plots` on commit f26c787, extracted core). Before the 12th period no run bounds the held CM at other corners or after the change to 1 MS/s, and there the second hold after a speed change can stand more than 20 mV from vcm. From the 12th period after enable or a speed change in either direction, the held CM is within 20 mV of vcm at tt, ss_cold and ff_hot, as the CM row of the table above gives.

## Curves

Each plot names its run in its title.

![Settling at three corners](settle.png)

The last rising full-scale hold of settle_fast at tt, ss_cold and ff_hot, from p2 rising, with the error against the hold's own final value on a log scale (`make plots` on commit f26c787, extracted core). The error falls below 1 mV after 215 ns, 218 ns and 226 ns.

![Held tone at tt](tone_tt.png)

The 64 held samples of the 29/64 fs tone at tt and their spectrum (`make tone` on commit f26c787, extracted core): THD -117.8 dBc, gain error -0.019 %.

![Loop gain at three corners](loop.png)

The differential loop gain in the hold configuration, with the load, at the operating point of the end of the sample phase (`make plots` on commit f26c787, extracted core).

![Held output CM at tt](cm.png)

The held output CM at the end of every hold after en rises at 1 MS/s and after the change to 125 kS/s, at tt (`make plots` on commit f26c787, extracted core). Every hold after enable and every hold from the 2nd after the change is within 20 mV of vcm.

![Settling against step size](step_sweep.png)

Settling error, time to settle and overshoot against the differential step, at ss_cold and ff_hot in both modes (`make step-sweep` on commit 5859935, extracted core, before the vbcm replica change, which moves the held CM and not the settling). The full-scale step is the worst case. The enhancer stays off for a 0.1 V step and turns on once per hold from 0.2 V (ss_cold) or 0.5 V (ff_hot). doc/sweeps.md gives the tables.

![OTA core](ota_core.png)

The drawn OTA core, 63.6 µm by 181.3 µm, 11,529 µm² (`make plot` from the GDS that `make layout` builds). The input pair is common-centroid with dummies, and each enhancer mirror lies in one row with its reference.

## Model

model/laosha_sha.sv is a real-number SystemVerilog model of the SHA with the same ports as the sha less vcm, iref and p2eb. It covers finite gain, two-slope slewing with the enhancer's turn-on and turn-off, single-pole settling and the sampled noise. Its parameters come from block runs at the corner by the model bench, and its settling agrees with the transistors as given in the table above. The noise is an estimate from .noise of the hold configuration plus the sampled kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient. The model has no distortion term.

## Known limits

- In the whole SHA the bootstrapped switches put up to 3.650 V across a device at ff_hot, 50 mV over vdd, and up to 65 mV over vdd at ss_cold (stress bench, run C, extracted core), because the clock lines that drive them overshoot too (design notes, Device voltages). The switch's own block bench reads 3.607 V at ff_hot, 7 mV over vdd for about a nanosecond while the input edges couple the switch gate below vss (block_bootsw on 2026-12-25, schematic), and the design notes give three attempts on the block, the best at 3.604 V (Bootstrapped switch). The row stands in signoff/pending (stress_margin_all).
- While the stage slews the outputs overshoot by 70 to 80 mV per side after a full-scale step at 1 MS/s, and by up to 104 mV after a 1 V step (step sweep, ff_hot), above the 20 mV overshoot line of the settling budget. The output CM moves by up to 153 mV meanwhile. No output-branch device that carries current leaves saturation (at least 19.0 mV of margin, `make headroom` on commit 0456b8f, schematic, ss_cold), and the held value settles far inside its limit.
- The load is 1.5 pF of kit capacitors per side behind a switch. It is not drawn; the drawn core is the OTA with its enhancer and CMFB.
