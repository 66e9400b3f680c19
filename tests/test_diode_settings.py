import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "diode_settings.py"


def run(schematic, extracted):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / schematic), str(CASES / extracted)],
                          capture_output=True, text=True)


def test_known_netlist():
    result = run("diode_settings_schematic.spice", "diode_settings_extracted.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout == (CASES / "diode_settings_expected.spice").read_text()
    assert result.stderr == ""


@pytest.mark.parametrize("schematic, extracted, message", [
    ("diode_settings_schematic.spice", "diode_settings_unparsed.spice", "two nodes and a kit diode model"),
    ("diode_settings_schematic.spice", "diode_settings_no_area.spice", "no area"),
    ("diode_settings_schematic.spice", "diode_settings_other_model.spice",
     "sky130_fd_pr__diode_pw2nd_05v5_lvt is in no schematic"),
    ("diode_settings_disagree.spice", "diode_settings_extracted.spice", "disagree"),
    ("diode_settings_no_rs_int.spice", "diode_settings_extracted.spice", "gives no rs_int"),
])
def test_refused(schematic, extracted, message):
    result = run(schematic, extracted)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


# the assembled cell, from its leaves' schematics

def run_several(schematics, extracted):
    return subprocess.run([sys.executable, str(SCRIPT), *(str(CASES / name) for name in schematics),
                           str(CASES / extracted)], capture_output=True, text=True)


LEAVES = ["diode_settings_schematic.spice", "diode_settings_leaf_bigfet.spice", "diode_settings_leaf_rdiode.spice"]


def test_known_assembled_netlist():
    result = run_several(LEAVES, "diode_settings_assembled.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout == (CASES / "diode_settings_assembled_expected.spice").read_text()


def test_leaf_order_does_not_matter():
    result = run_several(LEAVES[::-1], "diode_settings_assembled.spice")
    assert result.stdout == (CASES / "diode_settings_assembled_expected.spice").read_text()


def test_leaves_that_disagree_are_refused():
    leaves = [LEAVES[0], "diode_settings_leaf_rdiode_disagree.spice"]
    result = run_several(leaves, "diode_settings_assembled.spice")
    assert result.returncode != 0
    assert "disagree" in result.stderr and "diode_settings_leaf_rdiode_disagree.spice" in result.stderr
    assert result.stdout == ""


def test_model_in_no_leaf_is_refused():
    # the rdiode and bigfet schematics hold no pd2nw, which the assembled cell's detector has
    result = run_several(LEAVES[1:], "diode_settings_assembled.spice")
    assert result.returncode != 0
    assert "sky130_fd_pr__diode_pd2nw_05v5 is in no schematic" in result.stderr
    assert result.stdout == ""


def test_missing_schematic_file_fails():
    result = run_several(["absent.spice", LEAVES[0]], "diode_settings_assembled.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr


def test_missing_argument():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "diode_settings_schematic.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr


def sidewalls(extracted):
    return subprocess.run([sys.executable, str(SCRIPT), "--sidewalls", str(CASES / extracted)],
                          capture_output=True, text=True)


def test_known_sidewalls():
    result = sidewalls("diode_settings_pad_extracted.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout == (CASES / "diode_settings_pad_sidewalls.spice").read_text()


@pytest.mark.parametrize("extracted, message", [
    ("diode_settings_pad_no_perim.spice", "no drawn perimeter"),
    ("diode_settings_pad_inner_node.spice", "a_1_2# is no port"),
    ("diode_settings_pad_no_diode.spice", "holds no kit diode"),
    ("diode_settings_unparsed.spice", "two nodes and a kit diode model"),
])
def test_sidewalls_refused(extracted, message):
    result = sidewalls(extracted)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
