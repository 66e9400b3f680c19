import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bench, blocks, curves  # noqa: E402
from model.bench import (BenchError, agreement, environment, measured, pad_straps, straps,  # noqa: E402
                         transistor_text, wire_loads)
from model.clamp import RangeError  # noqa: E402
from benches.figures import MeasureError  # noqa: E402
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
    bleed_vdd = np.round(np.linspace(-1.6, 5.0, blocks.BLEED_POINTS), 4)
    bleed_drive = np.round(np.linspace(0.6, -1.0, blocks.BLEED_POINTS), 4)
    return {
        "bigfet_dc": {"vgs": bigfet_vgs, "vds": np.full(6, 0.1),
                      "id": np.array([2.57e-9, 7.64e-9, 2.99e-8, 1.13e-7, 4.10e-7, 1.42e-6])},
        "bigfet_reverse": {"vgs": np.array([-1.2, -1.1, -1.0, -0.9]), "vds": np.full(4, -1.0),
                           "id": np.array([-1.19, -1.21, -1.24, -1.26])},
        "bigfet_grid": {"gate": [-1.2, 0.0, 3.3], "drain": [-1.6, 5.0],
                        "cgg": [[10.4e-12, 11.6e-12], [11.7e-12, 7.4e-12], [12.2e-12, 11.3e-12]],
                        "cgd": [[7.5e-12, 2.1e-12], [8.6e-12, 2.2e-12], [8.6e-12, 2.3e-12]]},
        "bigfet_drain_c": {"cdd": 5.4643e-12, "cgd": 2.20967e-12},
        "driver_dc": {"vdd": np.full(5, blocks.VMAX), "vsg": driver_vsg, "vsd": np.array([3.3, 3.3, 3.2, 3.2, 3.1]),
                      "i": np.array([2.23e-2, 2.17e-2, 2.09e-2, 2.01e-2, 1.93e-2]),
                      "i_timer": driver_vsg / 2.03e6},
        "bleed_dc": {"vdd": bleed_vdd, "drive": bleed_drive, "i": 1e-9 * np.round((bleed_vdd - bleed_drive) ** 3, 3)},
        "diode_dc": {"v": diode_v, "i": np.array([0.0, 6.0e-11, 1.37e-10, 2.4e-10, 3.9e-10])},
        "gate_dc": {"v": gate_v, "i": gate_v / 58.9e3},
        "timer_c": {"v": np.array([0.0, 0.2, 0.4, 0.6, 0.8]),
                    "c": np.array([1.38311, 1.27281, 1.19649, 1.13888, 1.09209]) * 1e-12},
        "supply_c": {"self": 9.41296e-14, "timer": 5.00633e-14, "gate": 1.3179e-16},
        "detector_gate_c": 7.81121e-13,
        "rdiode_dc": {"v": rdiode_v, "i": np.array([-0.369, -0.360, -0.351, 0.0, 4.0e-10])},
        "rdiode_c": 6.15823e-13,
        "straps": {"bigfet_drain": 0.117005, "bigfet_source": 0.127385, "rdiode_cathode": 0.0769026,
                   "rdiode_anode": 0.481231},
    }


