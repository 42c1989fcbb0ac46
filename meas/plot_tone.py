"""Plot of the held tone and its spectrum, for the datasheet."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tone import records, spectrum_figures  # noqa: E402
from wave import MeasureError, Transient, fail  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("image")
    parser.add_argument("--start", type=float, default=4e-6)
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=29)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    try:
        wave = Transient(args.table)
        vdd = float(wave["v(xdut.p2)"].max())
        held, sampled, _ = records(wave, args.start, args.samples, vdd)
        figures = spectrum_figures(held, sampled, args.cycles)
    except MeasureError as error:
        fail(error)

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    # SPECTRUM OF THE HELD SAMPLES
    spectrum = np.abs(np.fft.rfft(held - held.mean())) ** 2
    dbc = 10 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[args.cycles])
    bins = np.arange(len(spectrum)) / args.samples

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 5.5))
    top.plot(np.arange(args.samples), sampled, "o", mfc="none", label="input at the sampling edge")
    top.plot(np.arange(args.samples), held, ".", label="held output")
    top.set_xlabel("sample")
    top.set_ylabel("differential (V)")
    top.legend(loc="upper right", fontsize=8)
    bottom.stem(bins[1:], dbc[1:], basefmt=" ", bottom=-140)
    bottom.set_ylim(-140, 5)
    bottom.set_xlabel("frequency / fs")
    bottom.set_ylabel("dBc")
    bottom.set_title(f"THD {figures['thd_dbc']:.1f} dBc, gain error {figures['gain_err_pct']:+.3f} %", fontsize=9)
    if args.title:
        top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.image, dpi=80)


if __name__ == "__main__":
    main()
