# Sweeps

The settling rows of Laosha are judged after a full-scale 2 V differential step, and the tone rows with the input centred on vcm (1.5 V). We ran two sweeps of the transistors outside CI to see how the SHA behaves away from those two points, and one of the model against input amplitude. The two transistor sweeps ran once, on commit 5859935 on 2026-12-25, on the extracted OTA core (capacitance only) with bias, clkgen and the switches as schematics, and without mismatch samples. Nothing in these sweeps is judged by `signoff run`.

## Settling against step size

The benches steps_fast and steps_slow in sweeps/steps.toml are the settle_fast and settle_slow decks with a smaller least step in settle.py (`--least-step 0.05`), so that holds after small steps are measured too. The step is the differential input step between two successive samples, set by the deck parameter vstep (2 V by default). We ran

    make step-sweep STEP_OUT=/tmp/runs/sweeps/step_sweep

which runs `signoff sim sweeps/steps.toml steps_fast steps_slow --corner ss_cold,ff_hot --samples 0 --at vstep=0.1,0.2,0.5,1.0,1.5,2.0 -j 3` and then meas/plot_steps.py. Every one of the 24 runs finished. The make command took 3 min 7 s of wall time and 544 s of CPU (`/usr/bin/time -v`).

The figures are those that settle.py prints:

- The error is the held differential output against its own final value 380 ns (1 MS/s) or 3.5 µs (125 kS/s) into the hold, the worse of both step directions.
- The settling time is taken from p2 rising to the point after which that error stays within 1 mV.
- The overshoot is the largest excursion of either output beyond its own final value.
- The turn-ons are the most rises of a folding node 0.2 V above its rest level in one hold.

| Mode | Corner | Step (V) | Error (mV) | Settling time (ns) | Overshoot (mV) | Boost turn-ons per hold |
|---|---|---|---|---|---|---|
| 1 MS/s | ss_cold | 0.1 | 0.00022 | 57 | 41.3 | 0 |
| 1 MS/s | ss_cold | 0.2 | 0.00044 | 68 | 21.7 | 1 |
| 1 MS/s | ss_cold | 0.5 | 0.00127 | 109 | 13.1 | 1 |
| 1 MS/s | ss_cold | 1.0 | 0.0103 | 178 | 86.3 | 1 |
| 1 MS/s | ss_cold | 1.5 | 0.0143 | 191 | 76.0 | 1 |
| 1 MS/s | ss_cold | 2.0 | 0.0164 | 205 | 70.8 | 1 |
| 1 MS/s | ff_hot | 0.1 | 0.00012 | 66 | 35.3 | 0 |
| 1 MS/s | ff_hot | 0.2 | 0.00021 | 77 | 15.0 | 0 |
| 1 MS/s | ff_hot | 0.5 | 0.00066 | 73 | 3.8 | 1 |
| 1 MS/s | ff_hot | 1.0 | 0.0053 | 186 | 103.9 | 1 |
| 1 MS/s | ff_hot | 1.5 | 0.0097 | 195 | 92.6 | 1 |
| 1 MS/s | ff_hot | 2.0 | 0.0113 | 204 | 80.9 | 1 |
| 125 kS/s | ss_cold | 0.1 | 0.00022 | 311 | 48.5 | 0 |
| 125 kS/s | ss_cold | 0.2 | 0.00043 | 346 | 26.9 | 1 |
| 125 kS/s | ss_cold | 0.5 | 0.00108 | 773 | 36.1 | 1 |
| 125 kS/s | ss_cold | 1.0 | 0.0025 | 951 | 41.2 | 1 |
| 125 kS/s | ss_cold | 1.5 | 0.0034 | 1071 | 33.1 | 1 |
| 125 kS/s | ss_cold | 2.0 | 0.0035 | 1186 | 29.9 | 1 |
| 125 kS/s | ff_hot | 0.1 | 0.00011 | 412 | 39.6 | 0 |
| 125 kS/s | ff_hot | 0.2 | 0.00020 | 480 | 17.8 | 0 |
| 125 kS/s | ff_hot | 0.5 | 0.00048 | 898 | 63.8 | 1 |
| 125 kS/s | ff_hot | 1.0 | 0.0012 | 956 | 49.0 | 1 |
| 125 kS/s | ff_hot | 1.5 | 0.0022 | 1032 | 42.3 | 1 |
| 125 kS/s | ff_hot | 2.0 | 0.0028 | 1104 | 36.6 | 1 |

The 2 V rows repeat the settle_fast and settle_slow figures of the results run (Laosha, Results), because at vstep = 2 the decks are those of CI. Every error is far inside the 1 mV of the settling rows, and the largest is that of the full-scale step, so the rows at 2 V also cover the smaller steps.

![Settling against step size](step_sweep.png)

Findings:

