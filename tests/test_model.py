import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
MEAS = os.path.join(HERE, "..", "meas")
sys.path.insert(0, MEAS)

import model  # noqa: E402
from wave import MeasureError, Sweep, Transient  # noqa: E402


def holds(name):
    return model.full_scale_holds(Transient(os.path.join(CASES, name)), 1e-6, 3.3)


# ---- SLEW FIT

def test_slew_fit_recovers_the_model():
    # 7 V/us plain, 20 V/us boosted from 30 ns, 6 ns past the target, 18 ns pole, start at 0.7
    fit = model.slew_fit(holds("model_slew.txt"), 1e-6)
    assert fit["sr_plain_v_us"] == pytest.approx(7.0, rel=0.01)
    assert fit["sr_boost_v_us"] == pytest.approx(20.0, rel=0.01)
    assert fit["t_on_ns"] == pytest.approx(30.0, abs=1.0)
    assert fit["tau_rec_ns"] == pytest.approx(18.0, rel=0.02)
    assert fit["share"] == pytest.approx(0.7, abs=0.005)
    assert fit["err_th_v"] == pytest.approx(0.0, abs=0.02)
    assert fit["t_off_ns"] == pytest.approx(6.0, rel=0.2)
    assert fit["overshoot_mv"] > 20


def test_slew_fit_sees_both_directions():
    found = holds("model_slew.txt")
    assert sorted(hold.direction for hold in found) == [-1.0, 1.0]
    assert all(hold.error[0] > 1.5 for hold in found)


# ---- SETTLING FIGURES

def test_settling_worst_rise_comes_last():
    # rising holds with poles of 24 ns and then 30 ns, falling ones of 18 ns
    figures = model.settling(holds("model_rise_slower.txt"), 380e-9, 60e-9)
    assert figures["t_settle_rise_ns"] > figures["t_settle_fall_ns"] + 40
    assert abs(figures["err_rise_mv"]) > 100 * abs(figures["err_fall_mv"])


def test_settling_worst_fall_comes_first():
    # falling holds with poles of 30 ns and then 24 ns, rising ones of 18 ns
    figures = model.settling(holds("model_fall_slower.txt"), 380e-9, 60e-9)
    assert figures["t_settle_fall_ns"] > figures["t_settle_rise_ns"] + 40
    assert abs(figures["err_fall_mv"]) > 100 * abs(figures["err_rise_mv"])


def test_settling_orders_agree():
    rise = model.settling(holds("model_rise_slower.txt"), 380e-9, 60e-9)
    fall = model.settling(holds("model_fall_slower.txt"), 380e-9, 60e-9)
    assert rise["t_settle_rise_ns"] == pytest.approx(fall["t_settle_fall_ns"], rel=1e-3)
    assert rise["err_rise_mv"] == pytest.approx(fall["err_fall_mv"], rel=1e-3)


def test_settling_error_keeps_its_sign():
    # After the boost's overshoot the output returns from beyond its target, so the
    # error 380 ns into the hold is negative, and the slower rising holds keep more of it.
    figures = model.settling(holds("model_rise_slower.txt"), 380e-9, 60e-9)
    assert figures["err_rise_mv"] < 0 and figures["err_fall_mv"] < 0
    assert figures["err_rise_mv"] < 100 * figures["err_fall_mv"]


def test_settling_slew_error_is_known():
    # 1.7 V at the start, 7 V/us for 30 ns and then 20 V/us, so 0.89 V at 60 ns
    figures = model.settling(holds("model_slew.txt"), 380e-9, 60e-9)
    assert figures["slew_rise_v"] == pytest.approx(0.89, abs=0.005)
    assert figures["slew_fall_v"] == pytest.approx(0.89, abs=0.005)


@pytest.mark.parametrize("name", ["settle_truncated.txt", "settle_garbled.txt", "no_such_file.txt"])
def test_holds_refuse_bad_tables(name):
    with pytest.raises(MeasureError):
        holds(name)


def test_holds_need_both_directions():
    with pytest.raises(MeasureError):
        model.full_scale_holds(Transient(os.path.join(CASES, "model_slew.txt")), 1.9e-6, 3.3)


