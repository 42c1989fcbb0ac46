import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
MEAS = os.path.join(HERE, "..", "meas")


def case(name):
    return os.path.join(CASES, name)


def plot(script, *arguments):
    return subprocess.run([sys.executable, os.path.join(MEAS, script), *arguments],
                          capture_output=True, text=True)


def numbers(line):
    return [float(text) for text in re.findall(r"[-+]?\d+\.\d+", line)]


def assert_refused(result, image):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error:"), result.stderr
    assert not image.exists()


# ---- SETTLING

def test_settle_plot_reads_each_corner(tmp_path):
    image = tmp_path / "settle.png"
    result = plot("plot_settle.py", str(image), "rise=" + case("settle_rise_worse.txt"),
                  "fall=" + case("settle_fall_worse.txt"), "--start", "6e-6")
    assert result.returncode == 0, result.stderr
    assert image.stat().st_size > 0
    # the rising holds of test_meas.py: 360.6 ns and 247.5 ns, 0.8 mV and 0.2 mV at 380 ns
    rise, fall = result.stdout.splitlines()
    assert numbers(rise) == pytest.approx([360.6, 0.8], rel=0.01)
    assert numbers(fall) == pytest.approx([247.5, 0.2], rel=0.01)


@pytest.mark.parametrize("name", ["missing.txt", "settle_garbled.txt", "settle_truncated.txt"])
def test_settle_plot_refuses_bad_table(tmp_path, name):
    image = tmp_path / "settle.png"
    result = plot("plot_settle.py", str(image), "tt=" + case("settle_rise_worse.txt"), "ss_cold=" + case(name),
                  "--start", "6e-6")
    assert_refused(result, image)


def test_settle_plot_refuses_pair_without_corner(tmp_path):
    image = tmp_path / "settle.png"
    assert_refused(plot("plot_settle.py", str(image), case("settle_rise_worse.txt")), image)


# ---- LOOP

def test_loop_plot_reads_each_corner(tmp_path):
    image = tmp_path / "loop.png"
    result = plot("plot_loop.py", str(image), "a=" + CASES, "--prefix", "loop_a")
    assert result.returncode == 0, result.stderr
    assert image.stat().st_size > 0
    assert "crossover" in result.stdout


@pytest.mark.parametrize("prefix", ["loop_missing", "loop_garbled"])
def test_loop_plot_refuses_bad_table(tmp_path, prefix):
    image = tmp_path / "loop.png"
    assert_refused(plot("plot_loop.py", str(image), "a=" + CASES, "--prefix", prefix), image)


# ---- COMMON MODE

def test_cm_plot_reads_holds(tmp_path):
    image = tmp_path / "cm.png"
    result = plot("plot_cm.py", case("cm_static.txt"), str(image), "--enable", "2e-6", "--change", "20e-6")
    assert result.returncode == 0, result.stderr
    assert image.stat().st_size > 0
    # hold 1 after enable is -3 mV - 300 mV, as in test_meas.py
    assert result.stdout.startswith("after enable: -303.00, -243.00,")


@pytest.mark.parametrize("name", ["missing.txt", "cm_garbled.txt", "cm_truncated.txt"])
def test_cm_plot_refuses_bad_table(tmp_path, name):
    image = tmp_path / "cm.png"
    result = plot("plot_cm.py", case(name), str(image), "--enable", "2e-6", "--change", "20e-6")
    assert_refused(result, image)
