# Laosha

Laosha is a fully differential flip-around sample-and-hold amplifier for the 12-bit SAR of a sensor-interface chip, built from the 3.3 V sg13_hv devices of IHP SG13G2. One 1 pF cap_cmim per side samples the input on its bottom plate and then flips around the OTA as the feedback capacitor, so the held output equals the sampled input with no capacitor ratio in the gain. The speed pin selects 1 MS/s or 125 kS/s and scales every bias current 8:1.

The OTA is a PMOS-input folded cascode with adaptive biasing of its output branch. A sense device on each folding node is off at rest and, while the stage slews, adds current to the top source of its own side and to the folding sink of the other side. A diode clamp on each folding node takes the spare tail current (tail 1.25 times the sink), so the boost has a ceiling set by the bias and scales with the speed pin. Each sense current first fills a dead zone taken from the bias, so the enhancer has no small-signal gain at rest.

The OTA core is drawn in Magic and every whole-SHA bench simulates its extracted netlist. The SHA settles a 2 V differential step to within 1 mV in about 205 ns of the 380 ns at 1 MS/s on 44.5 µA, and in about 1.2 µs of the 3.5 µs at 125 kS/s on 5.6 µA (results run of commit b624c0b, extracted core, worst corner and tt supply current). A real-number SystemVerilog model, fitted from block runs at each corner, stands in for it in system simulations of the SAR. doc/datasheet.md is the datasheet.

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

The table gives the worst figure over tt, ss_cold and ff_hot from `signoff run signoff/laosha.toml` on commit b624c0b, on 2026-12-25 (SIGNOFF PASS, and SIGNOFF PASS for signoff/ota_core.toml). signoff/pending holds one budget of the project's own that no check of signoff judges, bootsw_stress (see below). The whole-SHA benches (settle, loop, tone, offset, cm, enable_fall) simulate the extracted OTA core, capacitance only, with bias, clkgen and the switches as schematics. They are marked "extracted". The block benches run the schematic. The model rows compare the Icarus model, fitted from block runs on the extracted core, with the whole SHA on transistors. Rows marked "own" are the project's own, beside the specification's. doc/datasheet.md gives the same figures as minimum, typical and maximum.