def test_holds_end_where_the_sar_samples():
    # p2e falls at 0.992 us, 3 ns before p2, and the hold is read 1 ns before that
    found = holds("model_slew.txt")
    assert [hold.start for hold in found] == pytest.approx([1.51e-6, 2.51e-6], abs=1e-9)
    assert [hold.time[-1] for hold in found] == pytest.approx([0.481e-6, 0.481e-6], abs=0.6e-9)
    assert found[0].previous == pytest.approx(-found[0].final, rel=1e-3)


def test_full_scale_holds_leave_out_start_up():
    found = holds("model_slew.txt")
    found[0].common = 0.03
    wave = Transient(os.path.join(CASES, "model_slew.txt"))
    with pytest.raises(MeasureError):
        model.full_scale_holds(wave, 1e-6, 3.3, cm_limit=-1.0)
    assert len(model.full_scale_holds(wave, 1e-6, 3.3, cm_limit=0.02)) == 2


def test_settle_deck_runs_one_period_longer():
    text = model.settle_deck("slow", "header.spice", "cells.spice")
    assert text.endswith(".param stop=5.68e-05\n.end\n")
    assert text.index(".include benches/settle.inc") < text.index(".param stop=5.68e-05")


# ---- LADDER FIT

def ladder_hold(start, previous, target, tau=13e-9, dead=0.0, share=0.8, plain=7e6, kick=0.0):
    """A hold of the model's own shape without a boost, with an overshoot of kick volts from 150 ns if given."""
    time = np.arange(0, 480e-9, 0.1e-9)
    level, value = share * previous, []
    for instant in time:
        if instant >= dead:
            level += np.clip((target - level) * 0.1e-9 / tau, -plain * 0.1e-9, plain * 0.1e-9)
        value.append(level)
    value = np.array(value)
    value += np.sign(target - share * previous) * kick * np.exp(-np.clip(time - 150e-9, 0, None) / 30e-9) * (time >= 150e-9)
    return model.Hold(start, start + time, value, previous)


def ladder(kicks, dead=0.0):
    # start errors of 0.25, 0.30, 0.36 and 0.43 V after held values of 0.4 V or more, alternating
    found, previous, start = [], -0.4, 0.0
    for error, kick in zip((0.25, 0.30, 0.36, 0.43), kicks):
        target = 0.8 * previous + (error if previous <= 0 else -error)
        found.append(ladder_hold(start, previous, target, dead=dead, kick=kick))
        previous, start = found[-1].final, start + 1e-6
    return found


def test_ladder_threshold_between_the_rungs():
    fit = model.ladder_fit(ladder([0, 0, 0.01, 0.02]), 7e6)
    assert fit["share_lin"] == pytest.approx(0.8, abs=0.005)
    assert fit["err_quiet_v"] == pytest.approx(0.30, abs=0.003)
    assert fit["err_fired_v"] == pytest.approx(0.36, abs=0.003)
    assert fit["err_on_v"] == pytest.approx(0.33, abs=0.004)


def test_ladder_threshold_moves_with_the_first_boost():
    fit = model.ladder_fit(ladder([0, 0, 0, 0.02]), 7e6)
    assert fit["err_on_v"] == pytest.approx(0.395, abs=0.004)


def test_ladder_pole_and_dead_time():
    # One hold slews and sets the share. Two start below plain * tau and wait 6 ns.
    found = [ladder_hold(0.0, -0.5, -0.15), ladder_hold(1e-6, -0.15, -0.06, dead=6e-9),
             ladder_hold(2e-6, -0.06, -0.108, dead=6e-9), ladder_hold(3e-6, -0.108, 0.5, kick=0.05)]
    fit = model.ladder_fit(found, 7e6)
    assert fit["share_lin"] == pytest.approx(0.8, abs=0.005)
    assert fit["tau_ns"] == pytest.approx(13.0, rel=0.03)
    assert fit["t_start_ns"] == pytest.approx(4.0, abs=0.5)


