import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "sweeps"))
import pad_bus  # noqa: E402
import powerup_ramp  # noqa: E402
import sweep  # noqa: E402
from sweep import SweepError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
COMMAND = "bash benches/sweeps/pad_bus.sh build/sweeps/pad_bus/runs"

PAD = """* papwell_pad
.subckt papwell_pad PAD VDD VSS
xclamp clamp_vdd clamp_vss papwell_clamp_leaves
rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m4 w=1 l=5.435
rbus_vss VSS clamp_vss sky130_fd_pr__res_generic_m4 w=1 l=5.435
rdiodes_pad PAD diodes_pad sky130_fd_pr__res_generic_m4 w=1 l=1.739
.ends
"""
DECK = """* pad_ps: test deck
.include benches/papwell_clamp_leaves.spice
.include spice/papwell_pad.spice
xdut pad vdd 0 papwell_pad
.end
"""


def test_bus_variant_scales_both_buses_only():
    lines = pad_bus.bus_variant(PAD).splitlines()
    scaled = "l={5.435 * max(pad_bus_ohm, 1e-4) / 0.25}"
    assert lines[3] == f"rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m4 w=1 {scaled}"
    assert lines[4] == f"rbus_vss VSS clamp_vss sky130_fd_pr__res_generic_m4 w=1 {scaled}"
    assert lines[5] == PAD.splitlines()[5]
    assert len(lines) == len(PAD.splitlines())


@pytest.mark.parametrize("text, message", [
    (PAD.replace("rbus_vss VSS clamp_vss sky130_fd_pr__res_generic_m4 w=1 l=5.435\n", ""), "one rbus_vdd and one rbus_vss"),
    (PAD + PAD.splitlines()[3] + "\n", "one rbus_vdd and one rbus_vss"),
    (PAD.replace("rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m4 w=1 l=5.435",
                 "rbus_vdd VDD clamp_vdd sky130_fd_pr__res_generic_m4 w=1 l=10.87"), "not the bench's 0.25"),
    (PAD.replace("l=5.435", "l={5.435}"), "one rbus_vdd and one rbus_vss"),
])
def test_bus_variant_refused(text, message):
    with pytest.raises(SweepError, match=message):
        pad_bus.bus_variant(text)


def test_deck_variant():
    lines = pad_bus.deck_variant(DECK, "pad_ps", "build/x/papwell_pad.spice").splitlines()
    assert lines[0] == "* pad_ps: test deck"
    assert lines[1] == ".param pad_bus_ohm=0.25"
    assert lines[3] == ".include build/x/papwell_pad.spice"
    assert ".include spice/papwell_pad.spice" not in lines


def test_deck_variant_without_pad_include():
    with pytest.raises(SweepError, match="no single"):
        pad_bus.deck_variant(DECK.replace(".include spice/papwell_pad.spice\n", ""), "pad_ps", "x.spice")


def results(ps_cold, ps_hot, nd_cold, nd_hot):
    values = [float(text) for text in pad_bus.VALUES_OHM]
    return {(mode, corner): {value: (peak, "extracted core") for value, peak in zip(values, peaks)}
            for (mode, corner), peaks in {("pad_ps", "ss_cold"): ps_cold, ("pad_ps", "ff_hot"): ps_hot,
                                          ("pad_nd", "ss_cold"): nd_cold, ("pad_nd", "ff_hot"): nd_hot}.items()}


LOW = [3.4, 3.8, 4.1, 4.3, 4.4]


@pytest.mark.parametrize("order", [0, 1])
def test_largest_holding_takes_the_worst_run(order):
    failing = [3.6, 4.0, 4.6, 5.1, 6.0]
    runs = [LOW, failing] if order == 0 else [failing, LOW]
    assert pad_bus.largest_holding(results(LOW, runs[0], LOW, runs[1])) == 0.1


def test_largest_holding_every_value_holds():
    assert pad_bus.largest_holding(results(LOW, LOW, LOW, LOW)) == 1.0


def test_largest_holding_stops_at_the_first_failure():
    # a larger bus that holds again does not count past a smaller one that fails
    assert pad_bus.largest_holding(results(LOW, [3.6, 4.6, 4.4, 4.45, 4.49], LOW, LOW)) == 0.0


def test_largest_holding_none():
    assert pad_bus.largest_holding(results(LOW, [4.6, 4.8, 5.0, 5.2, 5.4], LOW, LOW)) is None


