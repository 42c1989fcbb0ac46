"""Fit of the real-number model from block runs, and its agreement with the transistors."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop import measure as loop_measure  # noqa: E402
from wave import MeasureError, Sweep, Transient, fail, held_common, report, sar_holds, settle_time  # noqa: E402

BOLTZMANN = 1.380649e-23
SAMPLING_CAP = 1e-12
MODES = {
    "fast": {"period": 1e-6, "window": 380e-9, "instant": 60e-9, "start": 4e-6, "ladder": 6e-6, "settled": 3.2e-6},
    "slow": {"period": 8e-6, "window": 3.5e-6, "instant": 240e-9, "start": 32e-6, "ladder": 48e-6, "settled": 24.2e-6},
}
PERIODS = 7
UNSEEN_START = 3          # periods; the first hold after rdy comes at 2.5
RANDOM_START = 5          # periods; the random levels are held from 5.5
CM_LIMIT = 20e-3          # V, held CM of a transistor hold that is compared
SMALL_STEP = (0.15, 0.25)  # V, the 0.2 V steps of the unseen runs
SLEWING_STEP = 0.5         # V, random holds still slewing at the instant
TOLERANCE = 1e-3
SPICE_ERRORS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|timestep too small|simulation\(s\) aborted|"
                          r"no such vector|unable to open|undefined parameter|too (few|many) parameters|"
                          r"is not a valid .* line")


# ---- HOLDS

class Hold:
    """One hold from its phase rising to 1 ns before p2e falls, with its error against its own final value."""

    def __init__(self, start, time, differential, previous, common=0.0):
        self.start = start
        self.common = common
        self.time = time - start
        self.final = float(differential[-1])
        self.previous = previous
        self.step = self.final - previous
        self.direction = 1.0 if self.step > 0 else -1.0
        self.error = self.direction * (self.final - differential)

    def at(self, instant):
        if instant > self.time[-1]:
            raise MeasureError(f"{instant:.4g} s lies beyond the hold")
        return float(np.interp(instant, self.time, self.error))

    def settle(self, tolerance=TOLERANCE):
        return settle_time(self.time, self.error, tolerance)


def read_holds(wave, phase, vdd, guard=1e-9):
    """Every hold after the first, in time order. The SAR samples on p2e falling, and the
    benches read the held output 1 ns before it."""

    def held(instant):
        return wave.at("v(outp)", instant) - wave.at("v(outn)", instant)

    found, previous = [], None
    for start, sample in sar_holds(wave, vdd / 2, phase=phase):
        end = sample - guard
        inside = wave.window(start, end)
        time = np.append(wave.time[inside], end)
        differential = np.append(wave["v(outp)"][inside] - wave["v(outn)"][inside], held(end))
        if previous is not None:
            found.append(Hold(start, time, differential, previous, held_common(wave, end)))
        previous = float(differential[-1])
    return found


def full_scale_holds(wave, start, vdd, phase="v(p2)", least_step=1.5, cm_limit=math.inf):
    """Full-scale holds from start on. Holds whose CM is still further than cm_limit from vcm belong
    to start-up and are left out, as the settle benches leave them out."""
    found = [hold for hold in read_holds(wave, phase, vdd)
             if hold.start >= start and abs(hold.step) >= least_step and abs(hold.common) <= cm_limit]
    if {hold.direction for hold in found} != {1.0, -1.0}:
        raise MeasureError(f"{wave.path}: needs a rising and a falling full-scale step after {start:.4g} s"
                           + (f" with the held CM within {1e3 * cm_limit:g} mV of vcm" if cm_limit < math.inf else ""))
    return found


def settling(found, window, instant, tolerance=TOLERANCE):
    """Figures of each step direction: the signed error at the window of the hold that is worst
    there, the longest time to settle, and the least error inside the slew."""
    figures = {}
    for name, direction in (("rise", 1.0), ("fall", -1.0)):
        chosen = [hold for hold in found if hold.direction == direction]
        if not chosen:
            raise MeasureError(f"no {name} among the holds")
        figures[f"err_{name}_mv"] = 1e3 * max((hold.at(window) for hold in chosen), key=abs)
        figures[f"t_settle_{name}_ns"] = 1e9 * max(hold.settle(tolerance) for hold in chosen)
        figures[f"slew_{name}_v"] = min(hold.at(instant) for hold in chosen)
    return figures


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


# ---- BLOCK FITS

def loop_fit(dm_voltage, dm_current, cm_voltage, cm_current, beta_frequency=1e5):
    """Open-loop gain, feedback factor and closed-loop time constant in the hold configuration."""
    figures = loop_measure(dm_voltage, dm_current, cm_voltage, cm_current)
    index = int(np.argmin(np.abs(np.log(dm_voltage.frequency / beta_frequency))))
    back = dm_voltage["v(xp)"][index] - dm_voltage["v(xn)"][index]
    output = dm_voltage["v(outp)"][index] - dm_voltage["v(outn)"][index]
    beta = abs(back / output)
    if not 0.3 < beta < 1.0:
        raise MeasureError(f"{dm_voltage.path}: feedback factor {beta:.3f} is not that of a flip-around hold")
    return {
        "a0": 10 ** (figures["gain_db"] / 20),
        "beta": beta,
        "tau_loop_ns": 1e9 / (2 * math.pi * figures["ugf_mhz"] * 1e6),
        "ugf_mhz": figures["ugf_mhz"],
        "pm_deg": figures["pm_deg"],
    }


def held_gain(found, wave, period, least=0.1):
    """Gain from the differential input to the held value, by least squares over the holds with
    inputs of least volts or more. The input of a hold is the level its period starts sampling."""
    inputs, finals = [], []
    for hold in found:
        level = wave.at("v(inps)", (math.floor(hold.start / period) + 0.5) * period) - \
            wave.at("v(inns)", (math.floor(hold.start / period) + 0.5) * period)
        if abs(level) >= least:
            inputs.append(level)
            finals.append(hold.final)
    if len(inputs) < 2:
        raise MeasureError(f"{wave.path}: fewer than two holds of inputs of {least:g} V or more")
    inputs, finals = np.array(inputs), np.array(finals)
    gain = float(np.dot(inputs, finals) / np.dot(inputs, inputs))
    if not 0.99 < gain < 1.0:
        raise MeasureError(f"{wave.path}: held gain {gain:.6f} is not that of a flip-around hold")
    return gain


def slew_fit(found, period, tolerance=TOLERANCE, skip=5e-9):
    """Plain and boosted slew rates, the boost's turn-on and turn-off, recovery and the start of each hold.

    The slope is taken every 0.25 ns (1 MS/s) or 0.5 ns (125 kS/s), smoothed over 2 ns, from 5 ns
    into the hold. The boosted stretch runs from where the slope first passes 1.5 times its starting
    value to the last time it does so before the overshoot peak. A straight line there gives the
    boosted rate, and the plain rate a straight line over the first half of the stretch before it.
    The turn-on time is where the plain and boosted lines meet, and the turn-off threshold is the
    error at which the slope last falls through the middle of the two rates, after which the boosted
    line is fitted again up to it. Where the boost surges as it turns on and its line meets the
    plain one before the hold starts (125 kS/s at ff_hot), the boost counts as on from the start,
    and the hold starts on its line. The recovery time constant is the one that takes the overshoot
    peak to the tolerance in the time seen here, and the boost runs on past the threshold for the
    lag that leaves that overshoot against this single pole.
    """
    step = min(period / 4000, 0.5e-9)
    smooth = max(1, int(round(2e-9 / step)))
    rows = []
    for hold in found:
        grid = np.arange(0.0, hold.time[-1], step)
        error = np.interp(grid, hold.time, hold.error)
        slope = -np.gradient(error, step)
        slope = np.convolve(slope, np.ones(smooth) / smooth, mode="same")
        # The first nanoseconds belong to charge sharing with the SAR load, in both modes.
        begin = int(math.ceil(skip / step)) + smooth
        plain_guess = slope[begin]
        boosting = np.flatnonzero(slope[begin:] > 1.5 * plain_guess)
        if not len(boosting):
            raise MeasureError("the slope never rises from its plain rate to the boosted rate")
        first = begin + boosting[0]
        peak = first + int(np.argmin(error[first:]))
        last = first + np.flatnonzero(slope[first:peak] > 1.5 * plain_guess)[-1]
        boosted = -float(np.polyfit(grid[first:last], error[first:last], 1)[0])
        plain_end = begin + max(4, (first - begin) // 2)
        plain = -float(np.polyfit(grid[begin:plain_end], error[begin:plain_end], 1)[0])
        if not 0 < plain < boosted:
            raise MeasureError(f"plain rate {plain:.3g} V/s is not below the boosted rate {boosted:.3g} V/s")
        middle = (plain + boosted) / 2
        last = first + np.flatnonzero(slope[first:peak] > middle)[-1]
        boosted, boosted_line = np.polyfit(grid[first:last], error[first:last], 1) * [-1, 1]

        start_error = float(np.mean(error[begin:plain_end] + plain * grid[begin:plain_end]))
        turn_on = (boosted_line - start_error) / (boosted - plain)
        if turn_on < 0:
            turn_on, start_error = 0.0, boosted_line
        threshold = float(error[last])
        overshoot = -float(error[peak])
        if overshoot <= tolerance:
            raise MeasureError(f"an overshoot of {1e3 * overshoot:.2f} mV gives no recovery to fit")
        recovery = (hold.settle(tolerance) - grid[peak]) / math.log(overshoot / tolerance)
        start = hold.final - hold.direction * start_error
        rows.append((plain, boosted, turn_on, threshold, start / hold.previous, overshoot, recovery, grid[peak] - grid[last]))
    plain, boosted, turn_on, threshold, share, overshoot, recovery, to_peak = np.mean(rows, axis=0)

    # The push beyond the threshold, (boosted - plain) for t_off against a single pole, gives
    # e(t_off) = threshold - push * tau * (1 - exp(-t_off / tau)), which is set to -overshoot.
    # Where the boost fades out well above the target and the push cannot reach the overshoot,
    # the lag is the time from the threshold to the overshoot peak.
    push = (boosted - plain) * recovery
    reach = (threshold + overshoot) / push
    turn_off = -recovery * math.log(1 - reach) if 0 <= reach < 1 else to_peak
    return {
        "tau_rec_ns": 1e9 * recovery,
        "sr_plain_v_us": plain / 1e6,
        "sr_boost_v_us": boosted / 1e6,
        "t_on_ns": 1e9 * turn_on,
        "t_off_ns": 1e9 * turn_off,
        "err_th_v": threshold,
        "share": share,
        "overshoot_mv": 1e3 * overshoot,
    }


def overshoot(hold, skip=20e-9):
    """Largest excursion past the final value, from 20 ns into the hold. The first nanoseconds
    hold the output short of p1 and the charge sharing with the SAR load on p2e, not the loop."""
    late = hold.time >= skip
    return max(0.0, -float(hold.error[late].min()))


def band_exponential(hold, skip, upper, lower, spread=0.15):
    """Time constant and log intercept of an exponential fitted to the error from upper down to lower,
    or None where the hold does not decay steadily there. A hold that the enhancer starts to push late
    in its settling falls through the band faster than any exponential, so the error must stay within
    spread (in log) of the fitted line over the whole band."""
    band = (hold.time >= skip) & (hold.error < upper) & (hold.error > lower)
    points = np.flatnonzero(band)
    if len(points) < 10 or np.any(np.diff(points) != 1):
        return None
    slope, intercept = np.polyfit(hold.time[band], np.log(hold.error[band]), 1)
    if slope >= 0 or np.max(np.abs(np.log(hold.error[band]) - slope * hold.time[band] - intercept)) > spread:
        return None
    return -1 / slope, intercept


def ladder_fit(found, plain, scale=1.0, full_scale=(), share=None, tolerance=TOLERANCE, skip=20e-9,
               line=(5e-9, 15e-9), upper=20e-3, lower=1.5e-3, least_previous=0.2, sensed_gain=0.1):
    """The enhancer's threshold, the linear and sensed poles, the starts and the dead time from a ladder
    of small steps.

    A hold counts as boosted when its output passes the final value by more than the tolerance,
    the overshoot that the model's boost always leaves. The pole is the mean over the other holds
    that decay steadily of an exponential fitted to the error from upper down to lower, the part
    that sets the time to settle. The start of a hold that still slews at the end of line (times
    scale) comes from its plain slew there, extrapolated to the start of the hold. Without a boost
    it is a share of the last held value, after held values of least_previous or more. With that
    share the start error of every hold is |final - share * previous|, and the threshold lies
    halfway between the largest start error without a boost and the least with one, every hold on
    its side. The dead time is the mean delay of each fitted exponential against the model's own
    start: a slew at the plain rate down to plain * tau and the exponential from there.

    A hold without a boost that settles sensed_gain or more sooner than that linear response is
    sensed: the enhancer's sense current already speeds its last millivolts. The model's pole falls
    from tau at the largest start error of the other holds (err_sense) to the settling pole of the
    sensed hold with the largest start error (err_sensed). The start of a boosted hold is fitted by
    start_fit over the full-scale holds (share times the last held value, as the slew fit places
    it) and every ladder step that still slews.
    """
    boosted = [hold for hold in found if overshoot(hold, skip) > tolerance]
    quiet = [hold for hold in found if overshoot(hold, skip) <= tolerance]
    if not quiet or not boosted:
        raise MeasureError(f"the enhancer fires on {len(boosted)} of {len(found)} ladder steps, "
                           "so the ladder does not bracket its threshold")

    # Pole
    steady, exponentials = [], []
    for hold in quiet:
        fitted = band_exponential(hold, skip * scale, upper, lower)
        if fitted is not None:
            steady.append(hold)
            exponentials.append(fitted)
    if not steady:
        raise MeasureError(f"none of the {len(quiet)} ladder steps without a boost decays steadily from "
                           f"{upper * 1e3:g} mV to {lower * 1e3:g} mV")
    tau = float(np.mean([pole for pole, _ in exponentials]))

    # Starts
    def slewed_start(hold):
        window = (hold.time >= line[0] * scale) & (hold.time <= line[1] * scale)
        if not window.any() or hold.at(line[1] * scale) <= plain * tau:
            return None
        return hold.final - hold.direction * float(np.mean(hold.error[window] + plain * hold.time[window]))

    shares = [slewed_start(hold) / hold.previous for hold in quiet
              if abs(hold.previous) >= least_previous and slewed_start(hold) is not None]
    if not shares:
        raise MeasureError(f"no ladder step without a boost still slews {line[1] * scale * 1e9:g} ns into its hold "
                           f"after a held value of {least_previous:g} V or more")
    share_lin = float(np.mean(shares))
    points = [(hold.previous, hold.final, share * hold.previous) for hold in full_scale]
    points += [(hold.previous, hold.final, slewed_start(hold)) for hold in found if slewed_start(hold) is not None]
    share_held, share_target = start_fit(points)

    def start_error(hold):
        return abs(hold.final - share_lin * hold.previous)

    # Threshold
    if max(map(start_error, quiet)) >= min(map(start_error, boosted)):
        raise MeasureError(f"the enhancer fires from {min(map(start_error, boosted)):.3f} V "
                           f"but stays off at {max(map(start_error, quiet)):.3f} V")

    # Dead time
    delays = []
    for hold, (pole, intercept) in zip(steady, exponentials):
        knee = min(start_error(hold), plain * pole)
        delays.append(pole * (intercept - math.log(knee)) - (start_error(hold) - knee) / plain)
    dead = max(0.0, float(np.mean(delays)))

    # Sensed holds
    def linear_settle(hold):
        knee = min(start_error(hold), plain * tau)
        return dead + (start_error(hold) - knee) / plain + tau * math.log(knee / tolerance)

    sensed = [hold for hold in quiet if hold.settle(tolerance) < (1 - sensed_gain) * linear_settle(hold)]
    unsensed = [hold for hold in quiet if hold not in sensed]
    err_on = (max(map(start_error, quiet)) + min(map(start_error, boosted))) / 2
    if sensed and unsensed:
        if max(map(start_error, unsensed)) >= min(map(start_error, sensed)):
            raise MeasureError(f"ladder steps at start errors of {max(map(start_error, unsensed)):.3f} V and "
                               f"{min(map(start_error, sensed)):.3f} V settle out of order against the linear pole")
        err_sense = max(map(start_error, unsensed))
        fastest = max(sensed, key=start_error)
        err_sensed = start_error(fastest)
        tau_sense = settling_pole(fastest.settle(tolerance), err_sensed, plain, dead, tolerance)
    elif sensed:
        raise MeasureError("every ladder step without a boost settles sooner than its linear pole predicts")
    else:
        err_sense, err_sensed, tau_sense = err_on, err_on, tau
    return {
        "err_on_v": err_on,
        "err_quiet_v": max(map(start_error, quiet)),
        "err_fired_v": min(map(start_error, boosted)),
        "err_sense_v": err_sense,
        "err_sensed_v": err_sensed,
        "tau_ns": 1e9 * tau,
        "tau_sense_ns": 1e9 * tau_sense,
        "steady_holds": len(steady),
        "sensed_holds": len(sensed),
        "share_lin": share_lin,
        "share_held": share_held,
        "share_target": share_target,
        "start_points": len(points),
        "t_start_ns": 1e9 * dead,
    }


def settling_pole(settle, start_error, plain, dead, tolerance=TOLERANCE):
    """The pole with which a hold that waits dead, slews at the plain rate down to plain * tau and
    decays from there reaches the tolerance at settle."""
    def time(pole):
        knee = min(start_error, plain * pole)
        return dead + (start_error - knee) / plain + pole * math.log(knee / tolerance)

    if start_error <= tolerance or time(1e-12) >= settle:
        raise MeasureError(f"a hold that starts {start_error:.3f} V away cannot settle in {1e9 * settle:.1f} ns")
    low, high = 1e-12, 1e-5
    if time(high) < settle:
        raise MeasureError(f"no pole up to {1e9 * high:g} ns settles a hold in {1e9 * settle:.1f} ns")
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if time(middle) < settle else (low, middle)
    return math.sqrt(low * high)


def start_fit(points, least_spread=0.2):
    """Shares of the last held value and of the new target in the start of a hold, by least squares
    over (previous, final, start). The held values must differ from the targets by least_spread in
    their ratio, or the two shares cannot be told apart."""
    if len(points) < 2:
        raise MeasureError(f"{len(points)} holds give a start, two or more are needed")
    previous, final, start = (np.array(column, dtype=float) for column in zip(*points))
    ratios = final / np.where(np.abs(previous) > 1e-3, previous, np.nan)
    if np.nanmax(ratios) - np.nanmin(ratios) < least_spread:
        raise MeasureError("the holds that give a start all step in the same proportion to their held "
                           "value, so the shares of held value and target cannot be told apart")
    (held, target), *_ = np.linalg.lstsq(np.column_stack([previous, final]), start, rcond=None)
    if not 0 < held < 1 or not -0.5 < target < 0.5:
        raise MeasureError(f"start shares of {held:.3f} (held value) and {target:.3f} (target) are not those "
                           "of a charge share")
    return float(held), float(target)


def boost_fit(ladder, period, plain, boosted, err_on, start_error, full):
    """How the boosted rate grows with the start error.

    A boosted ladder step whose own slew fit finds the full-scale plain rate within 10 % gives a
    boosted rate. The model takes the rate as plain + (boosted - plain) * (1 - exp(-(e - err_on) /
    err_push)) for a start error e, and err_push is chosen by least squares over those steps and
    the full-scale rate at the full-scale start error full.
    """
    points = [(full, boosted)]
    for hold in ladder:
        if start_error(hold) < err_on:
            continue
        try:
            fit = slew_fit([hold], period)
        except MeasureError:
            continue
        if abs(fit["sr_plain_v_us"] * 1e6 / plain - 1) <= 0.1:
            points.append((start_error(hold), fit["sr_boost_v_us"] * 1e6))
    if len(points) < 2:
        raise MeasureError("no boosted ladder step shows a boosted rate of its own")
    errors, rates = (np.array(column) for column in zip(*points))

    def rate(scale):
        return plain + (boosted - plain) * (1 - np.exp(-(errors - err_on) / scale))

    scales = np.geomspace(1e-3, 10, 2000)
    residuals = [float(np.sum((rate(scale) - rates) ** 2)) for scale in scales]
    best = int(np.argmin(residuals))
    if best in (0, len(scales) - 1):
        raise MeasureError(f"boosted rates {np.round(rates / 1e6, 2).tolist()} V/us at start errors "
                           f"{np.round(errors, 3).tolist()} V do not follow the growth law")
    return {"err_push_v": float(scales[best]), "push_points": len(points)}


def onset(hold, period, plain, skip=5e-9):
    """Time at which the slope, smoothed over 2 ns as in the slew fit, first passes 1.5 times the
    plain rate, or None."""
    step = min(period / 4000, 0.5e-9)
    smooth = max(1, int(round(2e-9 / step)))
    grid = np.arange(0.0, hold.time[-1], step)
    slope = -np.gradient(np.interp(grid, hold.time, hold.error), step)
    slope = np.convolve(slope, np.ones(smooth) / smooth, mode="same")
    begin = int(math.ceil(skip / step)) + smooth
    passed = np.flatnonzero(slope[begin:] > 1.5 * plain)
    return float(grid[begin + passed[0]]) if len(passed) else None


def turn_on_fit(full_scale, ladder, share, err_on, plain, period, turn_on):
    """The boost's turn-on against the start error of the hold.

    The enhancer fires later the smaller the step. The onset of the boosted slope is taken on the
    full-scale holds and on the ladder steps above the threshold, and a straight line through it
    against the start error |final - share * previous| gives the slope. The model's turn-on is the
    full-scale one (turn_on, where its plain and boosted lines meet) moved along that slope.
    """
    def start_error(hold):
        return abs(hold.final - share * hold.previous)

    points = []
    for hold in full_scale + [hold for hold in ladder if start_error(hold) >= err_on]:
        time = onset(hold, period, plain)
        if time is not None:
            points.append((start_error(hold), time))
    errors = np.array([error for error, _ in points])
    full = float(np.mean([start_error(hold) for hold in full_scale]))
    if not np.any(errors < full - 0.2) or not np.any(errors >= full - 0.2):
        raise MeasureError(f"the boost's onset is seen at start errors of {np.round(errors, 2).tolist()} V only, "
                           "too few to fit it against the step")
    slope = max(0.0, -float(np.polyfit(errors, [time for _, time in points], 1)[0]))
    return {
        "t_on_ns": 1e9 * (turn_on + slope * full),
        "t_on_slope_ns_v": 1e9 * slope,
        "t_on_full_ns": 1e9 * turn_on,
        "t_on_points": len(points),
    }


def noise_total(path):
    """Integrated output noise printed by the noise analysis, in volts rms."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    totals = re.findall(r"(?m)^onoise_total\s*=\s*(\S+)", text)
    if len(totals) != 1:
        raise MeasureError(f"{path}: {len(totals)} lines of onoise_total, one expected")
    contributions = [float(value) for value in re.findall(r"(?m)^onoise_total\S*(?: [^=\n]*)?=\s*(\S+)", text)]
    if any(value < 0 or not math.isfinite(value) for value in contributions):
        raise MeasureError(f"{path}: a noise contribution is negative or not finite")
    total = float(totals[0])
    if not 0 < total < 1e-2:
        raise MeasureError(f"{path}: output noise of {total:.3g} V rms is not plausible")
    return total


