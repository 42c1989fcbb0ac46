"""Fit of the real-number model from block runs, and its agreement with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop import measure as loop_measure  # noqa: E402
from wave import MeasureError, Sweep, Transient, fail, holds, report, settle_time  # noqa: E402

BOLTZMANN = 1.380649e-23
SAMPLING_CAP = 1e-12
MODES = {
    "fast": {"period": 1e-6, "window": 380e-9, "instant": 60e-9, "start": 4e-6},
    "slow": {"period": 8e-6, "window": 3.5e-6, "instant": 240e-9, "start": 32e-6},
}
PERIODS = 6
SPICE_ERRORS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|timestep too small|simulation\(s\) aborted|"
                          r"no such vector|unable to open|undefined parameter|too (few|many) parameters|"
                          r"is not a valid .* line")


# ---- HOLDS

class Hold:
    """One full-scale hold, with its error against its own final value."""

    def __init__(self, time, differential, previous):
        self.time = time - time[0]
        self.final = float(differential[-1])
        self.previous = previous
        self.direction = 1.0 if self.final > previous else -1.0
        self.error = self.direction * (self.final - differential)

    def at(self, instant):
        if instant > self.time[-1]:
            raise MeasureError(f"{instant:.4g} s lies beyond the hold")
        return float(np.interp(instant, self.time, self.error))

    def settle(self, tolerance):
        return settle_time(self.time, self.error, tolerance)


def full_scale_holds(wave, start, vdd, least_step=1.5, guard=3e-9):
    # The final value is read 3 ns before p2 falls, because the load switch starts
    # to open, and inject charge, before p2 crosses its middle.
    every = holds(wave, "v(p2)", vdd / 2)
    prior = [fall for rise, fall in every if rise < start]
    intervals = [(rise, fall) for rise, fall in every if rise >= start]
    if not prior or len(intervals) < 2:
        raise MeasureError(f"{wave.path}: needs a hold before {start:.4g} s and two after it")

    def held(instant):
        return wave.at("v(outp)", instant) - wave.at("v(outn)", instant)

    previous = held(prior[-1] - guard)
    found = []
    for rise, fall in intervals:
        inside = wave.window(rise, fall - guard)
        time = np.append(wave.time[inside], fall - guard)
        differential = np.append(wave["v(outp)"][inside] - wave["v(outn)"][inside], held(fall - guard))
        hold = Hold(time, differential, previous)
        previous = hold.final
        if abs(hold.final - hold.previous) >= least_step:
            found.append(hold)
    directions = {hold.direction for hold in found}
    if directions != {1.0, -1.0}:
        raise MeasureError(f"{wave.path}: needs a rising and a falling full-scale step after {start:.4g} s")
    return found


def settling(found, window, instant, tolerance=1e-3):
    """Worst figures of each step direction: error at the window, time to settle, error inside the slew."""
    figures = {}
    for name, direction in (("rise", 1.0), ("fall", -1.0)):
        chosen = [hold for hold in found if hold.direction == direction]
        figures[f"err_{name}_mv"] = 1e3 * max(abs(hold.at(window)) for hold in chosen)
        figures[f"t_settle_{name}_ns"] = 1e9 * max(hold.settle(tolerance) for hold in chosen)
        figures[f"slew_{name}_v"] = max(hold.at(instant) for hold in chosen)
    return figures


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


def slew_fit(found, period, tolerance=1e-3, skip=5e-9):
    """Plain and boosted slew rates, the boost's turn-on and turn-off, recovery and the start of each hold.

    The slope is taken every 0.25 ns (1 MS/s) or 0.5 ns (125 kS/s), smoothed over 2 ns, from 5 ns
    into the hold. The boosted
    stretch runs from where the slope first passes 1.5 times its starting value to the last time it
    does so before the overshoot peak. A straight line there gives the boosted rate, and the plain
    rate a straight line over the first half of the stretch before it. The turn-on time is where
    the plain and boosted lines meet, and the threshold is the error at which the slope last falls
    through the middle of the two rates, after which the boosted line is fitted again up to it.
    Where the boost surges as it turns on and its line meets the plain one before the hold starts
    (125 kS/s at ff_hot), the boost counts as on from the start, and the hold starts on its line. The recovery time constant is the one that takes
    the overshoot peak to the tolerance in the time seen here, and the boost runs on past the
    threshold for the lag that leaves that overshoot against this single pole.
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
        "tau_ns": 1e9 * recovery,
        "sr_plain_v_us": plain / 1e6,
        "sr_boost_v_us": boosted / 1e6,
        "t_on_ns": 1e9 * turn_on,
        "t_off_ns": 1e9 * turn_off,
        "err_th_v": threshold,
        "share": share,
        "overshoot_mv": 1e3 * overshoot,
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


# ---- RUNS