def test_ladder_pole_sees_a_slower_pole():
    found = [ladder_hold(0.0, -0.5, 0.05, tau=26e-9), ladder_hold(1e-6, 0.05, -0.5, tau=26e-9, kick=0.05)]
    fit = model.ladder_fit(found, 7e6)
    assert fit["tau_ns"] == pytest.approx(26.0, rel=0.03)
    assert fit["t_start_ns"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("kicks", [[0, 0, 0, 0], [0.02] * 4, [0, 0.02, 0, 0.02]])
def test_ladder_refuses_a_threshold_it_cannot_bracket(kicks):
    with pytest.raises(MeasureError):
        model.ladder_fit(ladder(kicks), 7e6)


def test_ladder_needs_a_start_after_a_large_held_value():
    found = [ladder_hold(0.0, 0.1, -0.2), ladder_hold(1e-6, -0.2, 0.1, kick=0.02)]
    with pytest.raises(MeasureError):
        model.ladder_fit(found, 7e6)


def pushed_hold(start, previous, target, push_at=60e-9, push_tau=4e-9):
    """A ladder hold whose error falls with push_tau from push_at, as when the sense current flows late."""
    hold = ladder_hold(start, previous, target)
    late = hold.time >= push_at
    scale = np.where(late, np.exp(-np.clip(hold.time - push_at, 0, None) / push_tau), 1.0)
    value = hold.final - hold.direction * hold.error * scale
    return model.Hold(start, start + hold.time, value, previous)


def test_band_exponential_of_a_steady_hold():
    pole, _ = model.band_exponential(ladder_hold(0.0, -0.5, -0.15, tau=13e-9), 20e-9, 20e-3, 1.5e-3)
    assert pole == pytest.approx(13e-9, rel=0.01)
    pole, _ = model.band_exponential(ladder_hold(0.0, -0.5, -0.15, tau=26e-9), 20e-9, 20e-3, 1.5e-3)
    assert pole == pytest.approx(26e-9, rel=0.01)


def test_band_exponential_refuses_a_late_push():
    assert model.band_exponential(pushed_hold(0.0, -0.5, -0.15), 20e-9, 20e-3, 1.5e-3) is None


def test_band_exponential_refuses_a_hold_that_misses_the_band():
    # settled to 1.5 mV before 20 ns
    assert model.band_exponential(ladder_hold(0.0, 0.0, 0.002, tau=2e-9), 20e-9, 20e-3, 1.5e-3) is None


def test_settling_pole_of_a_known_hold():
    # 2 ns dead, 7 V/us down to 7e6 * 20 ns = 0.14 V, then 20 ns to 1 mV
    settle = 2e-9 + (0.3 - 0.14) / 7e6 + 20e-9 * math.log(0.14 / 1e-3)
    assert model.settling_pole(settle, 0.3, 7e6, 2e-9) == pytest.approx(20e-9, rel=1e-4)
    # 50 mV from the start stays below plain * tau and decays alone
    settle = 20e-9 * math.log(0.05 / 1e-3)
    assert model.settling_pole(settle, 0.05, 7e6, 0.0) == pytest.approx(20e-9, rel=1e-4)


@pytest.mark.parametrize("settle, start_error", [(1e-9, 0.3), (100e-9, 0.5e-3)])
def test_settling_pole_refuses_what_no_pole_gives(settle, start_error):
    with pytest.raises(MeasureError):
        model.settling_pole(settle, start_error, 7e6, 2e-9)


def start_points(held, target, pairs):
    return [(previous, final, held * previous + target * final) for previous, final in pairs]


def test_start_fit_recovers_both_shares():
    pairs = [(1.0, -1.0), (-1.0, 1.0), (0.282, -0.403), (-0.403, 0.478), (0.138, -0.283), (-0.58, -0.256)]
    assert model.start_fit(start_points(0.6, 0.05, pairs)) == pytest.approx((0.6, 0.05), abs=1e-9)
    assert model.start_fit(start_points(0.55, -0.02, pairs[::-1])) == pytest.approx((0.55, -0.02), abs=1e-9)


def test_start_fit_refuses_steps_in_one_proportion():
    with pytest.raises(MeasureError):
        model.start_fit(start_points(0.6, 0.05, [(1.0, -1.0), (-1.0, 1.0), (0.5, -0.5)]))
    with pytest.raises(MeasureError):
        model.start_fit(start_points(0.6, 0.05, [(1.0, -1.0)]))


def test_start_fit_refuses_a_share_above_one():
    with pytest.raises(MeasureError):
        model.start_fit(start_points(1.4, 0.05, [(1.0, -1.0), (-0.58, -0.256), (0.282, -0.403)]))


def overshooting_hold(start, previous, final, boosted, share=0.7, plain=7e6, turn_on=30e-9, tau=18e-9):
    """A hold of the model's equations: plain slewing from share * previous, the boost from turn_on until
    the error falls to zero and 6 ns after it, and a single pole of tau."""
    time = np.arange(0, 480e-9, 0.05e-9)
    direction = 1.0 if final > previous * share else -1.0
    level, off_since, done, value = share * previous, None, False, []
    for instant in time:
        error = final - level
        level += np.clip(error * (1 - math.exp(-0.05e-9 / tau)), -plain * 0.05e-9, plain * 0.05e-9)
        if not done and instant >= turn_on:
            if off_since is None and direction * error <= 0:
                off_since = instant
            if off_since is not None and instant - off_since >= 6e-9:
                done = True
            else:
                level += direction * (boosted - plain) * 0.05e-9
        value.append(level)
    return model.Hold(start, start + time, np.array(value), previous)


def growth_rate(error, err_on=0.4, err_push=0.3, plain=7e6, boosted=21e6):
    return plain + (boosted - plain) * (1 - math.exp(-(error - err_on) / err_push))


def growth_ladder():
    # start errors |final - 0.7 * previous| of 0.70 and 0.85 V
    steps = [(0.0, -0.2, 0.5), (1e-6, 0.5, -0.5)]
    return [overshooting_hold(start, previous, final, growth_rate(abs(final - 0.7 * previous)))
            for start, previous, final in steps]


def start_error_of(hold):
    return abs(hold.final - 0.7 * hold.previous)


def test_boost_fit_recovers_the_growth():
    fit = model.boost_fit(growth_ladder(), 1e-6, 7e6, growth_rate(1.7), 0.4, start_error_of, 1.7)
    assert fit["err_push_v"] == pytest.approx(0.3, rel=0.1)
    assert fit["push_points"] == 3
    fit = model.boost_fit(growth_ladder()[::-1], 1e-6, 7e6, growth_rate(1.7), 0.4, start_error_of, 1.7)
    assert fit["err_push_v"] == pytest.approx(0.3, rel=0.1)


def test_boost_fit_skips_steps_below_the_threshold():
    found = growth_ladder()
    fit = model.boost_fit(found, 1e-6, 7e6, growth_rate(1.7), 0.75, start_error_of, 1.7)
    assert fit["push_points"] == 2


def test_boost_fit_refuses_a_ladder_without_boosted_rates():
    quiet = [ladder_hold(0.0, -0.4, -0.1), ladder_hold(1e-6, -0.1, 0.1)]
    with pytest.raises(MeasureError):
        model.boost_fit(quiet, 1e-6, 7e6, 21e6, 0.0, start_error_of, 1.7)


def test_held_gain_of_the_slew_table():
    wave = Transient(os.path.join(CASES, "model_held.txt"))
    found = model.read_holds(wave, "v(p2)", 3.3)
    assert model.held_gain(found, wave, 1e-6) == pytest.approx(0.99984, abs=2e-7)


@pytest.mark.parametrize("name", ["model_held_missing.txt", "model_held_truncated.txt", "model_held_garbled.txt",
                                  "model_held_no_input.txt"])
def test_held_gain_refuses_bad_tables(name):
    with pytest.raises(MeasureError):
        wave = Transient(os.path.join(CASES, name))
        model.held_gain(model.read_holds(wave, "v(p2)", 3.3), wave, 1e-6)


def test_held_gain_needs_two_inputs():
    wave = Transient(os.path.join(CASES, "model_held.txt"))
    with pytest.raises(MeasureError):
        model.held_gain(model.read_holds(wave, "v(p2)", 3.3)[:1], wave, 1e-6)


def sensed_ladder(order=1):
    # start errors 0.25, 0.30 (steady), 0.36 and 0.40 (pushed late) and 0.43 V (boosted)
    found, previous, start = [], -0.4, 0.0
    for error, kind in zip((0.25, 0.30, 0.36, 0.40, 0.43), ("steady", "steady", "pushed", "pushed", "boosted")):
        target = 0.8 * previous + (error if previous <= 0 else -error)
        if kind == "pushed":
            found.append(pushed_hold(start, previous, target, push_at=80e-9 if error > 0.38 else 70e-9))
        else:
            found.append(ladder_hold(start, previous, target, kick=0.02 if kind == "boosted" else 0.0))
        previous, start = found[-1].final, start + 1e-6
    return found[::order]


def test_ladder_sensed_pole_from_the_largest_pushed_step():
    for order in (1, -1):
        fit = model.ladder_fit(sensed_ladder(order), 7e6)
        assert fit["steady_holds"] == 2 and fit["sensed_holds"] == 2
        assert fit["tau_ns"] == pytest.approx(13.0, rel=0.02)
        assert fit["err_sense_v"] == pytest.approx(0.30, abs=0.003)
        assert fit["err_sensed_v"] == pytest.approx(0.40, abs=0.003)
        hold = sensed_ladder()[3]
        assert fit["tau_sense_ns"] == pytest.approx(1e9 * model.settling_pole(hold.settle(), fit["err_sensed_v"], 7e6,
                                                                             1e-9 * fit["t_start_ns"]), rel=1e-6)
        assert fit["tau_sense_ns"] < 0.8 * fit["tau_ns"]


def test_ladder_refuses_a_sensed_step_below_a_steady_one():
    found = sensed_ladder()
    found[0] = pushed_hold(found[0].start, found[0].previous, found[0].final, push_at=50e-9)
    with pytest.raises(MeasureError):
        model.ladder_fit(found, 7e6)


def test_ladder_without_sensed_steps_keeps_one_pole():
    fit = model.ladder_fit(ladder([0, 0, 0.01, 0.02]), 7e6)
    assert fit["sensed_holds"] == 0
    assert fit["err_sense_v"] == fit["err_on_v"] and fit["tau_sense_ns"] == fit["tau_ns"]


def test_ladder_start_shares_of_the_boosted_steps():
    # every hold starts at 0.8 times the last held value, so the target takes no share
    fit = model.ladder_fit(ladder([0, 0, 0.01, 0.02]), 7e6)
    assert fit["share_held"] == pytest.approx(0.8, abs=0.005)
    assert fit["share_target"] == pytest.approx(0.0, abs=0.005)


def boosted_hold(start, previous, final, turn_on, share=0.8, plain=7e6, boosted=21e6):
    """Plain slewing from share * previous, and the boosted rate from turn_on until the target."""
    time = np.arange(0, 480e-9, 0.1e-9)
    begin = abs(final - share * previous)
    error = np.where(time < turn_on, begin - plain * time, begin - plain * turn_on - boosted * (time - turn_on))
    direction = 1.0 if final > previous else -1.0
    return model.Hold(start, start + time, final - direction * np.clip(error, 0, None), previous)


def test_onset_of_the_boost():
    assert model.onset(boosted_hold(0.0, 1.0, -1.0, 30e-9), 1e-6, 7e6) == pytest.approx(30e-9, abs=1.5e-9)
    assert model.onset(boosted_hold(0.0, 1.0, -1.0, 45e-9), 1e-6, 7e6) == pytest.approx(45e-9, abs=1.5e-9)
    assert model.onset(boosted_hold(0.0, 1.0, -1.0, 45e-9, boosted=9e6), 1e-6, 7e6) is None


def test_turn_on_moves_with_the_start_error():
    # onsets on the line 56 ns - 20 ns/V times the start error: 20 ns at 1.8 V, 40 ns at 0.8 V, 44 ns at 0.6 V
    full = [boosted_hold(0.0, 1.0, -1.0, 20e-9), boosted_hold(1e-6, -1.0, 1.0, 20e-9)]
    ladder = [boosted_hold(2e-6, 0.0, 0.8, 40e-9), boosted_hold(3e-6, 0.0, -0.6, 44e-9),
              boosted_hold(4e-6, 0.0, 0.2, 100e-9)]
    fit = model.turn_on_fit(full, ladder, 0.8, 0.5, 7e6, 1e-6, 23e-9)
    assert fit["t_on_slope_ns_v"] == pytest.approx(20.0, abs=1.5)
    assert fit["t_on_ns"] == pytest.approx(23.0 + 1.8 * fit["t_on_slope_ns_v"], abs=1e-6)
    assert fit["t_on_points"] == 4


def test_turn_on_refuses_full_scale_onsets_alone():
    full = [boosted_hold(0.0, 1.0, -1.0, 20e-9), boosted_hold(1e-6, -1.0, 1.0, 20e-9)]
    with pytest.raises(MeasureError):
        model.turn_on_fit(full, [boosted_hold(2e-6, 0.0, 0.8, 40e-9, boosted=9e6)], 0.8, 0.5, 7e6, 1e-6, 23e-9)


def test_overshoot_skips_the_start():
    hold = ladder_hold(0.0, 0.0, 0.2, kick=0.005)
    hold.error[:100] = -0.5
    assert model.overshoot(hold) == pytest.approx(0.005, rel=0.02)


# ---- LOOP FIT

def test_loop_fit_reads_beta(monkeypatch):
    monkeypatch.setattr(model, "loop_measure", lambda *sweeps: {"gain_db": 80.0, "ugf_mhz": 10.0, "pm_deg": 85.0})
    sweep = Sweep(os.path.join(CASES, "model_beta.txt"))
    fit = model.loop_fit(sweep, sweep, sweep, sweep)
    assert fit["beta"] == pytest.approx(0.9, rel=1e-6)
    assert fit["a0"] == pytest.approx(10000.0, rel=1e-6)
    assert fit["tau_loop_ns"] == pytest.approx(15.915, rel=1e-3)


def test_loop_fit_refuses_a_feedback_factor_above_one(monkeypatch):
    monkeypatch.setattr(model, "loop_measure", lambda *sweeps: {"gain_db": 80.0, "ugf_mhz": 10.0, "pm_deg": 85.0})
    sweep = Sweep(os.path.join(CASES, "model_beta_high.txt"))
    with pytest.raises(MeasureError):
        model.loop_fit(sweep, sweep, sweep, sweep)


# ---- NOISE

def test_noise_total():
    assert model.noise_total(os.path.join(CASES, "model_noise.txt")) == pytest.approx(100e-6, rel=1e-6)


def test_noise_refuses_a_negative_part():
    with pytest.raises(MeasureError):
        model.noise_total(os.path.join(CASES, "model_noise_negative.txt"))


@pytest.mark.parametrize("name", ["no_such_file.txt", "settle_garbled.txt"])
def test_noise_refuses_bad_prints(name):
    with pytest.raises(MeasureError):
        model.noise_total(os.path.join(CASES, name))


def test_sampled_noise():
    # 2kT/(beta C) at 27 C with beta 0.8 and 1 pF: 101.8 uV
    assert model.sampled_noise(27.0, 0.8) == pytest.approx(101.8e-6, rel=0.002)
    assert model.sampled_noise(125.0, 0.8) > model.sampled_noise(27.0, 0.8)


# ---- SNDR

def test_sndr_of_a_known_record():
    count, cycles, sigma = 4096, 1861, 150e-6
    index = np.arange(count)
    noise = np.random.default_rng(7).normal(0.0, sigma, count)
    held = np.sin(2 * np.pi * cycles * index / count) + noise
    assert model.sndr(held, cycles) == pytest.approx(10 * math.log10(0.5 / sigma ** 2), abs=0.3)


def test_sndr_counts_distortion():
    count, cycles = 4096, 1861
    phase = 2 * np.pi * cycles * np.arange(count) / count
    held = np.sin(phase) + 1e-3 * np.sin(3 * phase) + 1e-9 * np.cos(7 * phase)
    assert model.sndr(held, cycles) == pytest.approx(60.0, abs=0.1)


def test_sndr_refuses_a_bin_that_does_not_fit():
    with pytest.raises(MeasureError):
        model.sndr(np.ones(64), 40)


# ---- COMMAND

def test_command_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(MEAS, "model.py")], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "error" in done.stderr