def sampled_noise(temperature, beta, capacitance=SAMPLING_CAP):
    """kT/C of both sampling capacitors, referred to the held differential output."""
    return math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / (beta * capacitance))


def sndr(held, cycles):
    count = len(held)
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles do not fit {count} samples")
    spectrum = np.abs(np.fft.rfft(held - np.mean(held))) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal == 0 or rest <= 0:
        raise MeasureError("no signal or no noise in the held record")
    return 10 * np.log10(signal / rest)


# ---- COMPARISONS ON UNSEEN STIMULI

def input_levels(wave, period):
    """The differential input of each period at its sampling instant, from the bench's sources."""
    count = int(math.floor(wave.time[-1] / period))
    instants = (np.arange(count) + 0.5) * period
    return [wave.at("v(inps)", instant) - wave.at("v(inns)", instant) for instant in instants]


def settled_common(found, limit=CM_LIMIT):
    """The holds, refused if one of them has a held CM further than limit from vcm, which belongs to
    start-up and not to settling."""
    for hold in found:
        if abs(hold.common) > limit:
            raise MeasureError(f"the hold at {hold.start:.4g} s has its CM {1e3 * hold.common:.1f} mV from vcm")
    return found


def small_step_figures(model, transistors, start, stop=math.inf, band=SMALL_STEP):
    """Signed deviation of the model's time to settle after the 0.2 V steps, the worse direction
    of each compared direction by direction."""
    def chosen(found):
        picked = [hold for hold in found if start <= hold.start < stop and band[0] <= abs(hold.step) <= band[1]]
        settled_common(picked)
        if {hold.direction for hold in picked} != {1.0, -1.0}:
            raise MeasureError(f"needs a rising and a falling step of {band[0]:g} to {band[1]:g} V "
                               f"from {start:.4g} s to {stop:.4g} s")
        return picked

    ours, theirs = chosen(model), chosen(transistors)
    figures, deviations = {}, []
    for name, direction in (("rise", 1.0), ("fall", -1.0)):
        model_time = max(hold.settle() for hold in ours if hold.direction == direction)
        transistor_time = max(hold.settle() for hold in theirs if hold.direction == direction)
        deviations.append(100 * (model_time / transistor_time - 1))
        figures[f"model_t_{name}_ns"] = 1e9 * model_time
        figures[f"transistor_t_{name}_ns"] = 1e9 * transistor_time
    figures["t_dev_pct"] = worst(deviations)
    return figures


