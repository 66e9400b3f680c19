import csv
import math
import shutil
import subprocess
import sys
import threading
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "sweeps"))
import points  # noqa: E402
import powerup_ramp  # noqa: E402
import sweep  # noqa: E402
from sweep import SweepError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sweeps"
COMMAND = "bash benches/sweeps/powerup_ramp.sh build/sweeps/powerup"
GRID = [0.5, 1, 2, 5, 10, 20]


class Signoff:
    """Stands in for `signoff sim`: one run folder and one printed line for each value of --at."""

    def __init__(self, figures, cells="cells_extracted.spice", code=0, table=None, spell=str,
                 no_line=(), no_folder=(), noise=()):
        self.figures = figures
        self.cells = cells
        self.code = code
        self.table = table
        self.spell = spell
        self.no_line = set(no_line)
        self.no_folder = set(no_folder)
        self.noise = list(noise)
        self.calls = []
        self.lock = threading.Lock()

    def __call__(self, command, **options):
        with self.lock:
            self.calls.append(list(command))
        bench = command[3]
        corner = command[command.index("--corner") + 1]
        setting, _, values = command[command.index("--at") + 1].partition("=")
        out = Path(command[command.index("--out") + 1])
        shutil.rmtree(out, ignore_errors=True)
        (out / "spec").mkdir(parents=True)

        lines = [f"row headroom, met: 400 mV (at least 150) at {corner}"]
        for text in values.split(","):
            shown = self.spell(text)
            if text not in self.no_folder:
                folder = out / "spec" / bench / f"{corner}_{setting}_{shown}"
                folder.mkdir(parents=True)
                cells = self.cells if isinstance(self.cells, str) else self.cells(bench, corner, text)
                shutil.copy(CASES / cells, folder / "cells.spice")
            if text not in self.no_line:
                lines.append(f"{bench} {corner} {setting}={shown}: {self.figures(bench, corner, text)}")
        lines += self.noise
        lines.append(f"Not a sign-off. Configured netlists; runs in {out}/spec")

        if self.table:
            shutil.copy(CASES / self.table, out / "spec" / "table.md")
        return subprocess.CompletedProcess(command, self.code, stdout="\n".join(lines) + "\n")

    def settings(self):
        return [call[call.index("--at") + 1] for call in self.calls]


@pytest.fixture
def install(monkeypatch):
    def use(fake):
        layer = types.SimpleNamespace(run=fake, PIPE=subprocess.PIPE, STDOUT=subprocess.STDOUT)
        monkeypatch.setattr(sweep, "subprocess", layer)
        return fake
    return use


DATE = "2026-12-23"


# made-up peak current of a power-up ramp, above 100 uA exactly for ramps shorter than the threshold

def peak_ua(threshold_us, time_us):
    return 100 * (threshold_us / time_us) ** 2


def ramp_us(text):
    assert text.endswith("u")
    return float(text[:-1])


def at(found, value):
    keys = [key for key in found if math.isclose(key, value, rel_tol=1e-12)]
    assert len(keys) == 1
    return found[keys[0]]


def ramp_figures(thresholds):
    def figures(bench, corner, text):
        assert bench == "powerup_ramp"
        return f"ipeak_ua={peak_ua(thresholds[corner], ramp_us(text)):.6g}"
    return figures


# numbers with SI suffixes

@pytest.mark.parametrize("text, value", [
    ("0.5u", 0.5e-6),
    ("10u", 10e-6),
    ("3.162u", 3.162e-6),
    ("-40", -40.0),
    ("-40.0", -40.0),
    ("+1.5u", 1.5e-6),
    ("85.0", 85.0),
    (".5", 0.5),
    ("5.", 5.0),
    ("1e-6", 1e-6),
    ("2.5E-3", 2.5e-3),
    ("100n", 100e-9),
    ("22p", 22e-12),
    ("3f", 3e-15),
    ("4k", 4e3),
    ("1m", 1e-3),
    ("1M", 1e-3),
    ("1meg", 1e6),
    ("1MEG", 1e6),
    ("2g", 2e9),
    (" 1u ", 1e-6),
])
def test_number(text, value):
    assert sweep.number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "u", "1uu", "1x", "1 u", "1,5", "1.2.3", "--1", "1e", "nan", "inf", "abc"])
