# Laosha

Laosha is a fully differential flip-around sample-and-hold amplifier for the 12-bit SAR of a sensor-interface chip, built from the 3.3 V sg13_hv devices of IHP SG13G2. One 1 pF cap_cmim per side samples the input on its bottom plate and then flips around the OTA as the feedback capacitor, so the held output equals the sampled input with no capacitor ratio in the gain. The speed pin selects 1 MS/s or 125 kS/s and scales every bias current 8:1.

The OTA is a PMOS-input folded cascode with adaptive biasing of its output branch. A sense device on each folding node is off at rest and, while the stage slews, adds current to the top source of its own side and to the folding sink of the other side. A diode clamp on each folding node takes the spare tail current (tail 1.25 times the sink), so the boost has a ceiling set by the bias and scales with the speed pin. Each sense current first fills a dead zone taken from the bias, so the enhancer has no small-signal gain at rest.

The OTA core is drawn in Magic and every whole-SHA bench simulates its extracted netlist. The SHA settles a 2 V differential step to within 1 mV in 226 ns of the 380 ns at 1 MS/s on 48.6 µA, and in 1.15 µs of the 3.5 µs at 125 kS/s on 6.28 µA (run C below, extracted core, worst corner and tt supply current). A real-number SystemVerilog model, fitted from block runs at each corner, stands in for it in system simulations of the SAR. doc/datasheet.md is the datasheet.

```
              clk ──► clkgen ──► p1 p1e p2 p2e (and complements), p2e to the SAR
  iref, speed, en ──► bias ────► vbp vbpc vbnc vbn vbcm

                     p1 (bootstrapped)        p2
  inp ──[bootsw]──┬── Cs 1 pF ──┬───────────[flip]──┬── outp ──[p2e]── 1.5 pF
                  │             │                   │
                  │   p1e ─[sw]─┴─ vcm      ota_core = ota (folded cascode, slew enhancer)
                  │                                  + cmfb (switched capacitor)
  inn: the mirror image                       p1 shorts outp to outn
```

## Results

The table gives the worst figure over tt, ss_cold and ff_hot, and over the 30 fixed-seed mismatch samples where a row has them, from `signoff run signoff/laosha.toml` in the CI run of commit 02fa95f on 2026-12-26 (run C, `.ci/run` on a fresh clone with an empty HOME). Run C ended SIGNOFF OPEN: every row is met except model_small_slow, model_random_slew, stress_margin and stress_margin_all, which signoff/pending lists, and the three planted faults were caught. `signoff run signoff/ota_core.toml` ended SIGNOFF PASS in the same run. The whole-SHA benches (settle, sar_view, loop, tone, offset, cm, stress, enable_fall) simulate the extracted OTA core, capacitance only, with bias, clkgen and the hold network as schematics, and are marked "extracted". The block benches run the schematic. Rows marked "own" are the project's own, beside the specification's. doc/datasheet.md gives the figures as minimum, typical and maximum.