def random_figures(model, transistors, start, instant, least=SLEWING_STEP):
    """Signed differences of the model's held values and of its error inside the slew, against the
    transistors, over the holds of a pseudo-random sequence. Both runs must hold the same samples."""
    ours = [hold for hold in model if hold.start >= start]
    theirs = settled_common([hold for hold in transistors if hold.start >= start])
    if len(ours) != len(theirs) or len(theirs) < 4:
        raise MeasureError(f"{len(ours)} model holds and {len(theirs)} transistor holds after {start:.4g} s")
    held = []
    slewing = []
    for mine, reference in zip(ours, theirs):
        if abs(mine.start - reference.start) > 20e-9:
            raise MeasureError(f"holds at {mine.start:.4g} s and {reference.start:.4g} s do not pair up")
        held.append(mine.final - reference.final)
        if abs(reference.step) >= least:
            # Both errors are signed against the transistors' step.
            mine_error = reference.direction * mine.direction * mine.at(instant)
            slewing.append(100 * (mine_error - reference.at(instant)) / abs(reference.step))
    if len(slewing) < 2:
        raise MeasureError(f"fewer than two steps of {least:g} V or more among the random holds")
    return {
        "held_dev_mv": 1e3 * worst(held),
        "slew_dev_pct": worst(slewing),
        "slewing_holds": len(slewing),
        "random_holds": len(held),
    }