def test_number_refused(text):
    with pytest.raises(SweepError, match="not a number"):
        sweep.number(text)


# printed figures of one run

def test_figures_known():
    text = "t_on_ns=1181.1, t_release_us=1.4283, gate_peak_v=-0.71905"
    assert sweep.figures_of(text, "ramp at tt") == {"t_on_ns": 1181.1, "t_release_us": 1.4283, "gate_peak_v": -0.71905}


def test_figures_exponent():
    assert sweep.figures_of("ipeak_ua=5.4798e4", "x") == {"ipeak_ua": 54798.0}


@pytest.mark.parametrize("text", [
    "",
    "ipeak_ua",
    "ipeak_ua=",
    "=54798",
    "ipeak_ua=abc",
    "ipeak_ua=12u",
    "ipeak_ua=nan",
    "ipeak_ua=inf",
    "ipeak_ua=1,t_on_ns=2",
    "ipeak_ua=1, ",
    "Ipeak=1",
    "ipeak ua=1",
    "failed (see run.log)",
])
def test_figures_garbled(text):
    with pytest.raises(SweepError, match="powerup_ramp at tt, ramp_time=1u"):
        sweep.figures_of(text, "powerup_ramp at tt, ramp_time=1u")


def test_figures_repeated_name():
    with pytest.raises(SweepError):
        sweep.figures_of("ipeak_ua=5, ipeak_ua=500", "powerup_ramp at tt, ramp_time=1u")


# netlist source of a run

@pytest.mark.parametrize("case, label", [
    ("cells_extracted.spice", "extracted core"),
    ("cells_rdiode_schematic.spice", "schematic"),
    ("cells_schematic.spice", "schematic"),
])
def test_source(tmp_path, case, label):
    shutil.copy(CASES / case, tmp_path / "cells.spice")
    assert sweep.source(str(tmp_path)) == label


PAD_CELLS = (*sweep.CORE, "papwell_paddiodes")


@pytest.mark.parametrize("case, label", [
    ("cells_pad_extracted.spice", "extracted core"),
    ("cells_pad_schematic.spice", "schematic"),
])
def test_source_with_pad(tmp_path, case, label):
    shutil.copy(CASES / case, tmp_path / "cells.spice")
    assert sweep.source(str(tmp_path), PAD_CELLS) == label


def test_source_pad_missing(tmp_path):
    shutil.copy(CASES / "cells_extracted.spice", tmp_path / "cells.spice")
    with pytest.raises(SweepError, match="no title for papwell_paddiodes"):
        sweep.source(str(tmp_path), PAD_CELLS)


def test_source_missing(tmp_path):
    with pytest.raises(SweepError, match="cells.spice"):
        sweep.source(str(tmp_path))


def test_source_without_titles(tmp_path):
    shutil.copy(CASES / "cells_no_titles.spice", tmp_path / "cells.spice")
    with pytest.raises(SweepError):
        sweep.source(str(tmp_path))


# missed rows of a spec table

@pytest.mark.parametrize("case, found", [
    ("table_met.md", False),
    ("table_missed.md", True),
    ("table_missed_schematic.md", True),
])
def test_missed(tmp_path, case, found):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / case, tmp_path / "spec" / "table.md")
    assert sweep.missed(str(tmp_path)) is found


def test_missed_without_table(tmp_path):
    assert sweep.missed(str(tmp_path)) is False


# one sweep under signoff sim