| Row | Limit | Worst figure | Corner | From | Bench |
|---|---|---|---|---|---|
| settle_fast | ≤ 1 mV | 0.016 mV | ss_cold | extracted | settle_fast |
| settle_slow | ≤ 1 mV | 0.0034 mV | ss_cold | extracted | settle_slow |
| gain_fast | ≥ 66 dB | 75.7 dB | ff_hot | extracted | loop_fast |
| pm_fast | ≥ 55° | 85.9° | ff_hot | extracted | loop_fast |
| cm_pm_fast | ≥ 55° | 89.9° | ff_hot | extracted | loop_fast |
| gain_slow | ≥ 66 dB | 80.9 dB | ff_hot | extracted | loop_slow |
| pm_slow | ≥ 55° | 84.8° | ff_hot | extracted | loop_slow |
| cm_pm_slow | ≥ 55° | 89.2° | ff_hot | extracted | loop_slow |
| thd_tt | ≤ -70 dBc | -121.2 dBc | tt | extracted | tone |
| thd | ≤ -64 dBc | -119.0 dBc | ff_hot | extracted | tone |
| thd_tt_stretch (stretch) | ≤ -74 dBc | -121.2 dBc | tt | extracted | tone |
| function_tt | ±0.2 % | -0.019 % | tt | extracted | tone |
| function | ±0.5 % | -0.025 % | ff_hot | extracted | tone |
| offset | σ ≤ 3 mV | 1.33 mV (30 samples) | tt | extracted | offset |
| cm_enable_fast | ≤ 20 mV | 1.41 mV | ff_hot | extracted | cm_fast |
| cm_to_slow | ≤ 20 mV | 1.66 mV | ff_hot | extracted | cm_fast |
| cm_enable_slow | ≤ 20 mV | 1.66 mV | ff_hot | extracted | cm_slow |
| cm_to_fast | ≤ 20 mV | 1.41 mV | ff_hot | extracted | cm_slow |
| idd_fast | ≤ 60 µA | 44.5 µA | tt | extracted | settle_fast |
| idd_slow | ≤ 10 µA | 5.57 µA | tt | extracted | settle_slow |
| model_fast | ≤ 0.5 mV | 0.013 mV | ss_cold | model against extracted | model |
| model_slow | ≤ 0.5 mV | 0.0000056 mV | ff_hot | model against extracted | model |
| sndr_model (stretch) | ≥ 70 dB | 73.0 dB | ff_hot | model | model |
| core_pm_fast (drawn core) | ≥ 55° | 85.9° | ff_hot | extracted | core |
| model_t_settle_fast (own) | ±10 % | -1.6 % | ff_hot | model against extracted | model |
| model_t_settle_slow (own) | ±10 % | -2.6 % | ff_hot | model against extracted | model |
| model_slew_fast (own) | ±10 % | -2.7 % | ss_cold | model against extracted | model |
| model_slew_slow (own) | ±10 % | +2.1 % | ff_hot | model against extracted | model |
| model_boost_fast (own) | ≥ 18 V/µs | 18.5 V/µs | ss_cold | model fit, extracted | model |
| model_boost_slow (own) | ≥ 2.25 V/µs | 2.26 V/µs | ss_cold | model fit, extracted | model |
| cm_static_fast (own) | ±5 mV | -1.34 mV | ff_hot | extracted | cm_slow |
| cm_static_slow (own) | ±5 mV | +1.60 mV | ff_hot | extracted | cm_fast |
| cm_held_fast (own) | ≤ 5 mV | 1.00 mV | ff_hot | extracted | settle_fast |
| settle_fast_mismatch (own) | ≤ 1 mV, 30 samples | 0.085 mV | ss_cold | extracted | settle_fast |
| settle_slow_mismatch (own) | ≤ 1 mV, 30 samples | 0.0037 mV | ss_cold | extracted | settle_slow |
| enable_fall_idd (own) | ≤ 1 µA | 0.11 µA | ff_hot | extracted | enable_fall |
| enable_fall_fold (own) | ≤ 50 mV | 4.0 mV | ff_hot | extracted | enable_fall |
| enhancer_on_fast (own) | ≥ 9 µA, 30 samples | 19.3 µA | ss_cold | schematic | block_ota |
| enhancer_on_slow (own) | ≥ 1.3 µA, 30 samples | 1.93 µA | ff_hot | schematic | block_ota |
| quiescent_boost_fast (own) | ≤ 1 %, 30 samples | 0.059 % | ff_hot | schematic | block_ota |
| quiescent_boost_slow (own) | ≤ 1 %, 30 samples | 0.35 % | ff_hot | schematic | block_ota |
| clkgen gaps (own, four rows) | 2 to 10 ns | 3.73 ns at least | tt | schematic | block_clkgen |
| bootsw_ron (own) | ≤ 400 Ω | 240 Ω | ff_hot | schematic | block_bootsw |
| bootsw_ron_cs (own) | ≤ 60 ps | 24 ps | ff_hot | schematic | block_bootsw |
| bias_settle_fast (own) | ≤ 1000 ns | 707 ns | ss_cold | schematic | block_bias |
| bias_settle_slow (own) | ≤ 8000 ns | 2496 ns | ss_cold | schematic | block_bias |

The tone figures come from 64 held samples without noise, and below -110 dBc they are at the numerical floor of the simulation (Sweeps, Defaults of the CI benches). The model's SNDR carries the noise, 115 to 166 µV rms of held differential noise at the three corners, of which 82 to 128 µV is from .noise of the hold configuration and the rest is the sampled kT/C. The offset sigma read 2.35 mV on commit 957d8e6. The vbcm replica change of commit 755f781 added devices to the bias, which also moves the fixed-seed mismatch draws onto other devices, and we have not separated the two effects.

