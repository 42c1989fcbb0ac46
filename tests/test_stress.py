import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
MEAS = os.path.join(ROOT, "meas")
sys.path.insert(0, MEAS)

import stress  # noqa: E402
from wave import MeasureError, Transient  # noqa: E402

BLOCKS = ["benches/dut.sp", "blocks/sha.sp", "blocks/ota_core.sp", "blocks/ota.sp", "blocks/cmfb.sp",
          "blocks/bias.sp", "blocks/bootsw.sp", "blocks/clkgen.sp"]


def case(name):
    return os.path.join(CASES, name)


def run(*arguments, deck="stress_deck.sp", table="stress_known.txt", netlist=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": CASES, "SIGNOFF_VDD": "3.3"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = case(netlist)
    command = [sys.executable, os.path.join(MEAS, "stress.py"), "--deck", deck, "--file", table, "--stop", "10e-6", *arguments]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)


def parse(output):
    """{name: (value, rest of the line)} of the 'name = value' lines."""
    figures = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            number, *rest = value.split()
            figures[name] = (float(number), rest)
    return figures


def measure(deck="stress_deck.sp", table="stress_known.txt", apart="bootsw"):
    devices, _ = stress.flatten(stress.read_netlist([case(deck)], deck=True), "xdut")
    return stress.measure(Transient(case(table)), devices, 3.3, apart=apart, stop=10e-6)


# ---- NETLIST

def test_devices_and_nodes():
    devices, instances = stress.flatten(stress.read_netlist([case("stress_deck.sp")], deck=True), "xdut")
    found = {device.name: device for device in devices}
    assert sorted(found) == ["xdut.xinv.xn", "xdut.xinv.xp", "xdut.xj", "xdut.xn1", "xdut.xp1",
                             "xdut.xsw.xcharge", "xdut.xsw.xswitch"]
    assert found["xdut.xn1"].nodes == ("xdut.n1d", "xdut.n1g", "xdut.n1s", "0")
    assert found["xdut.xp1"].nodes == ("xdut.p1d", "xdut.p1g", "vdd", "vdd")
    assert found["xdut.xinv.xn"].nodes == ("xdut.iy", "xdut.ia", "0", "0")
    assert found["xdut.xsw.xswitch"].nodes == ("in", "xdut.xsw.gate", "out", "0")
    assert found["xdut.xsw.xcharge"].nodes == ("vdd", "xdut.xsw.gate", "xdut.xsw.top", "xdut.xsw.top")
    assert found["xdut.xsw.xcharge"].parents == ("top", "bootsw")
    assert instances == {"xdut": "top", "xdut.xinv": "inv", "xdut.xsw": "bootsw"}


def test_saved_names_cover_the_flat_extraction():
    devices, instances = stress.flatten(stress.read_netlist([case("stress_deck.sp")], deck=True), "xdut")
    names = stress.saved_names(devices, instances, {"bootsw"})
    assert "xdut.xsw.gate" in names and "xdut.xsw_gate" not in names
    names = stress.saved_names(devices, {"xdut": "top", "xdut.xsw": "bootsw"}, {"top"})
    assert "xdut.xsw.gate" in names and "xdut.xsw_gate" in names and "xdut.n1d" in names
    assert "0" not in names and "hot" not in names


def test_saves_of_the_bench_are_current():
    with open(os.path.join(ROOT, "benches", "stress.inc")) as handle:
        committed = handle.read().splitlines()
    written = subprocess.run([sys.executable, "meas/stress.py", "--saves", *BLOCKS, "--flat", "ota_core"],
                             capture_output=True, text=True, cwd=ROOT, check=True).stdout.splitlines()
    assert committed[0].startswith("* Written by python3 meas/stress.py --saves")
    assert committed[1:] == written
    assert len(written) > 100


def test_sha_devices_and_bootstrapped_switches():
    devices, _ = stress.flatten(stress.read_netlist([os.path.join(ROOT, path) for path in BLOCKS]), "xdut")
    inside = [device for device in devices if "bootsw" in device.parents]
    assert len(inside) == 22
    assert {device.name.rsplit(".", 1)[0] for device in inside} == {"xdut.xhold.xswp", "xdut.xhold.xswn"}
    assert not any(device.name.startswith("xload") for device in devices)


# ---- KNOWN ANSWERS

