import datetime
import json
import os
import shutil
import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import curves  # noqa: E402
from model.bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "curves"
CORNERS = Path("spec") / "model_curves"


class FixedDate(datetime.date):
    @classmethod
    def today(cls):
        return cls(2026, 12, 23)


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "model"
    shutil.copytree(CASES / "runs", folder)
    return folder


@pytest.fixture
def walk_order(monkeypatch):
    # os.walk follows the file system's own order, so the folders are listed sorted or reversed instead
    def use(reverse):
        def walk(top):
            for root, folders, files in os.walk(top):
                folders.sort(reverse=reverse)
                yield root, folders, files
        monkeypatch.setattr(curves, "os", types.SimpleNamespace(walk=walk, path=os.path))
    return use


@pytest.fixture
def fixed_date(monkeypatch):
    monkeypatch.setattr(curves, "datetime", types.SimpleNamespace(date=FixedDate))


def table(runs_list, tmp_path):
    path = tmp_path / "curves.md"
    curves.write_table(runs_list, curves.load_points(str(CASES / "points.csv")), str(path), "make curves")
    return path


# gathering the runs

@pytest.mark.parametrize("reverse", [False, True])
def test_load_runs_sorted_by_temperature(runs, walk_order, reverse):
    walk_order(reverse)
    found = curves.load_runs(str(runs))
    assert [item["celsius"] for item in found] == [-40.0, 27.0, 85.0]
    assert [item["tc"]["istandby_na"] for item in found] == [106.72, 118.04, 171.57]
    assert [item["no_tc"]["t_on_ns"] for item in found] == [1502.6, 1890.21, 2302.8]


def test_load_runs_one_run(runs):
    shutil.rmtree(runs / CORNERS / "tt_minus40")
    shutil.rmtree(runs / CORNERS / "tt_85")
    found = curves.load_runs(str(runs))
    assert len(found) == 1 and found[0]["celsius"] == 27.0


def test_load_runs_without_files(tmp_path):
    (tmp_path / "model" / "spec").mkdir(parents=True)
    with pytest.raises(BenchError, match="no curves.json"):
        curves.load_runs(str(tmp_path / "model"))


def test_load_runs_missing_folder(tmp_path):
    with pytest.raises(BenchError, match="no curves.json"):
        curves.load_runs(str(tmp_path / "absent"))


def test_load_runs_without_typical(runs):
    shutil.rmtree(runs / CORNERS / "tt")
    with pytest.raises(BenchError, match="no run at 27 C"):
        curves.load_runs(str(runs))


def test_load_runs_typical_as_text(runs):
    path = runs / CORNERS / "tt" / "curves.json"
    path.write_text(path.read_text().replace('"celsius": 27.0', '"celsius": "27"'))
    shutil.rmtree(runs / CORNERS / "tt_minus40")
    shutil.rmtree(runs / CORNERS / "tt_85")
    with pytest.raises(BenchError, match="no run at 27 C"):
        curves.load_runs(str(runs))


def test_load_runs_without_temperature(runs):
    # the plot command reports a missing key as its own error, as it does a BenchError
    shutil.copy(CASES / "garbled" / "no_celsius.json", runs / CORNERS / "tt_85" / "curves.json")
    with pytest.raises((BenchError, KeyError)):
        curves.load_runs(str(runs))


@pytest.mark.parametrize("case", ["truncated.json", "empty.json"])
def test_load_runs_cut_file(runs, case):
    shutil.copy(CASES / "garbled" / case, runs / CORNERS / "tt_85" / "curves.json")
    with pytest.raises(BenchError):
        curves.load_runs(str(runs))


# table of the model's curves

def test_write_table_known(runs, tmp_path, fixed_date):
    path = table(curves.load_runs(str(runs)), tmp_path)
    assert path.read_text() == (CASES / "expected.md").read_text()


@pytest.mark.parametrize("typical_first", [True, False])
def test_write_table_uses_the_typical_curves(runs, tmp_path, fixed_date, typical_first):
    typical = json.loads((runs / CORNERS / "tt" / "curves.json").read_text())
    hot = json.loads((runs / CORNERS / "tt_85" / "curves.json").read_text())
    hot["clamp_voltage"] = [[0.1, 2.57], [0.5, 2.92], [2.0, 3.76]]
    hot["gate_lift"] = [[0.1, 57.7], [0.3, 173.2], [1.0, 1304.1]]
    text = table([typical, hot] if typical_first else [hot, typical], tmp_path).read_text()

    assert "| 0.1 | 1.285 |\n| 0.5 | 1.459 |\n| 2 | 1.879 |\n" in text
    assert "| 0.1 | 28.9 |\n| 0.3 | 86.6 |\n| 1 | 652.0 |\n" in text
    assert "2.570" not in text and "1304.1" not in text


def test_write_table_missing_figure_writes_nothing(runs, tmp_path):
    shutil.copy(CASES / "garbled" / "no_release.json", runs / CORNERS / "tt_85" / "curves.json")
    path = tmp_path / "curves.md"
    with pytest.raises((BenchError, KeyError)):
        table(curves.load_runs(str(runs)), tmp_path)
    assert not path.exists()


def test_write_table_without_typical_curve_writes_nothing(runs, tmp_path):
    path = runs / CORNERS / "tt" / "curves.json"
    data = json.loads(path.read_text())
    del data["gate_lift"]
    path.write_text(json.dumps(data))
    with pytest.raises((BenchError, KeyError)):
        table(curves.load_runs(str(runs)), tmp_path)
    assert not (tmp_path / "curves.md").exists()


def test_nan_figure_writes_nothing(runs, tmp_path):
    shutil.copy(CASES / "garbled" / "nan.json", runs / CORNERS / "tt_85" / "curves.json")
    with pytest.raises(BenchError):
        table(curves.load_runs(str(runs)), tmp_path)
    assert not (tmp_path / "curves.md").exists()
