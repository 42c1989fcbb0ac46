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
    assert fit["tau_ns"] == pytest.approx(18.0, rel=0.02)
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
    assert figures["err_rise_mv"] > 100 * figures["err_fall_mv"]


def test_settling_worst_fall_comes_first():
    # falling holds with poles of 30 ns and then 24 ns, rising ones of 18 ns
    figures = model.settling(holds("model_fall_slower.txt"), 380e-9, 60e-9)
    assert figures["t_settle_fall_ns"] > figures["t_settle_rise_ns"] + 40
    assert figures["err_fall_mv"] > 100 * figures["err_rise_mv"]


def test_settling_orders_agree():
    rise = model.settling(holds("model_rise_slower.txt"), 380e-9, 60e-9)
    fall = model.settling(holds("model_fall_slower.txt"), 380e-9, 60e-9)
    assert rise["t_settle_rise_ns"] == pytest.approx(fall["t_settle_fall_ns"], rel=1e-3)
    assert rise["err_rise_mv"] == pytest.approx(fall["err_fall_mv"], rel=1e-3)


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


def test_parameter_file(tmp_path):
    fit = {"a0": 8000.0, "beta": 0.99, "tau_ns": 19.0, "sr_plain_v_us": 7.0, "sr_boost_v_us": 21.0,
           "err_th_v": 0.0, "t_on_ns": 37.0, "t_off_ns": 7.0, "share": 0.7, "noise_uv": 130.0}
    path = tmp_path / "laosha_params.svh"
    model.parameter_file(path, {"fast": fit, "slow": dict(fit, tau_ns=100.0)}, 3)
    text = path.read_text()
    assert ".TAU_NS_FAST(19)" in text and ".TAU_NS_SLOW(100)" in text and ".SEED(3)" in text
    assert text.count("(") == 2 * len(fit) + 1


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