def test_simulate_known(tmp_path, install):
    figures = {"-40": "t_on_ns=1181.1, t_release_us=1.4283", "27": "t_on_ns=1827.1, t_release_us=2.1447",
               "85": "t_on_ns=2582.5, t_release_us=2.9817"}
    cells = {"-40": "cells_extracted.spice", "27": "cells_rdiode_schematic.spice", "85": "cells_extracted.spice"}
    fake = install(Signoff(lambda bench, corner, text: figures[text], cells=lambda bench, corner, text: cells[text],
                           spell=lambda text: repr(float(text))))
    out = tmp_path / "runs" / "ramp"
    found = sweep.simulate("ramp", "tt", "temp", ["-40", "27", "85"], str(out))

    assert found == {
        -40.0: ({"t_on_ns": 1181.1, "t_release_us": 1.4283}, "extracted core"),
        27.0: ({"t_on_ns": 1827.1, "t_release_us": 2.1447}, "schematic"),
        85.0: ({"t_on_ns": 2582.5, "t_release_us": 2.9817}, "extracted core"),
    }
    assert fake.calls == [["signoff", "sim", "benches/sweeps/sweeps.toml", "ramp", "--corner", "tt", "--samples", "0",
                           "-j", "1", "--at", "temp=-40,27,85", "--out", str(out)]]
    log = (tmp_path / "runs" / "ramp.log").read_text().splitlines()
    assert log[0] == " ".join(fake.calls[0])
    assert "ramp tt temp=27.0: t_on_ns=1827.1, t_release_us=2.1447" in log


def test_simulate_si_values(tmp_path, install):
    install(Signoff(ramp_figures({"ss_cold": 1.43})))
    found = sweep.simulate("powerup_ramp", "ss_cold", "ramp_time", ["0.5u", "1.414u", "20u"], str(tmp_path / "grid"))
    assert sorted(found) == pytest.approx([0.5e-6, 1.414e-6, 20e-6], rel=1e-12)
    assert [found[key][0]["ipeak_ua"] for key in sorted(found)] == [817.96, 102.276, 0.511225]


def test_simulate_neighbouring_values(tmp_path, install):
    install(Signoff(ramp_figures({"tt": 3.3})))
    found = sweep.simulate("powerup_ramp", "tt", "ramp_time", ["3.348u", "3.349u"], str(tmp_path / "grid"))
    assert at(found, 3.348e-6)[0] == {"ipeak_ua": 97.1532}
    assert at(found, 3.349e-6)[0] == {"ipeak_ua": 97.0952}


def test_simulate_other_lines_ignored(tmp_path, install):
    noise = ["powerup_ramp ss_cold ramp_time=1u: ipeak_ua=9999", "ramp tt ramp_time=1u: ipeak_ua=9999",
             "powerup_ramp tt temp=1u: ipeak_ua=9999"]
    install(Signoff(ramp_figures({"tt": 3.3}), noise=noise))
    found = sweep.simulate("powerup_ramp", "tt", "ramp_time", ["1u"], str(tmp_path / "grid"))
    assert at(found, 1e-6)[0] == {"ipeak_ua": 1089.0}


@pytest.mark.parametrize("table", ["table_missed.md", "table_missed_schematic.md"])
def test_simulate_missed_row_keeps_figures(tmp_path, install, capsys, table):
    install(Signoff(ramp_figures({"tt": 3.3}), code=1, table=table))
    found = sweep.simulate("powerup_ramp", "tt", "ramp_time", ["2u", "5u"], str(tmp_path / "grid"))
    assert at(found, 2e-6)[0] == {"ipeak_ua": 272.25} and at(found, 5e-6)[0] == {"ipeak_ua": 43.56}
    assert "a locked row is missed" in capsys.readouterr().err


@pytest.mark.parametrize("code, table", [(1, "table_met.md"), (1, None), (2, "table_missed.md"), (-9, None)])
def test_simulate_failed_run(tmp_path, install, code, table):
    install(Signoff(ramp_figures({"tt": 3.3}), code=code, table=table))
    with pytest.raises(SweepError, match=rf"signoff sim exit {code}, see .*grid\.log"):
        sweep.simulate("powerup_ramp", "tt", "ramp_time", ["2u", "5u"], str(tmp_path / "grid"))


@pytest.mark.parametrize("option", ["no_line", "no_folder"])
def test_simulate_run_missing(tmp_path, install, option):
    install(Signoff(ramp_figures({"tt": 3.3}), **{option: ["5u"]}))
    with pytest.raises(SweepError, match="ramp_time=5u: no figures or no run folder"):
        sweep.simulate("powerup_ramp", "tt", "ramp_time", ["2u", "5u", "10u"], str(tmp_path / "grid"))