# ---- RUNS

def spice_deck(deck, header, netlist):
    """The project's deck with the corner's header and the cells in place of its title."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, text, cpu=None):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    before = child_cpu()
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    if cpu is not None:
        cpu[name] = child_cpu() - before
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    problem = SPICE_ERRORS.search(log)
    if done.returncode or problem:
        reason = problem.group(0).strip() if problem else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice run {name} failed ({reason}); see {folder}/{name}.log")
    return log


def compile_model(folder):
    """Icarus binary of the model and its drive bench, with the laosha_params.svh of the folder.

    It is built again every time, because the parameters are compiled in and a binary left in
    a reused folder would run the old ones.
    """
    folder = os.path.abspath(folder)
    if not os.path.isfile(os.path.join(folder, "laosha_params.svh")):
        raise MeasureError(f"{folder}/laosha_params.svh: no such file")
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model")
    binary = os.path.join(folder, "laosha_sha.vvp")
    if os.path.exists(binary):
        os.remove(binary)
    done = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary,
                           os.path.join(root, "laosha_sha.sv"), os.path.join(root, "drive_laosha_sha.sv")],
                          capture_output=True, text=True)
    if done.returncode or not os.path.isfile(binary):
        raise MeasureError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    return binary


def icarus(folder, name, arguments):
    folder = os.path.abspath(folder)
    binary = os.path.join(folder, "laosha_sha.vvp")
    if not os.path.isfile(binary):
        raise MeasureError(f"{binary}: no such file; the model is compiled after its parameters are written")
    done = subprocess.run(["vvp", "-n", binary, *arguments], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?i)error|fatal", done.stdout + done.stderr):
        raise MeasureError(f"model run {name} failed; see {folder}/{name}.log")


def tone_sndr(folder, samples, cycles, amplitude=1.0):
    """SNDR of the model's held samples of a coherent tone at 1 MS/s, differential peak amplitude in volts."""
    table = os.path.join(os.path.abspath(folder), f"tone_{amplitude:g}.txt")
    icarus(folder, f"tone_{amplitude:g}", [f"+out={table}", "+stimulus=tone", "+speed=1", f"+samples={samples}",
                                           f"+cycles={cycles}", "+period_ns=1000", f"+amplitude={amplitude:g}"])
    held = np.loadtxt(table, skiprows=1, ndmin=2)
    if held.shape[0] != samples:
        raise MeasureError(f"{table}: {held.shape[0]} held samples, {samples} expected")
    return sndr(held[:, 1], cycles)


