import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, curves  # noqa: E402
from model.bench import BenchError, environment, wire_loads  # noqa: E402
from model.blocks import BlockError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# wrdata tables

def test_table_reads_every_second_column():
    gate, drain, current = blocks.table(str(CASES / "table_good.txt"), 3)
    assert gate == pytest.approx([0.0, 0.05, 0.1, 0.15, 0.2], abs=0)
    assert drain == pytest.approx([0.1] * 5, abs=0)
    assert current[-1] == pytest.approx(-4.1008312337e-07, abs=0)


@pytest.mark.parametrize("name, columns, message", [
    ("table_missing.txt", 3, "missing"),
    ("table_good.txt", 2, "expected 4 columns"),
    ("table_good.txt", 4, "expected 8 columns"),
    ("table_short.txt", 3, "expected 6 columns"),
    ("table_garbled.txt", 3, "unreadable"),
    ("table_truncated.txt", 3, "unreadable"),
    ("table_nan.txt", 3, "non-finite"),
    pytest.param("table_empty.txt", 3, "expected 6 columns",
                 marks=pytest.mark.filterwarnings("ignore:loadtxt")),
])
def test_table_refused(name, columns, message):
    with pytest.raises(BlockError, match=message):
        blocks.table(str(CASES / name), columns)


# capacitance lines of the logs

LOG = """
Circuit: model block bigfet

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

No. of Data Rows : 1
capacitance gate 0 7.53762E-12
capacitance gate 0.2 7.45494E-12
capacitance drain 5.4643E-12 2.20967E-12
Note: echo capacitance lines follow the sweep
"""


def test_capacitances():
    assert blocks.capacitances(LOG) == {
        "gate": [[0.0, 7.53762e-12], [0.2, 7.45494e-12]],
        "drain": [[5.4643e-12, 2.20967e-12]],
    }


@pytest.mark.parametrize("line", [
    "capacitance gate 0.4 7.9739?E-12",
    "capacitance gate 0.4 $&cgg",
    "capacitance drain nan 2.20967E-12",
    "capacitance supply 9.41296E-14 inf 1.3179E-16",
])
def test_capacitances_garbled(line):
    with pytest.raises(BlockError):
        blocks.capacitances(LOG + line + "\n")


@pytest.mark.parametrize("text", [
    pytest.param(LOG + "capacitance rdiode\n", id="name only"),
    pytest.param(LOG + "capacitance\n", id="bare word"),
    pytest.param("", id="empty log"),
])
def test_capacitances_short(text):
    with pytest.raises(BlockError):
        blocks.capacitances(text)


# a whole block folder, written as ngspice writes it

def block_data():
    """collect's view of the blocks; every value is distinct so a swapped column or sign shows."""
    bigfet_vgs = np.array([0.0, 0.05, 0.1, 0.15, 0.2, 0.25])
    driver_vsg = np.array([3.3, 3.2, 3.1, 3.0, 2.9])
    diode_v = np.array([0.0, 0.01, 0.02, 0.03, 0.04])
    gate_v = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    rdiode_v = np.array([-1.2, -1.19, -1.18, 0.0, 1.8])
    return {
        "bigfet_dc": {"vgs": bigfet_vgs, "vds": np.full(6, 0.1),
                      "id": np.array([2.57e-9, 7.64e-9, 2.99e-8, 1.13e-7, 4.10e-7, 1.42e-6])},
        "bigfet_gate_c": {"vg": np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.0]),
                          "c": np.array([7.53762, 7.45494, 7.97397, 9.44785, 10.4991, 10.8898]) * 1e-12},
        "bigfet_drain_c": {"cdd": 5.4643e-12, "cgd": 2.20967e-12},
        "driver_dc": {"vsg": driver_vsg, "vsd": np.array([3.3, 3.3, 3.2, 3.2, 3.1]),
                      "i": np.array([2.23e-2, 2.17e-2, 2.09e-2, 2.01e-2, 1.93e-2]),
                      "i_timer": driver_vsg / 2.03e6},
        "diode_dc": {"v": diode_v, "i": np.array([0.0, 6.0e-11, 1.37e-10, 2.4e-10, 3.9e-10])},
        "gate_dc": {"v": gate_v, "i": gate_v / 58.9e3},
        "timer_c": {"v": np.array([0.0, 0.2, 0.4, 0.6, 0.8]),
                    "c": np.array([1.38311, 1.27281, 1.19649, 1.13888, 1.09209]) * 1e-12},
        "supply_c": {"self": 9.41296e-14, "timer": 5.00633e-14, "gate": 1.3179e-16},
        "detector_gate_c": 7.81121e-13,
        "rdiode_dc": {"v": rdiode_v, "i": np.array([-0.369, -0.360, -0.351, 0.0, 4.0e-10])},
        "rdiode_c": 6.15823e-13,
    }


