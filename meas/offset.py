"""Held output with both inputs at vcm, referred to the input by the ideal unity gain."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wave import MeasureError, Transient, fail, report, sar_holds, settled_common  # noqa: E402


def measure(wave, start, vdd, guard=1e-9, cm_limit=20e-3):
    intervals = [(rise, fall) for rise, fall in sar_holds(wave, vdd / 2) if rise >= start]
    if not intervals:
        raise MeasureError(f"{wave.path}: no complete hold after {start:.4g} s")
    end = intervals[-1][1] - guard
    common = settled_common(wave, [end], cm_limit)
    return {"vos_mv": 1e3 * (wave.at("v(outp)", end) - wave.at("v(outn)", end)), "cm_held_mv": 1e3 * common}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="offset.txt")
    parser.add_argument("--start", type=float, required=True)
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        wave = Transient(path)
        vdd = float(os.environ.get("SIGNOFF_VDD", wave["v(xdut.p2)"].max()))
        report(measure(wave, args.start, vdd))
    except MeasureError as error:
        fail(error)


if __name__ == "__main__":
    main()