def test_largest_holding_limit_is_inclusive():
    assert pad_bus.largest_holding(results(LOW, [3.6, 4.5, 4.51, 4.6, 4.7], LOW, LOW)) == 0.1


# document from earlier runs

@pytest.fixture
def runs(tmp_path, monkeypatch):
    """The four sweeps' logs with a run folder for each bus, as signoff sim leaves them."""
    monkeypatch.setattr(powerup_ramp, "LIMITS", str(CASES / "sweeps" / "limits.toml"))
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "pad_bus" / "runs", folder)
    for mode in pad_bus.MODES:
        bench = f"pad_bus_{mode.removeprefix('pad_')}"
        for corner in pad_bus.CORNERS:
            for value in ("0.0", "0.1", "0.25", "0.5", "1.0"):
                run = folder / mode / corner / "spec" / bench / f"{corner}_pad_bus_ohm_{value}"
                run.mkdir(parents=True)
                shutil.copy(CASES / "sweeps" / "cells_pad_extracted.spice", run / "cells.spice")
    return folder


def reuse(runs, output, capsys=None):
    code = pad_bus.main(["--out", str(runs), "--reuse", "--command", COMMAND, "--date", "2026-12-24",
                         "--output", str(output)])
    return code, capsys.readouterr() if capsys else None


def fail_to_run(command, **options):
    raise AssertionError(f"ran {command}")


def test_reuse_known_document(runs, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweep.subprocess, "run", fail_to_run)
    output = tmp_path / "pad_bus.md"
    code, printed = reuse(runs, output, capsys)
    assert code == 0 and printed.out == "pad_bus: largest bus holding 4.5 V: 0.1 ohm\n"
    assert output.read_text() == (CASES / "pad_bus" / "expected.md").read_text()
    assert not (tmp_path / "build").exists()


def test_reuse_names_mixed_netlists(runs, tmp_path):
    run = runs / "pad_nd" / "ff_hot" / "spec" / "pad_bus_nd" / "ff_hot_pad_bus_ohm_0.5"
    shutil.copy(CASES / "sweeps" / "cells_pad_schematic.spice", run / "cells.spice")
    output = tmp_path / "pad_bus.md"
    assert reuse(runs, output)[0] == 0
    text = output.read_text()
    assert "| netlists | the last column of each table names the netlist of each run |" in text
    assert "| 0.5 | 5.55 | no | schematic |" in text


@pytest.mark.parametrize("change, words", [
    (lambda runs: (runs / "pad_ps" / "ff_hot.log").unlink(), "pad_bus_ps at ff_hot, pad_bus_ohm=0,0.1,0.25,0.5,1:"),
    (lambda runs: shutil.copy(runs / "pad_ps" / "ss_cold.log", runs / "pad_ps" / "ff_hot.log"), "log of another run"),
    (lambda runs: shutil.rmtree(runs / "pad_nd" / "ss_cold" / "spec" / "pad_bus_nd" / "ss_cold_pad_bus_ohm_0.25"),
     "pad_bus_ohm=0.25: no figures or no run folder"),
    (lambda runs: (runs / "pad_nd" / "ff_hot.log").write_text(
        (runs / "pad_nd" / "ff_hot.log").read_text().replace("pad_bus_ohm=1.0: vpeak_v=7.44", "pad_bus_ohm=1.0: vpeak_v=")),
     "pad_bus_ohm=1.0"),
    (lambda runs: (runs / "pad_ps" / "ss_cold.log").write_text(
        (runs / "pad_ps" / "ss_cold.log").read_text().replace("vpeak_v=4.1", "ipeak_ua=4.1")), "no vpeak_v"),
])
def test_reuse_garbled_runs_write_nothing(runs, tmp_path, capsys, change, words):
    change(runs)
    output = tmp_path / "pad_bus.md"
    code, printed = reuse(runs, output, capsys)
    assert code == 1 and words in printed.err and printed.err.startswith("pad_bus: ")
    assert not output.exists()


def test_reuse_reports_every_failed_sweep(runs, tmp_path, capsys):
    for mode in pad_bus.MODES:
        (runs / mode / "ss_cold.log").unlink()
    code, printed = reuse(runs, tmp_path / "pad_bus.md", capsys)
    lines = printed.err.splitlines()
    assert code == 1 and len(lines) == 2 and all(line.startswith("pad_bus: pad_bus_") for line in lines)