def write_table(path, *vectors):
    scale = vectors[0]
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")


def capacitance_line(name, *values):
    return " ".join(["capacitance", name] + [f"{value:.6G}" for value in values])


def write_folder(folder, data):
    """The files of the three decks. ngspice gives a source's current into its + terminal, so the
    drain and R_G currents and the current into VDD from the supply are written negated."""
    bigfet, driver = data["bigfet_dc"], data["driver_dc"]
    write_table(folder / "bigfet_dc.txt", bigfet["vgs"], bigfet["vds"], -bigfet["id"])
    write_table(folder / "detector_driver.txt", blocks.VMAX - driver["vsg"], blocks.VMAX - driver["vsd"],
                driver["i_timer"], driver["i"])
    write_table(folder / "detector_diode.txt", data["diode_dc"]["v"], data["diode_dc"]["i"])
    write_table(folder / "detector_gate.txt", data["gate_dc"]["v"], -data["gate_dc"]["i"])
    write_table(folder / "rdiode_dc.txt", data["rdiode_dc"]["v"], -data["rdiode_dc"]["i"])

    gate_c, drain_c = data["bigfet_gate_c"], data["bigfet_drain_c"]
    bigfet_log = [capacitance_line("gate", v, c) for v, c in zip(gate_c["vg"], gate_c["c"])]
    bigfet_log.append(capacitance_line("drain", drain_c["cdd"], drain_c["cgd"]))
    timer_c, supply_c = data["timer_c"], data["supply_c"]
    detector_log = [capacitance_line("timer", v, c) for v, c in zip(timer_c["v"], timer_c["c"])]
    detector_log.append(capacitance_line("supply", supply_c["self"], supply_c["timer"], supply_c["gate"]))
    detector_log.append(capacitance_line("detector_gate", data["detector_gate_c"]))
    logs = {
        "bigfet": bigfet_log,
        "detector": detector_log,
        "rdiode": [capacitance_line("rdiode", data["rdiode_c"])],
    }
    for name, lines in logs.items():
        text = "\n".join(["", "Circuit: model block " + name, ""] + lines + ["", "ngspice-42 done"])
        (folder / f"{name}.log").write_text(text + "\n")


@pytest.fixture
def folder(tmp_path):
    write_folder(tmp_path, block_data())
    return tmp_path


def test_collect(folder):
    found = blocks.collect(str(folder))
    expected = block_data()
    assert set(found) == set(expected)
    for key, value in expected.items():
        if isinstance(value, dict):
            assert set(found[key]) == set(value), key
            for name in value:
                assert found[key][name] == pytest.approx(value[name], rel=1e-6, abs=0), (key, name)
        else:
            assert found[key] == pytest.approx(value, rel=1e-6, abs=0), key


FILES = ["bigfet.log", "detector.log", "rdiode.log", "bigfet_dc.txt", "detector_driver.txt",
         "detector_diode.txt", "detector_gate.txt", "rdiode_dc.txt"]


@pytest.mark.parametrize("name", FILES)
def test_collect_file_missing(folder, name):
    (folder / name).unlink()
    with pytest.raises(BlockError, match="missing"):
        blocks.collect(str(folder))


def edit_log(folder, name, change):
    path = folder / f"{name}.log"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def without(prefix, keep=0):
    """Drops the lines that start with prefix, all but the first keep of them."""
    def change(lines):
        seen = 0
        result = []
        for line in lines:
            if line.startswith(prefix):
                seen += 1
                if seen > keep:
                    continue
            result.append(line)
        return result
    return change


def replaced(prefix, line):
    return lambda lines: [line if old.startswith(prefix) else old for old in lines]


@pytest.mark.parametrize("name, change", [
    ("bigfet", without("capacitance drain")),
    ("bigfet", without("capacitance gate", keep=4)),
    ("bigfet", replaced("capacitance drain", "capacitance drain 5.4643E-12")),
    ("bigfet", replaced("capacitance gate 0.4", "capacitance gate 0.4")),
    ("bigfet", replaced("capacitance gate 0.4", "capacitance gate 7.97397E-12")),
    ("detector", without("capacitance timer", keep=4)),
    ("detector", without("capacitance supply")),
    ("detector", replaced("capacitance supply", "capacitance supply 9.41296E-14 5.00633E-14")),
    ("detector", without("capacitance detector_gate")),
    ("detector", replaced("capacitance timer 0.6", "capacitance timer 0.6 1.13888E-1Z")),
    ("rdiode", without("capacitance rdiode")),
    ("rdiode", replaced("capacitance rdiode", "capacitance rdiode 6.15823E-13 6.15823E-13")),
], ids=["no drain", "four gate", "drain short", "gate bias only", "gate value only", "four timer",
        "no supply", "supply short", "no detector_gate", "timer garbled", "no rdiode", "rdiode long"])