STRAPS = [
    {"role": "bigfet_drain", "name": "rbigfet_vdd", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=2.48"},
    {"role": "bigfet_source", "name": "rbigfet_vss", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=2.70"},
    {"role": "rdiode_cathode", "name": "rrdiode_vdd", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=1.63"},
    {"role": "rdiode_anode", "name": "rrdiode_vss", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=10.2"},
]


def write_table(path, *vectors):
    scale = vectors[0]
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")


def capacitance_line(name, *values):
    return " ".join(["capacitance", name] + [f"{value:.6G}" for value in values])


def write_folder(folder, data):
    """The files of the four decks. ngspice gives a source's current into its + terminal, so the
    drain and R_G currents and the current into VDD from the supply are written negated."""
    bigfet, reverse, driver = data["bigfet_dc"], data["bigfet_reverse"], data["driver_dc"]
    write_table(folder / "bigfet_dc.txt", bigfet["vgs"], bigfet["vds"], -bigfet["id"])
    write_table(folder / "bigfet_reverse.txt", reverse["vgs"], reverse["vds"], -reverse["id"])
    write_table(folder / "detector_driver.txt", blocks.VMAX - driver["vsg"], blocks.VMAX - driver["vsd"],
                driver["i_timer"], driver["i"])
    write_table(folder / "detector_diode.txt", data["diode_dc"]["v"], data["diode_dc"]["i"])
    write_table(folder / "detector_gate.txt", data["gate_dc"]["v"], -data["gate_dc"]["i"])
    write_table(folder / "rdiode_dc.txt", data["rdiode_dc"]["v"], -data["rdiode_dc"]["i"])
    bleed = data["bleed_dc"]
    lines = [f"{vdd:.6G} {drive:.6G} {current:.6G}"
             for vdd, drive, current in zip(bleed["vdd"], bleed["drive"], bleed["i"])]
    (folder / "detector_bleed.txt").write_text("\n".join(["vdd drive current"] + lines) + "\n")

    grid, drain_c = data["bigfet_grid"], data["bigfet_drain_c"]
    # the deck loops over the drain outside and the gate inside
    bigfet_log = [capacitance_line("grid", drain, gate, grid["cgg"][i][j], grid["cgd"][i][j])
                  for j, drain in enumerate(grid["drain"]) for i, gate in enumerate(grid["gate"])]
    bigfet_log.append(capacitance_line("drain", drain_c["cdd"], drain_c["cgd"]))
    timer_c, supply_c = data["timer_c"], data["supply_c"]
    detector_log = [capacitance_line("timer", v, c) for v, c in zip(timer_c["v"], timer_c["c"])]
    detector_log.append(capacitance_line("supply", supply_c["self"], supply_c["timer"], supply_c["gate"]))
    detector_log.append(capacitance_line("detector_gate", data["detector_gate_c"]))
    names = {strap["role"]: strap["name"] for strap in STRAPS}
    logs = {
        "bigfet": bigfet_log,
        "detector": detector_log,
        "rdiode": [capacitance_line("rdiode", data["rdiode_c"])],
        "straps": [f"strap {names[role]} {value:.6G}" for role, value in data["straps"].items()],
    }
    for name, lines in logs.items():
        text = "\n".join(["", "Circuit: model block " + name, ""] + lines + ["", "ngspice-42 done"])
        (folder / f"{name}.log").write_text(text + "\n")


@pytest.fixture
def folder(tmp_path):
    write_folder(tmp_path, block_data())
    return tmp_path


def test_collect(folder):
    found = blocks.collect(str(folder), STRAPS)
    expected = block_data()
    assert set(found) == set(expected)
    for key, value in expected.items():
        if isinstance(value, dict):
            assert set(found[key]) == set(value), key
            for name in value:
                expected_values = np.asarray(value[name])
                assert np.asarray(found[key][name]) == pytest.approx(expected_values, rel=1e-6, abs=0), (key, name)
        else:
            assert found[key] == pytest.approx(value, rel=1e-6, abs=0), key


FILES = ["bigfet.log", "detector.log", "rdiode.log", "straps.log", "bigfet_dc.txt", "bigfet_reverse.txt",
         "detector_driver.txt", "detector_diode.txt", "detector_gate.txt", "detector_bleed.txt", "rdiode_dc.txt"]


@pytest.mark.parametrize("name", FILES)
def test_collect_file_missing(folder, name):
    (folder / name).unlink()
    with pytest.raises(BlockError, match="missing"):
        blocks.collect(str(folder), STRAPS)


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
    ("bigfet", without("capacitance grid", keep=5)),
    ("bigfet", replaced("capacitance drain", "capacitance drain 5.4643E-12")),
    ("bigfet", replaced("capacitance grid 5 0 ", "capacitance grid 5 0 7.4E-12")),
    ("bigfet", replaced("capacitance grid 5 0 ", "capacitance grid 5 -1.2 7.4E-12 2.2E-12")),
    ("bigfet", replaced("capacitance grid 5 0 ", "capacitance grid 5 0 -7.4E-12 2.2E-12")),
    ("detector", without("capacitance timer", keep=4)),
    ("detector", without("capacitance supply")),
    ("detector", replaced("capacitance supply", "capacitance supply 9.41296E-14 5.00633E-14")),
    ("detector", without("capacitance detector_gate")),
    ("detector", replaced("capacitance timer 0.6", "capacitance timer 0.6 1.13888E-1Z")),
    ("rdiode", without("capacitance rdiode")),
    ("rdiode", replaced("capacitance rdiode", "capacitance rdiode 6.15823E-13 6.15823E-13")),
], ids=["no drain", "grid cut", "drain short", "grid short", "grid twice", "grid negative", "four timer",
        "no supply", "supply short", "no detector_gate", "timer garbled", "no rdiode", "rdiode long"])
def test_collect_capacitance_refused(folder, name, change):
    edit_log(folder, name, change)
    with pytest.raises(BlockError):
        blocks.collect(str(folder), STRAPS)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "217 points, 218 expected"),
    (lambda lines: lines + ["1.8 0.3 2.7E-08"], "219 points"),
    (lambda lines: lines[1:], "no header line"),
    (replaced("5 ", "5 -0.6"), "without three finite values"),
    (replaced("5 ", "5 -0.6 nan"), "without three finite values"),
    (replaced("5 ", "5 -0.6 1.2E-0X"), "unparsed line"),
    # a note of ngspice's inside a line, as it lands in a log
    (replaced("5 ", "5 -0.6Note: Starting dynamic gmin stepping"), "unparsed line"),
], ids=["one short", "one over", "no header", "no current", "nan", "garbled", "split"])
def test_collect_bleed_refused(folder, change, message):
    path = folder / "detector_bleed.txt"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(BlockError, match=message):
        blocks.collect(str(folder), STRAPS)