def test_simulate_garbled_line(tmp_path, install):
    install(Signoff(lambda bench, corner, text: "ipeak_ua=nan" if text == "5u" else "ipeak_ua=1"))
    with pytest.raises(SweepError, match="ramp_time=5u"):
        sweep.simulate("powerup_ramp", "tt", "ramp_time", ["2u", "5u"], str(tmp_path / "grid"))


def test_simulate_missing_cells(tmp_path, install):
    fake = Signoff(ramp_figures({"tt": 3.3}))

    def without_cells(command, **options):
        result = fake(command, **options)
        (Path(command[command.index("--out") + 1]) / "spec" / "powerup_ramp" / "tt_ramp_time_2u" / "cells.spice").unlink()
        return result
    install(without_cells)
    with pytest.raises(SweepError, match="cells.spice"):
        sweep.simulate("powerup_ramp", "tt", "ramp_time", ["2u"], str(tmp_path / "grid"))


# search of the shortest passing ramp

@pytest.mark.parametrize("threshold, low, high, middles", [
    (3.3, 3.254, 3.348, [3.162, 3.976, 3.546, 3.348, 3.254]),
    (1.43, 1.414, 1.445, [1.414, 1.682, 1.542, 1.477, 1.445]),
    (0.7, 0.6919, 0.7071, [0.7071, 0.5946, 0.6484, 0.6771, 0.6919]),
    (6.6, 6.484, 6.626, [7.071, 5.946, 6.484, 6.771, 6.626]),
    (12.0, 11.89, 12.15, [14.14, 11.89, 12.97, 12.42, 12.15]),
])
def test_search_known_threshold(tmp_path, install, threshold, low, high, middles):
    fake = install(Signoff(ramp_figures({"tt": threshold})))
    runs, found_low, found_high = powerup_ramp.search("tt", str(tmp_path))

    assert (found_low, found_high) == (low, high)
    assert found_low < threshold < found_high
    assert found_high - found_low == pytest.approx(high - low, abs=1e-9)
    # five halvings of a grid step of at most 2.5 on a log scale
    assert found_high / found_low < 2.5 ** (1 / 32) * 1.001

    assert fake.settings() == ["ramp_time=0.5u,1u,2u,5u,10u,20u"] + [f"ramp_time={middle:g}u" for middle in middles]
    assert [call[-1] for call in fake.calls] == [str(tmp_path / "tt" / "grid")] + \
        [str(tmp_path / "tt" / f"bisection{step}") for step in range(1, 6)]
    assert sorted(runs) == sorted(GRID + middles)
    for time, (peak, origin) in runs.items():
        assert peak == pytest.approx(peak_ua(threshold, time), rel=1e-5) and origin == "extracted core"


def test_search_limit_is_met_at_exactly_100_ua(tmp_path, install, monkeypatch, corners):
    install(Signoff(ramp_figures({"tt": 5.0})))
    runs, low, high = powerup_ramp.search("tt", str(tmp_path))
    assert runs[5][0] == 100.0
    assert (low, high) == (4.859, 5)

    text = powerup_ramp.render(COMMAND, DATE, {"tt": (runs, low, high)}, corners)
    assert "| 4.859 | 105.89 | no | extracted core |\n| 5 | 100 | yes | extracted core |" in text


def test_search_limit_is_met_at_exactly_100_ua_on_a_middle(tmp_path, install):
    install(Signoff(ramp_figures({"tt": 3.162})))
    runs, low, high = powerup_ramp.search("tt", str(tmp_path))
    assert runs[3.162][0] == 100.0
    assert (low, high) == (3.073, 3.162)


def test_search_passing_ramp_below_a_failing_one(tmp_path, install):
    def figures(bench, corner, text):
        time = ramp_us(text)
        return "ipeak_ua=50" if time == 1 else f"ipeak_ua={peak_ua(3.3, time):.6g}"
    install(Signoff(figures))
    runs, low, high = powerup_ramp.search("tt", str(tmp_path))
    assert (low, high) == (3.254, 3.348)
    assert runs[1][0] == 50 and runs[0.5][0] > 100 and runs[2][0] > 100


def test_search_stops_at_adjacent_four_digit_values(tmp_path, install, monkeypatch):
    monkeypatch.setattr(powerup_ramp, "BISECTIONS", 40)
    fake = install(Signoff(ramp_figures({"tt": 3.30025})))
    runs, low, high = powerup_ramp.search("tt", str(tmp_path))
    assert (low, high) == (3.3, 3.301)
    assert len(fake.calls) == 1 + 12