def test_collect_capacitance_refused(folder, name, change):
    edit_log(folder, name, change)
    with pytest.raises(BlockError):
        blocks.collect(str(folder))


@pytest.mark.parametrize("name", ["bigfet_dc.txt", "detector_driver.txt", "rdiode_dc.txt"])
def test_collect_table_garbled(folder, name):
    path = folder / name
    lines = path.read_text().splitlines()
    lines[2] = lines[2][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockError, match="unreadable"):
        blocks.collect(str(folder))


# the bench's environment

VARIABLES = {
    "SIGNOFF_DIR": "build/model_tests/run",
    "SIGNOFF_HEADER": "build/model_tests/run/header.spice",
    "SIGNOFF_NETLIST": "build/model_tests/run/cells.spice",
    "SIGNOFF_VDD": "1.98",
    "SIGNOFF_TEMP": "85",
}


@pytest.fixture
def signoff_env(monkeypatch):
    for name, value in VARIABLES.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_RES", raising=False)
    return monkeypatch


def test_environment(signoff_env):
    env = environment()
    assert env["folder"] == "build/model_tests/run"
    assert env["header"] == os.path.abspath("build/model_tests/run/header.spice")
    assert env["netlist"] == os.path.abspath("build/model_tests/run/cells.spice")
    assert (env["vdd"], env["celsius"], env["sheet_ohm"]) == (1.98, 85.0, 2000.0)
    signoff_env.setenv("SIGNOFF_RES", "high")
    assert environment()["sheet_ohm"] == 2300.0
    signoff_env.setenv("SIGNOFF_RES", "low")
    assert environment()["sheet_ohm"] == 1700.0


@pytest.mark.parametrize("name", list(VARIABLES))
def test_environment_variable_missing(signoff_env, name):
    signoff_env.delenv(name)
    with pytest.raises(BenchError, match=name):
        environment()
    signoff_env.setenv(name, "")
    with pytest.raises(BenchError, match=name):
        environment()


def test_environment_unknown_res(signoff_env):
    signoff_env.setenv("SIGNOFF_RES", "nominal")
    with pytest.raises(BenchError, match="SIGNOFF_RES"):
        environment()


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_TEMP", "hot")])
def test_environment_garbled_number(signoff_env, name, value):
    signoff_env.setenv(name, value)
    with pytest.raises(BenchError, match=name):
        environment()


# wire loads around the cells

def test_wire_loads_of_the_clamp():
    assert wire_loads() == pytest.approx((40e-15, 0.0), rel=1e-12, abs=0)


def test_wire_loads_units_and_case():
    assert wire_loads(str(CASES / "clamp_loads.spice")) == pytest.approx((55e-15, 120e-15), rel=1e-12, abs=0)


def test_wire_loads_missing_gate():
    with pytest.raises(BenchError, match="no GATE wire load"):
        wire_loads(str(CASES / "clamp_no_gate_load.spice"))


def test_wire_loads_without_rail_straps():
    assert wire_loads(str(CASES / "clamp_no_rail_load.spice")) == pytest.approx((40e-15, 0.0), rel=1e-12, abs=0)


def test_wire_loads_split_route():
    assert wire_loads(str(CASES / "clamp_split_gate_load.spice")) == pytest.approx((40e-15, 100e-15), rel=1e-12, abs=0)


# transistor points of the datasheet curves

def test_load_points():
    points = curves.load_points(str(CASES / "points_good.csv"))
    assert points == {
        "clamp_voltage": [(0.1, 1.1872, "extracted core"), (0.5, 1.3306, "extracted core")],
        "standby_current": [(-40.0, 118.2, "extracted core"), (27.0, 120.5, "extracted core")],
        "on_time": [(27.0, 1364.0, "extracted core")],
    }


@pytest.mark.parametrize("name", [
    "points_empty.csv",
    "points_no_source.csv",
    "points_text.csv",
    "points_nan.csv",
    "points_infinite.csv",
    "points_short_row.csv",
])
def test_load_points_refused(name):
    with pytest.raises(BenchError):
        curves.load_points(str(CASES / name))
