# Test cases

Every file in this folder is written by `tests/make_cases.py` (run `make cases`), and none is edited by hand. The waveforms are synthetic, with settling errors, distortion, common-mode errors and loop responses set by the formulas in that script.
