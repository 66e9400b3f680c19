"""Figures of the Papwell benches, read from the waveforms a deck wrote with wrdata."""

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def load(path, names):
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and two rows at least, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossing(time, value, level, index):
    # linear interpolation between samples index and index + 1
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_window(time, current, level):
    """Start and end of the first interval in which current is at or above level.

    A record that never reaches the level gives an empty window at its end.
    """
    above = current >= level
    if above[0]:
        raise MeasureError("current is above the level at the start of the record")
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        return time[-1], time[-1]
    start = crossing(time, current, level, rises[0])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    falls = falls[falls >= rises[0]]
    if falls.size == 0:
        raise MeasureError(f"current is still above {level:g} A at the end of the record")
    end = crossing(time, current, level, falls[0])
    return start, end


def release_time(time, current, level):
    """Time from the start of the record until current stays below level."""
    above = current >= level
    if above[-1]:
        raise MeasureError(f"current is still above {level:g} A at the end of the record")
    if not above.any():
        return time[0]
    last = np.flatnonzero(above)[-1]
    return crossing(time, current, level, last)


def settle_time(time, current, band, start, settled_span):
    """Time after start until current stays within band of its final value.

    The last settled_span seconds of the record must lie within a tenth of the band,
    otherwise the final value is not a settled one.
    """
    if time[-1] < start + settled_span:
        raise MeasureError("record ends before the current can be seen to settle")
    tail = time >= time[-1] - settled_span
    final = current[-1]
    if np.ptp(current[tail]) > band / 10:
        raise MeasureError("current has not settled by the end of the record")
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(current - final) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    deviation = np.abs(current - final)
    return crossing(time, deviation, band, last) - start


def peak(value):
    # a maximum on the last sample means the record was cut before the peak
    index = int(np.argmax(value))
    if index == value.size - 1:
        raise MeasureError("peak lies on the last sample of the record")
    return float(value[index])


