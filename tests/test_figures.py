import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import figures  # noqa: E402
from figures import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UNITS = ("_ns", "_us", "_mv", "_na", "_ua", "_v")


def pwl(time, points):
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def write_wave(path, time, *values):
    columns = []
    for value in values:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="% .9e")


def run_main(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = figures.main(["figures.py", bench])
    return code, capsys.readouterr().out


# waveform arithmetic

def test_first_window_trapezoid():
    time = np.linspace(0, 5e-6, 5001)
    current = pwl(time, [(0, 0), (100e-9, 40e-3), (700e-9, 40e-3), (900e-9, 0),
                         (1.5e-6, 0), (1.6e-6, 30e-3), (3.5e-6, 30e-3), (3.6e-6, 0), (5e-6, 0)])
    start, end = figures.first_window(time, current, 10e-3)
    assert start == pytest.approx(25e-9, abs=1e-12)
    assert end == pytest.approx(850e-9, abs=1e-12)


@pytest.mark.parametrize("points, message", [
    ([(0, 0), (1e-6, 20e-3), (2e-6, 15e-3)], "still above"),
    ([(0, 12e-3), (1e-6, 0), (2e-6, 0)], "at the start"),
])
def test_first_window_fails(points, message):
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(MeasureError, match=message):
        figures.first_window(time, pwl(time, points), 10e-3)


def test_release_exponential():
    time = np.linspace(0, 20e-6, 20001)
    current = 20e-3 * np.exp(-time / 1e-6)
    assert figures.release_time(time, current, 1e-3) == pytest.approx(1e-6 * math.log(20), rel=1e-6)


def test_release_takes_last_fall():
    time = np.linspace(0, 20e-6, 201)
    current = pwl(time, [(0, 20e-3), (2e-6, 0), (5e-6, 0), (6e-6, 4e-3), (8e-6, 0), (20e-6, 0)])
    assert figures.release_time(time, current, 1e-3) == pytest.approx(7.5e-6, abs=1e-12)


def test_release_never_above_and_still_above():
    time = np.linspace(0, 1e-6, 11)
    assert figures.release_time(time, np.full_like(time, 0.5e-3), 1e-3) == 0.0
    with pytest.raises(MeasureError, match="still above"):
        figures.release_time(time, np.linspace(0, 2e-3, 11), 1e-3)


# an overshoot leaves the band at 61.5 us and an opposite swing at 62.667 us
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_last_exit(sign):
    time = np.linspace(0, 70e-6, 701)
    swing = pwl(time, [(0, 0), (1e-6, 40e-6), (3e-6, 0), (60e-6, 0), (60.1e-6, 4e-6), (62e-6, 0),
                       (62.5e-6, -1.5e-6), (63e-6, 0), (70e-6, 0)])
    current = 3e-6 + sign * swing
    settle = figures.settle_time(time, current, 1e-6, 60e-6, 2e-6)
    assert settle == pytest.approx(2.5e-6 + 0.5e-6 / 3, abs=1e-12)


def test_settle_inside_band_and_unsettled():
    time = np.linspace(0, 70e-6, 701)
    assert figures.settle_time(time, 3e-6 + 0.5e-6 * (time < 61e-6), 1e-6, 60e-6, 2e-6) == 0.0
    drifting = 3e-6 + 0.1e-6 * np.clip(time - 65e-6, 0, None) / 1e-6
    with pytest.raises(MeasureError, match="not settled"):
        figures.settle_time(time, drifting, 1e-6, 60e-6, 2e-6)


def test_value_at_and_average():
    time = np.array([0, 0.4, 1.1, 2.0, 3.7, 5.0, 6.2, 8.9, 10.0])
    assert figures.value_at(time, 3 + 2 * time, 4.25) == pytest.approx(11.5)
    assert figures.average(time, 3 + 2 * time, 1.3, 7.9) == pytest.approx(12.2)
    step = pwl(time, [(0, 0), (5.0, 0), (6.2, 1), (10, 1)])
    assert figures.average(time, step, 4.0, 8.0) == pytest.approx((0.6 + 1.8) / 4)


@pytest.mark.parametrize("start, stop", [(-0.1, 5), (5, 10.1), (5, 5), (7, 3)])
def test_average_window_outside(start, stop):
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError, match="outside"):
        figures.average(time, time, start, stop)


@pytest.mark.parametrize("instant", [-1e-9, 10.001])
def test_value_at_outside(instant):
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError, match="outside"):
        figures.value_at(time, time, instant)


# peak picks, both orders

def triangles(time, peaks):
    return sum(height * np.clip(1 - np.abs(time - centre) / 10e-9, 0, None) for centre, height in peaks)


@pytest.mark.parametrize("first, second", [(3.1, 4.2), (4.2, 3.1)])
def test_hbm_pos_higher_peak(tmp_path, first, second):
    time = np.linspace(0, 200e-9, 201)
    vdd = triangles(time, [(40e-9, first), (140e-9, second)]) - triangles(time, [(90e-9, 5.0)])
    write_wave(tmp_path / "hbm_pos.txt", time, vdd, 0.5 * vdd, np.full_like(time, 6.0))
    assert figures.hbm_pos(tmp_path) == {"vpeak_v": pytest.approx(4.2)}


@pytest.mark.parametrize("first, second", [(1.1, 2.4), (2.4, 1.1)])
def test_hbm_neg_deeper_dip(tmp_path, first, second):
    time = np.linspace(0, 200e-9, 201)
    vdd = triangles(time, [(90e-9, 2.9)]) - triangles(time, [(40e-9, first), (140e-9, second)])
    write_wave(tmp_path / "hbm_neg.txt", time, vdd, 0.5 * vdd, np.full_like(time, -6.0))
    assert figures.hbm_neg(tmp_path) == {"vpeak_v": pytest.approx(2.4)}


@pytest.mark.parametrize("first, second", [(40e-6, 65e-6), (65e-6, 40e-6)])
def test_powerup_higher_peak(tmp_path, first, second):
    time = np.linspace(0, 200e-9, 201)
    current = triangles(time, [(40e-9, first), (140e-9, second)])
    write_wave(tmp_path / "powerup.txt", time, current, np.full_like(time, 0.05), np.full_like(time, 1.8))
    assert figures.powerup(tmp_path) == {"ipeak_ua": pytest.approx(65)}


# main on the files in cases

EXPECTED = {
    "hbm_pos": {"vpeak_v": 4.2},
    "hbm_neg": {"vpeak_v": 2.4},
    "ramp": {"t_on_ns": 600 + 1e3 * math.log(5) - 20, "t_release_us": 0.6 + math.log(50), "gate_peak_v": 1.62},
    "powerup": {"ipeak_ua": 65},
    "step": {"gate_lift_mv": 160, "t_recover_us": 2.5 + 0.5 / 3, "t_settle_us": 2.5 + 0.5 * 14 / 15},
    "standby": {"istandby_na": 150, "gate_mv": 10.85, "mp_vsd_v": 1.77, "mp_vgd_v": 1.72, "mp_headroom_mv": 30, "dp_drop_mv": 19.15},
}


@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_main_cases(monkeypatch, capsys, bench):
    code, out = run_main(monkeypatch, capsys, CASES, bench)
    assert code == 0
    printed = {}
    for line in out.splitlines():
        match = re.fullmatch(r"([a-z_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)", line)
        assert match, line
        assert match[1].endswith(UNITS), line
        printed[match[1]] = float(match[2])
    assert printed.keys() == EXPECTED[bench].keys()

    # the ramp decay is interpolated between samples 50 ns apart
    for name, value in EXPECTED[bench].items():
        assert printed[name] == pytest.approx(value, rel=1e-3 if bench == "ramp" else 1e-5), name


# inputs that must fail

GOOD = "0 0 0 0 0 0\n1e-9 1 1e-9 1 1e-9 1\n2e-9 0 2e-9 0 2e-9 0\n"
BROKEN = {
    "empty": "",
    "garbled": GOOD.replace("1e-9 1 1e-9", "1e-9 abc 1e-9"),
    "header": "time v(vdd) time v(gate) time i(vsense)\n" + GOOD,
    "columns": "0 0 0 0\n1e-9 1 1e-9 1\n2e-9 0 2e-9 0\n",
    "ragged": GOOD + "3e-9 0 3e-9\n",
    "one row": "0 0 0 0 0 0\n",
    "nan": GOOD.replace("1e-9 1 1e-9 1", "1e-9 nan 1e-9 1"),
    "backwards": "0 0 0 0 0 0\n2e-9 1 2e-9 1 2e-9 1\n1e-9 0 1e-9 0 1e-9 0\n",
}


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("kind", sorted(BROKEN))
def test_main_broken_file(monkeypatch, capsys, tmp_path, kind):
    (tmp_path / "hbm_pos.txt").write_text(BROKEN[kind])
    assert run_main(monkeypatch, capsys, tmp_path, "hbm_pos") == (1, "")


