import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import curves  # noqa: E402


def run(celsius, plain_ns, estimate_ns):
    return {"celsius": celsius, "no_tc": {"t_on_ns": plain_ns}, "tc": {"t_on_ns": estimate_ns}}


RUNS = [run(-40.0, 1502.6, 1181.4), run(27.0, 1890.21, 1879.67), run(85.0, 2302.8, 2601.2)]


def test_on_time_bias_uses_the_model_without_coefficient():
    points = {"on_time": [(-40.0, 1181.1, "extracted core"), (85.0, 2500.0, "extracted core")]}
    found = curves.on_time_bias(RUNS, points)
    # (1502.6 - 1181.1) / 1181.1 and (2302.8 - 2500) / 2500, the second one short
    assert [(celsius, model, transistors) for celsius, model, transistors, _ in found] == [
        (-40.0, 1502.6, 1181.1), (85.0, 2302.8, 2500.0)]
    assert [percent for *_, percent in found] == pytest.approx([27.2204, -7.888], rel=1e-4, abs=0)


def test_on_time_bias_either_order():
    points = {"on_time": [(85.0, 2500.0, "extracted core"), (-40.0, 1181.1, "extracted core")]}
    found = curves.on_time_bias(RUNS[::-1], points)
    assert [celsius for celsius, *_ in found] == [85.0, -40.0]
    assert [percent for *_, percent in found] == pytest.approx([-7.888, 27.2204], rel=1e-4, abs=0)


def test_on_time_bias_without_a_matching_run():
    assert curves.on_time_bias(RUNS, {"on_time": [(55.0, 2200.0, "extracted core")]}) == []
    assert curves.on_time_bias(RUNS, {"release": [(27.0, 2.2, "extracted core")]}) == []


def test_table_states_the_bias(tmp_path):
    points = {"on_time": [(-40.0, 1181.1, "extracted core")]}
    runs = [{**item, "tc": {**item["tc"], "istandby_na": 100.0, "t_release_us": 1.0},
             "no_tc": {**item["no_tc"], "istandby_na": 100.0, "t_release_us": 1.0},
             "standby_split": {"bleed": 90.0, "bigfet": 9.0, "driver": 0.5, "reverse_diode": 0.5}} for item in RUNS]
    runs[1]["clamp_voltage"] = [[1.0, 1.61]]
    runs[1]["gate_lift"] = [[0.3, 86.5]]
    path = tmp_path / "curves.md"
    curves.write_table(runs, points, str(path), "make curves")
    text = path.read_text()
    assert "| -40 C | 1503 | 1181 | +27.2 % |" in text
    assert "on-time, model estimate with resistor tc (ns)" in text
    assert "| -40 C | 90 | 9 | 0.5 | 0.5 |" in text


def test_table_without_transistor_on_time_has_no_bias(tmp_path):
    runs = [{**item, "tc": {**item["tc"], "istandby_na": 100.0, "t_release_us": 1.0},
             "no_tc": {**item["no_tc"], "istandby_na": 100.0, "t_release_us": 1.0},
             "standby_split": {"bleed": 90.0, "bigfet": 9.0, "driver": 0.5, "reverse_diode": 0.5}} for item in RUNS]
    runs[1]["clamp_voltage"] = [[1.0, 1.61]]
    runs[1]["gate_lift"] = [[0.3, 86.5]]
    path = tmp_path / "curves.md"
    curves.write_table(runs, {}, str(path), "make curves")
    assert "model bias" not in path.read_text()