def value_at(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the record")
    return float(np.interp(instant, time, value))


def on_time(time, current):
    """Length of the first window in which the clamp sinks 10 mA or more."""
    start, end = first_window(time, current, 10e-3)
    return end - start


def gate_lift(time, gate, at):
    """Highest GATE after a step at instant at, less GATE at that instant."""
    return peak(gate[time >= at]) - value_at(time, gate, at)


def average(time, value, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"average window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


# benches

def hbm_pos(folder):
    time, wave = load(os.path.join(folder, "hbm_pos.txt"), ["vdd", "gate", "current"])
    return {"vpeak_v": peak(wave["vdd"])}


def hbm_neg(folder):
    time, wave = load(os.path.join(folder, "hbm_neg.txt"), ["vdd", "gate", "current"])
    return {"vpeak_v": peak(-wave["vdd"])}


def ramp(folder):
    time, wave = load(os.path.join(folder, "ramp.txt"), ["current", "gate", "timer", "drive", "vdd"])
    return {
        "t_on_ns": on_time(time, wave["current"]) * 1e9,
        "t_release_us": release_time(time, wave["current"], 1e-3) * 1e6,
        "gate_peak_v": float(np.max(wave["gate"])),
    }


def powerup(folder):
    time, wave = load(os.path.join(folder, "powerup.txt"), ["current", "gate", "vdd"])
    return {"ipeak_ua": peak(wave["current"]) * 1e6}


STEP_AT = 60e-6


def step(folder):
    time, wave = load(os.path.join(folder, "step.txt"), ["current", "gate", "vdd"])
    return {
        "gate_lift_mv": gate_lift(time, wave["gate"], STEP_AT) * 1e3,
        "t_recover_us": settle_time(time, wave["current"], 1e-6, STEP_AT, 2e-6) * 1e6,
        "t_settle_us": settle_time(time, wave["current"], 0.1e-6, STEP_AT, 2e-6) * 1e6,
    }


def standby(folder):
    time, wave = load(os.path.join(folder, "standby.txt"), ["current", "gate", "timer", "drive", "vdd"])
    stop = time[-1]
    start = stop - 10e-6
    supply = average(time, wave["vdd"], start, stop)
    drive = average(time, wave["drive"], start, stop)
    gate = average(time, wave["gate"], start, stop)
    source_drain = supply - drive
    gate_drain = average(time, wave["timer"], start, stop) - drive
    return {
        "istandby_na": average(time, wave["current"], start, stop) * 1e9,
        "gate_mv": gate * 1e3,
        "mp_vsd_v": source_drain,
        "mp_vgd_v": gate_drain,
        "mp_headroom_mv": (supply - max(source_drain, gate_drain)) * 1e3,
        "dp_drop_mv": (drive - gate) * 1e3,
    }


# the rail voltage of a TLP point is the mean over 70 to 90 % of the pulse, past the clamp's turn-on
TLP_START = 10e-9
TLP_WIDTH = 100e-9


def tlp(folder):
    time, wave = load(os.path.join(folder, "tlp.txt"), ["vdd", "gate", "current"])
    start = TLP_START + 0.7 * TLP_WIDTH
    stop = TLP_START + 0.9 * TLP_WIDTH
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError("no sample inside the TLP window")
    return {
        "vclamp_v": average(time, wave["vdd"], start, stop),
        "iclamp_a": average(time, wave["current"], start, stop),
        "vspan_mv": float(np.ptp(wave["vdd"][inside])) * 1e3,
        "vpeak_v": peak(wave["vdd"]),
    }


def step_amplitude(folder):
    time, wave = load(os.path.join(folder, "step_amplitude.txt"), ["current", "gate", "vdd"])
    return {
        "gate_lift_mv": gate_lift(time, wave["gate"], STEP_AT) * 1e3,
        "ipeak_ua": peak(wave["current"][time >= STEP_AT]) * 1e6,
    }


# pad zap modes: the stressed voltage is PAD against the grounded rail, or the grounded rail against PAD
PAD_MODES = {"pad_ps": 1, "pad_nd": -1, "pad_pd": 1, "pad_ns": -1}


def pad_zap(folder, mode):
    time, wave = load(os.path.join(folder, f"{mode}.txt"), ["pad", "rail", "gate", "source"])
    return {"vpeak_v": peak(PAD_MODES[mode] * wave["pad"])}


# PAD is held at 0 V and then at the supply; each level is averaged over the last 10 us before it ends
PAD_LOW_END = 150e-6
LEAK_SPAN = 10e-6


def pad_leak(folder):
    time, wave = load(os.path.join(folder, "pad_leak.txt"), ["current", "pad", "vdd"])
    low = average(time, wave["current"], PAD_LOW_END - LEAK_SPAN, PAD_LOW_END)
    high = average(time, wave["current"], time[-1] - LEAK_SPAN, time[-1])
    supply = average(time, wave["vdd"], time[-1] - LEAK_SPAN, time[-1])
    pad_high = average(time, wave["pad"], time[-1] - LEAK_SPAN, time[-1])
    # the high level must have reached PAD, or only the low level was measured
    if abs(pad_high - supply) > 0.01 * supply:
        raise MeasureError(f"PAD sits at {pad_high:.4g} V against a supply of {supply:.4g} V at the end")
    return {
        "ileak_pad_low_na": low * 1e9,
        "ileak_pad_high_na": high * 1e9,
        "ileak_na": max(abs(low), abs(high)) * 1e9,
    }


BENCHES = {"hbm_pos": hbm_pos, "hbm_neg": hbm_neg, "ramp": ramp, "powerup": powerup, "step": step, "standby": standby,
           "tlp": tlp, "step_amplitude": step_amplitude, "pad_leak": pad_leak}
BENCHES.update({mode: lambda folder, mode=mode: pad_zap(folder, mode) for mode in PAD_MODES})


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"figures: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
