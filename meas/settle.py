"""Settling of the held output after its input steps, supply current and boost activity."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wave import MeasureError, Transient, crossings, fail, held_common, report, sar_holds, settle_time  # noqa: E402


def measure(wave, window, start, vdd, folds=(), guard=1e-9, least_step=1.5, tolerance=1e-3, cm_limit=20e-3):
    threshold = vdd / 2
    every = sar_holds(wave, threshold)
    intervals = [(rise, fall) for rise, fall in every if rise >= start]
    prior = [(rise, fall) for rise, fall in every if rise < start]
    if len(intervals) < 2 or not prior:
        raise MeasureError(f"{wave.path}: needs a hold before {start:.4g} s and two after it")

    def held(instant):
        return wave.at("v(outp)", instant) - wave.at("v(outn)", instant)

    finals = [held(fall - guard) for _, fall in intervals]
    previous = held(prior[-1][1] - guard)

    errors = {"rise": [], "fall": []}
    times = {"rise": [], "fall": []}
    overshoot = 0.0
    turnons = 0
    common_worst = 0.0
    skipped = 0
    for (rise, fall), final in zip(intervals, finals):
        step = final - previous
        previous = final
        if rise + window > fall - guard:
            raise MeasureError(f"{wave.path}: hold at {rise:.4g} s is shorter than the window")
        if abs(step) < least_step:
            continue

        # Holds whose CM has not reached vcm yet belong to start-up, not to settling.
        common = abs(held_common(wave, fall - guard))
        if common > cm_limit:
            skipped += 1
            continue
        common_worst = max(common_worst, common)

        direction = "rise" if step > 0 else "fall"
        inside = wave.window(rise, fall - guard)
        difference = wave["v(outp)"][inside] - wave["v(outn)"][inside]
        late = wave.time[inside] >= rise + window
        errors[direction].append(float(np.abs(difference[late] - final).max()))
        times[direction].append(settle_time(wave.time[inside], difference - final, tolerance) - rise)

        sign = np.sign(step)
        for name, side in (("v(outp)", sign), ("v(outn)", -sign)):
            end = wave.at(name, fall - guard)
            beyond = side * (wave[name][inside] - end)
            overshoot = max(overshoot, float(beyond.max()))

        count = 0
        for name in folds:
            rest = wave.at(name, fall - guard)
            count += len(crossings(wave.time[inside], wave[name][inside], rest + 0.2, rising=True))
        turnons = max(turnons, count)

    if not errors["rise"] or not errors["fall"]:
        raise MeasureError(f"{wave.path}: needs at least one rising and one falling step of {least_step:g} V or more "
                           f"with the held CM within {1e3 * cm_limit:g} mV of vcm")

    rise_error = max(abs(value) for value in errors["rise"])
    fall_error = max(abs(value) for value in errors["fall"])
    rise_time = max(times["rise"])
    fall_time = max(times["fall"])

    period_start, period_stop = intervals[-2][0], intervals[-1][0]
    inside = wave.window(period_start, period_stop)
    current = -wave["i(vdd)"][inside]
    idd = np.trapezoid(current, wave.time[inside]) / (wave.time[inside][-1] - wave.time[inside][0])

    figures = {
        "err_mv": 1e3 * max(rise_error, fall_error),
        "err_rise_mv": 1e3 * rise_error,
        "err_fall_mv": 1e3 * fall_error,
        "t_settle_ns": 1e9 * max(rise_time, fall_time),
        "t_settle_rise_ns": 1e9 * rise_time,
        "t_settle_fall_ns": 1e9 * fall_time,
        "overshoot_mv": 1e3 * overshoot,
        "idd_ua": 1e6 * idd,
        "cm_held_mv": 1e3 * common_worst,
        "holds_skipped": skipped,
    }
    if folds:
        figures["boost_turnons"] = turnons
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="settle.txt")
    parser.add_argument("--window", type=float, required=True, help="seconds into hold")
    parser.add_argument("--start", type=float, required=True, help="first hold measured starts after this")
    parser.add_argument("--fold", action="append", default=[], help="fold-node column, for boost turn-ons")
    parser.add_argument("--least-step", type=float, default=1.5, help="smallest differential step measured, volts")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
        wave = Transient(path)
        if vdd is None:
            vdd = float(wave["v(xdut.p2)"].max())
        report(measure(wave, args.window, args.start, vdd, folds=args.fold, least_step=args.least_step))
    except MeasureError as error:
        fail(error)


if __name__ == "__main__":
    main()
