import os
import re
import subprocess
import sys

import numpy as np

from benches import figures
from model import blocks, fit, stimuli
from model.clamp import RangeError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLAMP_NETLIST = os.path.join(ROOT, "spice", "papwell_clamp.spice")
HBM_DECKS = {name: os.path.join(ROOT, "benches", f"{name}.sp") for name in ("hbm_pos", "hbm_neg")}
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
    for line in clamp_lines(path)[1]:
        match = pattern.match(line)
        if match:
            nodes = {match.group(2).upper(), match.group(3).upper()}
            key = frozenset(nodes)
            found[key] = found.get(key, 0.0) + float(match.group(4)) * scale[match.group(5).lower()]
    # every drawn block carries its own rail capacitance, so only the GATE route must be there
    gate = found.get(frozenset({"GATE", "VSS"}))
    if gate is None:
        raise BenchError(f"{path}: no GATE wire load found")
    return gate, found.get(frozenset({"VDD", "VSS"}), 0.0)


# each strap joins a rail to one pin of the BigFET or the reverse diode: (rail, cell, pin)
STRAP_ROLES = {
    "bigfet_drain": (0, "papwell_bigfet", 0),
    "bigfet_source": (1, "papwell_bigfet", 2),
    "rdiode_cathode": (0, "papwell_rdiode", 0),
    "rdiode_anode": (1, "papwell_rdiode", 1),
}
STRAP_LINE = re.compile(r"^(r\S*)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_generic_\w+)\s+(.*)$", re.IGNORECASE)
NUMBER = re.compile(r"^[0-9]*\.?[0-9]+(e[+-]?[0-9]+)?$", re.IGNORECASE)


def clamp_lines(path):
    """papwell_clamp's ports and element lines, continuations joined and comments dropped."""
    lines = []
    inside = False
    ports = None
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "papwell_clamp":
            inside, ports = True, [word.upper() for word in words[2:]]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith("+"):
            if not lines:
                raise BenchError(f"{path}: continuation without a line: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        elif inside:
            lines.append(line)
    if ports is None or len(ports) != 2:
        raise BenchError(f"{path}: no papwell_clamp subcircuit with two ports")
    return ports, lines


def straps(path=CLAMP_NETLIST):
    """The kit metal resistors that papwell_clamp puts between its rails and the BigFET's and the
    reverse diode's pins, each as its name, model and size."""
    rails, lines = clamp_lines(path)
    pins = {}
    resistors = []
    for line in lines:
        words = line.split()
        if words[0][0] in "xX":
            cell = words[-1].lower()
            if cell in pins:
                raise BenchError(f"{path}: {cell} placed twice")
            pins[cell] = [word.upper() for word in words[1:-1]]
        elif words[0][0] in "rR":
            match = STRAP_LINE.match(line)
            sizes = dict(word.split("=", 1) for word in match.group(5).split() if "=" in word) if match else {}
            if (not match or set(sizes) != {"w", "l"} or len(match.group(5).split()) != 2
                    or not all(NUMBER.match(value) and float(value) > 0 for value in sizes.values())):
                raise BenchError(f"{path}: unparsed strap line: {line!r}")
            resistors.append({"name": match.group(1), "nodes": {match.group(2).upper(), match.group(3).upper()},
                              "model": match.group(4), "params": f"w={sizes['w']} l={sizes['l']}"})

    found = []
    for role, (rail, cell, pin) in STRAP_ROLES.items():
        if cell not in pins or len(pins[cell]) <= pin:
            raise BenchError(f"{path}: no {cell} with its pins")
        node = pins[cell][pin]
        if node == rails[rail]:
            raise BenchError(f"{path}: {cell} pin {pin + 1} sits on {node} with no strap")
        matches = [item for item in resistors if item["nodes"] == {rails[rail], node}]
        if len(matches) != 1:
            raise BenchError(f"{path}: {len(matches)} strap lines between {rails[rail]} and {cell} pin {node}")
        found.append({"role": role, **{key: matches[0][key] for key in ("name", "model", "params")}})
    spare = {item["name"] for item in resistors} - {item["name"] for item in found}
    if spare:
        raise BenchError(f"{path}: resistor {', '.join(sorted(spare))} is no strap of the BigFET or the reverse diode")
    return found


def fitted_clamp(env, resistor_tc=False):
    data = blocks.simulate_all(os.path.join(env["folder"], "blocks"), env["header"], env["netlist"], env["vdd"],
                               straps())
    wire_gate, wire_supply = wire_loads()
    clamp, residuals = fit.clamp(data, env["celsius"], env["sheet_ohm"], wire_gate, wire_supply, resistor_tc)
    return clamp, residuals


def transistor_hbm(env, name):
    """A locked HBM deck itself, on the same header and netlist."""
    source = HBM_DECKS[name]
    folder = os.path.join(env["folder"], name)
    os.makedirs(folder, exist_ok=True)
    text = open(source).read()
    if ".include spice/papwell_clamp.spice" not in text:
        raise BenchError(f"{source}: papwell_clamp include not found")
    lines = text.splitlines()
    body = "\n".join(lines[1:]).replace(".include spice/papwell_clamp.spice", f".include {CLAMP_NETLIST}")
    deck = "\n".join([lines[0], f".include {env['header']}", f".include {env['netlist']}", body, ""])
    with open(os.path.join(folder, f"{name}.sp"), "w") as stream:
        stream.write(deck)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"transistor {name} run failed, see {folder}/{name}.log")
    return folder


