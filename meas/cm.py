"""Common mode of the held outputs after enable and after a speed change."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wave import MeasureError, Transient, fail, holds, report  # noqa: E402


def after(wave, intervals, event, stop, first, guard):
    """Worst held and peak CM error over holds number first and later after event, before stop."""
    chosen = [(rise, fall) for rise, fall in intervals if event < rise and fall < stop]
    if len(chosen) <= first:
        raise MeasureError(f"{wave.path}: {len(chosen)} holds after {event:.4g} s, more than {first} needed")
    held, peak = 0.0, 0.0
    for rise, fall in chosen[first - 1:]:
        end = fall - guard
        common = (wave.at("v(outp)", end) + wave.at("v(outn)", end)) / 2
        held = max(held, abs(common - wave.at("v(vcm)", end)))
        inside = wave.window(rise, end)
        excursion = (wave["v(outp)"][inside] + wave["v(outn)"][inside]) / 2 - wave["v(vcm)"][inside]
        peak = max(peak, float(np.abs(excursion).max()))
    return held, peak


def measure(wave, enable, change, vdd, first=12, guard=1e-9):
    if not enable < change:
        raise MeasureError("the speed change must come after enable")
    intervals = holds(wave, "v(p2)", vdd / 2)
    enable_mv, enable_peak = after(wave, intervals, enable, change, first, guard)
    change_mv, change_peak = after(wave, intervals, change, wave.time[-1], first, guard)
    return {
        "enable_mv": 1e3 * enable_mv,
        "change_mv": 1e3 * change_mv,
        "peak_mv": 1e3 * max(enable_peak, change_peak),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="cm.txt")
    parser.add_argument("--enable", type=float, required=True, help="time en rises")
    parser.add_argument("--change", type=float, required=True, help="time speed and clock change")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        wave = Transient(path)
        vdd = float(os.environ.get("SIGNOFF_VDD", wave["v(p2)"].max()))
        report(measure(wave, args.enable, args.change, vdd))
    except MeasureError as error:
        fail(error)


if __name__ == "__main__":
    main()