def test_search_stops_below_1_us(tmp_path, install, monkeypatch):
    monkeypatch.setattr(powerup_ramp, "BISECTIONS", 40)
    fake = install(Signoff(ramp_figures({"tt": 0.99995})))
    runs, low, high = powerup_ramp.search("tt", str(tmp_path))
    assert (low, high) == (0.9999, 1)
    assert len(fake.calls) == 1 + 13


def test_search_every_ramp_passes(tmp_path, install):
    fake = install(Signoff(ramp_figures({"tt": 0.4})))
    with pytest.raises(SweepError, match="tt: every ramp of the grid passes, down to 0.5 us"):
        powerup_ramp.search("tt", str(tmp_path))
    assert len(fake.calls) == 1


def test_search_longest_ramp_fails(tmp_path, install):
    install(Signoff(ramp_figures({"tt": 25.0})))
    with pytest.raises(SweepError, match="tt: the longest ramp of the grid, 20 us, fails"):
        powerup_ramp.search("tt", str(tmp_path))


def test_search_no_peak_figure(tmp_path, install):
    install(Signoff(lambda bench, corner, text: "ipeak_na=3"))
    with pytest.raises(SweepError, match="no ipeak_ua"):
        powerup_ramp.search("tt", str(tmp_path))


def test_search_garbled_bisection(tmp_path, install):
    def figures(bench, corner, text):
        return "ipeak_ua=" if text == "3.976u" else f"ipeak_ua={peak_ua(3.3, ramp_us(text)):.6g}"
    install(Signoff(figures))
    with pytest.raises(SweepError, match="ramp_time=3.976u"):
        powerup_ramp.search("tt", str(tmp_path))


# datasheet table of the shortest ramp

@pytest.fixture
def corners(monkeypatch):
    monkeypatch.setattr(powerup_ramp, "LIMITS", str(CASES / "limits.toml"))
    return powerup_ramp.corner_settings()


def test_passives():
    assert powerup_ramp.passives({"name": "tt"}) == "nominal"
    assert powerup_ramp.passives({"res": "low", "cap": "low"}) == "low"
    assert powerup_ramp.passives({"res": "low", "cap": "high"}) == "low, high"


def table_rows(text):
    section = text.split("## Shortest passing ramp")[1].split("\n## ")[0]
    rows = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("corner", "---"):
            rows[cells[0]] = cells
    return rows


@pytest.mark.parametrize("order", [["tt", "ff_hot"], ["ff_hot", "tt"]])
def test_write_binding_corner_in_either_order(tmp_path, monkeypatch, corners, order):
    # tt has the longer passing ramp but the shorter failing one, so only the passing edge names it
    results = {
        "tt": ({4.0: (150.0, "extracted core"), 6.0: (60.0, "extracted core")}, 4.0, 6.0),
        "ff_hot": ({5.0: (120.0, "extracted core"), 5.5: (90.0, "extracted core")}, 5.0, 5.5),
    }
    text = powerup_ramp.render(COMMAND, DATE, {name: results[name] for name in order}, corners)
    assert "Over the locked corners, a power-up ramp must take at least 6 us, which tt sets." in text
    rows = table_rows(text)
    assert rows["tt"] == ["tt", "tt", "1.8", "27", "nominal", "6", "4", "2.000 (33.3 %)"]
    assert rows["ff_hot"] == ["ff_hot", "ff", "1.98", "85", "high", "5.5", "5", "0.500 (9.1 %)"]


def test_write_mixed_sources_and_passing_note(tmp_path, monkeypatch, corners):
    runs = {0.5: (400.0, "schematic"), 1: (80.0, "schematic"), 2: (120.0, "extracted core"),
            2.5: (99.5, "extracted core"), 5: (30.0, "extracted core")}
    text = powerup_ramp.render(COMMAND, DATE, {"ss_cold": (runs, 2, 2.5)}, corners)
    assert "| netlists | the last column of each table names the netlist of each run |" in text
    assert "extracted from their layouts" not in text
    assert "| 1 | 80 | yes | schematic |\n| 2 | 120 | no | extracted core |\n| 2.5 | 99.5 | yes | extracted core |" in text
    assert ("Ramps of 1 us passed although a longer one failed, so the shortest passing ramp is taken above the "
            "longest failing one.") in text
    assert table_rows(text)["ss_cold"][5:] == ["2.5", "2", "0.500 (20.0 %)"]