def save_wave(path, wave):
    """The model's waveform in wrdata's layout, a time column before each vector."""
    columns = []
    for name in ("vdd", "gate", "current"):
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


def measured(name, figure, unmeasured):
    """A figure whose crossing or peak is not in the record, or whose record leaves the fitted
    range, is left unprinted, so its row fails as not measured; a failed simulation or fit still
    stops the bench."""
    try:
        return figure()
    except (figures.MeasureError, RangeError) as error:
        unmeasured.append(f"{name}: {error}")
        return None


def agreement(model, transistors):
    """Signed error of the model's peak over the transistors', in percent."""
    return (model - transistors) / transistors * 100


def main():
    unmeasured = []
    peaks = {}
    try:
        env = environment()
        # the transistors' resistors have no temperature coefficient in ngspice, and neither has
        # the model here, so every printed figure is one that a simulation can check
        clamp, residuals = fitted_clamp(env)
        vdd = env["vdd"]

        for name, wave_of in (("hbm_pos", stimuli.hbm_pos_wave), ("hbm_neg", stimuli.hbm_neg_wave)):
            sign = 1 if name == "hbm_pos" else -1

            def peak():
                wave = wave_of(clamp)
                save_wave(os.path.join(env["folder"], f"model_{name}.txt"), wave)
                return figures.peak(sign * wave["vdd"])

            peaks[f"model_{name}"] = measured(f"model {name} peak", peak, unmeasured)
        own = {}
        ramp = measured("ramp", lambda: stimuli.ramp_wave(clamp, vdd), unmeasured)
        if ramp is not None:
            own["t_on_ns"] = measured("t_on_ns", lambda: stimuli.on_time_ns(ramp), unmeasured)
            own["t_release_us"] = measured("t_release_us", lambda: stimuli.release_us(ramp), unmeasured)
        own["gate_lift_mv"] = measured("gate_lift_mv", lambda: stimuli.step(clamp, vdd)[0]["gate_lift_mv"], unmeasured)
        own["istandby_na"] = measured("istandby_na", lambda: stimuli.standby(clamp, vdd)[0]["istandby_na"], unmeasured)
        own["vclamp_1a_v"] = measured("vclamp_1a_v", lambda: stimuli.tlp(clamp, 1.0)[0]["vclamp_v"], unmeasured)
        for name in ("hbm_pos", "hbm_neg"):
            folder = transistor_hbm(env, name)
            peaks[f"transistor_{name}"] = measured(f"transistor {name} peak",
                                                   lambda: figures.BENCHES[name](folder)["vpeak_v"], unmeasured)
    except (BenchError, blocks.BlockError, fit.FitError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    printed = {}
    for name in ("hbm_pos", "hbm_neg"):
        model, transistors = peaks[f"model_{name}"], peaks[f"transistor_{name}"]
        if model is not None and transistors is not None:
            signed = agreement(model, transistors)
            printed[f"{name}_error_pct"] = abs(signed)
            printed[f"{name}_signed_error_pct"] = signed
    for name in ("hbm_pos", "hbm_neg"):
        printed[f"model_{name}_vpeak_v"] = peaks[f"model_{name}"]
        printed[f"transistor_{name}_vpeak_v"] = peaks[f"transistor_{name}"]
    printed.update(own)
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