def test_known_case():
    result = run()
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["vgs_max_v"][0] == pytest.approx(3.1, abs=1e-6)
    assert figures["vgs_max_v"][1][:2] == ["xdut.xp1", "gs"]
    assert float(figures["vgs_max_v"][1][2]) == pytest.approx(2.0, abs=1e-3)
    assert figures["vgd_max_v"][0] == pytest.approx(3.05, abs=1e-6)
    assert figures["vgd_max_v"][1][0] == "xdut.xn1"
    assert figures["vds_max_v"][0] == pytest.approx(3.0, abs=1e-6)
    assert figures["vds_max_v"][1][0] == "xdut.xinv.xn"
    assert figures["max_v"][0] == pytest.approx(3.1, abs=1e-6)
    assert figures["max_v"][1][0] == "xdut.xp1"
    assert figures["devices"][0] == 5

    assert figures["bootsw_vgs_max_v"][0] == pytest.approx(3.3, abs=1e-6)
    assert figures["bootsw_vgs_max_v"][1][0] == "xdut.xsw.xswitch"
    assert figures["bootsw_vgd_max_v"][0] == pytest.approx(3.5, abs=1e-6)
    assert figures["bootsw_vds_max_v"][0] == pytest.approx(1.6, abs=1e-6)
    assert figures["bootsw_vds_max_v"][1][0] == "xdut.xsw.xcharge"
    assert figures["bootsw_max_v"][0] == pytest.approx(3.5, abs=1e-6)
    assert figures["bootsw_devices"][0] == 2

    assert figures["margin_mv"][0] == pytest.approx(200, abs=1e-3)
    assert figures["bootsw_margin_mv"][0] == pytest.approx(-200, abs=1e-3)
    assert figures["margin_all_mv"][0] == pytest.approx(-200, abs=1e-3)
    assert figures["junction_max_v"][0] == pytest.approx(6.0, abs=1e-6)
    assert figures["junction_max_v"][1][0] == "xdut.xj"
    assert figures["junction_margin_mv"][0] == pytest.approx(600, abs=1e-3)


def test_flipped_case_reverses_every_choice():
    figures, margins, _ = measure(table="stress_flipped.txt")
    volts, device, kind, time = figures["vgs_max_v"]
    assert (volts, device.name, time) == (pytest.approx(3.15, abs=1e-6), "xdut.xp1", pytest.approx(7e-6, abs=1e-9))
    volts, device, kind, _ = figures["max_v"]
    assert (volts, device.name, kind) == (pytest.approx(3.2, abs=1e-6), "xdut.xn1", "gd")
    assert figures["bootsw_max_v"][0] == pytest.approx(3.1, abs=1e-6)
    assert margins["margin_mv"] == pytest.approx(100, abs=1e-3)
    assert margins["bootsw_margin_mv"] == pytest.approx(200, abs=1e-3)
    assert margins["margin_all_mv"] == pytest.approx(100, abs=1e-3)


def test_known_case_reads_the_same_in_reverse_order():
    forward, forward_margins, _ = measure()
    backward, backward_margins, _ = measure(deck="stress_deck_reversed.sp")
    for name, value in forward.items():
        if isinstance(value, tuple):
            assert backward[name][0] == value[0] and backward[name][1].name == value[1].name, name
    assert backward_margins == forward_margins


def test_primitive_mos_reads_as_its_subcircuit():
    subcircuit, _, _ = measure()
    primitive, _, _ = measure(deck="stress_deck_primitive.sp")
    assert primitive["vgd_max_v"][0] == subcircuit["vgd_max_v"][0] == pytest.approx(3.05, abs=1e-6)
    assert primitive["vgd_max_v"][1].name == "xdut.mn1"
    assert primitive["vgd_max_v"][1].nodes == ("xdut.n1d", "xdut.n1g", "xdut.n1s", "0")


def test_margin_follows_the_supply():
    result = run("--vdd", "3.6")
    figures = parse(result.stdout)
    assert figures["margin_mv"][0] == pytest.approx(500, abs=1e-3)
    assert figures["margin_all_mv"][0] == pytest.approx(100, abs=1e-3)


def test_one_group_when_nothing_is_apart():
    figures, margins, _ = measure(apart=None)
    assert figures["max_v"][0] == pytest.approx(3.5, abs=1e-6)
    assert figures["devices"] == 7
    assert "bootsw_max_v" not in figures
    assert margins["margin_mv"] == margins["margin_all_mv"] == pytest.approx(-200, abs=1e-3)


def test_netlist_given_twice_is_read_once():
    result = run(netlist="stress_cells.spice")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["max_v"][0] == pytest.approx(3.1, abs=1e-6)


# ---- REFUSED INPUTS

@pytest.mark.parametrize("arguments, words", [
    ({"table": "stress_absent.txt"}, "no such file"),
    ({"table": "stress_truncated.txt"}, "fields"),
    ({"table": "stress_garbled.txt"}, "not a number"),
    ({"table": "stress_short.txt"}, "before the end of the run"),
    ({"deck": "stress_absent.sp"}, "no such file"),
    ({"deck": "stress_deck_no_cells.sp"}, "stress_absent.spice: no such file"),
    ({"deck": "stress_deck_unsaved.sp"}, "xdut.xn2 s on xdut.spare"),
    ({"deck": "stress_deck_unsaved_bulk.sp"}, "xdut.xp2 b on xdut.well"),
    ({"deck": "stress_deck_unknown.sp"}, "amplifier"),
])
def test_refuses(arguments, words):
    result = run(**arguments)
    assert result.returncode != 0
    assert words in result.stderr
    assert " = " not in result.stdout


def test_refuses_an_absent_group():
    result = run("--apart", "nothing_by_this_name")
    assert result.returncode != 0
    assert "no MOS inside nothing_by_this_name" in result.stderr


def test_refuses_without_a_supply():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = CASES
    result = subprocess.run([sys.executable, os.path.join(MEAS, "stress.py"), "--deck", "stress_deck.sp",
                             "--file", "stress_known.txt"], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "supply" in result.stderr


def test_refuses_a_missing_top_instance():
    with pytest.raises(MeasureError, match="xabsent"):
        stress.flatten(stress.read_netlist([case("stress_deck.sp")], deck=True), "xabsent")