The settling rows read the error 380 ns (1 MS/s) and 3.5 µs (125 kS/s) into the hold. The settle benches also print the time after p2 rises from which the differential error stays within 1 mV, for both step directions. It has no row of its own, but the model rows hold the model to it.

Settling times below are from the model bench of the same run, the worse of both step directions, with each final value read 3 ns before p2 falls (the settle benches read it 1 ns before and print 201 ns, 205 ns and 204 ns at 1 MS/s).

| Corner | 1 MS/s, transistors and model | 125 kS/s, transistors and model |
|---|---|---|
| tt | 201 ns, 202 ns | 1104 ns, 1096 ns |
| ss_cold | 205 ns, 207 ns | 1186 ns, 1186 ns |
| ff_hot | 204 ns, 200 ns | 1103 ns, 1075 ns |

The same benches at the crossings of the specification's ranges (ss or ff devices at -40 °C and 125 °C, 3.0 V and 3.6 V, and passives against transistors) are recorded in doc/crossings.md, from the command of `make crossings` on commit b739b6c. Every row of those benches holds there, the project's own 5 mV line for the held CM included. In the results run the bootstrapped switch puts up to 3.607 V across a device at ff_hot (block bench, schematic), 7 mV over vdd, which stands in signoff/pending with three recorded attempts. While the stage slews, the overshoot is 70 to 80 mV per side at 1 MS/s (extracted core). `make headroom` on commit 0456b8f shows on the schematic at ss_cold that the output CM moves from -148 mV to +67 mV at 1 MS/s (-153 mV to +88 mV at 125 kS/s) and that every output-branch device that carries current keeps at least 19.0 mV (1 MS/s) and 124 mV (125 kS/s) of saturation margin meanwhile.

The sweeps of doc/sweeps.md add settling against step size, the tone at input common modes of vcm ± 0.3 V and the model's SNDR against amplitude.

## Datasheet curves

`make plots` on commit b624c0b ran settle_fast and loop_fast at tt, ss_cold and ff_hot and cm_fast at tt, all on the extracted core, and drew the three plots below. Each plot names its run in its title. doc/datasheet.md collects them with the tone, the step-size sweep and the layout.

![Settling at three corners](doc/settle.png)

The settling plot shows the last rising full-scale hold of settle_fast from p2 rising. The error against the hold's own final value falls below 1 mV after 201 ns (tt), 205 ns (ss_cold) and 204 ns (ff_hot), and reads 0.012 mV, 0.016 mV and 0.011 mV at 380 ns.

![Loop gain at three corners](doc/loop.png)

The loop plot is the differential loop gain in the hold configuration, from the Middlebrook injection of loop_fast. It crosses 0 dB at 11.4 MHz (tt), 12.2 MHz (ss_cold) and 10.0 MHz (ff_hot), with 86.9°, 88.9° and 85.9° of phase margin.

![Held output CM at tt](doc/cm.png)

The CM plot gives the held output CM against vcm at the end of every hold of cm_fast, after en rises at 1 MS/s and after the change to 125 kS/s. The CM rows read from the 12th hold on (shaded). The first hold after enable stands 972 mV above vcm, and every hold from the 4th on is within 20 mV (4.2 mV). After the change every hold from the 3rd on is within 20 mV (6.0 mV). From the 12th hold on the worst is 0.91 mV after enable and 0.05 mV after the change.

## Drawn core

The OTA core (ota with its slew enhancer, and cmfb) is drawn by layout/ota_core.tcl, a Magic script that places the kit's device generators in rows: a common-centroid input pair with dummies, interdigitated sinks, cascodes and top sources, each enhancer mirror in one row with its reference, and the CMFB capacitors in pairs about the axis. `make layout` builds build/layout/ota_core.gds. `signoff run signoff/ota_core.toml` finds no DRC error and an LVS match, and the core bench reads a phase margin of 85.9° to 88.9° on the extracted core (SIGNOFF PASS, commit b624c0b). The core measures 63.6 µm by 176.0 µm, 11,192 µm².