| Row | Limit | Worst figure | Corner | From | Bench |
|---|---|---|---|---|---|
| settle_fast | ≤ 1 mV | 0.144 mV | ss_cold | extracted | settle_fast |
| settle_slow | ≤ 1 mV | 0.141 mV | ss_cold | extracted | settle_slow |
| gain_fast | ≥ 66 dB | 77.1 dB | ff_hot | extracted | loop_fast |
| pm_fast | ≥ 55° | 85.5° | ff_hot | extracted | loop_fast |
| cm_pm_fast | ≥ 55° | 89.4° | ff_hot | extracted | loop_fast |
| gain_slow | ≥ 66 dB | 82.6 dB | ff_hot | extracted | loop_slow |
| pm_slow | ≥ 55° | 85.0° | ff_hot | extracted | loop_slow |
| cm_pm_slow | ≥ 55° | 89.1° | tt | extracted | loop_slow |
| thd_tt | ≤ -70 dBc | -115.3 dBc | tt | extracted | tone |
| thd | ≤ -64 dBc | -88.5 dBc | ss_cold | extracted | tone |
| thd_tt_stretch (stretch) | ≤ -74 dBc | -115.3 dBc | tt | extracted | tone |
| function_tt | ±0.2 % | -0.019 % | tt | extracted | tone |
| function | ±0.5 % | -0.026 % | ss_cold | extracted | tone |
| offset | σ ≤ 3 mV | 1.57 mV (30 samples, mean +0.36 mV) | tt | extracted | offset |
| cm_enable_fast | ≤ 20 mV | 2.46 mV | ff_hot | extracted | cm_fast |
| cm_to_slow | ≤ 20 mV | 0.79 mV | ss_cold | extracted | cm_fast |
| cm_enable_slow | ≤ 20 mV | 0.79 mV | ss_cold | extracted | cm_slow |
| cm_to_fast | ≤ 20 mV | 2.46 mV | ff_hot | extracted | cm_slow |
| idd_fast | ≤ 60 µA | 48.6 µA | tt | extracted | settle_fast |
| idd_slow | ≤ 10 µA | 6.28 µA | tt | extracted | settle_slow |
| model_fast | ≤ 0.5 mV | 0.144 mV | ss_cold | model against extracted | model |
| model_slow | ≤ 0.5 mV | 0.138 mV | ss_cold | model against extracted | model |
| sndr_model (stretch) | ≥ 70 dB | 73.1 dB | ff_hot | model | model |
| model_t_settle_fast, _slow (own) | ±10 % | -2.3 %, -3.5 % | ss_cold | model against extracted | model |
| model_slew_fast, _slow (own) | ±10 % | -2.2 %, -5.5 % | ss_cold | model against extracted | model |
| model_small_fast (own) | ±10 % | -7.3 % | ss_cold | model against extracted | model |
| model_small_slow (own, pending) | ±10 % | +14.3 % | ss_cold | model against extracted | model |
| model_random_held (own) | ±0.12 mV | +0.077 mV | ss_cold | model against extracted | model |
| model_random_slew (own, pending) | ±5 % | +5.15 % | ff_hot | model against extracted | model |
| model_boost_fast (own) | ≥ 18 V/µs | 18.9 V/µs | ss_cold | fit, extracted | model_slew |
| model_boost_slow (own) | ≥ 2.25 V/µs | 2.34 V/µs | ss_cold | fit, extracted | model_slew |
| cm_static_fast (own) | ±5 mV | -2.39 mV | ff_hot | extracted | cm_slow |
| cm_static_slow (own) | ±5 mV | -0.79 mV | ss_cold | extracted | cm_fast |
| cm_held_fast (own) | ≤ 5 mV | 4.42 mV | ss_cold | extracted | settle_fast |
| cm_held_fast_mismatch (own) | ≤ 10 mV, 30 samples | 9.72 mV | ss_cold | extracted | settle_fast |
| cm_held_slow_mismatch (own) | ≤ 10 mV, 30 samples | 9.19 mV | ff_hot | extracted | settle_slow |
| settle_fast_mismatch (own) | ≤ 1 mV, 30 samples | 0.158 mV | ss_cold | extracted | settle_fast |
| settle_slow_mismatch (own) | ≤ 1 mV, 30 samples | 0.148 mV | ss_cold | extracted | settle_slow |
| settle_time_fast (own) | ≤ 380 ns, 30 samples | 239 ns | ss_cold | extracted | settle_fast |
| settle_time_slow (own) | ≤ 3500 ns, 30 samples | 1500 ns | ss_cold | extracted | settle_slow |
| boost_turnons_fast, _slow (own) | ≤ 1, 30 samples | 1 on every run | all | extracted | settle_fast, settle_slow |
| sar_share_residual (own) | ≤ 0.25 mV | 0.143 mV | ff_hot | extracted | sar_view |
| sar_share_gain (own) | ±0.1 % | +0.065 % | ff_hot | extracted | sar_view |
| stress_margin (own, pending) | ≥ 0 mV | -61.8 mV | ss_cold | extracted | stress |
| stress_margin_all (own, pending) | ≥ 0 mV | -65.2 mV | ss_cold | extracted | stress |
| enable_fall_idd (own) | ≤ 1 µA | 0.44 µA | ff_hot | extracted | enable_fall |
| enable_fall_fold (own) | ≤ 50 mV | 6.1 mV | tt | extracted | enable_fall |
| enhancer_on_fast (own) | ≥ 9 µA, 30 samples | 14.7 µA | ff_hot | schematic | block_ota |
| enhancer_on_slow (own) | ≥ 1.3 µA, 30 samples | 2.95 µA | ss_cold | schematic | block_ota |
| quiescent_boost_fast (own) | ≤ 1 %, 30 samples | 0.050 % | ff_hot | schematic | block_ota |
| quiescent_boost_slow (own) | ≤ 1 %, 30 samples | 0.28 % | ff_hot | schematic | block_ota |
| clkgen gaps (own, five rows) | 2 to 10 ns | 3.02 ns at least (p2e to p2) | ff_hot | schematic | block_clkgen |
| bootsw_ron (own) | ≤ 400 Ω | 240 Ω | ff_hot | schematic | block_bootsw |
| bootsw_ron_cs (own) | ≤ 60 ps | 24 ps | ff_hot | schematic | block_bootsw |
| bias_settle_fast (own) | ≤ 1000 ns | 988 ns | ff_hot | schematic | block_bias |
| bias_settle_slow (own) | ≤ 8000 ns | 2712 ns | ss_cold | schematic | block_bias |

