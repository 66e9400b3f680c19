import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "crossings"))
import table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
COMMAND = "bash benches/crossings/run.sh build/crossings"


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "runs", folder)
    return folder


def make_table(runs, output, capsys=None):
    code = table.main(["--root", str(CASES), "--config", "config.toml", "--runs", str(runs),
                       "--benches", "ramp,standby,hbm_pos", "--command", COMMAND,
                       "--date", "2026-12-23", "--output", str(output)])
    return code, capsys.readouterr().err if capsys else ""


def results(text):
    section = text.split("## Results")[1].split("## Smallest")[0]
    found = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 7 and cells[0] not in ("crossing", "---"):
            found[cells[0], cells[1]] = cells
    return found


# known input

def test_known_input(runs, tmp_path):
    output = tmp_path / "crossings.md"
    assert make_table(runs, output)[0] == 0
    assert output.read_text() == (CASES / "expected.md").read_text()


def test_first_line_says_generated(runs, tmp_path):
    output = tmp_path / "crossings.md"
    make_table(runs, output)
    first = output.read_text().splitlines()[0]
    assert "generated" in first.lower() and "make crossings" in first and "benches/crossings/table.py" in first


def test_status_is_copied(runs, tmp_path):
    # a status that the figure would not give shows that the table copies it
    status = runs / "fast_cold" / "spec" / "table.md"
    status.write_text(status.read_text().replace("| 4.6 | 4.6 | met on the schematic |", "| 4.6 | 4.6 | missed on the schematic |"))
    output = tmp_path / "crossings.md"
    assert make_table(runs, output)[0] == 0
    row = results(output.read_text())["fast_cold", "release"]
    assert row[4] == "+0.4 us" and row[6] == "missed on the schematic"


def test_netlist_named_from_values(runs, tmp_path):
    for crossing in ("slow_cold", "fast_cold"):
        values = runs / crossing / "spec" / "values.csv"
        values.write_text(values.read_text().replace(",schematic", ",configured"))
    output = tmp_path / "crossings.md"
    assert make_table(runs, output)[0] == 0
    text = output.read_text()
    assert "| netlist column | configured |" in text
    assert "| cells from the schematic | bigfet, rdiode |" in text
    assert "| cells from a layout or own netlist | detector |" in text


# missing or garbled input

def test_missing_values_fail(runs, tmp_path, capsys):
    (runs / "fast_cold" / "spec" / "values.csv").unlink()
    output = tmp_path / "crossings.md"
    code, error = make_table(runs, output, capsys)
    assert code == 1 and "values.csv" in error
    assert not output.exists()


def test_missing_crossing_fails(runs, tmp_path, capsys):
    shutil.rmtree(runs / "slow_cold")
    output = tmp_path / "crossings.md"
    code, error = make_table(runs, output, capsys)
    assert code == 1 and "slow_cold" in error
    assert not output.exists()


@pytest.mark.parametrize("target, case, words", [
    ("values.csv", "bad_header.csv", "header"),
    ("values.csv", "empty.csv", "header"),
    ("values.csv", "not_a_number.csv", "not finite"),
    ("values.csv", "text_value.csv", "not a number"),
    ("values.csv", "cut_line.csv", "fields"),
    ("values.csv", "row_missing.csv", "no value for row headroom"),
    ("values.csv", "unknown_row.csv", "no [[spec]] row 'gain'"),
    ("values.csv", "other_crossing.csv", "not from slow_cold"),
    ("values.csv", "wrong_unit.csv", "unit"),
    ("table.md", "unknown_label.md", "matches 0 [[spec]] rows"),
    ("table.md", "not_measured.md", "row leak_typical was not measured"),
])
def test_garbled_input_fails(runs, tmp_path, capsys, target, case, words):
    shutil.copy(CASES / "garbled" / case, runs / "slow_cold" / "spec" / target)
    output = tmp_path / "crossings.md"
    code, error = make_table(runs, output, capsys)
    assert code == 1 and words in error
    assert not output.exists()


def test_missing_config_fails(runs, tmp_path, capsys):
    code = table.main(["--root", str(CASES), "--config", "absent.toml", "--runs", str(runs),
                       "--benches", "ramp", "--command", COMMAND, "--output", str(tmp_path / "out.md")])
    assert code == 1 and "absent.toml" in capsys.readouterr().err


# worst of several values

@pytest.mark.parametrize("case", ["worst_first.csv", "worst_last.csv"])
def test_worst_value_in_either_order(runs, tmp_path, case):
    shutil.copy(CASES / "order" / case, runs / "slow_cold" / "spec" / "values.csv")
    output = tmp_path / "crossings.md"
    assert make_table(runs, output)[0] == 0
    found = results(output.read_text())
    assert found["slow_cold", "on_time"][2:5] == ["540 ns", "at least 500 ns", "+40 ns"]
    assert found["slow_cold", "release"][2:5] == ["4.1 us", "at most 5 us", "+0.9 us"]
    assert found["slow_cold", "peak_stretch"][2] == "3.1 V"
    assert found["slow_cold", "headroom"][2:6] == ["360 mV", "at least 150 mV", "+210 mV", "+140.0"]