FIT = {"a0": 8000.0, "beta": 0.99, "tau_ns": 13.0, "tau_rec_ns": 19.0, "sr_plain_v_us": 7.0, "sr_boost_v_us": 21.0,
       "err_on_v": 0.4, "err_th_v": 0.0, "t_start_ns": 2.5, "t_on_ns": 37.0, "t_off_ns": 7.0, "share_held": 0.7,
       "share_target": 0.05, "share_lin": 0.8, "err_push_v": 0.3, "err_sense_v": 0.4, "err_sensed_v": 0.4,
       "tau_sense_ns": 13.0, "t_on_slope_ns_v": 0.0, "noise_uv": 130.0}


def test_parameter_file(tmp_path):
    path = tmp_path / "laosha_params.svh"
    model.parameter_file(path, {"fast": FIT, "slow": dict(FIT, tau_ns=100.0)}, 3)
    text = path.read_text()
    assert ".TAU_NS_FAST(13)" in text and ".TAU_NS_SLOW(100)" in text and ".SEED(3)" in text
    assert ".ERR_ON_FAST(0.4)" in text and ".T_START_NS_SLOW(2.5)" in text and ".NOISE_UV_FAST(130)" in text
    assert text.count("(") == 2 * len(FIT) + 1


def test_quiet_parameter_file(tmp_path):
    path = tmp_path / "laosha_params.svh"
    model.parameter_file(path, {"fast": FIT, "slow": FIT}, 3, noise=False)
    assert ".NOISE_UV_FAST(0)" in path.read_text() and ".NOISE_UV_SLOW(0)" in path.read_text()


