import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHIP = ROOT / "tests" / "cases" / "symbols" / "chip.sch"


def element_lines(text, name):
    """The element lines of subcircuit name, comments dropped."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            lines.append(line.strip())
        elif inside:
            lines.append(line.strip())
            if words[0].lower() == ".ends":
                break
    return lines


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    folder = tmp_path_factory.mktemp("symbols")
    (folder / "home" / ".xschem").mkdir(parents=True)
    env = dict(os.environ, HOME=str(folder / "home"))
    env.setdefault("PDK", "sky130A")
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                             "--tcl", f"set undo_type memory; set netlist_dir {folder}", str(CHIP)],
                            capture_output=True, text=True, env=env, cwd=folder, timeout=120)
    path = folder / "chip.spice"
    assert path.exists(), result.stdout + result.stderr
    return path.read_text()


def test_instances_take_the_ports_in_order(netlist):
    assert "xclamp VCCD VSSD papwell_clamp" in netlist.splitlines()
    assert "xpad IO VCCD VSSD papwell_paddiodes" in netlist.splitlines()


def test_clamp_symbol_expands_to_the_netlist_that_lvs_compares(netlist):
    shipped = element_lines((ROOT / "spice" / "papwell_clamp.spice").read_text(), "papwell_clamp")
    assert shipped and element_lines(netlist, "papwell_clamp") == shipped


def test_every_leaf_is_expanded(netlist):
    for cell, ports in (("papwell_detector", "VDD GATE VSS"), ("papwell_bigfet", "VDD GATE VSS"),
                        ("papwell_rdiode", "VDD VSS"), ("papwell_paddiodes", "PAD VDD VSS")):
        lines = element_lines(netlist, cell)
        assert lines and lines[0] == f".subckt {cell} {ports}", cell
        assert len(lines) > 2, cell
