import argparse
import csv
import datetime
import json
import os
import sys

import numpy as np

from benches import figures
from model import blocks, fit, stimuli
from model.bench import BenchError, environment, fitted_clamp
from model.clamp import RangeError

CURRENTS = [0.1, 0.2, 0.5, 1.0, 1.5, 2.0]
STEPS = [0.1, 0.2, 0.3, 0.5, 0.75, 1.0]
TYPICAL = 27.0
SPLIT = ["bleed", "bigfet", "driver", "reverse_diode"]


def figures_at_corner(clamp, vdd, celsius):
    """The model's figures at one temperature, with res_xhigh_po's temperature coefficient (tc, an
    estimate that no simulation checks) and without it (no_tc, as the transistors run)."""
    estimate = clamp.at(resistor_tc=True)
    plain = clamp.at(resistor_tc=False)
    result = {"celsius": celsius, "vdd": vdd}
    for name, variant in (("tc", estimate), ("no_tc", plain)):
        rest, _ = stimuli.standby(variant, vdd)
        timing, _ = stimuli.ramp(variant, vdd)
        result[name] = {
            "istandby_na": rest["istandby_na"],
            "t_on_ns": timing["t_on_ns"],
            "t_release_us": timing["t_release_us"],
        }
    rest, _ = stimuli.standby(plain, vdd)
    result["standby_split"] = {name: rest[f"istandby_{name}_na"] for name in SPLIT}
    if celsius == TYPICAL:
        result["clamp_voltage"] = [[current, stimuli.tlp(plain, current)[0]["vclamp_v"]] for current in CURRENTS]
        result["gate_lift"] = [[step, stimuli.step(plain, vdd, step)[0]["gate_lift_mv"]] for step in STEPS]
    return result


# command bench at each temperature corner; the figures go to curves.json in the run folder
def run():
    try:
        env = environment()
        clamp, _ = fitted_clamp(env)
        result = figures_at_corner(clamp, env["vdd"], env["celsius"])
    except (BenchError, blocks.BlockError, fit.FitError, figures.MeasureError, RangeError, RuntimeError,
            ValueError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(env["folder"], "curves.json"), "w") as stream:
        json.dump(result, stream, indent=1)
    print(f"istandby_na = {result['no_tc']['istandby_na']:.5g}")
    print(f"t_on_ns = {result['no_tc']['t_on_ns']:.5g}")
    return 0


# gathering and plotting

def _finite_tree(item):
    if isinstance(item, dict):
        return all(_finite_tree(value) for value in item.values())
    if isinstance(item, list):
        return all(_finite_tree(value) for value in item)
    if isinstance(item, float):
        return np.isfinite(item)
    return True


def load_runs(folder):
    found = []
    for root, _, files in os.walk(folder):
        if "curves.json" in files:
            path = os.path.join(root, "curves.json")
            try:
                with open(path) as stream:
                    item = json.load(stream, parse_constant=lambda name: float("nan"))
            except ValueError as error:
                raise BenchError(f"{path}: unreadable ({error})") from error
            if not _finite_tree(item):
                raise BenchError(f"{path}: non-finite figure")
            found.append(item)
    if not found:
        raise BenchError(f"{folder}: no curves.json")
    found.sort(key=lambda item: item["celsius"])
    if not any(item["celsius"] == TYPICAL for item in found):
        raise BenchError(f"{folder}: no run at {TYPICAL:g} C")
    return found