def test_model_is_built_again_in_a_reused_folder(tmp_path):
    # 150 uV and then 1500 uV rms of noise against a 1 V peak: the SNDR falls by 20 dB
    low = model.build_model(tmp_path, {"fast": dict(FIT, noise_uv=150.0), "slow": FIT}, 1)
    first = model.tone_sndr(tmp_path, 512, 59)
    high = model.build_model(tmp_path, {"fast": dict(FIT, noise_uv=1500.0), "slow": FIT}, 1)
    second = model.tone_sndr(tmp_path, 512, 59)
    assert low == high
    assert first == pytest.approx(20 * math.log10(0.7071 / 150e-6), abs=1.5)
    assert first - second == pytest.approx(20.0, abs=1.5)


def test_model_runs_only_once_compiled(tmp_path):
    with pytest.raises(MeasureError):
        model.tone_sndr(tmp_path, 512, 59)
    with pytest.raises(MeasureError):
        model.compile_model(tmp_path)


# ---- MODEL RUNS

def test_model_follows_given_levels(tmp_path):
    model.build_model(tmp_path, {"fast": FIT, "slow": FIT}, 1, noise=False)
    levels = [0.1, 0.1, 0.1, -0.1, 0.1, 0.8, -0.6]
    wave = model.model_wave(tmp_path, "levels", 1, 1e-6, len(levels), "levels", levels)
    found = model.read_holds(wave, "v(p2)", 3.3)
    gain = 8000 * 0.99 / (1 + 8000 * 0.99)
    # the first hold, at 2.5 us after rdy, is read only as the previous value of the next
    assert [hold.start for hold in found] == pytest.approx([3.5e-6, 4.5e-6, 5.5e-6, 6.5e-6], abs=1e-9)
    assert [hold.final for hold in found] == pytest.approx([gain * level for level in levels[3:]], abs=1e-8)
    # 0.18 V of start error stays below ERR_ON, 0.88 V fires the boost
    assert model.overshoot(found[1]) == 0.0
    assert model.overshoot(found[3]) > 1e-3