# whole sweep at the four corners

def run_powerup(monkeypatch, tmp_path):
    output = tmp_path / "powerup_ramp.md"
    monkeypatch.setattr(powerup_ramp, "LIMITS", str(CASES / "limits.toml"))
    monkeypatch.setattr(sys, "argv", ["powerup_ramp.py", "--out", str(tmp_path / "runs"), "--command", COMMAND,
                                      "--date", DATE, "--output", str(output)])
    return powerup_ramp.main(), output


THRESHOLDS = {"tt": 3.3, "ss_cold": 1.43, "ss_hot": 0.7, "ff_hot": 6.6}


def test_powerup_known_table(tmp_path, monkeypatch, install, capsys):
    fake = install(Signoff(ramp_figures(THRESHOLDS)))
    code, output = run_powerup(monkeypatch, tmp_path)
    assert code == 0
    assert output.read_text() == (CASES / "powerup_ramp_expected.md").read_text()
    assert len(fake.calls) == 4 * 6
    printed = capsys.readouterr().out.splitlines()
    assert printed == [
        "powerup_ramp: tt: shortest passing ramp 3.348 us, longest failing 3.254 us, 11 runs",
        "powerup_ramp: ss_cold: shortest passing ramp 1.445 us, longest failing 1.414 us, 11 runs",
        "powerup_ramp: ss_hot: shortest passing ramp 0.7071 us, longest failing 0.6919 us, 11 runs",
        "powerup_ramp: ff_hot: shortest passing ramp 6.626 us, longest failing 6.484 us, 11 runs",
    ]


def test_powerup_binding_first_corner(tmp_path, monkeypatch, install):
    install(Signoff(ramp_figures(THRESHOLDS | {"tt": 12.0})))
    code, output = run_powerup(monkeypatch, tmp_path)
    assert code == 0
    assert "a power-up ramp must take at least 12.15 us, which tt sets." in output.read_text()


def test_powerup_mixed_sources(tmp_path, monkeypatch, install):
    cells = {"ff_hot": "cells_rdiode_schematic.spice"}
    install(Signoff(ramp_figures(THRESHOLDS),
                    cells=lambda bench, corner, text: cells.get(corner, "cells_extracted.spice")))
    code, output = run_powerup(monkeypatch, tmp_path)
    assert code == 0
    text = output.read_text()
    assert "| netlists | the last column of each table names the netlist of each run |" in text
    ff_hot = text.split("## ff_hot")[1]
    others = text.split("## ff_hot")[0].split("## tt")[1]
    assert ff_hot.count("| schematic |") == 11 and "extracted core" not in ff_hot
    assert others.count("| extracted core |") == 33 and "| schematic |" not in others


@pytest.mark.parametrize("thresholds, words", [
    (THRESHOLDS | {"ss_hot": 0.4}, "powerup_ramp: ss_hot: every ramp of the grid passes"),
    (THRESHOLDS | {"tt": 21.0}, "powerup_ramp: tt: the longest ramp of the grid, 20 us, fails"),
])
def test_powerup_failed_corner_writes_nothing(tmp_path, monkeypatch, install, capsys, thresholds, words):
    install(Signoff(ramp_figures(thresholds)))
    code, output = run_powerup(monkeypatch, tmp_path)
    assert code == 1 and words in capsys.readouterr().err
    assert not output.exists()


def test_powerup_failed_signoff_writes_nothing(tmp_path, monkeypatch, install, capsys):
    install(Signoff(ramp_figures(THRESHOLDS), code=1, table="table_met.md"))
    code, output = run_powerup(monkeypatch, tmp_path)
    assert code == 1 and "signoff sim exit 1" in capsys.readouterr().err
    assert not output.exists()