def test_detector_deck_holds_the_bleed_alone():
    deck = blocks.DETECTOR
    # M_P off in either direction and D_P at zero, at each operating point of both loops
    assert deck.count("let timer = ($supply + ") == 2
    assert deck.count("let level = $drive") == 1 and deck.count("let level = $supply + $offset") == 1
    assert deck.count("alter vdrive dc = $&level") == 2 and deck.count("alter vgate dc = $&level") == 2
    assert deck.count("echo vdd drive current > detector_bleed.txt") == 1
    assert deck.count("echo $&rail $&held $&current >> detector_bleed.txt") == 2
    assert blocks.BLEED_POINTS == 6 * 31 + 8 * 4


@pytest.mark.parametrize("name", ["bigfet_dc.txt", "bigfet_reverse.txt", "detector_driver.txt", "rdiode_dc.txt"])
def test_collect_table_garbled(folder, name):
    path = folder / name
    lines = path.read_text().splitlines()
    lines[2] = lines[2][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockError, match="unreadable"):
        blocks.collect(str(folder), STRAPS)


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
    assert wire_loads() == pytest.approx((30.9e-15, 0.0), rel=1e-12, abs=0)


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


# straps between the rails and the stress cells

def test_straps_of_the_clamp():
    # the sizes change whenever a cell is redrawn, so only the lines' places are fixed here
    found = straps()
    assert [strap["role"] for strap in found] == ["bigfet_drain", "bigfet_source", "rdiode_cathode", "rdiode_anode"]
    assert all(strap["model"] == "sky130_fd_pr__res_generic_m4" for strap in found)