def load_points(path):
    points = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        need = {"curve", "x", "x_unit", "y", "y_unit", "source"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise BenchError(f"{path}: columns {need} expected")
        for row in reader:
            try:
                x, y = float(row["x"]), float(row["y"])
            except (TypeError, ValueError) as error:
                raise BenchError(f"{path}: unparsed row {row}") from error
            if not (np.isfinite(x) and np.isfinite(y)):
                raise BenchError(f"{path}: non-finite row {row}")
            points.setdefault(row["curve"], []).append((x, y, row["source"]))
    return points


def plot(runs_folder, points_path, image_folder, table_path, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = load_runs(runs_folder)
    points = load_points(points_path)
    typical = next(item for item in runs if item["celsius"] == TYPICAL)
    temps = [item["celsius"] for item in runs]
    os.makedirs(image_folder, exist_ok=True)

    def transistor(axis, curve, scale=1.0, label="transistors, extracted core"):
        if curve not in points:
            raise BenchError(f"no transistor points for {curve}")
        xs = [p[0] for p in points[curve]]
        ys = [p[1] * scale for p in points[curve]]
        axis.plot(xs, ys, "o", color="black", label=label)

    def finish(figure, axis, name, xlabel, ylabel):
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(os.path.join(image_folder, name), dpi=90)
        plt.close(figure)

    figure, axis = plt.subplots(figsize=(5, 3.4))
    current, voltage = zip(*typical["clamp_voltage"])
    axis.plot(current, voltage, "-", label="model")
    transistor(axis, "clamp_voltage")
    finish(figure, axis, "clamp_voltage.png", "discharge current (A)", "VDD to VSS, 70 to 90 % of 100 ns (V)")

    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.plot(temps, [item["tc"]["istandby_na"] for item in runs], "-", label="model estimate, resistor tc")
    axis.plot(temps, [item["no_tc"]["istandby_na"] for item in runs], "--", label="model, no resistor tc")
    transistor(axis, "standby_current")
    axis.set_title("solid: model estimate with res_xhigh_po's temperature coefficient", fontsize=8)
    finish(figure, axis, "standby_temperature.png", "temperature (C)", "standby current at 1.8 V (nA)")

    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.plot(temps, [item["tc"]["t_on_ns"] / 1e3 for item in runs], "-", color="C0",
              label="on-time, model estimate, resistor tc")
    axis.plot(temps, [item["no_tc"]["t_on_ns"] / 1e3 for item in runs], "--", color="C0", label="on-time, model, no tc")
    axis.plot(temps, [item["tc"]["t_release_us"] for item in runs], "-", color="C1",
              label="release, model estimate, resistor tc")
    axis.plot(temps, [item["no_tc"]["t_release_us"] for item in runs], "--", color="C1", label="release, model, no tc")
    transistor(axis, "on_time", scale=1e-3, label="on-time, transistors")
    transistor(axis, "release", label="release, transistors")
    axis.set_title("solid: model estimate with res_xhigh_po's temperature coefficient", fontsize=8)
    finish(figure, axis, "timing_temperature.png", "temperature (C)", "time on the 10 ns ramp (us)")

    figure, axis = plt.subplots(figsize=(5, 3.4))
    step, lift = zip(*typical["gate_lift"])
    axis.plot(step, lift, "-", label="model")
    transistor(axis, "gate_lift")
    finish(figure, axis, "gate_lift.png", "rail step in 1 ns (V)", "BigFET gate lift (mV)")

    write_table(runs, points, table_path, command)


def on_time_bias(runs, points):
    """The model's on-time without the coefficient against the transistors', at each temperature
    that has a transistor point: (celsius, model ns, transistors ns, bias in percent)."""
    found = []
    for x, y, _ in points.get("on_time", []):
        item = next((item for item in runs if item["celsius"] == x), None)
        if item is not None:
            model = item["no_tc"]["t_on_ns"]
            found.append((x, model, y, (model - y) / y * 100))
    return found


def write_table(runs, points, path, command):
    typical = next(item for item in runs if item["celsius"] == TYPICAL)
    date = datetime.date.today().isoformat()
    lines = [
        f"Generated by `{command}` on {date}. Model figures are fitted at each temperature to the blocks"
        " of the extracted core at process tt and 1.8 V; transistor figures are from the same run."
        " The columns marked as estimates carry res_xhigh_po's temperature coefficient, which ngspice"
        " drops, so no simulation checks them. The other model figures leave it out, as the transistors do.",
        "",
        "| temperature | standby, model estimate with resistor tc (nA) | standby, model without tc (nA) |"
        " on-time, model estimate with resistor tc (ns) | on-time, model without tc (ns) |"
        " release, model estimate with resistor tc (us) | release, model without tc (us) |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in runs:
        tc, plain = item["tc"], item["no_tc"]
        lines.append(f"| {item['celsius']:g} C | {tc['istandby_na']:.1f} | {plain['istandby_na']:.1f} |"
                     f" {tc['t_on_ns']:.0f} | {plain['t_on_ns']:.0f} | {tc['t_release_us']:.2f} |"
                     f" {plain['t_release_us']:.2f} |")
    bias = on_time_bias(runs, points)
    if bias:
        lines += ["", "The model's on-time without the coefficient is set against the transistors' below, at each"
                  " temperature that has a transistor point.", "",
                  "| temperature | on-time, model without tc (ns) | on-time, transistors (ns) | model bias |",
                  "|---|---|---|---|"]
        lines += [f"| {celsius:g} C | {model:.0f} | {transistors:.0f} | {percent:+.1f} % |"
                  for celsius, model, transistors, percent in bias]
    lines += ["", "The model's standby current without the coefficient, split by branch.", "",
              "| temperature | bleed B_P (nA) | BigFET, channel and drain junction (nA) | M_P (nA) | D_R (nA) |",
              "|---|---|---|---|---|"]
    for item in runs:
        split = item["standby_split"]
        lines.append(f"| {item['celsius']:g} C | " + " | ".join(f"{split[name]:.3g}" for name in SPLIT) + " |")
    lines += ["", "| discharge current (A) | clamp voltage, model without tc (V) |", "|---|---|"]
    lines += [f"| {current:g} | {voltage:.3f} |" for current, voltage in typical["clamp_voltage"]]
    lines += ["", "| rail step (V) | gate lift, model without tc (mV) |", "|---|---|"]
    lines += [f"| {step:g} | {lift:.1f} |" for step, lift in typical["gate_lift"]]
    lines += ["", "| curve | x | transistors | source |", "|---|---|---|---|"]
    for curve in sorted(points):
        for x, y, source in points[curve]:
            lines.append(f"| {curve} | {x:g} | {y:.4g} | {source} |")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="model.curves")
    sub = parser.add_subparsers(dest="action", required=True)
    sub.add_parser("run")
    plotting = sub.add_parser("plot")
    plotting.add_argument("--runs", required=True)
    plotting.add_argument("--points", required=True)
    plotting.add_argument("--images", default="doc/img")
    plotting.add_argument("--table", default="doc/curves.md")
    plotting.add_argument("--command", default="make curves")
    args = parser.parse_args(argv)
    if args.action == "run":
        return run()
    try:
        plot(args.runs, args.points, args.images, args.table, args.command)
    except (BenchError, OSError, KeyError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