def test_powerup_reuse_gives_the_same_document(tmp_path, monkeypatch, install):
    install(Signoff(ramp_figures(THRESHOLDS)))
    code, output = run_powerup(monkeypatch, tmp_path)
    first = output.read_text()
    output.unlink()
    fake = install(Signoff(ramp_figures(THRESHOLDS)))
    monkeypatch.setattr(sys, "argv", [*sys.argv, "--reuse"])
    assert powerup_ramp.main() == 0
    assert fake.calls == [] and output.read_text() == first


def test_powerup_reuse_without_runs_writes_nothing(tmp_path, monkeypatch, install, capsys):
    fake = install(Signoff(ramp_figures(THRESHOLDS)))
    output = tmp_path / "powerup_ramp.md"
    monkeypatch.setattr(powerup_ramp, "LIMITS", str(CASES / "limits.toml"))
    code = powerup_ramp.main(["--out", str(tmp_path / "runs"), "--reuse", "--command", COMMAND, "--output", str(output)])
    error = capsys.readouterr().err.splitlines()
    assert code == 1 and fake.calls == [] and not output.exists()
    assert len(error) == 4 and all("grid.log" in line and line.startswith("powerup_ramp: ") for line in error)


# transistor points

POINTS = {
    ("tlp", "0.1"): "iclamp_a=0.0999991, vclamp_v=1.29164",
    ("tlp", "0.5"): "iclamp_a=0.500004, vclamp_v=1.46602",
    ("tlp", "1"): "iclamp_a=1.00002, vclamp_v=1.60671",
    ("tlp", "2"): "iclamp_a=1.99987, vclamp_v=1.85034",
    ("standby", "-40"): "istandby_na=106.694, mp_headroom_mv=612.3",
    ("standby", "0"): "istandby_na=114.532, mp_headroom_mv=577.1",
    ("standby", "27"): "istandby_na=120.494, mp_headroom_mv=550.2",
    ("standby", "55"): "istandby_na=130.716, mp_headroom_mv=521.9",
    ("standby", "85"): "istandby_na=163.904, mp_headroom_mv=488.4",
    ("ramp", "-40"): "t_on_ns=1181.12, t_release_us=1.42834, gate_peak_v=0.71905",
    ("ramp", "27"): "t_on_ns=1827.07, t_release_us=2.14466, gate_peak_v=0.69514",
    ("ramp", "85"): "t_on_ns=2582.48, t_release_us=2.98171, gate_peak_v=0.6792",
    ("step_amplitude", "0.1"): "gate_lift_mv=28.7441, t_recover_us=0.012",
    ("step_amplitude", "0.3"): "gate_lift_mv=86.4913, t_recover_us=0.012",
    ("step_amplitude", "0.5"): "gate_lift_mv=144.583, t_recover_us=0.013",
    ("step_amplitude", "1.0"): "gate_lift_mv=655.462, t_recover_us=0.021",
}


def point_figures(changes=None):
    table = POINTS | (changes or {})
    return lambda bench, corner, text: table[bench, text]


def signoff_spelling(text):
    return repr(float(text))


def run_points(monkeypatch, tmp_path):
    monkeypatch.setattr(sys, "argv", ["points.py", "--out", str(tmp_path)])
    return points.main(), tmp_path / "transistor_points.csv"


def test_points_known_csv(tmp_path, monkeypatch, install, capsys):
    fake = install(Signoff(point_figures(), spell=signoff_spelling))
    code, path = run_points(monkeypatch, tmp_path)
    assert code == 0
    assert path.read_text() == (CASES / "points_expected.csv").read_text()
    assert not (tmp_path / "transistor_points.csv.part").exists()
    assert sorted(fake.settings()) == ["pulse_current=0.1,0.5,1,2", "step_voltage=0.1,0.3,0.5,1.0",
                                       "temp=-40,0,27,55,85", "temp=-40,27,85"]
    assert all(call[call.index("--corner") + 1] == "tt" for call in fake.calls)
    assert capsys.readouterr().out == f"points: 19 points in {path}\n"