## What the SAR receives

sar_view runs 18 levels over ±1 V at 1 MS/s and reads two identical SAR loads (a plain switch on p2e and 1.5 pF per side) 20 ns after their switches open. One load sits on the SHA, the other on an ideal source that holds each sampled value through its hold. The second carries the SAR switch's own error, and the difference of the two is the SHA's share. Run C, extracted core:

| Corner | SHA load: gain error, residual | Ideal source: gain error, residual | SHA's share: gain error, residual |
|---|---|---|---|
| tt | +0.783 %, 0.409 mV | +0.753 %, 0.323 mV | +0.030 %, 0.086 mV |
| ss_cold | +0.658 %, 0.402 mV | +0.654 %, 0.428 mV | +0.004 %, 0.028 mV |
| ff_hot | +0.939 %, 0.483 mV | +0.874 %, 0.340 mV | +0.065 %, 0.143 mV |

The held output itself is judged 1 ns before p2e falls, where the SAR samples. Its error from 380 ns (1 MS/s) or 3.5 µs (125 kS/s) into the hold to that instant is at most 0.158 mV and 0.148 mV over every corner and mismatch sample, and it stays within 1 mV from 239 ns and 1500 ns after p2 rises at worst. The held CM on the mismatch samples reaches 9.72 mV (1 MS/s, ss_cold) and 9.19 mV (125 kS/s, ff_hot) against 10 mV.

## Device voltages

The stress bench runs the whole SHA over enable, full-scale holds at 1 MS/s, the change to 125 kS/s, holds there and en falling, and prints the largest gate-source, gate-drain and drain-source voltage of every MOS. In run C (extracted core) the largest outside the bootstrapped switches is 3.355 V at tt and 3.062 V at ss_cold, from gate to source of the enhancer's drive PMOS in ota_core after en falls, where drivep and driven sit 41 to 52 mV below vss, and 3.652 V at ff_hot, from gate to drain of the NMOS in clkgen's p2 delay cell. That is 52 to 62 mV over vdd. The bias stays within 0.4 mV of vdd at every corner since its own sinks moved to vbn and its PMOS clamps release late (design notes, Device voltages), where the CI run of commit 63ba694 read 3.480 V at tt across its tail-sink cascode. The bootstrapped switches read at most 3.362 V (tt), 3.065 V (ss_cold) and 3.650 V (ff_hot). Junctions to the substrate stay 1.44 V or more below 2·vdd. Both stress rows stand in signoff/pending.

## Datasheet curves

`make plots` on commit f26c787 ran settle_fast and loop_fast at tt, ss_cold and ff_hot and cm_fast at tt, all on the extracted core, and drew the three plots below. Each plot names its run in its title. doc/datasheet.md collects them with the tone, the step-size sweep and the layout.

![Settling at three corners](doc/settle.png)

The settling plot shows the last rising full-scale hold of settle_fast from p2 rising. The error against the hold's own final value falls below 1 mV after 215 ns (tt), 218 ns (ss_cold) and 226 ns (ff_hot), and reads 0.027 mV, 0.145 mV and 0.009 mV at 380 ns.

![Loop gain at three corners](doc/loop.png)