def test_model_table_refuses_a_missing_levels_file(tmp_path):
    model.build_model(tmp_path, {"fast": FIT, "slow": FIT}, 1, noise=False)
    with pytest.raises(MeasureError):
        model.icarus(tmp_path, "missing", [f"+out={tmp_path}/missing.txt", "+stimulus=levels",
                                           f"+levels={tmp_path}/none.txt"])


# ---- COMPARISONS

def pair(errors, steps=(1.0, -1.2, 0.8, -0.9)):
    """Holds of a model and of transistors with the same steps; the model's held value is off by errors (V)."""
    theirs, ours, previous, start = [], [], 0.0, 0.0
    for error, step in zip(errors, steps):
        target = previous + step
        theirs.append(ladder_hold(start, previous, target))
        ours.append(ladder_hold(start, previous, target + error, plain=6e6))
        previous, start = target, start + 1e-6
    return ours, theirs


def test_random_held_keeps_the_worst_sign():
    ours, theirs = pair([0.1e-3, -0.3e-3, 0.2e-3, 0.0])
    assert model.random_figures(ours, theirs, 0.0, 60e-9)["held_dev_mv"] == pytest.approx(-0.3, abs=1e-6)
    ours, theirs = pair([-0.1e-3, 0.3e-3, -0.2e-3, 0.0])
    assert model.random_figures(ours, theirs, 0.0, 60e-9)["held_dev_mv"] == pytest.approx(0.3, abs=1e-6)