def test_straps_case_order_and_continuation():
    assert straps(str(CASES / "clamp_straps.spice")) == [
        {"role": "bigfet_drain", "name": "RBIG_D", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=2.48"},
        {"role": "bigfet_source", "name": "rbig_s", "model": "sky130_fd_pr__res_generic_m4", "params": "w=2 l=5.4"},
        {"role": "rdiode_cathode", "name": "rdr_k", "model": "sky130_fd_pr__res_generic_m3", "params": "w=1 l=1.63"},
        {"role": "rdiode_anode", "name": "rdr_a", "model": "sky130_fd_pr__res_generic_m4", "params": "w=0.5 l=5.1e0"},
    ]


@pytest.mark.parametrize("name, message", [
    ("clamp_strap_missing.spice", "0 strap lines between VSS and papwell_rdiode pin ANODE_PIN"),
    ("clamp_strap_garbled.spice", "unparsed strap line"),
    ("clamp_strap_no_size.spice", "unparsed strap line"),
    ("clamp_strap_ideal.spice", "unparsed strap line"),
    ("clamp_strap_on_rail.spice", "papwell_bigfet pin 1 sits on VDD with no strap"),
    ("clamp_strap_doubled.spice", "2 strap lines between VSS and papwell_bigfet pin BIGFET_VSS"),
    ("clamp_strap_stray.spice", "resistor rgate is no strap"),
    ("clamp_loads.spice", "sits on VDD with no strap"),
])
def test_straps_refused(name, message):
    with pytest.raises(BenchError, match=message):
        straps(str(CASES / name))


def test_wire_loads_beside_straps():
    assert wire_loads(str(CASES / "clamp_straps.spice")) == pytest.approx((40e-15, 0.0), rel=1e-12, abs=0)


def test_straps_deck():
    body = blocks.straps_body(STRAPS[:2])
    lines = body.splitlines()
    assert lines[:4] == [
        "rbigfet_vdd strap0 0 sky130_fd_pr__res_generic_m4 w=1 l=2.48",
        "vstrap0 strap0 0 1",
        "rbigfet_vss strap1 0 sky130_fd_pr__res_generic_m4 w=1 l=2.70",
        "vstrap1 strap1 0 1",
    ]
    # 1 V across each, and the source's current flows into its + terminal, so R = -1 / i
    assert "let ohm1 = -1 / i(vstrap1)" in lines
    assert "echo strap rbigfet_vss $&ohm1" in lines


def test_strap_values():
    log = "\n".join(["Circuit: model block straps", "strap rbigfet_vss 0.127385", "strap RBIGFET_VDD 0.117005",
                     "strap rrdiode_vss 0.481231", "strap rrdiode_vdd 0.0769026", "ngspice done"])
    assert blocks.strap_values(log, STRAPS) == {"bigfet_drain": 0.117005, "bigfet_source": 0.127385,
                                                "rdiode_cathode": 0.0769026, "rdiode_anode": 0.481231}


@pytest.mark.parametrize("log, message", [
    ("strap rbigfet_vdd 0.117005\nstrap rbigfet_vss 0.127385\nstrap rrdiode_vdd 0.0769026",
     "rrdiode_vss: no resistance"),
    ("strap rbigfet_vdd 0.117005\nstrap rbigfet_vss 0.127385\nstrap rrdiode_vdd 0.0769026\nstrap rrdiode_vss $&ohm3",
     "unparsed strap line"),
    ("strap rbigfet_vdd 0.117005\nstrap rbigfet_vss 0.127385\nstrap rrdiode_vdd 0.0769026\nstrap rrdiode_vss",
     "unparsed strap line"),
    ("strap rbigfet_vdd 0.117005\nstrap rbigfet_vss -0.127385\nstrap rrdiode_vdd 0.0769026\nstrap rrdiode_vss 0.48",
     "positive"),
    ("strap rbigfet_vdd 0.117005\nstrap rbigfet_vss 0.127385\nstrap rrdiode_vdd nan\nstrap rrdiode_vss 0.48",
     "positive"),
    ("strap rbigfet_vdd 0.117005\nstrap rbigfet_vdd 0.118\nstrap rbigfet_vss 0.127385\nstrap rrdiode_vdd 0.0769026\n"
     "strap rrdiode_vss 0.48", "given twice"),
])
def test_strap_values_refused(log, message):
    with pytest.raises(BlockError, match=message):
        blocks.strap_values(log, STRAPS)


# the BigFET's capacitance grid

GRID_ROWS = [
    # drain, gate, cgg, cgd
    [-1.0, -0.5, 10.6e-12, 7.8e-12],
    [-1.0, 0.5, 11.7e-12, 8.9e-12],
    [2.0, -0.5, 7.7e-12, 2.1e-12],
    [2.0, 0.5, 9.0e-12, 2.1e-12],
    [0.0, -0.5, 7.7e-12, 2.2e-12],
    [0.0, 0.5, 9.7e-12, 3.9e-12],
]


@pytest.mark.parametrize("order", [1, -1])
def test_grid(order):
    found = blocks.grid(GRID_ROWS[::order])
    assert found["gate"] == [-0.5, 0.5] and found["drain"] == [-1.0, 0.0, 2.0]
    assert found["cgg"] == [[10.6e-12, 7.7e-12, 7.7e-12], [11.7e-12, 9.7e-12, 9.0e-12]]
    assert found["cgd"] == [[7.8e-12, 2.2e-12, 2.1e-12], [8.9e-12, 3.9e-12, 2.1e-12]]


@pytest.mark.parametrize("rows, message", [
    (GRID_ROWS[:-1], "do not fill"),
    (GRID_ROWS[:-1] + [[0.0, -0.5, 7.7e-12, 2.2e-12]], "given twice"),
    (GRID_ROWS[:-1] + [[0.0, 0.5, 0.0, 3.9e-12]], "not positive"),
    (GRID_ROWS[:2], "do not fill"),
])
def test_grid_refused(rows, message):
    with pytest.raises(BlockError, match=message):
        blocks.grid(rows)


# agreement and unmeasured figures

@pytest.mark.parametrize("model, transistors, expected", [
    (1.2359, 1.2291, 0.553250),
    (1.2291, 1.2359, -0.550206),
    (2.0, 1.0, 100.0),
    (0.5, 1.0, -50.0),
])
def test_agreement(model, transistors, expected):
    assert agreement(model, transistors) == pytest.approx(expected, rel=1e-5, abs=0)


@pytest.mark.parametrize("error", [RangeError("TIMER of -0.5 V lies outside the swept -0.4 to 3.3 V"),
                                   MeasureError("peak lies on the last sample of the record")])
def test_measured_leaves_a_refused_figure_out(error):
    unmeasured = []

    def figure():
        raise error

    assert measured("model hbm_neg peak", figure, unmeasured) is None
    assert unmeasured == [f"model hbm_neg peak: {error}"]
    assert measured("t_on_ns", lambda: 683.2, unmeasured) == 683.2
    assert len(unmeasured) == 1


def test_measured_lets_other_errors_stop_the_bench():
    def figure():
        raise BlockError("rdiode: ngspice failed")

    with pytest.raises(BlockError):
        measured("vclamp_1a_v", figure, [])


# the pad diode pair's block folder

def pad_data():
    """collect_pad's view of the diode pair: voltages anode over cathode, currents anode to cathode."""
    return {
        "up_forward": {"v": np.array([0.0, 0.01, 0.6, 1.2, 2.5]),
                       "i": np.array([0.0, 2.1e-14, 5.3e-7, 0.308, 3.15])},
        "up_reverse": {"v": np.array([0.0, -0.05, -1.0, -3.0, -5.5]),
                       "i": np.array([0.0, -6.9e-14, -1.02e-12, -3.02e-12, -5.52e-12])},
        "down_forward": {"v": np.array([0.0, 0.01, 0.6, 1.2, 2.5]),
                         "i": np.array([0.0, 3.3e-13, 1.96e-4, 0.546, 2.58])},
        "down_reverse": {"v": np.array([0.0, -0.05, -1.0, -3.0, -5.5]),
                         "i": np.array([0.0, -2.4e-12, -4.18e-12, -6.18e-12, -8.68e-12])},
        "up_c": {"v": np.array([0.0, 0.5, 1.0, 3.0, 5.5]),
                 "c": np.array([1.037, 0.853, 0.753, 0.573, 0.478]) * 1e-12},
        "down_c": {"v": np.array([0.0, 0.5, 1.0, 3.0, 5.5]),
                   "c": np.array([2.16, 1.69, 1.46, 1.07, 0.86]) * 1e-12},
        "straps": {"bus_vdd": 0.25002, "bus_vss": 0.25003, "diodes_pad": 0.0800, "diodes_vdd": 0.0700,
                   "diodes_vss": 0.125},
    }


PAD_STRAPS = [
    {"role": "bus_vdd", "name": "rbus_vdd", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=5.435"},
    {"role": "bus_vss", "name": "rbus_vss", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=5.435"},
    {"role": "diodes_pad", "name": "rdiodes_pad", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=1.739"},
    {"role": "diodes_vdd", "name": "rdiodes_vdd", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=1.522"},
    {"role": "diodes_vss", "name": "rdiodes_vss", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=2.717"},
]


def write_pad_folder(folder, data):
    """The files of the diode pair's deck. D_UP is swept from VDD, so the file holds VDD = -v and the
    current into the VDD source; D_DN is swept from VSS, whose source gives out its current."""
    for name in ("up_forward", "up_reverse"):
        write_table(folder / f"paddiodes_{name}.txt", -data[name]["v"], data[name]["i"])
    for name in ("down_forward", "down_reverse"):
        write_table(folder / f"paddiodes_{name}.txt", data[name]["v"], -data[name]["i"])
    lines = [capacitance_line("up", v, c) for v, c in zip(data["up_c"]["v"], data["up_c"]["c"])]
    lines += [capacitance_line("down", -v, c) for v, c in zip(data["down_c"]["v"], data["down_c"]["c"])]
    names = {strap["role"]: strap["name"] for strap in PAD_STRAPS}
    logs = {
        "paddiodes": lines,
        "pad_straps": [f"strap {names[role]} {value:.6G}" for role, value in data["straps"].items()],
    }
    for name, lines in logs.items():
        text = "\n".join(["", "Circuit: model block " + name, ""] + lines + ["", "ngspice-42 done"])
        (folder / f"{name}.log").write_text(text + "\n")


@pytest.fixture
def pad_folder(tmp_path):
    write_pad_folder(tmp_path, pad_data())
    return tmp_path


def test_collect_pad(pad_folder):
    found = blocks.collect_pad(str(pad_folder), PAD_STRAPS)
    expected = pad_data()
    assert set(found) == set(expected)
    for key, value in expected.items():
        assert set(found[key]) == set(value), key
        for name in value:
            assert np.asarray(found[key][name]) == pytest.approx(np.asarray(value[name]), rel=1e-6, abs=0), (key, name)


def test_collect_pad_signs(pad_folder):
    # as ngspice writes them: D_UP forward has VDD below PAD and current into the VDD source,
    # D_DN forward has VSS above PAD and current out of the VSS source
    vdd, into_supply = blocks.table(str(pad_folder / "paddiodes_up_forward.txt"), 2)
    vss, into_ground = blocks.table(str(pad_folder / "paddiodes_down_forward.txt"), 2)
    assert vdd[-1] == pytest.approx(-2.5, abs=0) and into_supply[-1] == pytest.approx(3.15, rel=1e-9, abs=0)
    assert vss[-1] == pytest.approx(2.5, abs=0) and into_ground[-1] == pytest.approx(-2.58, rel=1e-9, abs=0)
    found = blocks.collect_pad(str(pad_folder), PAD_STRAPS)
    assert found["up_forward"]["i"][-1] > 0 and found["down_forward"]["i"][-1] > 0
    assert found["up_reverse"]["i"][-1] < 0 and found["down_reverse"]["i"][-1] < 0
    assert found["down_c"]["v"][-1] == pytest.approx(5.5, abs=0)


PAD_FILES = ["paddiodes.log", "pad_straps.log", "paddiodes_up_forward.txt", "paddiodes_up_reverse.txt",
             "paddiodes_down_forward.txt", "paddiodes_down_reverse.txt"]


@pytest.mark.parametrize("name", PAD_FILES)
def test_collect_pad_file_missing(pad_folder, name):
    (pad_folder / name).unlink()
    with pytest.raises(BlockError, match="missing"):
        blocks.collect_pad(str(pad_folder), PAD_STRAPS)


@pytest.mark.parametrize("name", PAD_FILES[2:])
def test_collect_pad_table_garbled(pad_folder, name):
    path = pad_folder / name
    lines = path.read_text().splitlines()
    lines[2] = lines[2][:30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockError, match="unreadable"):
        blocks.collect_pad(str(pad_folder), PAD_STRAPS)


@pytest.mark.parametrize("name", PAD_FILES[2:])
def test_collect_pad_table_non_finite(pad_folder, name):
    path = pad_folder / name
    lines = path.read_text().splitlines()
    words = lines[3].split()
    words[3] = "nan"
    lines[3] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockError, match="non-finite"):
        blocks.collect_pad(str(pad_folder), PAD_STRAPS)


@pytest.mark.parametrize("change", [
    without("capacitance up"),
    without("capacitance down", keep=4),
    replaced("capacitance up 0.5", "capacitance up 0.5"),
    replaced("capacitance down -1 ", "capacitance down -1 1.46E-12 1.46E-12"),
    replaced("capacitance down -1 ", "capacitance down -1 inf"),
    replaced("strap rdiodes_vss", "strap rdiodes_vss $&ohm4"),
    without("strap rbus_vdd"),
], ids=["no up", "four down", "up short", "down long", "down infinite", "strap garbled", "no bus strap"])
def test_collect_pad_log_refused(pad_folder, change):
    for name in ("paddiodes", "pad_straps"):
        edit_log(pad_folder, name, change)
    with pytest.raises(BlockError):
        blocks.collect_pad(str(pad_folder), PAD_STRAPS)


def test_paddiodes_deck_sweeps_each_diode_from_its_own_rail():
    lines = blocks.PADDIODES.strip().splitlines()
    assert "xpaddiodes pad vdd vss papwell_paddiodes" in lines
    assert "dc vsupply 0 -2.5 -0.01" in lines and "dc vsupply 0 5.5 0.05" in lines
    assert "dc vground 0 2.5 0.01" in lines and "dc vground 0 -5.5 -0.05" in lines
    assert "wrdata paddiodes_up_forward.txt v(vdd) i(vsupply)" in lines
    assert "wrdata paddiodes_down_reverse.txt v(vss) i(vground)" in lines
    assert "foreach bias 0 -0.25 -0.5 -0.75 -1 -1.5 -2 -2.5 -3 -3.5 -4 -4.5 -5 -5.5" in lines


# the bus and straps of papwell_pad

def test_pad_straps_of_the_pad():
    # the pad cell's strap lengths follow its drawing, so only the roles and the buses are fixed here
    found = pad_straps()
    assert [(item["role"], item["name"], item["model"]) for item in found] == [
        (item["role"], item["name"], item["model"]) for item in PAD_STRAPS]
    assert [item["params"] for item in found[:2]] == ["w=1 l=5.435", "w=1 l=5.435"]


def test_pad_straps_case_order_and_continuation():
    assert pad_straps(str(CASES / "pad_straps.spice")) == [
        {"role": "bus_vdd", "name": "rbus_vdd", "model": "sky130_fd_pr__res_generic_m5", "params": "w=4 l=20"},
        {"role": "bus_vss", "name": "rbus_vss", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=5.4e0"},
        {"role": "diodes_pad", "name": "rdiodes_pad", "model": "sky130_fd_pr__res_generic_m3", "params": "w=2 l=1.2"},
        {"role": "diodes_vdd", "name": "rdiodes_vdd", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=1.522"},
        {"role": "diodes_vss", "name": "RDIODES_VSS", "model": "sky130_fd_pr__res_generic_m4", "params": "w=1 l=2.717"},
    ]


@pytest.mark.parametrize("name, message", [
    ("pad_strap_missing.spice", "0 strap lines between VSS and papwell_paddiodes pin DIODES_VSS"),
    ("pad_strap_garbled.spice", "unparsed strap line: 'rbus_vss"),
    ("pad_strap_ideal.spice", "unparsed strap line: 'rbus_vdd"),
    ("pad_strap_capacitor.spice", "unparsed line: 'cpad PAD VSS 1p'"),
    ("pad_strap_stray.spice", "resistor rleak is no strap of the bus or the pad cell"),
    ("pad_strap_on_rail.spice", "papwell_paddiodes pin 2 sits on VDD with no strap"),
    ("pad_strap_doubled.spice", "2 strap lines between VSS and papwell_clamp_leaves pin CLAMP_VSS"),
    ("pad_clamp_twice.spice", "papwell_clamp_leaves placed twice"),
    ("pad_two_ports.spice", "no papwell_pad subcircuit with 3 ports"),
    ("clamp_straps.spice", "no papwell_pad subcircuit"),
    ("pad_absent.spice", "missing"),
])
def test_pad_straps_refused(name, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        pad_straps(str(CASES / name))


def test_straps_file_missing():
    with pytest.raises(BenchError, match="missing"):
        straps(str(CASES / "clamp_absent.spice"))


# the transistor decks the bench runs itself

def test_transistor_text_of_the_pad():
    text = transistor_text("pad_ps", "/corner/header.spice", "/corner/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* pad_ps:")
    assert lines[1:5] == [
        ".include /corner/header.spice",
        ".include /corner/cells.spice",
        f".include {ROOT / 'benches' / 'papwell_clamp_leaves.spice'}",
        f".include {ROOT / 'spice' / 'papwell_pad.spice'}",
    ]
    assert "xdut pad vdd 0 papwell_pad" in lines and lines[-1] == ".end"


def test_transistor_text_without_its_level(monkeypatch, tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    deck = (ROOT / "benches" / "pad_ps.sp").read_text().replace(".include spice/papwell_pad.spice\n", "")
    (benches / "pad_ps.sp").write_text(deck)
    monkeypatch.setattr(bench, "ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="spice/papwell_pad.spice include not found"):
        transistor_text("pad_ps", "/corner/header.spice", "/corner/cells.spice")
    (benches / "pad_ps.sp").unlink()
    with pytest.raises(BenchError, match="missing"):
        transistor_text("pad_ps", "/corner/header.spice", "/corner/cells.spice")
