"""Plot of the last rising full-scale hold at each corner, written to doc/settle.png by make plots."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plotting import finish  # noqa: E402
from wave import MeasureError, Transient, corner_tables, fail, sar_holds, settle_time  # noqa: E402


def last_rising_hold(wave, start, vdd, guard=1e-9, least_step=1.5):
    """Time from p2 rising, differential output and its final value of the last rising full-scale hold."""
    every = sar_holds(wave, vdd / 2)
    if not every:
        raise MeasureError(f"{wave.path}: no complete hold")

    def held(instant):
        return wave.at("v(outp)", instant) - wave.at("v(outn)", instant)

    chosen = None
    previous = held(every[0][1] - guard)
    for rise, fall in every[1:]:
        final = held(fall - guard)
        if rise >= start and final - previous >= least_step:
            chosen = (rise, fall, final)
        previous = final
    if chosen is None:
        raise MeasureError(f"{wave.path}: no rising full-scale step after {start:.4g} s")

    rise, fall, final = chosen
    inside = wave.window(rise, fall - guard)
    difference = wave["v(outp)"][inside] - wave["v(outn)"][inside]
    return wave.time[inside] - rise, difference, final


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("image")
    parser.add_argument("tables", nargs="+", metavar="CORNER=TABLE", help="settle.txt of each corner")
    parser.add_argument("--start", type=float, default=4e-6, help="the hold plotted starts after this")
    parser.add_argument("--window", type=float, default=380e-9, help="instant of the settling row")
    parser.add_argument("--tolerance", type=float, default=1e-3)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    # READ EVERY CORNER FIRST
    traces = []
    try:
        for corner, path in corner_tables(args.tables):
            wave = Transient(path)
            vdd = float(wave["v(xdut.p2)"].max())
            time, difference, final = last_rising_hold(wave, args.start, vdd)
            error = difference - final
            settled = settle_time(time, error, args.tolerance)
            at_window = float(np.interp(args.window, time, error))
            traces.append((corner, time, difference, error, settled, at_window))
    except MeasureError as error:
        fail(error)

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7, 3.5))
    for corner, time, difference, error, settled, at_window in traces:
        label = f"{corner}, {1e9 * settled:.0f} ns to 1 mV"
        left.plot(1e9 * time, difference, linewidth=1, label=corner)
        right.semilogy(1e9 * time, np.maximum(1e3 * np.abs(error), 1e-4), linewidth=1, label=label)
        print(f"{corner}: t_settle {1e9 * settled:.1f} ns, error at {1e9 * args.window:.0f} ns "
              f"{1e3 * at_window:+.4f} mV")

    left.set_xlabel("time from p2 rising (ns)")
    left.set_ylabel("outp - outn (V)")
    left.legend(loc="lower right", fontsize=7)
    left.grid(alpha=0.3)

    right.axhline(1e3 * args.tolerance, color="k", linestyle="--", linewidth=0.8)
    right.axvline(1e9 * args.window, color="k", linestyle=":", linewidth=0.8)
    right.text(1e9 * args.window, 2e3, f" {1e9 * args.window:.0f} ns", fontsize=7, va="top")
    right.text(2, 1.3e3 * args.tolerance, f"{1e3 * args.tolerance:g} mV", fontsize=7)
    right.set_ylim(1e-4, 3e3)
    right.set_xlabel("time from p2 rising (ns)")
    right.set_ylabel("|error| against final value (mV)")
    right.legend(loc="lower left", fontsize=7)
    right.grid(alpha=0.3, which="both", linewidth=0.4)

    finish(figure, args.image, args.title)


if __name__ == "__main__":
    main()