def test_random_slew_signed_against_the_step():
    # The model's slower plain slew leaves it further from its target 60 ns in, a positive figure.
    ours, theirs = pair([0.0] * 4)
    figures = model.random_figures(ours, theirs, 0.0, 60e-9)
    assert figures["slewing_holds"] == 4 and figures["random_holds"] == 4
    assert figures["slew_dev_pct"] > 1.0
    figures = model.random_figures(theirs, ours, 0.0, 60e-9)
    assert figures["slew_dev_pct"] < -1.0


def test_random_needs_paired_holds():
    ours, theirs = pair([0.0] * 4)
    with pytest.raises(MeasureError):
        model.random_figures(ours[:3], theirs, 0.0, 60e-9)


def small(tau_rise, tau_fall):
    found, previous = [], 0.1
    for index, target in enumerate((-0.1, 0.1)):
        found.append(ladder_hold(index * 1e-6, previous, target, tau=tau_fall if target < 0 else tau_rise))
        previous = target
    return found


def test_small_steps_keep_the_worse_sign():
    reference = small(13e-9, 13e-9)
    assert model.small_step_figures(small(13e-9, 16e-9), reference, 0.0)["t_dev_pct"] > 10
    assert model.small_step_figures(small(13e-9, 10e-9), reference, 0.0)["t_dev_pct"] < -10
    figures = model.small_step_figures(small(14e-9, 10e-9), reference, 0.0)
    assert figures["t_dev_pct"] < 0 and figures["model_t_rise_ns"] > figures["transistor_t_rise_ns"]


