"""Plot of settling against step size from the run folder of make step-sweep. It generates doc/step_sweep.png."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plotting import finish  # noqa: E402
from wave import MeasureError, fail  # noqa: E402

MODES = {"steps_fast": "1 MS/s", "steps_slow": "125 kS/s"}
FIGURES = ("err_mv", "t_settle_ns", "overshoot_mv", "boost_turnons")
FOLDER = re.compile(r"^(?P<corner>\w+?)_vstep_(?P<step>\d+(\.\d*)?)$")


def read_post(path):
    """Figures of one run, or the error that its measurement printed."""
    figures, errors = {}, []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("error:"):
                errors.append(text[6:].strip())
                continue
            name, separator, value = text.partition(" = ")
            try:
                value = float(value) if separator and name else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: not a figure: {text[:60]}")
            figures[name] = value
    if errors:
        return None, " ".join(errors)
    if not figures:
        return None, "no figures printed"
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures, None


def read_sweep(folder):
    """One row per mode, corner and step, with its figures or the reason it has none."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise MeasureError(f"{folder}: no spec folder, so no sweep ran there")

    rows = []
    for bench, mode in MODES.items():
        runs = os.path.join(spec, bench)
        if not os.path.isdir(runs):
            continue
        for name in sorted(os.listdir(runs)):
            match = FOLDER.match(name)
            if not match:
                raise MeasureError(f"{runs}/{name}: not a CORNER_vstep_VOLTS folder")
            post = os.path.join(runs, name, "post.log")
            if os.path.isfile(post):
                figures, error = read_post(post)
            else:
                figures, error = None, "no post.log, the simulation stopped"
            rows.append({"mode": mode, "corner": match["corner"], "step": float(match["step"]),
                         "figures": figures, "error": error})
    if not any(row["figures"] for row in rows):
        raise MeasureError(f"{spec}: no run of {' or '.join(MODES)} with figures")
    return sorted(rows, key=lambda row: (list(MODES.values()).index(row["mode"]), row["corner"], row["step"]))


def table(rows):
    lines = ["| Mode | Corner | Step (V) | Error (mV) | Settling time (ns) | Overshoot (mV) | Boost turn-ons per hold |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        head = f"| {row['mode']} | {row['corner']} | {row['step']:g} |"
        if row["figures"] is None:
            lines.append(f"{head} failed: {row['error']} | | | |")
            continue
        figures = row["figures"]
        lines.append(f"{head} {figures['err_mv']:.4g} | {figures['t_settle_ns']:.0f} | "
                     f"{figures['overshoot_mv']:.1f} | {figures['boost_turnons']:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="--out folder of the sweep")
    parser.add_argument("image")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    try:
        rows = read_sweep(args.folder)
    except (MeasureError, OSError) as error:
        fail(error)
    print(table(rows))

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, len(MODES), figsize=(7, 5), sharex=True)
    for column, mode in enumerate(MODES.values()):
        top, bottom = axes[0][column], axes[1][column]
        for corner in sorted({row["corner"] for row in rows}):
            points = [row for row in rows if row["mode"] == mode and row["corner"] == corner and row["figures"]]
            if not points:
                continue
            steps = [row["step"] for row in points]
            # Errors below 1 nV are drawn at 1 nV, because the axis is logarithmic.
            errors = [max(row["figures"]["err_mv"], 1e-6) for row in points]
            top.plot(steps, errors, "o-", label=corner)
            bottom.plot(steps, [row["figures"]["t_settle_ns"] for row in points], "o-", label=corner)
        top.set_yscale("log")
        top.set_title(mode, fontsize=9)
        top.set_ylabel("error at end of window (mV)", fontsize=8)
        bottom.set_ylabel("settled to 1 mV (ns)", fontsize=8)
        bottom.set_xlabel("differential step (V)", fontsize=8)
        if top.lines:
            top.legend(fontsize=7)
        for axis in (top, bottom):
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
    finish(figure, args.image, args.title, dpi=80, size=9)


if __name__ == "__main__":
    main()
