"""Open-loop gain and loop margins from Middlebrook's voltage and current injection."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wave import MeasureError, Sweep, fail, report  # noqa: E402


def middlebrook(forward, back, injected):
    """Loop gain from the voltage-injection ratio and the current split at the break."""
    voltage_ratio = -back / forward
    current_ratio = injected / (1 - injected)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, loop, label):
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"{label}: loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"{label}: loop phase at the lowest frequency is {phase[0]:.0f} deg, not near 0")
    below = np.where(magnitude < 1)[0]
    if not len(below):
        raise MeasureError(f"{label}: loop gain never falls below one")
    index = below[0]
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    fraction = low / (low - high)
    crossing = 10 ** (np.log10(frequency[index - 1]) + fraction * np.log10(frequency[index] / frequency[index - 1]))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + phase_at, crossing


def same_frequencies(reference, *sweeps):
    frequency = reference.frequency
    for sweep in sweeps:
        if len(sweep.frequency) != len(frequency) or np.any(np.abs(sweep.frequency / frequency - 1) > 1e-9):
            raise MeasureError(f"{sweep.path}: frequencies differ from {reference.path}")


def differential_loop(dm_voltage, dm_current):
    """Loop gain at the breaks between Cs and the core inputs."""
    same_frequencies(dm_voltage, dm_current)
    forward = dm_voltage["v(xgp)"] - dm_voltage["v(xgn)"]
    back = dm_voltage["v(xp)"] - dm_voltage["v(xn)"]
    injected = (dm_current["i(vinjp)"] - dm_current["i(vinjn)"]) / 2
    return middlebrook(forward, back, injected)


def measure(dm_voltage, dm_current, cm_voltage, cm_current):
    frequency = dm_voltage.frequency
    same_frequencies(dm_voltage, dm_current, cm_voltage, cm_current)

    forward = dm_voltage["v(xgp)"] - dm_voltage["v(xgn)"]
    output = dm_voltage["v(outp)"] - dm_voltage["v(outn)"]
    dm_loop = differential_loop(dm_voltage, dm_current)
    pm, crossing = margin(frequency, dm_loop, "differential loop")

    cm_loop = middlebrook(cm_voltage["v(vtop)"], cm_voltage["v(vctl)"], cm_current["i(vinjc)"])
    cm_pm, cm_crossing = margin(frequency, cm_loop, "common-mode loop")

    return {
        "gain_db": 20 * np.log10(abs(output[0] / forward[0])),
        "loop_db": 20 * np.log10(abs(dm_loop[0])),
        "pm_deg": pm,
        "ugf_mhz": crossing / 1e6,
        "cm_pm_deg": cm_pm,
        "cm_ugf_mhz": cm_crossing / 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--prefix", default="loop")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        sweeps = [Sweep(os.path.join(folder, f"{args.prefix}_{name}.txt")) for name in ("dm_v", "dm_i", "cm_v", "cm_i")]
        report(measure(*sweeps))
    except MeasureError as error:
        fail(error)


if __name__ == "__main__":
    main()
