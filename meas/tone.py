"""THD and gain of the held samples of a coherent tone."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wave import MeasureError, Transient, crossings, fail, report, sar_holds, settled_common  # noqa: E402


def spectrum_figures(held, sampled, cycles, harmonics=9):
    count = len(held)
    if count != len(sampled):
        raise MeasureError("held and input records differ in length")
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles do not fit {count} samples")
    if math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles share a factor with {count} samples, so the record repeats")
    output = np.fft.rfft(held - np.mean(held))
    source = np.fft.rfft(sampled - np.mean(sampled))
    fundamental = abs(output[cycles]) ** 2
    if fundamental == 0:
        raise MeasureError("no fundamental in the held record")

    distortion = 0.0
    for order in range(2, harmonics + 2):
        bin_ = (order * cycles) % count
        bin_ = min(bin_, count - bin_)
        if bin_ in (0, cycles):
            continue
        distortion += abs(output[bin_]) ** 2
    return {
        "thd_dbc": 10 * np.log10(max(distortion, 1e-30) / fundamental),
        "gain_err_pct": 100 * (abs(output[cycles]) / abs(source[cycles]) - 1),
    }


def records(wave, start, count, vdd, guard=1e-9, cm_limit=20e-3):
    threshold = vdd / 2
    intervals = [(rise, fall) for rise, fall in sar_holds(wave, threshold) if rise >= start]
    if len(intervals) < count:
        raise MeasureError(f"{wave.path}: {len(intervals)} holds after {start:.4g} s, {count} needed")
    intervals = intervals[:count]
    common = settled_common(wave, [fall - guard for _, fall in intervals], cm_limit)
    held = np.array([wave.at("v(outp)", fall - guard) - wave.at("v(outn)", fall - guard) for _, fall in intervals])

    instants = crossings(wave.time, wave["v(xdut.p1e)"], threshold, rising=False)
    sampled = []
    for rise, _ in intervals:
        earlier = instants[instants < rise]
        if not len(earlier):
            raise MeasureError(f"{wave.path}: no sampling edge before the hold at {rise:.4g} s")
        sampled.append(wave.at("v(inps)", earlier[-1]) - wave.at("v(inns)", earlier[-1]))
    return held, np.array(sampled), common


def measure(wave, start, count, cycles, vdd):
    held, sampled, common = records(wave, start, count, vdd)
    return {**spectrum_figures(held, sampled, cycles), "cm_held_mv": 1e3 * common}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="tone.txt")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=29)
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        wave = Transient(path)
        vdd = float(os.environ.get("SIGNOFF_VDD", wave["v(xdut.p2)"].max()))
        report(measure(wave, args.start, args.samples, args.cycles, vdd))
    except MeasureError as error:
        fail(error)


if __name__ == "__main__":
    main()