def model_wave(folder, name, speed, period, periods, stimulus="steps", levels=None):
    """Table of a model run with the steps of the settle benches or with given input levels."""
    table = os.path.join(os.path.abspath(folder), f"{name}.txt")
    arguments = [f"+out={table}", f"+stimulus={stimulus}", f"+speed={speed}", f"+periods={periods}",
                 f"+period_ns={period * 1e9:g}"]
    if levels is not None:
        path = os.path.join(os.path.abspath(folder), f"{name}_levels.txt")
        np.savetxt(path, levels, fmt="%.9f")
        arguments.append(f"+levels={path}")
    icarus(folder, name, arguments)
    return Transient(table)


NOISE_CONTROL = """
.control
* Noise of the held output at the SAR load. The 1 GOhm ties are bench parts and
* are made silent, because their kT/C across the top plates would count twice.
alter @rhp[noisy] = 0
alter @rhn[noisy] = 0
alter @rhc[noisy] = 0
save all
noise v(xload.loadp, xload.loadn) vinjp dec 20 1k 1g 1
print all > noise.txt
.endc
"""



def loop_deck(mode, header, netlist):
    text = spice_deck(f"benches/loop_{mode}.sp", header, netlist)
    if not text.endswith("\n.end\n"):
        raise MeasureError(f"benches/loop_{mode}.sp: does not end in .end")
    return text[: -len(".end\n")] + NOISE_CONTROL + ".end\n"


