"""Plot of the held output CM after enable and after the speed change, written to doc/cm.png by make plots."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cm import held, measure  # noqa: E402
from plotting import finish  # noqa: E402
from wave import MeasureError, Transient, fail, sar_holds  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="cm.txt of the run")
    parser.add_argument("image")
    parser.add_argument("--enable", type=float, required=True, help="time en rises")
    parser.add_argument("--change", type=float, required=True, help="time speed and clock change")
    parser.add_argument("--limit", type=float, default=20e-3)
    parser.add_argument("--first", type=int, default=12, help="first clock period the rows judge")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    try:
        wave = Transient(args.table)
        vdd = float(wave["v(xdut.p2)"].max())
        figures = measure(wave, args.enable, args.change, vdd, first=args.first)
        intervals = sar_holds(wave, vdd / 2)
        after_enable = held(wave, intervals, args.enable, args.change, 1e-9)
        after_change = held(wave, intervals, args.change, wave.time[-1], 1e-9)
    except MeasureError as error:
        fail(error)

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Hold 1 sits hundreds of mV off while the CMFB settles, so the axis is
    # linear within 1 mV and logarithmic beyond it.
    figure, panels = pyplot.subplots(1, 2, figsize=(7, 3.5), sharey=True)
    parts = (
        (after_enable, "after enable", figures["enable_mv"]),
        (after_change, "after the speed change", figures["change_mv"]),
    )
    for panel, ((errors, _, numbers), event, worst) in zip(panels, parts):
        panel.plot(numbers, 1e3 * errors, "o-", markersize=3, linewidth=0.8)
        for level in (-1e3 * args.limit, 1e3 * args.limit):
            panel.axhline(level, color="k", linestyle="--", linewidth=0.8)
        panel.axvspan(args.first - 0.5, numbers[-1] + 0.5, color="0.9", zorder=0)
        panel.set_yscale("symlog", linthresh=1)
        panel.set_yticks([-10, -1, 0, 1, 10, 100, 1000])
        panel.set_yticklabels(["-10", "-1", "0", "1", "10", "100", "1000"])
        panel.set_xlim(0.5, numbers[-1] + 0.5)
        panel.set_xlabel(f"clock period {event}")
        panel.set_title(f"worst from period {args.first}: {worst:.2f} mV", fontsize=8)
        panel.grid(alpha=0.3, linewidth=0.4)
        print(f"{event}: " + ", ".join(f"{1e3 * error:+.2f}" for error in errors) + " mV")

    panels[0].set_ylabel("held CM - vcm (mV)")
    panels[0].text(1, 1.3e3 * args.limit, f"±{1e3 * args.limit:g} mV", fontsize=7)
    finish(figure, args.image, args.title)


if __name__ == "__main__":
    main()