The loop plot is the differential loop gain in the hold configuration, from the Middlebrook injection of loop_fast. It crosses 0 dB at 9.36 MHz (tt), 9.97 MHz (ss_cold) and 8.26 MHz (ff_hot), with 86.3°, 87.8° and 85.5° of phase margin.

![Held output CM at tt](doc/cm.png)

The CM plot gives the held output CM against vcm at the end of every hold of cm_fast, after en rises at 1 MS/s and after the change to 125 kS/s. The CM rows read from the 12th hold on (shaded). Because the outputs and the CMFB output are preset to vcm and vbcm until rdy, the first hold after enable stands 3.6 mV below vcm and every later one is within 1.6 mV. After the change the first hold stands 117 mV above vcm, the second 19 mV, and every hold from the 3rd on is within 3 mV. From the 12th hold on the worst is 1.20 mV after enable and 0.26 mV after the change.

## Drawn core

The OTA core (ota with its slew enhancer, and cmfb) is drawn by layout/ota_core.tcl, a Magic script that places the kit's device generators in rows: a common-centroid input pair with dummies, interdigitated sinks, cascodes and top sources, each enhancer mirror in one row with its reference, and the CMFB capacitors in pairs about the axis. `make layout` builds build/layout/ota_core.gds. `signoff run signoff/ota_core.toml` finds no DRC error and an LVS match, and the core bench reads a phase margin of 85.9° to 88.9° on the extracted core (SIGNOFF PASS, commit b624c0b). The core measures 63.6 µm by 181.3 µm, 11,529 µm², with the replica of the top source and its cascode in the row of the top sources.

![OTA core](doc/ota_core.png)

The plot is rendered from the built GDS by `make plot`. `make rules` runs layout/rules.py on it. In the CI run of commit acd3fcd the largest distance from N+ outside a well to a substrate tie is 9.2 µm against the 20 µm of LU.b (10.8 µm margin), and the least space beside a wide Metal5 line is 1.5 µm, 1.26 µm above the 0.24 µm rule and 0.9 µm above the 0.6 µm rule for lines past 10 µm. No other metal layer has a wide line with a neighbour within 10 µm. signoff's DRC stays the judge of these rules.

![Held tone at tt](doc/tone_tt.png)

The tone plot is from the extracted core at tt, made by `make tone` on commit f26c787 on 2026-12-26 (THD -117.8 dBc, gain error -0.019 %).

## Symbol

blocks/sha.sym is the xschem symbol of the sha, with the inputs on the left, the outputs on the right and the supplies at top and bottom. An instance netlists as `X1 inp inn outp outn vcm iref clk speed en p2e p2eb vdd vss sha`, in the order of the `.subckt sha` line of blocks/sha.sp, and the symbol adds `.include` of the blocks/sha.sp found beside it. blocks/ must be in XSCHEM_LIBRARY_PATH. The netlist that uses it must also provide ota_core (the extracted netlist, or blocks/ota_core.sp with ota.sp and cmfb.sp), bias, bootsw, clkgen and the PDK models.

| Port | Direction | Side | Function |
|---|---|---|---|
| inp, inn | in | left | differential input |
| vcm | in | left | common-mode reference (1.5 V in the benches) |
| iref | in | left | bias current into the pin (2 µA in the benches) |
| clk | in | left | sampling clock, one period per sample |
| speed | in | left | high for 1 MS/s, low for 125 kS/s |
| en | in | left | high to enable, low for power-down |
| outp, outn | out | right | held differential output |
| p2e, p2eb | out | right | the SAR's sampling phase and its complement, high within the hold |
| vdd | inout | top | 3.3 V supply |
| vss | inout | bottom | ground |

We checked the symbol with xschem 3.4.7 in batch mode (`xschem -n -s -q -x`) on a schematic holding one instance with a pin on every port. The instance line came out in the order of the `.subckt sha` line, and the netlist included blocks/sha.sp.

## Use

The main job simulates the held tone at tt and plots it to doc/tone_tt.png:

    make tone

The test command, which CI runs, passes the tests of the measurement scripts, the model's testbench and the tests of layout/rules.py, builds the GDS of the core, measures it with layout/rules.py and runs `signoff run` on each configuration in signoff/, printing signoff/pending:

    make check