def test_points_source_of_each_run(tmp_path, install):
    cells = {"27": "cells_rdiode_schematic.spice"}
    install(Signoff(point_figures(), spell=signoff_spelling,
                    cells=lambda bench, corner, text: cells.get(text, "cells_extracted.spice")))
    curves = [("standby_current", None, "C", "istandby_na", "nA")]
    rows = points.points("standby", "temp", ["-40", "0", "27", "55", "85"], curves, str(tmp_path))
    assert [row[-1] for row in rows] == ["extracted core", "extracted core", "schematic", "extracted core",
                                         "extracted core"]


def test_points_two_curves_of_one_run(tmp_path, install):
    install(Signoff(point_figures(), spell=signoff_spelling))
    curves = [("on_time", None, "C", "t_on_ns", "ns"), ("release", None, "C", "t_release_us", "us")]
    rows = points.points("ramp", "temp", ["-40", "27", "85"], curves, str(tmp_path))
    assert rows == [
        ["on_time", "-40", "C", "1181.1", "ns", "extracted core"],
        ["on_time", "27", "C", "1827.1", "ns", "extracted core"],
        ["on_time", "85", "C", "2582.5", "ns", "extracted core"],
        ["release", "-40", "C", "1.4283", "us", "extracted core"],
        ["release", "27", "C", "2.1447", "us", "extracted core"],
        ["release", "85", "C", "2.9817", "us", "extracted core"],
    ]


@pytest.mark.parametrize("current, good", [
    (1.0, True),
    (0.995, True),
    (1.006, True),
    (0.985, False),
    (1.015, False),
    (0.5, False),
    (2.0, False),
    (-1.0, False),
])
def test_points_tlp_current(tmp_path, install, current, good):
    install(Signoff(point_figures({("tlp", "1"): f"iclamp_a={current}, vclamp_v=1.60671"}), spell=signoff_spelling))
    curves = [("clamp_voltage", "iclamp_a", "A", "vclamp_v", "V")]
    if good:
        rows = points.points("tlp", "pulse_current", ["0.5", "1"], curves, str(tmp_path))
        assert rows[1] == ["clamp_voltage", f"{current:.5g}", "A", "1.6067", "V", "extracted core"]
    else:
        with pytest.raises(SweepError, match=r"pulse_current=1: the clamp carries .* of the 1 A pulse"):
            points.points("tlp", "pulse_current", ["0.5", "1"], curves, str(tmp_path))


@pytest.mark.parametrize("bench, value, printed, words", [
    ("ramp", "27", "t_on_ns=1827.07, gate_peak_v=0.69514", "ramp at tt, temp=27: no t_release_us"),
    ("tlp", "0.5", "vclamp_v=1.46602", "tlp at tt, pulse_current=0.5: no iclamp_a"),
    ("standby", "55", "istandby_na=x", "standby at tt, temp=55"),
    ("step_amplitude", "0.3", "gate_lift_mv=inf", "step_amplitude at tt, step_voltage=0.3"),
])
def test_points_garbled_run_writes_nothing(tmp_path, monkeypatch, install, capsys, bench, value, printed, words):
    install(Signoff(point_figures({(bench, value): printed}), spell=signoff_spelling))
    (tmp_path / "transistor_points.csv").write_text("curve,x,x_unit,y,y_unit,source\nold,1,A,1,V,schematic\n")
    code, path = run_points(monkeypatch, tmp_path)
    assert code == 1 and words in capsys.readouterr().err
    assert not path.exists() and not (tmp_path / "transistor_points.csv.part").exists()


def test_points_missing_run_writes_nothing(tmp_path, monkeypatch, install, capsys):
    install(Signoff(point_figures(), spell=signoff_spelling, no_folder=["0.5"]))
    code, path = run_points(monkeypatch, tmp_path)
    assert code == 1 and "no figures or no run folder" in capsys.readouterr().err
    assert not path.exists()


def test_points_csv_reads_back(tmp_path, monkeypatch, install):
    install(Signoff(point_figures(), spell=signoff_spelling))
    code, path = run_points(monkeypatch, tmp_path)
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert code == 0 and len(rows) == 19
    gate_lift = [(float(row["x"]), float(row["y"])) for row in rows if row["curve"] == "gate_lift"]
    assert gate_lift == [(0.1, 28.744), (0.3, 86.491), (0.5, 144.58), (1.0, 655.46)]
    assert all(math.isfinite(float(row["y"])) for row in rows)
