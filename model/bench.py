import os
import re
import subprocess
import sys

import numpy as np

from benches import figures
from model import blocks, fit, stimuli

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLAMP_NETLIST = os.path.join(ROOT, "spice", "papwell_clamp.spice")
HBM_DECK = os.path.join(ROOT, "benches", "hbm_pos.sp")
SHEET_OHM = {"typ": 2000.0, "low": 1700.0, "high": 2300.0}


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    res = os.environ.get("SIGNOFF_RES", "typ") or "typ"
    if res not in SHEET_OHM:
        raise BenchError(f"SIGNOFF_RES {res!r} is not one of {', '.join(SHEET_OHM)}")
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(os.environ[name])
        except ValueError as error:
            raise BenchError(f"{name}: not a number ({os.environ[name]!r})") from error
    vdd, celsius = numbers["SIGNOFF_VDD"], numbers["SIGNOFF_TEMP"]
    return {
        "folder": os.environ["SIGNOFF_DIR"],
        "header": os.path.abspath(os.environ["SIGNOFF_HEADER"]),
        "netlist": os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
        "vdd": vdd,
        "celsius": celsius,
        "sheet_ohm": SHEET_OHM[res],
    }


def wire_loads(path=CLAMP_NETLIST):
    """The GATE route and rail strap capacitors that papwell_clamp adds around its cells."""
    found = {}
    pattern = re.compile(r"^(c\w+)\s+(\w+)\s+(\w+)\s+([0-9.eE+-]+)([fpn]?)\s*$", re.IGNORECASE)
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    for line in open(path):
        match = pattern.match(line.strip())
        if match:
            nodes = {match.group(2).upper(), match.group(3).upper()}
            key = frozenset(nodes)
            found[key] = found.get(key, 0.0) + float(match.group(4)) * scale[match.group(5).lower()]
    # every drawn block carries its own rail capacitance, so only the GATE route must be there
    gate = found.get(frozenset({"GATE", "VSS"}))
    if gate is None:
        raise BenchError(f"{path}: no GATE wire load found")
    return gate, found.get(frozenset({"VDD", "VSS"}), 0.0)


def fitted_clamp(env, resistor_tc=True):
    data = blocks.simulate_all(os.path.join(env["folder"], "blocks"), env["header"], env["netlist"], env["vdd"])
    wire_gate, wire_supply = wire_loads()
    clamp, residuals = fit.clamp(data, env["celsius"], env["sheet_ohm"], wire_gate, wire_supply, resistor_tc)
    return clamp, residuals


def transistor_hbm(env):
    """The locked +2 kV deck itself, on the same header and netlist."""
    folder = os.path.join(env["folder"], "hbm_pos")
    os.makedirs(folder, exist_ok=True)
    text = open(HBM_DECK).read()
    if ".include spice/papwell_clamp.spice" not in text:
        raise BenchError(f"{HBM_DECK}: papwell_clamp include not found")
    lines = text.splitlines()
    body = "\n".join(lines[1:]).replace(".include spice/papwell_clamp.spice", f".include {CLAMP_NETLIST}")
    deck = "\n".join([lines[0], f".include {env['header']}", f".include {env['netlist']}", body, ""])
    with open(os.path.join(folder, "hbm_pos.sp"), "w") as stream:
        stream.write(deck)
    with open(os.path.join(folder, "hbm_pos.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "hbm_pos.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"transistor +2 kV run failed, see {folder}/hbm_pos.log")
    return folder


def save_wave(path, wave):
    """The model's waveform in wrdata's layout, a time column before each vector."""
    columns = []
    for name in ("vdd", "gate", "current"):
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


def measured(name, figure, unmeasured):
    """A figure whose crossing or peak is not in the record is left unprinted, so its row fails
    as not measured; a failed simulation or fit still stops the bench."""
    try:
        return figure()
    except figures.MeasureError as error:
        unmeasured.append(f"{name}: {error}")
        return None


def main():
    unmeasured = []
    try:
        env = environment()
        clamp, residuals = fitted_clamp(env)
        vdd = env["vdd"]

        # the transistors' resistors have no temperature coefficient in ngspice, so the
        # agreement is judged on the model without it
        alike = clamp.at(resistor_tc=False)
        wave = stimuli.hbm_pos_wave(alike)
        save_wave(os.path.join(env["folder"], "model_hbm_pos.txt"), wave)
        model_peak = measured("model_vpeak_v", lambda: figures.peak(wave["vdd"]), unmeasured)
        ramp = stimuli.ramp_wave(clamp, vdd)
        own = {
            "t_on_ns": measured("t_on_ns", lambda: stimuli.on_time_ns(ramp), unmeasured),
            "t_release_us": measured("t_release_us", lambda: stimuli.release_us(ramp), unmeasured),
            "gate_lift_mv": measured("gate_lift_mv", lambda: stimuli.step(clamp, vdd)[0]["gate_lift_mv"], unmeasured),
            "istandby_na": stimuli.standby(clamp, vdd)[0]["istandby_na"],
            "vclamp_1a_v": measured("vclamp_1a_v", lambda: stimuli.tlp(clamp, 1.0)[0]["vclamp_v"], unmeasured),
        }
        folder = transistor_hbm(env)
        transistor_peak = measured("transistor_vpeak_v", lambda: figures.hbm_pos(folder)["vpeak_v"], unmeasured)
    except (BenchError, blocks.BlockError, fit.FitError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if model_peak is not None and transistor_peak is not None:
        error_pct = abs(model_peak - transistor_peak) / transistor_peak * 100
        print(f"hbm_pos_error_pct = {error_pct:.4g}")
    printed = {"model_vpeak_v": model_peak, "transistor_vpeak_v": transistor_peak, **own}
    for name, value in printed.items():
        if value is not None:
            print(f"{name} = {value:.5g}")
    for name, value in residuals.items():
        print(f"fit_rms_{name} = {value:.3g}")
    for line in unmeasured:
        print(f"model: not measured, {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
