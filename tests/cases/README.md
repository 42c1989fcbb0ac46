# Test cases

Every file in this folder is written by a script (run `make cases`), and none is edited by hand. `tests/make_cases.py` writes the waveforms, which are synthetic, with settling errors, distortion, common-mode errors, loop responses and SAR-side held values set by the formulas in that script. `tests/make_stress_cases.py` writes the stress_* netlists and waveforms, with terminal voltages set in that script.
