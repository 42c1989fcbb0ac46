"""Readers for ngspice wrdata tables, written with wr_singlescale and wr_vecnames."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: header has fewer than two columns")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return names, np.array(rows)


class Transient:
    """Columns of a transient table by vector name, such as wave['v(outp)']."""

    def __init__(self, path):
        names, data = read_table(path)
        if names[0] != "time":
            raise MeasureError(f"{path}: first column is {names[0]}, not time")
        self.path = path
        self.time = data[:, 0]
        if np.any(np.diff(self.time) <= 0):
            raise MeasureError(f"{path}: time does not increase")
        self.columns = {name: data[:, index] for index, name in enumerate(names) if index > 0}

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.path}: no column {name}")
        return self.columns[name]

    def at(self, name, instant):
        if instant < self.time[0] or instant > self.time[-1]:
            raise MeasureError(f"{self.path}: {instant:.4g} s lies outside the run")
        return float(np.interp(instant, self.time, self[name]))

    def window(self, start, stop, least=10):
        inside = (self.time >= start) & (self.time <= stop)
        if np.count_nonzero(inside) < least:
            raise MeasureError(f"{self.path}: fewer than {least} points from {start:.4g} s to {stop:.4g} s")
        return inside


class Sweep:
    """Complex columns of an .ac table by vector name."""

    def __init__(self, path):
        names, data = read_table(path)
        if names[0] != "frequency":
            raise MeasureError(f"{path}: first column is {names[0]}, not frequency")
        if (len(names) - 1) % 2:
            raise MeasureError(f"{path}: complex columns do not come in pairs")
        self.path = path
        self.frequency = data[:, 0]
        if np.any(np.diff(self.frequency) <= 0):
            raise MeasureError(f"{path}: frequency does not increase")
        self.columns = {}
        for index in range(1, len(names), 2):
            if names[index] != names[index + 1]:
                raise MeasureError(f"{path}: column {names[index]} has no imaginary part")
            self.columns[names[index]] = data[:, index] + 1j * data[:, index + 1]

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.path}: no column {name}")
        return self.columns[name]


def crossings(time, signal, level, rising=True):
    """Times where signal passes level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def holds(wave, phase, threshold):
    """(start, stop) of every complete high interval of the phase signal."""
    rises = crossings(wave.time, wave[phase], threshold, rising=True)
    falls = crossings(wave.time, wave[phase], threshold, rising=False)
    pairs = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            pairs.append((float(start), float(later[0])))
    return pairs


def sar_holds(wave, threshold, phase="v(xdut.p2)", sample="v(p2e)"):
    """(start, instant) of every hold: p2 rising, and p2e falling where the SAR samples."""
    starts = crossings(wave.time, wave[phase], threshold, rising=True)
    ends = crossings(wave.time, wave[phase], threshold, rising=False)
    samples = crossings(wave.time, wave[sample], threshold, rising=False)
    pairs = []
    for start in starts:
        later = samples[samples > start]
        if not len(later):
            continue
        closing = ends[ends > start]
        if len(closing) and closing[0] < later[0]:
            raise MeasureError(f"{wave.path}: the hold at {start:.4g} s ends before its sampling edge")
        pairs.append((float(start), float(later[0])))
    return pairs


def held_common(wave, instant):
    """Output common mode against the vcm pin."""
    common = (wave.at("v(outp)", instant) + wave.at("v(outn)", instant)) / 2
    return common - wave.at("v(vcm)", instant)


def settled_common(wave, instants, limit):
    """Largest held CM error over the instants, refused beyond limit."""
    common = max(abs(held_common(wave, instant)) for instant in instants)
    if common > limit:
        raise MeasureError(f"{wave.path}: held CM {1e3 * common:.1f} mV from vcm, more than {1e3 * limit:g} mV")
    return common


def settle_time(time, error, tolerance):
    """Time from the first sample after which |error| stays within tolerance."""
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if not len(outside):
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1])
    above, below = abs(error[last]), abs(error[last + 1])
    fraction = (above - tolerance) / (above - below)
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def corner_tables(pairs):
    """CORNER=PATH arguments as (corner, path) in the order given."""
    tables = []
    for pair in pairs:
        corner, _, path = pair.partition("=")
        if not corner or not path:
            raise MeasureError(f"{pair}: expected CORNER=TABLE")
        tables.append((corner, path))
    return tables


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