![OTA core](doc/ota_core.png)

The plot is rendered from the built GDS by `make plot`. `make rules` runs layout/rules.py on it. In the CI run of commit acd3fcd the largest distance from N+ outside a well to a substrate tie is 9.2 µm against the 20 µm of LU.b (10.8 µm margin), and the least space beside a wide Metal5 line is 1.5 µm, 1.26 µm above the 0.24 µm rule and 0.9 µm above the 0.6 µm rule for lines past 10 µm. No other metal layer has a wide line with a neighbour within 10 µm. signoff's DRC stays the judge of these rules.

![Held tone at tt](doc/tone_tt.png)

The tone plot is from the extracted core at tt, made by `make tone` on commit b624c0b on 2026-12-25 (THD -121.2 dBc, gain error -0.019 %).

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

model/laosha_sha.sv is a real-number SystemVerilog model of the SHA for system simulations of the SAR. At each falling clk edge it takes inp − inn and picks the 1 MS/s or 125 kS/s parameter set from the speed pin. The hold starts from a share of the last held value, because the SAR load keeps that charge (SHARE after a step that boosts, SHARE_LIN after one that does not), and moves towards the sampled value times A0·β/(1 + A0·β) plus one Gaussian noise draw from the seed. A hold whose start error is below ERR_ON waits T_START_NS and settles as a single pole of TAU_NS, limited to the plain slew rate. Above ERR_ON the enhancer turns on T_ON_NS less T_ON_SLOPE times the start error into the hold, so smaller steps boost later, adds the difference to the boosted rate until the error falls to ERR_TH and for T_OFF_NS after it, and the overshoot recovers with TAU_REC_NS. p2e falls with clk and the SAR samples on it. The first hold after enable comes after the second rising clk edge after en, and until then, in the sample phase and with en low the outputs sit at VCM.

The model bench (`signoff sim signoff/laosha.toml model --corner C`) fits both parameter sets at the corner from block runs on the extracted core: the loop bench in the hold configuration with a noise analysis (A0, β and the noise), and the core and bias in the SHA's hold network with ideal clock phases (benches/model/slew_fast.sp and slew_slow.sp). The full-scale steps of the slew benches give the slew rates, the turn-on and turn-off, the overshoot and the recovery pole. A ladder of nine small steps after them gives ERR_ON, halfway between the largest start error without a boost and the smallest with one, the linear pole TAU_NS, SHARE_LIN and T_START_NS. The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It is the held output's noise from .noise of the hold configuration, with the sampled kT/C of both capacitors added. The bench then runs the model in Icarus and the whole SHA on transistors on three stimuli and compares them signed: the full-scale steps of the settle benches, 0.2 V steps in both modes, and a pseudo-random sequence at 1 MS/s (benches/model/unseen_fast.sp and unseen_slow.sp), which no fit sees. It also runs the model on a 4096-sample tone for the SNDR. The model is compiled again after every write of its parameters. The model_slew bench runs only the slew benches and prints the slew rates, for the boost rows and the enhancer fault.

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

One settle_fast run (6.1 µs of the whole SHA) takes 17 s of CPU at tt on the extracted core (`signoff sim signoff/laosha.toml settle_fast` under `/usr/bin/time`, one run alone, 2026-12-25). One model bench run takes about 4 min of CPU at tt, most of it the whole SHA's settle_slow deck (`make sndr-sweep` under `/usr/bin/time`, 244 s). The whole CI job, `.ci/run` on a fresh clone of commit 97c1554 with an empty HOME and 8 cores, took 24 min 40 s of wall time and 134 min of CPU on 2026-12-25 (`/usr/bin/time -v`), against the 30 minutes and 180 CPU-minutes it aims at. Its fault runs took 516 s, the longest of them the enhancer fault, which reruns the model bench at every corner.
