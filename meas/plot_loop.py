"""Plot of the differential loop gain in hold at each corner, written to doc/loop.png by make plots."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop import differential_loop, margin  # noqa: E402
from plotting import finish  # noqa: E402
from wave import MeasureError, Sweep, corner_tables, fail  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("image")
    parser.add_argument("folders", nargs="+", metavar="CORNER=FOLDER", help="run folder of each corner")
    parser.add_argument("--prefix", default="loop")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    # READ EVERY CORNER FIRST
    traces = []
    try:
        for corner, folder in corner_tables(args.folders):
            voltage = Sweep(os.path.join(folder, f"{args.prefix}_dm_v.txt"))
            current = Sweep(os.path.join(folder, f"{args.prefix}_dm_i.txt"))
            gain = differential_loop(voltage, current)
            pm, crossing = margin(voltage.frequency, gain, f"{corner} differential loop")
            traces.append((corner, voltage.frequency, gain, pm, crossing))
    except MeasureError as error:
        fail(error)

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for corner, frequency, gain, pm, crossing in traces:
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase_at = np.interp(np.log10(crossing), np.log10(frequency), phase)
        label = f"{corner}, {crossing / 1e6:.1f} MHz, PM {pm:.1f}°"
        line, = top.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1, label=label)
        top.plot(crossing, 0, "o", color=line.get_color(), markersize=4)
        bottom.semilogx(frequency, phase, linewidth=1, color=line.get_color())
        bottom.plot(crossing, phase_at, "o", color=line.get_color(), markersize=4)
        bottom.axvline(crossing, color=line.get_color(), linestyle=":", linewidth=0.8)
        top.axvline(crossing, color=line.get_color(), linestyle=":", linewidth=0.8)
        print(f"{corner}: loop gain {20 * np.log10(abs(gain[0])):.1f} dB at {frequency[0]:g} Hz, "
              f"crossover {crossing / 1e6:.2f} MHz, phase margin {pm:.1f} deg")

    top.axhline(0, color="k", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.legend(loc="lower left", fontsize=7)
    top.grid(alpha=0.3, which="both", linewidth=0.4)

    bottom.axhline(-180, color="k", linewidth=0.6)
    bottom.set_ylim(-270, 20)
    bottom.set_yticks([-270, -180, -90, 0])
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("loop phase (°)")
    bottom.grid(alpha=0.3, which="both", linewidth=0.4)

    finish(figure, args.image, args.title)


if __name__ == "__main__":
    main()
