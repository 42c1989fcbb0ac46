"""What the SAR holds on its load capacitors, from the SHA and from an ideal held source, against the sampled input."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wave import MeasureError, Transient, crossings, fail, report, sar_holds  # noqa: E402

LOADS = {
    "sha": ("v(xload.loadp)", "v(xload.loadn)"),
    "ideal": ("v(xref.loadp)", "v(xref.loadn)"),
}


def line_fit(sampled, held):
    """Slope of the straight line through held against sampled, and the largest residual from it."""
    slope, offset = np.polyfit(sampled, held, 1)
    residual = held - (slope * sampled + offset)
    return float(slope), float(np.abs(residual).max())


def records(wave, start, count, delay, vdd):
    threshold = vdd / 2
    intervals = [(rise, sample) for rise, sample in sar_holds(wave, threshold) if rise >= start]
    if len(intervals) < count:
        raise MeasureError(f"{wave.path}: {len(intervals)} holds after {start:.4g} s, {count} needed")
    intervals = intervals[:count]

    edges = crossings(wave.time, wave["v(xdut.p1e)"], threshold, rising=False)
    sampled = []
    held = {name: [] for name in LOADS}
    for rise, sample in intervals:
        earlier = edges[edges < rise]
        if not len(earlier):
            raise MeasureError(f"{wave.path}: no sampling edge before the hold at {rise:.4g} s")
        sampled.append(wave.at("v(inps)", earlier[-1]) - wave.at("v(inns)", earlier[-1]))
        for name, (positive, negative) in LOADS.items():
            held[name].append(wave.at(positive, sample + delay) - wave.at(negative, sample + delay))
    return np.array(sampled), {name: np.array(values) for name, values in held.items()}


def measure(wave, start, count, delay, vdd):
    sampled, held = records(wave, start, count, delay, vdd)
    if np.ptp(sampled) < 0.5:
        raise MeasureError(f"{wave.path}: the sampled inputs span {np.ptp(sampled):.3g} V, too little for a line")
    figures = {}
    for name in LOADS:
        slope, residual = line_fit(sampled, held[name])
        figures[f"{name}_gain_err_pct"] = 100 * (slope - 1)
        figures[f"{name}_residual_mv"] = 1e3 * residual

    # The SHA's share is the difference of the two loads, whose ideal slope is 0.
    slope, residual = line_fit(sampled, held["sha"] - held["ideal"])
    figures["share_gain_err_pct"] = 100 * slope
    figures["share_residual_mv"] = 1e3 * residual
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="sar_view.txt")
    parser.add_argument("--start", type=float, required=True, help="first hold measured starts after this")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--delay", type=float, required=True, help="read the loads this long after p2e falls")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        wave = Transient(path)
        vdd = float(os.environ.get("SIGNOFF_VDD", wave["v(xdut.p2)"].max()))
        report(measure(wave, args.start, args.samples, args.delay, vdd))
    except MeasureError as error:
        fail(error)


if __name__ == "__main__":
    main()
