"""Common mode of the held outputs after enable and after a speed change."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wave import MeasureError, Transient, fail, held_common, report, sar_holds  # noqa: E402


def held(wave, intervals, event, stop, guard):
    """Held and peak CM error, signed, and the clock period each hold ends in, after event and before stop."""
    chosen = [(rise, fall) for rise, fall in intervals if event < rise and fall < stop]
    if len(chosen) < 2:
        raise MeasureError(f"{wave.path}: {len(chosen)} holds after {event:.4g} s, two or more needed")
    period = float(np.median(np.diff([rise for rise, _ in chosen])))
    errors, peaks, periods = [], [], []
    for rise, fall in chosen:
        end = fall - guard
        errors.append(held_common(wave, end))
        inside = wave.window(rise, end)
        excursion = (wave["v(outp)"][inside] + wave["v(outn)"][inside]) / 2 - wave["v(vcm)"][inside]
        peaks.append(float(np.abs(excursion).max()))
        periods.append(int(np.ceil((end - event) / period)))
    return np.array(errors), np.array(peaks), np.array(periods)


def worst_from(wave, errors, peaks, periods, event, first):
    """Worst held and peak CM error over the holds that end in clock period first or later."""
    judged = periods >= first
    if not np.any(judged):
        raise MeasureError(f"{wave.path}: no hold ends in period {first} after {event:.4g} s or later")
    return float(np.abs(errors[judged]).max()), float(peaks[judged].max())


def settled_by(errors, within, periods=None):
    """Clock period of the first hold from which every later hold is within the bound, or None."""
    if periods is None:
        periods = np.arange(1, len(errors) + 1)
    outside = np.where(np.abs(errors) > within)[0]
    if not len(outside):
        return int(periods[0])
    if outside[-1] == len(errors) - 1:
        return None
    return int(periods[outside[-1] + 1])


def measure(wave, enable, change, vdd, first=12, listed=12, within=20e-3, guard=1e-9):
    if not enable < change:
        raise MeasureError("the speed change must come after enable")
    intervals = sar_holds(wave, vdd / 2)
    enable_errors, enable_peaks, enable_periods = held(wave, intervals, enable, change, guard)
    change_errors, change_peaks, change_periods = held(wave, intervals, change, wave.time[-1], guard)
    enable_mv, enable_peak = worst_from(wave, enable_errors, enable_peaks, enable_periods, enable, first)
    change_mv, change_peak = worst_from(wave, change_errors, change_peaks, change_periods, change, first)

    figures = {
        "enable_mv": 1e3 * enable_mv,
        "change_mv": 1e3 * change_mv,
        "peak_mv": 1e3 * max(enable_peak, change_peak),
        "static_mv": 1e3 * change_errors[-1],
    }
    for number, error in enumerate(enable_errors[:listed], start=1):
        figures[f"cm_hold{number}_mv"] = 1e3 * error

    # A CM that is still outside the bound at the last hold has no such figure, so
    # none is printed rather than a number that could read as a pass.
    for name, errors, periods in (("held_by_periods", enable_errors, enable_periods),
                                  ("change_by_periods", change_errors, change_periods)):
        number = settled_by(errors, within, periods)
        if number is None:
            print(f"note: {name} not printed, the held CM is still beyond {1e3 * within:g} mV at the last hold",
                  file=sys.stderr)
        else:
            figures[name] = number
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="cm.txt")
    parser.add_argument("--enable", type=float, required=True, help="time en rises")
    parser.add_argument("--change", type=float, required=True, help="time speed and clock change")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        wave = Transient(path)
        vdd = float(os.environ.get("SIGNOFF_VDD", wave["v(xdut.p2)"].max()))
        report(measure(wave, args.enable, args.change, vdd))
    except MeasureError as error:
        fail(error)


if __name__ == "__main__":
    main()