def settle_deck(mode, header, netlist):
    """The settle bench, run one period longer. The first hold comes after rdy, and in the holds that
    the bench measures at 1 MS/s (tt) and 125 kS/s (ff_hot) the CM is still 29 mV and 81 mV from vcm."""
    period = MODES[mode]["period"]
    text = spice_deck(f"benches/settle_{mode}.sp", header, netlist)
    if not text.endswith("\n.end\n"):
        raise MeasureError(f"benches/settle_{mode}.sp: does not end in .end")
    return text[: -len(".end\n")] + f".param stop={(PERIODS + 0.1) * period:.4g}\n.end\n"


def parameter_file(path, fits, seed, noise=True):
    names = {"a0": "A0", "beta": "BETA", "tau_ns": "TAU_NS", "tau_rec_ns": "TAU_REC_NS", "sr_plain_v_us": "SR_PLAIN",
             "sr_boost_v_us": "SR_BOOST", "err_on_v": "ERR_ON", "err_th_v": "ERR_TH", "t_start_ns": "T_START_NS", "t_on_ns": "T_ON_NS",
             "t_on_slope_ns_v": "T_ON_SLOPE",
             "t_off_ns": "T_OFF_NS", "share_held": "SHARE_HELD", "share_target": "SHARE_TARGET", "share_lin": "SHARE_LIN",
             "err_push_v": "ERR_PUSH", "err_sense_v": "ERR_SENSE", "err_sensed_v": "ERR_SENSED",
             "tau_sense_ns": "TAU_SENSE_NS",
             "noise_uv": "NOISE_UV"}
    items = []
    for mode in MODES:
        for name, key in names.items():
            value = fits[mode][name] if noise or name != "noise_uv" else 0.0
            items.append(f".{key}_{mode.upper()}({value:.6g})")
    with open(path, "w") as handle:
        handle.write("`define LAOSHA_PARAMS " + ", ".join(items) + f", .SEED({seed})\n")