def spice_deck(deck, header, netlist):
    """The project's deck with the corner's header and the cells in place of its title."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""])


def simulate(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    problem = SPICE_ERRORS.search(log)
    if done.returncode or problem:
        reason = problem.group(0).strip() if problem else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice run {name} failed ({reason}); see {folder}/{name}.log")
    return log


def icarus(folder, name, arguments):
    folder = os.path.abspath(folder)
    binary = os.path.join(folder, "laosha_sha.vvp")
    if not os.path.isfile(binary):
        compile_ = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary,
                                   "model/laosha_sha.sv", "model/drive_laosha_sha.sv"],
                                  capture_output=True, text=True)
        if compile_.returncode:
            raise MeasureError(f"iverilog failed: {(compile_.stdout + compile_.stderr).strip()[:300]}")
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


def parameter_file(path, fits, seed):
    names = {"a0": "A0", "beta": "BETA", "tau_ns": "TAU_NS", "sr_plain_v_us": "SR_PLAIN",
             "sr_boost_v_us": "SR_BOOST", "err_th_v": "ERR_TH", "t_on_ns": "T_ON_NS", "t_off_ns": "T_OFF_NS",
             "share": "SHARE", "noise_uv": "NOISE_UV"}
    items = [f".{key}_{mode.upper()}({fits[mode][name]:.6g})" for mode in MODES for name, key in names.items()]
    with open(path, "w") as handle:
        handle.write("`define LAOSHA_PARAMS " + ", ".join(items) + f", .SEED({seed})\n")


def run_blocks(place, mode, header, netlist):
    loop_text = spice_deck(f"benches/loop_{mode}.sp", header, netlist).replace("\n.end\n", NOISE_CONTROL + ".end\n")
    simulate(place, "loop", loop_text)
    simulate(place, "slew", spice_deck(f"benches/model/slew_{mode}.sp", header, netlist))
    simulate(place, "settle", spice_deck(f"benches/settle_{mode}.sp", header, netlist))


def block_fits(place, timing, vdd, temperature):
    sweeps = [Sweep(os.path.join(place, f"loop_{name}.txt")) for name in ("dm_v", "dm_i", "cm_v", "cm_i")]
    fit = loop_fit(*sweeps)
    block = full_scale_holds(Transient(os.path.join(place, "slew.txt")), timing["start"], vdd)
    fit.update(slew_fit(block, timing["period"]))
    held_noise = noise_total(os.path.join(place, "noise.txt"))
    fit["noise_hold_uv"] = 1e6 * held_noise
    fit["noise_uv"] = 1e6 * math.hypot(held_noise, sampled_noise(temperature, fit["beta"]))
    return fit


def model_figures(folder, fits, transistors, seed, samples, cycles):
    figures = {}
    parameter_file(os.path.join(folder, "laosha_params.svh"), fits, seed)
    for mode, timing in MODES.items():
        table = os.path.join(folder, f"model_{mode}.txt")
        icarus(folder, f"model_{mode}", [f"+out={table}", "+stimulus=steps", f"+speed={int(mode == 'fast')}",
                                         f"+periods={PERIODS}", f"+period_ns={timing['period'] * 1e9:g}"])
        model = full_scale_holds(Transient(table), timing["start"], 3.3)
        ours = settling(model, timing["window"], timing["instant"])
        theirs = settling(transistors[mode], timing["window"], timing["instant"])
        model_time = max(ours["t_settle_rise_ns"], ours["t_settle_fall_ns"])
        transistor_time = max(theirs["t_settle_rise_ns"], theirs["t_settle_fall_ns"])
        deviations = [100 * (ours[f"slew_{name}_v"] / theirs[f"slew_{name}_v"] - 1) for name in ("rise", "fall")]
        figures.update({
            f"agree_{mode}_mv": max(abs(ours[f"err_{name}_mv"] - theirs[f"err_{name}_mv"]) for name in ("rise", "fall")),
            f"t_settle_dev_{mode}_pct": 100 * (model_time / transistor_time - 1),
            f"slew_dev_{mode}_pct": max(deviations, key=abs),
            f"model_err_{mode}_mv": max(ours["err_rise_mv"], ours["err_fall_mv"]),
            f"model_t_settle_{mode}_ns": model_time,
            f"transistor_t_settle_{mode}_ns": transistor_time,
            f"model_slew_{mode}_v": min(ours["slew_rise_v"], ours["slew_fall_v"]),
            f"transistor_slew_{mode}_v": min(theirs["slew_rise_v"], theirs["slew_fall_v"]),
        })

    figures["sndr_db"] = tone_sndr(folder, samples, cycles)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=4096)
    parser.add_argument("--cycles", type=int, default=1861)
    args = parser.parse_args(argv)

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        fail(f"{missing} is not set; the model bench runs under signoff")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    try:
        fits, transistors = {}, {}
        for mode, timing in MODES.items():
            place = os.path.join(folder, mode)
            run_blocks(place, mode, header, netlist)
            fits[mode] = block_fits(place, timing, vdd, temperature)
            transistors[mode] = full_scale_holds(Transient(os.path.join(place, "settle.txt")), timing["start"], vdd)
        figures = model_figures(folder, fits, transistors, seed, args.samples, args.cycles)
        for mode, fit in fits.items():
            figures.update({f"{name}_{mode}": value for name, value in fit.items()})
        report(figures)
    except MeasureError as error:
        fail(error)


if __name__ == "__main__":
    main()