def test_small_steps_refuse_a_hold_in_start_up():
    reference = small(13e-9, 13e-9)
    reference[1].common = 0.03
    with pytest.raises(MeasureError):
        model.small_step_figures(small(13e-9, 13e-9), reference, 0.0)
    reference[1].common = -0.015
    assert model.small_step_figures(small(13e-9, 13e-9), reference, 0.0)["t_dev_pct"] == pytest.approx(0.0, abs=1e-6)


def test_random_refuses_a_hold_in_start_up():
    ours, theirs = pair([0.0] * 4)
    theirs[2].common = -0.025
    with pytest.raises(MeasureError):
        model.random_figures(ours, theirs, 0.0, 60e-9)


def test_small_steps_need_both_directions():
    with pytest.raises(MeasureError):
        model.small_step_figures(small(13e-9, 13e-9)[:1], small(13e-9, 13e-9), 0.0)


def test_input_levels(tmp_path):
    time = np.linspace(0, 3.1e-6, 311)
    level = np.where(time < 0.75e-6, 0.1, np.where(time < 1.75e-6, -0.3, 0.5))
    path = tmp_path / "unseen.txt"
    np.savetxt(path, np.column_stack([time, 1.5 + level / 2, 1.5 - level / 2]), header="time v(inps) v(inns)",
               comments="")
    assert model.input_levels(Transient(str(path)), 1e-6) == pytest.approx([0.1, -0.3, 0.5], abs=1e-9)


# ---- LOOP DECK

def test_loop_deck_ties_rdy_once():
    # benches/loop.inc ties the flip-flops; a second tie would repeat the element names
    text = model.loop_deck("fast", "header.spice", "cells.spice")
    with open(os.path.join(HERE, "..", "benches", "loop.inc")) as handle:
        included = handle.read()
    assert ".include benches/loop.inc" in text
    assert included.count("Bready_first xclk.xfirst.c 0") == 1
    assert "Bready" not in text
    assert text.endswith(".endc\n.end\n")


def test_loop_deck_refuses_a_bench_without_its_end(monkeypatch):
    monkeypatch.setattr(model, "spice_deck", lambda *arguments: "title\n.control\ntran 1n 1u\n.endc\n")
    with pytest.raises(MeasureError):
        model.loop_deck("fast", "header.spice", "cells.spice")


# ---- SNDR SWEEP

def test_sndr_sweep_with_the_default_parameters(tmp_path):
    import sndr_sweep

    # 150 uV rms of noise against a 1 V and a 0.1 V peak
    # a folder given relative to the project, as make sndr-sweep gives it
    folder = os.path.relpath(tmp_path)
    results = dict(sndr_sweep.sweep(os.path.join(HERE, "..", "model", "laosha_params.svh"), folder,
                                    (1.0, 0.1), 512, 59))
    assert results[1.0] == pytest.approx(20 * math.log10(0.7071 / 150e-6), abs=1.5)
    assert results[1.0] - results[0.1] == pytest.approx(20.0, abs=2.0)


def test_sndr_sweep_needs_its_parameters(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(MEAS, "sndr_sweep.py"), str(tmp_path / "none.svh"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr
