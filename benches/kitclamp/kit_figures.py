"""Figures of the kit clamp's benches, measured with the helpers and levels of benches/figures.py."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import figures  # noqa: E402
from figures import MeasureError  # noqa: E402

NOT_MEASURED = "not measured"

# columns of each deck's wrdata
COLUMNS = {
    "hbm_pos": ["vdd", "gate", "current"],
    "hbm_neg": ["vdd", "gate", "current"],
    "ramp": ["current", "gate", "rc", "vdd"],
    "powerup": ["current", "gate", "vdd"],
    "step": ["current", "gate", "vdd"],
    "standby": ["current", "gate", "rc", "vdd"],
}


def standby_window(time):
    return time[-1] - 10e-6, time[-1]


MEASURES = {
    "hbm_pos": {"vpeak_v": lambda time, wave: figures.peak(wave["vdd"])},
    "hbm_neg": {"vpeak_v": lambda time, wave: figures.peak(-wave["vdd"])},
    "ramp": {
        "t_on_ns": lambda time, wave: figures.on_time(time, wave["current"]) * 1e9,
        "t_release_us": lambda time, wave: figures.release_time(time, wave["current"], 1e-3) * 1e6,
        "gate_peak_v": lambda time, wave: float(np.max(wave["gate"])),
    },
    "powerup": {"ipeak_ua": lambda time, wave: figures.peak(wave["current"]) * 1e6},
    "step": {
        "gate_lift_mv": lambda time, wave: figures.gate_lift(time, wave["gate"], figures.STEP_AT) * 1e3,
        "t_recover_us": lambda time, wave: figures.settle_time(time, wave["current"], 1e-6, figures.STEP_AT, 2e-6) * 1e6,
    },
    "standby": {
        "istandby_na": lambda time, wave: figures.average(time, wave["current"], *standby_window(time)) * 1e9,
        "gate_mv": lambda time, wave: figures.average(time, wave["gate"], *standby_window(time)) * 1e3,
    },
}


def measure(bench, folder):
    """Each figure on its own, so that one the kit clamp cannot give leaves the others standing.

    A missing or unreadable record raises MeasureError. A figure that cannot be measured
    comes back as its reason, a string.
    """
    time, wave = figures.load(os.path.join(folder, f"{bench}.txt"), COLUMNS[bench])
    found = {}
    for name, function in MEASURES[bench].items():
        try:
            found[name] = function(time, wave)
        except MeasureError as error:
            found[name] = str(error)
    return found


def main(argv):
    if len(argv) != 2 or argv[1] not in MEASURES:
        print(f"usage: kit_figures.py {{{'|'.join(MEASURES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = measure(argv[1], folder)
    except MeasureError as error:
        print(f"figures: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if isinstance(value, str):
            print(f"{NOT_MEASURED}: {name}: {value}", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