Both commands install requirements.txt with pip first. The project also needs ngspice (45 was used), Icarus Verilog (13 was used), Magic, the IHP SG13G2 PDK under $PDK_ROOT, $PYTHON_EXE naming a Python with the klayout module, and `signoff`. `signoff` is the sign-off command installed on this machine. It is not part of the project, and the project does not test it. `signoff run` judges every row of the specification at the three corners and on the mismatch samples, and for the drawn core also DRC and LVS. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Runs outside CI, each recorded in the docs:

| Command | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at six crossings of the specification's ranges (doc/crossings.md) |
| `make headroom` | the saturation margin of the output branch while the stage slews, schematic, ss_cold |
| `make plots` | settle_fast and loop_fast at tt, ss_cold and ff_hot and cm_fast at tt on the extracted core, plotted to doc/settle.png, doc/loop.png and doc/cm.png |
| `make step-sweep` | settle_fast and settle_slow at ss_cold and ff_hot for steps from 0.1 V to 2 V, plotted to doc/step_sweep.png (doc/sweeps.md) |
| `make tone-cm-sweep` | the tone at ss_cold with the input CM at vcm ± 0.3 V (doc/sweeps.md) |
| `make sndr-sweep` | the model bench at tt, then the fitted model's SNDR against input amplitude (doc/sweeps.md) |
| `make blocks` | the block benches at one corner (`CORNER=ss_cold`) |
| `make plot` | the layout plot, doc/ota_core.png |

## Model

model/laosha_sha.sv is a real-number SystemVerilog model of the SHA for system simulations of the SAR. At each falling clk edge it takes inp − inn and picks the 1 MS/s or 125 kS/s parameter set from the speed pin. The hold starts from a share of the last held value, because the SAR load keeps that charge, and moves towards the sampled value times A0·β/(1 + A0·β) plus one Gaussian noise draw from the seed. A hold whose start error is below ERR_ON starts at SHARE_LIN times the held value, waits T_START_NS and settles as a single pole of TAU_NS, limited to the plain slew rate. Above ERR_SENSE its pole falls linearly towards TAU_SENSE_NS, reached at ERR_SENSED, because the enhancer's sense current already flows late in such holds. A hold whose start error is ERR_ON or more starts at SHARE_HELD times the held value plus SHARE_TARGET times the new target, which takes in the input on the bottom plates and the surge of its first nanoseconds. The enhancer turns on T_ON_NS less T_ON_SLOPE times the start error into the hold, so smaller steps boost later. It adds the difference to a boosted rate that grows from the plain rate at ERR_ON towards SR_BOOST as 1 − exp(−(e − ERR_ON)/ERR_PUSH) of the start error e, until the error falls to ERR_TH, scaled by the same factor, and for T_OFF_NS after it. The overshoot recovers with TAU_REC_NS. p2e falls with clk and the SAR samples on it. The first hold after enable comes after the second rising clk edge after en, and until then, in the sample phase and with en low the outputs sit at VCM.

The model bench (`signoff sim signoff/laosha.toml model --corner C`) fits both parameter sets at the corner from block runs on the extracted core: the loop bench in the hold configuration with a noise analysis (β and the noise, with its .ac gain printed as a0_ac), and the core and bias in the SHA's hold network with ideal clock phases (benches/model/slew_fast.sp and slew_slow.sp). A0 comes from the gain of the slew benches' held values. Their full-scale steps give the slew rates, the turn-on and turn-off, the overshoot and the recovery pole. A ladder of nine small steps after them gives ERR_ON, halfway between the largest start error without a boost and the smallest with one. TAU_NS is fitted on the rungs without a boost whose error falls as one exponential from 20 mV to 1.5 mV. A rung without a boost that settles 10 % or more sooner than that pole predicts counts as sensed. ERR_SENSE is the largest start error of the other rungs, and the sensed rung with the largest start error gives ERR_SENSED and, from its settling time, TAU_SENSE_NS. The boosted rungs give ERR_PUSH, and with the full-scale steps they give SHARE_HELD and SHARE_TARGET. SHARE_LIN and T_START_NS come from the plain slew of the rungs without a boost. The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It is the held output's noise from .noise of the hold configuration, with the sampled kT/C of both capacitors added. The bench then runs the model in Icarus and the whole SHA on transistors on three stimuli and compares them signed: the full-scale steps of the settle benches, 0.2 V steps in both modes, and a pseudo-random sequence at 1 MS/s (benches/model/unseen_fast.sp and unseen_slow.sp), which no fit sees. It also runs the model on a 4096-sample tone for the SNDR. The model is compiled again after every write of its parameters. The model_slew bench runs only the slew benches and prints the slew rates, for the boost rows and the enhancer fault.

