import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gate_load"
SCRIPT = ROOT / "layout" / "gate_load.py"


def run(*words):
    arguments = [word if word.startswith("--") else str(CASES / word) for word in words]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_known_route_load():
    # 190 + 340 + 15 fF less the leaves' 188 + 310 + 14 fF
    result = run("assembled.spice", "bigfet.spice", "detector.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "GATE route load 33.0 fF (drive 1.00, vdd 2.00, vss 30.00 fF)\n"


@pytest.mark.parametrize("level", ["level_true.spice", "level_split.spice"])
def test_level_within_tolerance(level):
    result = run("--check", level, "assembled.spice", "bigfet.spice", "detector.spice")
    assert result.returncode == 0, result.stderr
    assert "carries 34.0 fF" in result.stdout


@pytest.mark.parametrize("level, message", [
    ("level_stale.spice", "carries 40.0 fF on GATE, the assembled extraction gives 33.0 fF"),
    ("level_to_vdd.spice", "GATE load on vdd besides VSS"),
    ("absent.spice", "absent.spice"),
])
def test_level_refused(level, message):
    result = run("--check", level, "assembled.spice", "bigfet.spice", "detector.spice")
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("leaf, message", [
    ("garbled.spice", "unparsed capacitor"),
    ("no_gate.spice", "no capacitor on GATE"),
])
def test_leaf_refused(leaf, message):
    result = run("assembled.spice", "bigfet.spice", leaf)
    assert result.returncode != 0
    assert message in result.stderr


def test_usage():
    result = run("assembled.spice")
    assert result.returncode != 0 and "usage" in result.stderr