- The enhancer stays off after a 0.1 V step at both corners and in both modes. It turns on once per hold from a 0.2 V step at ss_cold and from a 0.5 V step at ff_hot, and never more than once.
- The overshoot does not shrink with the step. At 1 MS/s it peaks at a 1.0 V step (103.9 mV at ff_hot against 80.9 mV at 2 V), and at 125 kS/s and ff_hot at 0.5 V (63.8 mV against 36.6 mV), where the enhancer has just turned on and the settling time nearly doubles from 480 ns to 898 ns. At 0.1 V and 0.2 V the differential output does not overshoot at all in the saved waveforms of this run. The figure there comes from the dip of the output CM at the start of the hold (60 to 72 mV below vcm), which carries the falling output below its final value.

The overshoot is above the 20 mV line of the settling budget at 20 of the 24 points, as it is at full scale (design review, DR2).

## Tone against input common mode

The tone bench takes its input common mode from the deck parameter vicm (1.5 V by default). We ran

    make tone-cm-sweep TONE_CM_OUT=/tmp/runs/sweeps/tone_cm_sweep

which runs `signoff sim signoff/laosha.toml tone --corner ss_cold --samples 0 --at vicm=1.8,1.2 -j 3`, in 2 min 20 s of wall time and 278 s of CPU. Both runs finished. For comparison, the 1.5 V point at ss_cold is from `signoff sim signoff/laosha.toml tone --corner ss_cold --samples 0` on the same commit (143 s of CPU). The held CM is the largest over the 64 held samples, against vcm.

| Input CM (V) | Input range per side (V) | THD (dBc) | Gain error (%) | Held CM (mV) |
|---|---|---|---|---|
| 1.8 (vcm + 0.3 V) | 1.3 to 2.3 | -122.0 | -0.0187 | 1.21 |
| 1.5 (vcm) | 1.0 to 2.0 | -121.5 | -0.0187 | 0.98 |
| 1.2 (vcm - 0.3 V) | 0.7 to 1.7 | -123.1 | -0.0187 | 1.89 |

Both ends of the range meet every row of the tone bench with wide margins.

Finding: THD and gain error do not move with the input CM at ss_cold. The THD figures differ by less than the 1.8 dB that a one-ulp change of the input moved THD at tt, so the differences are within the accuracy of the simulation, and the gain error agrees to within 0.0001 %.

## Defaults of the CI benches

The parameters leave the step decks of CI as they were. With vstep at its default, settle_fast and enable_fall at tt print exactly the figures of commit f7d8824, and settle_fast writes the same waveform to the bit (`signoff sim signoff/laosha.toml BENCH --corner tt --samples 0`, before and after the parameter was added).

The tone deck differs. numparam writes vicm = 1.5 as 1.500000000000000e+00, which ngspice 45 reads one ulp above 1.5, and that alone moved THD at tt from -122.3 dBc to -120.4 dBc on the extracted core, with the gain error the same within 0.000001 %. We keep the braced value in the source rather than a literal default behind a condition, so the tone figures of the results run come from the braced value. At THD below -110 dBc the figure is at the numerical floor of the simulation, which the 1.9 dB change shows.

## Model SNDR against input amplitude

The model bench at tt fits the model's parameters, and meas/sndr_sweep.py then runs the fitted model in Icarus on a coherent tone of 1861 cycles in 4096 samples at 1 MS/s, for each amplitude. We ran

    make sndr-sweep

on commit d3c58e9 on 2026-12-25. Its first step, `signoff sim signoff/laosha.toml model --corner tt --samples 0`, took 4 min of CPU and met every model row. The sweep script then stopped, because it passed the model a folder relative to the project while the model runs in that folder. That was mended in commit 185d6f0, and the script was rerun on the parameters of the same model run (`python3 meas/sndr_sweep.py build/sndr_sweep/spec/model/tt/laosha_params.svh build/sndr_sweep/amplitudes`, 65 s of CPU). The held noise of the fit is 133.6 µV rms at 1 MS/s, of which 97.5 µV come from .noise of the hold configuration and the rest is the sampled kT/C. The figures are from the model.

| Amplitude (V, differential peak) | SNDR (dB) |
|---|---|
| 0.01 | 34.5 |
| 0.03 | 44.1 |
| 0.1 | 54.6 |
| 0.3 | 64.1 |
| 0.5 | 68.5 |
| 0.7 | 71.5 |
| 0.9 | 73.6 |
| 1.0 | 74.6 |

Finding: the SNDR rises by 20 dB per decade of amplitude over the whole range, so the model's record is limited by its noise and not by its finite gain, which only scales the held value. The stretch row asks 70 dB at full scale (1 V peak), which the model meets from about 0.6 V peak. The model has no distortion term, so the transistors' THD (below -110 dBc in the tone bench) is not part of this figure.