@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_main_missing_file(monkeypatch, capsys, tmp_path, bench):
    assert run_main(monkeypatch, capsys, tmp_path, bench) == (1, "")


def test_main_usage(monkeypatch, capsys):
    assert run_main(monkeypatch, capsys, CASES, "hbm")[0] == 2
    assert figures.main(["figures.py"]) == 2


def test_standby_short_record(monkeypatch, capsys, tmp_path):
    time = np.linspace(0, 5e-6, 51)
    write_wave(tmp_path / "standby.txt", time, *[np.full_like(time, level) for level in (1e-7, 0.01, 1.75, 0.03, 1.8)])
    assert run_main(monkeypatch, capsys, tmp_path, "standby") == (1, "")


def test_step_record_ending_at_step(tmp_path):
    time = np.linspace(0, figures.STEP_AT, 61)
    write_wave(tmp_path / "step.txt", time, np.full_like(time, 3e-6), np.full_like(time, 0.02), np.full_like(time, 1.8))
    with pytest.raises(MeasureError):
        figures.step(tmp_path)


def test_first_window_never_reached():
    time = np.linspace(0, 2e-6, 201)
    current = np.interp(time, [0, 1e-6, 2e-6], [0, 9e-3, 0])
    start, end = figures.first_window(time, current, 10e-3)
    assert end - start == 0.0
    assert start == pytest.approx(2e-6)


# sweep benches

SWEEP_EXPECTED = {
    "tlp": {"vclamp_v": 1.85, "iclamp_a": 2.0, "vspan_mv": 20, "vpeak_v": 2.7},
    "step_amplitude": {"gate_lift_mv": 660, "ipeak_ua": 66000},
}


@pytest.mark.parametrize("bench", sorted(SWEEP_EXPECTED))
def test_main_sweep_cases(monkeypatch, capsys, bench):
    code, out = run_main(monkeypatch, capsys, CASES, bench)
    assert code == 0
    printed = {}
    for line in out.splitlines():
        match = re.fullmatch(r"([a-z_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)", line)
        assert match, line
        assert match[1].endswith((*UNITS, "_a")), line
        printed[match[1]] = float(match[2])
    assert printed.keys() == SWEEP_EXPECTED[bench].keys()
    for name, value in SWEEP_EXPECTED[bench].items():
        assert printed[name] == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize("bench", sorted(SWEEP_EXPECTED))
def test_main_sweep_missing_file(monkeypatch, capsys, tmp_path, bench):
    assert run_main(monkeypatch, capsys, tmp_path, bench) == (1, "")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("bench", sorted(SWEEP_EXPECTED))
@pytest.mark.parametrize("kind", sorted(BROKEN))
def test_main_sweep_broken_file(monkeypatch, capsys, tmp_path, bench, kind):
    (tmp_path / f"{bench}.txt").write_text(BROKEN[kind])
    assert run_main(monkeypatch, capsys, tmp_path, bench) == (1, "")


# the window is read past the turn-on spike, and a falling rail reads as the mean of its ends
def test_tlp_window(tmp_path):
    time = np.linspace(0, 200e-9, 2001)
    vdd = pwl(time, [(0, 0), (10e-9, 0), (11e-9, 4.0), (15e-9, 2.2), (80e-9, 2.1), (100e-9, 1.9), (112e-9, 1.9),
                     (114e-9, 0), (200e-9, 0)])
    current = pwl(time, [(0, 0), (10e-9, 0), (12e-9, 0.5), (112e-9, 0.5), (114e-9, 0), (200e-9, 0)])
    write_wave(tmp_path / "tlp.txt", time, vdd, 0.6 * vdd, current)
    assert figures.tlp(tmp_path) == {"vclamp_v": pytest.approx(2.0), "iclamp_a": pytest.approx(0.5),
                                     "vspan_mv": pytest.approx(200), "vpeak_v": pytest.approx(4.0)}


def test_tlp_record_cut_in_window(tmp_path):
    time = np.linspace(0, 95e-9, 951)
    write_wave(tmp_path / "tlp.txt", time, np.full_like(time, 1.9), np.full_like(time, 1.2), np.full_like(time, 1.0))
    with pytest.raises(MeasureError, match="outside"):
        figures.tlp(tmp_path)


def test_step_amplitude_record_ending_at_step(tmp_path):
    time = np.linspace(0, figures.STEP_AT, 61)
    write_wave(tmp_path / "step_amplitude.txt", time, np.full_like(time, 3e-6), np.full_like(time, 0.02),
               np.full_like(time, 1.8))
    with pytest.raises(MeasureError):
        figures.step_amplitude(tmp_path)