def build_model(folder, fits, seed, noise=True):
    """Parameters written to the folder and the model compiled with them."""
    os.makedirs(folder, exist_ok=True)
    parameter_file(os.path.join(folder, "laosha_params.svh"), fits, seed, noise)
    return compile_model(folder)


def run_blocks(place, mode, header, netlist):
    """The block and whole-SHA runs of one mode, with the CPU seconds of each."""
    cpu = {}
    simulate(place, "loop", loop_deck(mode, header, netlist), cpu)
    simulate(place, "slew", spice_deck(f"benches/model/slew_{mode}.sp", header, netlist), cpu)
    simulate(place, "settle", settle_deck(mode, header, netlist), cpu)
    simulate(place, "unseen", spice_deck(f"benches/model/unseen_{mode}.sp", header, netlist), cpu)
    return cpu


def slew_holds(place, timing, vdd):
    """Every hold of the slew run in place, and its full-scale steps before the ladder."""
    wave = Transient(os.path.join(place, "slew.txt"))
    every = read_holds(wave, "v(p2)", vdd)
    full_scale = [hold for hold in every if timing["start"] <= hold.start < timing["ladder"]]
    if {hold.direction for hold in full_scale} != {1.0, -1.0} or any(abs(hold.step) < 1.5 for hold in full_scale):
        raise MeasureError(f"{wave.path}: needs full-scale steps both ways from {timing['start']:.4g} s")
    return every, full_scale


def slew_rates(folder, header, netlist, vdd):
    """Plain and boosted slew rates of both modes from the core's slew runs alone."""
    figures = {}
    for mode, timing in MODES.items():
        place = os.path.join(folder, mode)
        cpu = {}
        simulate(place, "slew", spice_deck(f"benches/model/slew_{mode}.sp", header, netlist), cpu)
        _, full_scale = slew_holds(place, timing, vdd)
        fit = slew_fit(full_scale, timing["period"])
        figures[f"sr_plain_v_us_{mode}"] = fit["sr_plain_v_us"]
        figures[f"sr_boost_v_us_{mode}"] = fit["sr_boost_v_us"]
        figures[f"cpu_slew_{mode}_s"] = cpu["slew"]
    return figures


