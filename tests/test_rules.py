import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
RULES = os.path.join(HERE, "..", "layout", "rules.py")


def layout_python():
    # The klayout module lives in the EDA Python, not in the one that runs pytest.
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return python


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    subprocess.run([layout_python(), os.path.join(HERE, "make_gds_cases.py"), str(folder)], check=True)
    return folder


def measure(folder, name):
    result = subprocess.run([layout_python(), RULES, os.path.join(folder, name)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if value:
            try:
                figures[key] = float(value)
            except ValueError:
                figures[key] = value
    return result, figures


def test_lu_b_met(cases):
    result, figures = measure(cases, "lu_b_met.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lu_b_distance_um"] == pytest.approx(12.0, abs=0.02)
    assert figures["lu_b_margin_um"] == pytest.approx(8.0, abs=0.02)


def test_lu_b_broken(cases):
    result, figures = measure(cases, "lu_b_broken.gds")
    assert result.returncode == 1
    assert figures["lu_b_distance_um"] == pytest.approx(30.0, abs=0.02)
    assert "LU.b" in result.stdout


@pytest.mark.parametrize("name, figure, space, rule", [
    ("metal1_met.gds", "metal1", 0.25, 0.22),
    ("metal3_met.gds", "metal3", 0.26, 0.24),
    ("metal2_10um_met.gds", "metal2_10um", 0.65, 0.6),
    ("topmetal2_met.gds", "topmetal2", 5.5, 5.0),
])
def test_wide_space_met(cases, name, figure, space, rule):
    result, figures = measure(cases, name)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures[f"{figure}_wide_space_um"] == pytest.approx(space, abs=0.002)
    assert figures[f"{figure}_wide_margin_um"] == pytest.approx(space - rule, abs=0.002)


@pytest.mark.parametrize("name, figure, space", [
    ("metal1_broken.gds", "metal1", 0.2),
    ("metal3_broken.gds", "metal3", 0.23),
    ("metal2_10um_broken.gds", "metal2_10um", 0.5),
    ("topmetal2_broken.gds", "topmetal2", 4.5),
])
def test_wide_space_broken(cases, name, figure, space):
    result, figures = measure(cases, name)
    assert result.returncode == 1
    assert figures[f"{figure}_wide_space_um"] == pytest.approx(space, abs=0.002)
    assert figure in result.stdout.splitlines()[-1]


def test_short_run_is_not_judged(cases):
    # 0.2 um beside the wide line, but over 0.8 um only
    result, figures = measure(cases, "metal1_short_run.gds")
    assert result.returncode == 0, result.stdout
    assert figures["metal1_wide_shapes"] == 1
    assert str(figures["metal1_wide_space_um"]).startswith("none")


def test_wide_rule_of_metal2_not_met_by_narrow_line(cases):
    # the 12 um square is wide for both Metal2 rules; 0.5 um meets the 0.24 um one
    result, figures = measure(cases, "metal2_10um_broken.gds")
    assert figures["metal2_wide_margin_um"] == pytest.approx(0.26, abs=0.002)


@pytest.mark.parametrize("name", ["missing.gds", "garbled.gds"])
def test_rejects_bad_file(cases, name):
    result, _ = measure(cases, name)
    assert result.returncode == 2
    assert "error:" in result.stderr
    assert result.stdout == ""