# pad zap modes: the positive modes read PAD's highest point, the negative ones its lowest

PAD_ZAPS = {"pad_ps": 1, "pad_pd": 1, "pad_nd": -1, "pad_ns": -1}


@pytest.mark.parametrize("mode", sorted(PAD_ZAPS))
@pytest.mark.parametrize("first, second", [(3.3, 4.4), (4.4, 3.3)])
def test_pad_zap_peak(tmp_path, mode, first, second):
    time = np.linspace(0, 200e-9, 201)
    sign = PAD_ZAPS[mode]
    pad = sign * triangles(time, [(40e-9, first), (140e-9, second)]) - sign * triangles(time, [(90e-9, 5.0)])
    write_wave(tmp_path / f"{mode}.txt", time, pad, 0.5 * pad, 0.3 * pad, np.full_like(time, sign * 1.3))
    assert figures.pad_zap(tmp_path, mode) == {"vpeak_v": pytest.approx(4.4)}


@pytest.mark.parametrize("mode", sorted(PAD_ZAPS))
def test_pad_zap_main(monkeypatch, capsys, tmp_path, mode):
    time = np.linspace(0, 200e-9, 201)
    pad = PAD_ZAPS[mode] * triangles(time, [(60e-9, 2.6)])
    write_wave(tmp_path / f"{mode}.txt", time, pad, pad, pad, pad)
    assert run_main(monkeypatch, capsys, tmp_path, mode) == (0, "vpeak_v = 2.6\n")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("mode", sorted(PAD_ZAPS))
@pytest.mark.parametrize("kind", sorted(BROKEN))
def test_pad_zap_broken_file(monkeypatch, capsys, tmp_path, mode, kind):
    (tmp_path / f"{mode}.txt").write_text(BROKEN[kind].replace("\n", " 0 0\n") if BROKEN[kind] else "")
    assert run_main(monkeypatch, capsys, tmp_path, mode) == (1, "")


@pytest.mark.parametrize("mode", sorted(PAD_ZAPS))
def test_pad_zap_missing_file(monkeypatch, capsys, tmp_path, mode):
    assert run_main(monkeypatch, capsys, tmp_path, mode) == (1, "")


# pad leakage: the last 10 us of each level, the larger magnitude of the two

def leak_record(path, low, high, pad_high=1.98, stop=300e-6):
    time = np.unique(np.concatenate([np.linspace(0, stop, 301), [figures.PAD_LOW_END]]))
    current = np.where(time <= figures.PAD_LOW_END, low, high)
    # a spike just before the averaging window, which a window in the wrong place would take in
    current = current + np.where((time > 135e-6) & (time < 140e-6), 5e-6, 0.0)
    pad = np.where(time <= figures.PAD_LOW_END, 0.0, pad_high)
    write_wave(path, time, current, pad, np.full_like(time, 1.98))


@pytest.mark.parametrize("low, high, larger", [(-2e-9, 40e-9, 40), (-40e-9, 2e-9, 40), (3e-9, -1e-9, 3)])
def test_pad_leak_larger_level(tmp_path, low, high, larger):
    leak_record(tmp_path / "pad_leak.txt", low, high)
    assert figures.pad_leak(tmp_path) == {"ileak_pad_low_na": pytest.approx(low * 1e9),
                                          "ileak_pad_high_na": pytest.approx(high * 1e9),
                                          "ileak_na": pytest.approx(larger)}


def test_pad_leak_pad_short_of_supply(tmp_path):
    leak_record(tmp_path / "pad_leak.txt", 1e-9, 1e-9, pad_high=0.9)
    with pytest.raises(MeasureError, match="PAD sits"):
        figures.pad_leak(tmp_path)


def test_pad_leak_record_cut_before_low_level_ends(tmp_path):
    time = np.linspace(0, 100e-6, 101)
    write_wave(tmp_path / "pad_leak.txt", time, np.full_like(time, 1e-9), np.zeros_like(time), np.full_like(time, 1.98))
    with pytest.raises(MeasureError, match="outside"):
        figures.pad_leak(tmp_path)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("kind", sorted(BROKEN))
def test_pad_leak_broken_file(monkeypatch, capsys, tmp_path, kind):
    (tmp_path / "pad_leak.txt").write_text(BROKEN[kind])
    assert run_main(monkeypatch, capsys, tmp_path, "pad_leak") == (1, "")