`make model-test` runs the self-checking testbench model/tb_laosha_sha.sv in Icarus Verilog and fails on any missed check, an unknown p2e or a NaN output. model/drive_laosha_sha.sv is the stimulus bench that the model bench compiles with its fitted laosha_params.svh. A 4096-sample tone at 1 MS/s takes about 7 s of CPU (`vvp` of the drive bench with its default parameters, one run alone, 2026-12-25).

## Layout of the project

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit per block: sha, ota_core, ota, cmfb, bias, bootsw, clkgen, and the xschem symbol of the sha |
| benches/ | ngspice decks for the whole SHA, benches/blocks/ for each block alone, and benches/model/ for the model's slew fit |
| meas/ | measurement scripts run after each deck, the model bench (model.py) and the plot scripts |
| model/ | the real-number model of the SHA, its testbench and the drive bench for parameter fits |
| layout/ | the Magic script of the drawn core, its plot script and rules.py |
| tests/ | pytest tests of meas/ on the synthetic waveforms in tests/cases/, tests of rules.py on GDS cases written by tests/make_gds_cases.py, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| sweeps/ | configurations for `signoff sim` runs outside CI (crossings, headroom, step sizes) |
| doc/ | datasheet, review table, design notes, crossings, sweeps and plots |

## Simulation time

Run C, `.ci/run` on a fresh clone of commit 02fa95f with an empty HOME on 8 cores, took 58 min of wall time and 395 CPU-minutes (`/usr/bin/time -v`), of which 49.5 min of wall time for the spec group of signoff/laosha.toml and 352 s for its fault runs. CI aims at 30 minutes and 180 CPU-minutes, and run C misses both by about a factor of two. Other runs shared the machine during run C, which adds to its CPU time. The whole-SHA runs dominate, above all the 186 mismatch runs of settle_fast and settle_slow at three corners. One settle_fast run (5.4 µs) takes 43 s of CPU at tt (commit 350f025, beside one other run), against 17 s for 6.1 µs on 2026-12-25, before the clock generator gained the SAR's phase and its RC delay cells.

The cost is in the clock edges. `rusage` on that run reports 5395 time points, 1336 of them rejected, and 30 of the 37 s of analysis in device evaluation. Of the 853 time points of one period in the measured holds, 617 lie within 20 ns after the two clk edges, where the nodes of clkgen switch one after another.

What has been cut, without cutting rows or samples:
- The loop benches take their operating point five periods after enable instead of twelve (87.7 s to 40.6 s of CPU at 1 MS/s, 170 s to 78 s at 125 kS/s, ff_hot, same figures, `signoff sim` runs on commit 350f025, extracted core).
- The offset bench reads the third hold after rdy instead of the fifth (same offset within 0.1 µV on two mismatch samples at tt, 35 % less CPU, `signoff sim signoff/laosha.toml offset --samples 2` on commit 350f025 and on its working copy with the shorter deck, extracted core).
- The model bench's unseen decks compare the second and third holds after rdy (about 60 s per corner, from the model bench's runs on commits 0b7e831 and 9277a68 in the design notes, Model).

What was tried and not kept: the KLU solver (9 % less CPU on settle_fast at tt, but it moved loop_db of loop_fast at ff_hot by 0.08 dB, and it breaks .noise), a 50 ns step ceiling in settle_slow at tt (7 %), and measuring settle_fast one period earlier, which moved cm_held_mv from 1.58 mV to 3.83 mV at tt because the CM still settles there (settle.py rerun on the waveform of the same run). These runs were `signoff sim` on commit 350f025 and on working copies of it, extracted core. A clock generator whose edges follow in fewer stages might shorten every whole-SHA run. It has not been tried.
