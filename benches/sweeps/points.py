"""Transistor points of the datasheet curves, at tt on the extracted core, written to one CSV."""

import argparse
import concurrent.futures
import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sweep import SweepError, simulate  # noqa: E402

CORNER = "tt"
HEADER = ["curve", "x", "x_unit", "y", "y_unit", "source"]

# bench, setting and its values, then each curve as (curve, x figure or None for the setting, x unit, y figure, y unit)
SWEEPS = [
    ("tlp", "pulse_current", ["0.1", "0.5", "1", "2"],
     [("clamp_voltage", "iclamp_a", "A", "vclamp_v", "V")]),
    ("standby", "temp", ["-40", "0", "27", "55", "85"],
     [("standby_current", None, "C", "istandby_na", "nA")]),
    ("ramp", "temp", ["-40", "27", "85"],
     [("on_time", None, "C", "t_on_ns", "ns"), ("release", None, "C", "t_release_us", "us")]),
    ("step_amplitude", "step_voltage", ["0.1", "0.3", "0.5", "1.0"],
     [("gate_lift", None, "V", "gate_lift_mv", "mV")]),
]

# the pulse must be carried by the clamp over the TLP window, not still charging the rail capacitor
TLP_CURRENT_TOLERANCE = 0.01


def figure(figures, name, where):
    if name not in figures or not math.isfinite(figures[name]):
        raise SweepError(f"{where}: no {name}")
    return figures[name]


def points(bench, setting, values, curves, out):
    found = simulate(bench, CORNER, setting, values, os.path.join(out, bench))
    runs = []
    for text in values:
        value = float(text)
        figures, origin = next(entry for key, entry in found.items() if math.isclose(key, value))
        where = f"{bench} at {CORNER}, {setting}={text}"
        if bench == "tlp":
            current = figure(figures, "iclamp_a", where)
            if abs(current - value) > TLP_CURRENT_TOLERANCE * value:
                raise SweepError(f"{where}: the clamp carries {current:g} A of the {value:g} A pulse over the window")
        runs.append((value, figures, origin, where))

    rows = []
    for curve, x_name, x_unit, y_name, y_unit in curves:
        for value, figures, origin, where in runs:
            x = value if x_name is None else figure(figures, x_name, where)
            y = figure(figures, y_name, where)
            rows.append([curve, f"{x:.5g}", x_unit, f"{y:.5g}", y_unit, origin])
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    path = os.path.join(args.out, "transistor_points.csv")
    if os.path.exists(path):
        os.remove(path)

    # two benches at a time, one ngspice run each
    rows = []
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(points, *sweep, args.out) for sweep in SWEEPS]
        for job in jobs:
            try:
                rows += job.result()
            except SweepError as error:
                failed = True
                print(f"points: {error}", file=sys.stderr)
    if failed:
        return 1

    with open(path + ".part", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(HEADER)
        writer.writerows(rows)
    os.replace(path + ".part", path)
    print(f"points: {len(rows)} points in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