def block_fits(place, timing, vdd, temperature):
    sweeps = [Sweep(os.path.join(place, f"loop_{name}.txt")) for name in ("dm_v", "dm_i", "cm_v", "cm_i")]
    fit = loop_fit(*sweeps)
    every, full_scale = slew_holds(place, timing, vdd)

    # The model's A0 is the gain that leaves the held values where the SAR samples them.
    gain = held_gain([hold for hold in every if hold.start >= timing["start"]],
                     Transient(os.path.join(place, "slew.txt")), timing["period"])
    fit["gain_held"] = gain
    fit["a0_ac"] = fit["a0"]
    fit["a0"] = gain / ((1 - gain) * fit["beta"])
    fit.update(slew_fit(full_scale, timing["period"]))
    ladder = [hold for hold in every if hold.start >= timing["ladder"]]
    plain = 1e6 * fit["sr_plain_v_us"]
    fit.update(ladder_fit(ladder, plain, timing["period"] / 1e-6, full_scale, fit["share"]))

    def start_error(hold):
        return abs(hold.final - fit["share_lin"] * hold.previous)

    full = float(np.mean([start_error(hold) for hold in full_scale]))
    fit.update(boost_fit(ladder, timing["period"], plain, 1e6 * fit["sr_boost_v_us"], fit["err_on_v"], start_error, full))
    fit.update(turn_on_fit(full_scale, ladder, fit["share_lin"], fit["err_on_v"], plain, timing["period"],
                           1e-9 * fit["t_on_ns"]))
    held_noise = noise_total(os.path.join(place, "noise.txt"))
    fit["noise_hold_uv"] = 1e6 * held_noise
    fit["noise_uv"] = 1e6 * math.hypot(held_noise, sampled_noise(temperature, fit["beta"]))
    return fit


def model_figures(folder, fits, runs, seed, samples, cycles):
    figures = {}
    quiet = os.path.join(folder, "quiet")
    build_model(quiet, fits, seed, noise=False)
    for mode, timing in MODES.items():
        period, speed = timing["period"], int(mode == "fast")

        # Full-scale steps of the settle benches
        wave = model_wave(quiet, f"steps_{mode}", speed, period, PERIODS)
        ours = settling(full_scale_holds(wave, timing["settled"], 3.3), timing["window"], timing["instant"])
        theirs = settling(runs[mode]["settle"], timing["window"], timing["instant"])
        model_time = max(ours["t_settle_rise_ns"], ours["t_settle_fall_ns"])
        transistor_time = max(theirs["t_settle_rise_ns"], theirs["t_settle_fall_ns"])
        deviations = [100 * (ours[f"slew_{name}_v"] / theirs[f"slew_{name}_v"] - 1) for name in ("rise", "fall")]
        figures.update({
            f"agree_{mode}_mv": max(abs(ours[f"err_{name}_mv"] - theirs[f"err_{name}_mv"]) for name in ("rise", "fall")),
            f"t_settle_dev_{mode}_pct": 100 * (model_time / transistor_time - 1),
            f"slew_dev_{mode}_pct": worst(deviations),
            f"model_err_{mode}_mv": worst([ours["err_rise_mv"], ours["err_fall_mv"]]),
            f"transistor_err_{mode}_mv": worst([theirs["err_rise_mv"], theirs["err_fall_mv"]]),
            f"model_t_settle_{mode}_ns": model_time,
            f"transistor_t_settle_{mode}_ns": transistor_time,
            f"model_slew_{mode}_v": min(ours["slew_rise_v"], ours["slew_fall_v"]),
            f"transistor_slew_{mode}_v": min(theirs["slew_rise_v"], theirs["slew_fall_v"]),
        })

        # Unseen stimuli: 0.2 V steps, and at 1 MS/s a pseudo-random sequence after them
        unseen = runs[mode]["unseen"]
        levels = runs[mode]["levels"]
        wave = model_wave(quiet, f"unseen_{mode}", speed, period, len(levels), "levels", levels)
        model_holds = read_holds(wave, "v(p2)", 3.3)
        start, random_start = UNSEEN_START * period, RANDOM_START * period
        small = small_step_figures(model_holds, unseen, start, random_start)
        figures.update({f"small_{name}_{mode}": value for name, value in small.items()})
        if mode == "fast":
            figures.update({f"random_{name}": value for name, value in
                            random_figures(model_holds, unseen, random_start, timing["instant"]).items()})

    build_model(folder, fits, seed)
    figures["sndr_db"] = tone_sndr(folder, samples, cycles)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=4096)
    parser.add_argument("--cycles", type=int, default=1861)
    parser.add_argument("--slew-only", action="store_true",
                        help="only the core's slew runs and the slew rates fitted from their full-scale holds")
    args = parser.parse_args(argv)

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        fail(f"{missing} is not set; the model bench runs under signoff")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    if args.slew_only:
        try:
            report(slew_rates(folder, header, netlist, vdd))
        except MeasureError as error:
            fail(error)
        return

    try:
        fits, runs, cpu = {}, {}, {}
        for mode, timing in MODES.items():
            place = os.path.join(folder, mode)
            cpu[mode] = run_blocks(place, mode, header, netlist)
            fits[mode] = block_fits(place, timing, vdd, temperature)
            settle = Transient(os.path.join(place, "settle.txt"))
            unseen = Transient(os.path.join(place, "unseen.txt"))
            runs[mode] = {
                "settle": full_scale_holds(settle, timing["settled"], vdd, "v(xdut.p2)", cm_limit=CM_LIMIT),
                "unseen": read_holds(unseen, "v(xdut.p2)", vdd),
                "levels": input_levels(unseen, timing["period"]),
            }
        figures = model_figures(folder, fits, runs, seed, args.samples, args.cycles)
        for mode, fit in fits.items():
            figures.update({f"{name}_{mode}": value for name, value in fit.items()})
            figures.update({f"cpu_{name}_{mode}_s": value for name, value in cpu[mode].items()})
        report(figures)
    except MeasureError as error:
        fail(error)


if __name__ == "__main__":
    main()
