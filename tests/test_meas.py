import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
MEAS = os.path.join(HERE, "..", "meas")
sys.path.insert(0, MEAS)

import cm  # noqa: E402
import loop  # noqa: E402
import offset  # noqa: E402
import sar_view  # noqa: E402
import settle  # noqa: E402
import tone  # noqa: E402
from wave import MeasureError, Sweep, Transient  # noqa: E402

FOLDS = ("v(foldp)", "v(foldn)")


def case(name):
    return os.path.join(CASES, name)


def run(script, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=CASES)
    return subprocess.run([sys.executable, os.path.join(MEAS, script), *arguments],
                          capture_output=True, text=True, env=environment)


def parse(output):
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


# ---- SETTLING

def settle_figures(name):
    return settle.measure(Transient(case(name)), 380e-9, 6e-6, 3.3, folds=FOLDS)


def test_settle_rise_worse():
    figures = settle_figures("settle_rise_worse.txt")
    assert figures["err_rise_mv"] == pytest.approx(0.8, rel=0.02)
    assert figures["err_fall_mv"] == pytest.approx(0.3, rel=0.02)
    assert figures["err_mv"] == figures["err_rise_mv"]
    assert figures["overshoot_mv"] == pytest.approx(10.0, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(40.5, rel=0.005)
    assert figures["boost_turnons"] == 1
    # 100 ns ramp, then 20 mV and 8 mV peaks decaying with 87 ns and 85.3 ns
    assert figures["t_settle_rise_ns"] == pytest.approx(360.6, abs=1.5)
    assert figures["t_settle_fall_ns"] == pytest.approx(277.3, abs=1.5)
    assert figures["t_settle_ns"] == figures["t_settle_rise_ns"]


def test_settle_fall_worse():
    figures = settle_figures("settle_fall_worse.txt")
    assert figures["err_fall_mv"] == pytest.approx(0.6, rel=0.02)
    assert figures["err_rise_mv"] == pytest.approx(0.2, rel=0.02)
    assert figures["err_mv"] == figures["err_fall_mv"]
    assert figures["overshoot_mv"] == pytest.approx(7.0, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(20.5, rel=0.005)
    assert figures["boost_turnons"] == 2
    assert figures["t_settle_rise_ns"] == pytest.approx(247.5, abs=1.5)
    assert figures["t_settle_fall_ns"] == pytest.approx(334.6, abs=1.5)
    assert figures["t_settle_ns"] == figures["t_settle_fall_ns"]


def test_settle_time_of_known_decay():
    time = np.linspace(0, 100e-9, 1001)
    error = -5e-3 * np.exp(-time / 20e-9)
    # 5 mV to 1 mV takes 20 ns times ln 5, whatever the sign
    assert settle.settle_time(time, error, 1e-3) == pytest.approx(20e-9 * np.log(5), abs=0.2e-9)
    assert settle.settle_time(time, -error, 1e-3) == pytest.approx(20e-9 * np.log(5), abs=0.2e-9)
    assert settle.settle_time(time, error / 10, 1e-3) == 0
    assert settle.settle_time(time, 2e-3 + 0 * time, 1e-3) == pytest.approx(100e-9)


def test_settle_skips_holds_off_common_mode():
    figures = settle.measure(Transient(case("settle_cm_late.txt")), 380e-9, 2e-6, 3.3)
    assert figures["holds_skipped"] == 1
    assert figures["cm_held_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["err_rise_mv"] == pytest.approx(0.8, rel=0.02)
    with pytest.raises(MeasureError):
        settle.measure(Transient(case("settle_cm_off.txt")), 380e-9, 2e-6, 3.3)
    wider = settle.measure(Transient(case("settle_cm_late.txt")), 380e-9, 2e-6, 3.3, cm_limit=50e-3)
    assert wider["holds_skipped"] == 0
    assert wider["cm_held_mv"] == pytest.approx(40.0, rel=1e-3)


def test_settle_window_moves_error():
    early = settle.measure(Transient(case("settle_rise_worse.txt")), 300e-9, 6e-6, 3.3)
    # 80 ns earlier on an 87 ns decay is 2.5 times the error
    assert early["err_rise_mv"] == pytest.approx(0.8 * np.exp(80 / 87.0), rel=0.03)


def test_settle_ringing_is_read_over_the_window():
    plain = settle_figures("settle_rise_worse.txt")
    ringing = settle_figures("settle_ringing.txt")
    # zero at 380 ns, so one instant would read the plain 0.8 mV
    assert ringing["err_rise_mv"] > 5.0
    assert ringing["err_fall_mv"] > 5.0
    assert ringing["t_settle_ns"] > 900
    assert plain["t_settle_ns"] < 400


def test_settle_script_prints_figures():
    result = run("settle.py", "--file", "settle_rise_worse.txt", "--window", "380e-9", "--start", "6e-6")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["err_mv"] == pytest.approx(0.8, rel=0.02)


@pytest.mark.parametrize("name", ["settle_truncated.txt", "settle_garbled.txt", "settle_no_current.txt", "missing.txt"])
def test_settle_rejects_bad_file(name):
    result = run("settle.py", "--file", name, "--window", "380e-9", "--start", "6e-6")
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert result.stdout == ""


def test_settle_needs_both_directions():
    with pytest.raises(MeasureError):
        settle.measure(Transient(case("settle_rise_worse.txt")), 380e-9, 8e-6, 3.3)


def test_settle_window_longer_than_hold():
    with pytest.raises(MeasureError):
        settle.measure(Transient(case("settle_rise_worse.txt")), 1.5e-6, 6e-6, 3.3)


def test_settle_small_steps_with_least_step():
    wave = Transient(case("settle_small_step.txt"))
    with pytest.raises(MeasureError):
        settle.measure(wave, 380e-9, 2e-6, 3.3, folds=FOLDS)
    figures = settle.measure(wave, 380e-9, 2e-6, 3.3, folds=FOLDS, least_step=0.1)
    assert figures["err_rise_mv"] == pytest.approx(0.4, rel=0.02)
    assert figures["err_fall_mv"] == pytest.approx(0.2, rel=0.02)
    assert figures["overshoot_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["boost_turnons"] == 0
    # 6 mV and 3 mV peaks after the 100 ns ramp, both decaying with 103.4 ns
    assert figures["t_settle_rise_ns"] == pytest.approx(285.3, abs=1.5)
    assert figures["t_settle_fall_ns"] == pytest.approx(213.6, abs=1.5)
    with pytest.raises(MeasureError):
        settle.measure(wave, 380e-9, 2e-6, 3.3, least_step=0.25)


def test_settle_script_least_step():
    arguments = ("--file", "settle_small_step.txt", "--window", "380e-9", "--start", "2e-6")
    result = run("settle.py", *arguments, "--least-step", "0.1")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["err_mv"] == pytest.approx(0.4, rel=0.02)
    default = run("settle.py", *arguments)
    assert default.returncode != 0
    assert "1.5 V" in default.stderr


# ---- TONE

def test_tone_known_distortion_and_gain():
    figures = tone.measure(Transient(case("tone.txt")), 1e-6, 64, 29, 3.3)
    assert figures["thd_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["gain_err_pct"] == pytest.approx(-0.1, abs=0.005)


def test_tone_refuses_common_mode_off():
    # the synthetic tone holds its CM exactly at vcm, so any limit below zero refuses it
    figures = tone.measure(Transient(case("tone.txt")), 1e-6, 64, 29, 3.3)
    assert figures["cm_held_mv"] == pytest.approx(0.0, abs=1e-4)
    with pytest.raises(MeasureError):
        tone.records(Transient(case("tone.txt")), 1e-6, 64, 3.3, cm_limit=-1e-3)


def test_tone_refuses_common_mode_off_in_hold():
    # 25 mV in every hold, at vcm while sampling
    with pytest.raises(MeasureError):
        tone.measure(Transient(case("tone_cm_in_hold.txt")), 1e-6, 64, 29, 3.3)
    figures = tone.records(Transient(case("tone_cm_in_hold.txt")), 1e-6, 64, 3.3, cm_limit=30e-3)
    assert figures[2] == pytest.approx(25e-3, rel=1e-3)


def test_tone_refuses_cycles_sharing_a_factor():
    angle = 2 * np.pi * 28 * np.arange(64) / 64
    with pytest.raises(MeasureError):
        tone.spectrum_figures(np.sin(angle), np.sin(angle), 28)
    angle = 2 * np.pi * 27 * np.arange(64) / 64
    assert tone.spectrum_figures(np.sin(angle), np.sin(angle), 27)["gain_err_pct"] == pytest.approx(0, abs=1e-9)


def test_tone_spectrum_orders():
    angle = 2 * np.pi * 29 * np.arange(64) / 64
    source = np.sin(angle)
    second = 0.9 * np.sin(angle) + 0.009 * np.cos(2 * angle)
    figures = tone.spectrum_figures(second, source, 29)
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["gain_err_pct"] == pytest.approx(-10.0, abs=1e-6)
    louder = tone.spectrum_figures(source * 1.02, source, 29)
    assert louder["gain_err_pct"] == pytest.approx(2.0, abs=1e-6)


def test_tone_rejects_short_record():
    result = run("tone.py", "--file", "tone_short.txt", "--start", "1e-6")
    assert result.returncode != 0
    assert "holds" in result.stderr


# ---- COMMON MODE

def test_cm_enable_worse():
    figures = cm.measure(Transient(case("cm_enable_worse.txt")), 2e-6, 20e-6, 3.3)
    # from the 12th hold on: 80 mV x 0.8^11 and 20 mV x 0.8^11
    assert figures["enable_mv"] == pytest.approx(80 * 0.8 ** 11, rel=0.001)
    assert figures["change_mv"] == pytest.approx(20 * 0.8 ** 11, rel=0.001)
    assert figures["peak_mv"] == pytest.approx(30 - 20 * 0.8 ** 17, rel=0.001)


def test_cm_change_worse():
    figures = cm.measure(Transient(case("cm_change_worse.txt")), 2e-6, 20e-6, 3.3)
    assert figures["enable_mv"] == pytest.approx(20 * 0.8 ** 11, rel=0.001)
    assert figures["change_mv"] == pytest.approx(60 * 0.8 ** 11, rel=0.001)
    assert figures["peak_mv"] == pytest.approx(30 + 60 * 0.8 ** 11, rel=0.001)


def test_cm_counts_from_the_twelfth_hold():
    wave = Transient(case("cm_enable_worse.txt"))
    eleventh = cm.measure(wave, 2e-6, 20e-6, 3.3, first=11)
    assert eleventh["enable_mv"] == pytest.approx(80 * 0.8 ** 10, rel=0.001)


def test_cm_rejects_events_out_of_order():
    with pytest.raises(MeasureError):
        cm.measure(Transient(case("cm_enable_worse.txt")), 20e-6, 2e-6, 3.3)


def test_cm_holds_listed_with_sign():
    figures = cm.measure(Transient(case("cm_static.txt")), 2e-6, 20e-6, 3.3)
    # hold n after enable: -3 mV - 300 mV x 0.8^(n-1), with 60 mV more on hold 16
    assert figures["cm_hold1_mv"] == pytest.approx(-303.0, rel=0.001)
    assert figures["cm_hold2_mv"] == pytest.approx(-243.0, rel=0.001)
    assert figures["cm_hold12_mv"] == pytest.approx(-3 - 300 * 0.8 ** 11, rel=0.001)
    assert "cm_hold13_mv" not in figures
    assert figures["static_mv"] == pytest.approx(-3.0, rel=0.001)
    # the decay crosses zero after the change, so the static hold is the worst
    assert figures["change_mv"] == pytest.approx(3.0, rel=0.001)


def test_cm_settled_counts_from_the_last_excursion():
    figures = cm.measure(Transient(case("cm_static.txt")), 2e-6, 20e-6, 3.3)
    # holds 14 and 15 are within 20 mV, the bump puts hold 16 out again
    assert figures["held_by_periods"] == 17
    assert figures["enable_mv"] == pytest.approx(-3 - 300 * 0.8 ** 15 + 60, rel=0.001)
    # after the change: -3 mV + 50 mV x 0.8^(n-1) is 22.6 mV at hold 4 and 17.5 mV at hold 5
    assert figures["change_by_periods"] == 5


def test_cm_settled_without_excursion():
    figures = cm.measure(Transient(case("cm_enable_worse.txt")), 2e-6, 20e-6, 3.3)
    # 80 mV x 0.8^(n-1) is 21.0 mV at hold 7 and 16.8 mV at hold 8
    assert figures["held_by_periods"] == 8
    assert figures["static_mv"] == pytest.approx(0.0, abs=1e-6)
    # -60 mV x 0.8^(n-1) is 24.6 mV at hold 5 and 19.7 mV at hold 6
    assert cm.measure(Transient(case("cm_change_worse.txt")), 2e-6, 20e-6, 3.3)["change_by_periods"] == 6


def test_cm_settled_needs_a_last_hold_within():
    assert cm.settled_by(np.array([0.03, 0.01, 0.025]), 0.02) is None
    assert cm.settled_by(np.array([0.03, 0.025, 0.01]), 0.02) == 3
    assert cm.settled_by(np.array([-0.03, 0.01, -0.015]), 0.02) == 2


def test_cm_script_prints_figures():
    result = run("cm.py", "--file", "cm_static.txt", "--enable", "2e-6", "--change", "20e-6")
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["static_mv"] == pytest.approx(-3.0, rel=0.001)
    assert figures["held_by_periods"] == 17


@pytest.mark.parametrize("name", ["cm_truncated.txt", "cm_short.txt", "cm_garbled.txt", "missing.txt"])
def test_cm_rejects_bad_file(name):
    result = run("cm.py", "--file", name, "--enable", "2e-6", "--change", "20e-6")
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert result.stdout == ""


# ---- LOOP

def loop_figures(prefix):
    sweeps = [Sweep(case(f"{prefix}_{name}.txt")) for name in ("dm_v", "dm_i", "cm_v", "cm_i")]
    return loop.measure(*sweeps)


def two_pole_margin(gain, first, second):
    frequency = np.logspace(3, 9, 600001)
    s = 2j * np.pi * frequency
    response = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    index = np.argmin(np.abs(np.abs(response) - 1))
    return 180 + np.degrees(np.angle(response[index])), frequency[index]


def test_loop_a():
    figures = loop_figures("loop_a")
    pm, crossing = two_pole_margin(3000, 1e3, 20e6)
    cm_pm, cm_crossing = two_pole_margin(300, 1e4, 5e6)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3000), abs=0.01)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["cm_pm_deg"] == pytest.approx(cm_pm, abs=0.2)
    assert figures["cm_ugf_mhz"] == pytest.approx(cm_crossing / 1e6, rel=0.01)


def test_loop_b():
    figures = loop_figures("loop_b")
    pm, _ = two_pole_margin(10000, 1e3, 5e6)
    cm_pm, _ = two_pole_margin(3000, 1e3, 50e6)
    assert figures["gain_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert figures["cm_pm_deg"] == pytest.approx(cm_pm, abs=0.2)
    assert figures["pm_deg"] < 45 < figures["cm_pm_deg"]


def test_middlebrook_recovers_loading():
    # an amplifier -A driving Cs back to an input of capacitance Cin: T = A Cs / (Cs + Cin)
    gain, cs, cin = 1000.0, 1.0, 0.25
    forward = np.array([1.0 + 0j])
    back = -gain * forward
    injected = np.array([cs * (1 + gain) / (cs * (1 + gain) + cin)])
    value = loop.middlebrook(forward, back, injected)
    assert value[0].real == pytest.approx(gain * cs / (cs + cin), rel=1e-3)


def test_loop_rejects_missing_sweep():
    result = run("loop.py", "--prefix", "loop_missing")
    assert result.returncode != 0
    assert "no such file" in result.stderr


# ---- OFFSET

def test_offset_reads_last_hold():
    figures = offset.measure(Transient(case("settle_rise_worse.txt")), 6e-6, 3.3)
    # the last hold ends at +1 V differential
    assert figures["vos_mv"] == pytest.approx(1000.0, abs=0.01)
    earlier = offset.measure(Transient(case("settle_fall_worse.txt")), 2e-6, 3.3)
    assert earlier["vos_mv"] == pytest.approx(1000.0, abs=0.01)


def test_offset_refuses_common_mode_off():
    with pytest.raises(MeasureError):
        offset.measure(Transient(case("settle_cm_off.txt")), 2e-6, 3.3)
    figures = offset.measure(Transient(case("settle_cm_off.txt")), 2e-6, 3.3, cm_limit=50e-3)
    assert figures["cm_held_mv"] == pytest.approx(40.0, rel=1e-3)


# ---- STEP SWEEP PLOT

def step_sweep_folder(root, post):
    for bench in ("steps_fast", "steps_slow"):
        for step in ("0.1", "2.0"):
            folder = root / "spec" / bench / f"ss_cold_vstep_{step}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(post)
    return root


GOOD_POST = "err_mv = 0.0126\nt_settle_ns = 205\novershoot_mv = 75.6\nboost_turnons = 1\n"


def test_plot_steps_draws_good_sweep(tmp_path):
    folder = step_sweep_folder(tmp_path / "run", GOOD_POST)
    image = tmp_path / "steps.png"
    result = subprocess.run([sys.executable, os.path.join(MEAS, "plot_steps.py"), str(folder), str(image)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert image.stat().st_size > 0
    assert result.stdout.count("| ss_cold |") == 4


@pytest.mark.parametrize("post", [None, GOOD_POST.replace("205", "2x5"), GOOD_POST[:40]])
def test_plot_steps_rejects_missing_or_garbled_sweep(tmp_path, post):
    folder = tmp_path / "run" if post is None else step_sweep_folder(tmp_path / "run", post)
    image = tmp_path / "steps.png"
    result = subprocess.run([sys.executable, os.path.join(MEAS, "plot_steps.py"), str(folder), str(image)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert not image.exists()


# ---- SAR view ----------------------------------------------------------------

def sar_view_figures(name, delay=20e-9):
    return sar_view.measure(Transient(case(name)), 0.9e-6, 18, delay, 3.3)


def test_sar_view_known_lines():
    figures = sar_view_figures("sar_view.txt")
    assert figures["sha_gain_err_pct"] == pytest.approx(1.15, abs=1e-3)
    assert figures["sha_residual_mv"] == pytest.approx(1.24, abs=1e-3)
    assert figures["ideal_gain_err_pct"] == pytest.approx(0.75, abs=1e-3)
    assert figures["ideal_residual_mv"] == pytest.approx(0.31, abs=1e-3)
    assert figures["share_gain_err_pct"] == pytest.approx(0.40, abs=1e-3)
    assert figures["share_residual_mv"] == pytest.approx(0.93, abs=1e-3)


def test_sar_view_share_keeps_its_sign():
    figures = sar_view_figures("sar_view_ideal_worse.txt")
    assert figures["sha_gain_err_pct"] == pytest.approx(-0.15, abs=1e-3)
    assert figures["ideal_gain_err_pct"] == pytest.approx(0.75, abs=1e-3)
    assert figures["share_gain_err_pct"] == pytest.approx(-0.90, abs=1e-3)
    # patterns of opposite sign add in the difference
    assert figures["share_residual_mv"] == pytest.approx(0.43, abs=1e-3)


def test_sar_view_reads_after_the_switch_opens():
    # at p2e falling the loads are still halfway from the last value
    early = sar_view_figures("sar_view.txt", delay=0.0)
    assert abs(early["sha_gain_err_pct"]) > 10


def test_sar_view_needs_every_sample():
    with pytest.raises(MeasureError):
        sar_view.measure(Transient(case("sar_view.txt")), 0.9e-6, 19, 20e-9, 3.3)


def test_sar_view_script_prints_figures():
    result = run("sar_view.py", "--file", "sar_view.txt", "--start", "0.9e-6", "--samples", "18", "--delay", "20e-9")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["share_residual_mv"] == pytest.approx(0.93, abs=1e-3)


@pytest.mark.parametrize("name", ["sar_view_truncated.txt", "sar_view_short.txt", "sar_view_garbled.txt",
                                  "missing.txt"])
def test_sar_view_rejects_bad_file(name):
    result = run("sar_view.py", "--file", name, "--start", "0.9e-6", "--samples", "18", "--delay", "20e-9")
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert result.stdout == ""
