"""SNDR of the model against input amplitude, with the parameters of one model bench run."""

import argparse
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import compile_model, tone_sndr  # noqa: E402
from wave import MeasureError, fail  # noqa: E402

AMPLITUDES = (0.01, 0.03, 0.1, 0.3, 0.5, 0.7, 0.9, 1.0)


def sweep(parameters, folder, amplitudes, samples, cycles):
    """SNDR in dB for each differential peak amplitude in volts."""
    if not os.path.isfile(parameters):
        raise MeasureError(f"{parameters}: no such file")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(parameters, os.path.join(folder, "laosha_params.svh"))
    compile_model(folder)
    return [(amplitude, tone_sndr(folder, samples, cycles, amplitude)) for amplitude in amplitudes]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="laosha_params.svh written by a model bench run")
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, default=4096)
    parser.add_argument("--cycles", type=int, default=1861)
    args = parser.parse_args(argv)

    try:
        results = sweep(args.parameters, args.folder, AMPLITUDES, args.samples, args.cycles)
    except MeasureError as error:
        fail(error)
    print("| Amplitude (V, differential peak) | SNDR (dB) |")
    print("|---|---|")
    for amplitude, value in results:
        print(f"| {amplitude:g} | {value:.1f} |")


if __name__ == "__main__":
    main()
