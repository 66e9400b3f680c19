import os
import re
import subprocess
import sys

import numpy as np

from benches import figures
from model import blocks, fit, stimuli
from model.clamp import RangeError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLAMP = "benches/papwell_clamp_leaves.spice"
PAD = "spice/papwell_pad.spice"
CLAMP_NETLIST = os.path.join(ROOT, CLAMP)
PAD_NETLIST = os.path.join(ROOT, PAD)
# the transistor decks that the bench runs beside the model, with the levels each includes
DECKS = {"hbm_pos": [CLAMP], "hbm_neg": [CLAMP], "pad_ps": [CLAMP, PAD]}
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
    """The GATE route and rail strap capacitors that papwell_clamp_leaves adds around its cells."""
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


def subckt_lines(path, name, count):
    """The ports and element lines of subcircuit name, continuations joined and comments dropped."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    lines = []
    inside = False
    ports = None
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, ports = True, [word.upper() for word in words[2:]]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith("+"):
            if not lines:
                raise BenchError(f"{path}: continuation without a line: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        elif inside:
            lines.append(line)
    if ports is None or len(ports) != count:
        raise BenchError(f"{path}: no {name} subcircuit with {count} ports")
    return ports, lines


def clamp_lines(path):
    """papwell_clamp_leaves' ports and element lines."""
    return subckt_lines(path, "papwell_clamp_leaves", 2)


def strap_lines(path, ports, lines, roles, owner, others=False):
    """The kit metal resistors of roles, each between a port and one pin of a placed cell, as its
    name, model and size. A resistor that fills no role is refused, and so is any other element
    line unless others allows it."""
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
        elif not others:
            raise BenchError(f"{path}: unparsed line: {line!r}")

    found = []
    for role, (port, cell, pin) in roles.items():
        if cell not in pins or len(pins[cell]) <= pin:
            raise BenchError(f"{path}: no {cell} with its pins")
        node = pins[cell][pin]
        if node == ports[port]:
            raise BenchError(f"{path}: {cell} pin {pin + 1} sits on {node} with no strap")
        matches = [item for item in resistors if item["nodes"] == {ports[port], node}]
        if len(matches) != 1:
            raise BenchError(f"{path}: {len(matches)} strap lines between {ports[port]} and {cell} pin {node}")
        found.append({"role": role, **{key: matches[0][key] for key in ("name", "model", "params")}})
    spare = {item["name"] for item in resistors} - {item["name"] for item in found}
    if spare:
        raise BenchError(f"{path}: resistor {', '.join(sorted(spare))} is no strap of {owner}")
    return found


def straps(path=CLAMP_NETLIST):
    """The kit metal resistors that papwell_clamp_leaves puts between its rails and the BigFET's and the
    reverse diode's pins. Its wire load capacitors are read by wire_loads."""
    ports, lines = clamp_lines(path)
    return strap_lines(path, ports, lines, STRAP_ROLES, "the BigFET or the reverse diode", others=True)


# the pad-ring bus from each rail to a clamp pin, and the pad cell's straps from each port to a
# diode pin: (port, cell, pin)
PAD_STRAP_ROLES = {
    "bus_vdd": (1, "papwell_clamp_leaves", 0),
    "bus_vss": (2, "papwell_clamp_leaves", 1),
    "diodes_pad": (0, "papwell_paddiodes", 0),
    "diodes_vdd": (1, "papwell_paddiodes", 1),
    "diodes_vss": (2, "papwell_paddiodes", 2),
}


def pad_straps(path=PAD_NETLIST):
    """The bus and strap resistors of papwell_pad. The model carries nothing else at that level,
    so any other element line is refused."""
    ports, lines = subckt_lines(path, "papwell_pad", 3)
    return strap_lines(path, ports, lines, PAD_STRAP_ROLES, "the bus or the pad cell")


def fitted_clamp(env, resistor_tc=False):
    data = blocks.simulate_all(os.path.join(env["folder"], "blocks"), env["header"], env["netlist"], env["vdd"],
                               straps())
    wire_gate, wire_supply = wire_loads()
    clamp, residuals = fit.clamp(data, env["celsius"], env["sheet_ohm"], wire_gate, wire_supply, resistor_tc)
    return clamp, residuals


def fitted_pad(env, clamp):
    data = blocks.simulate_pad(os.path.join(env["folder"], "blocks"), env["header"], env["netlist"], pad_straps())
    return fit.pad(data, clamp, env["celsius"])


def transistor_text(name, header, netlist):
    """A locked deck as the bench runs it: the corner's header and netlist first, and its levels
    included from the project."""
    source = os.path.join(ROOT, "benches", f"{name}.sp")
    if not os.path.exists(source):
        raise BenchError(f"{source}: missing")
    lines = open(source).read().splitlines()
    body = "\n".join(lines[1:])
    for level in DECKS[name]:
        include = f".include {level}"
        if include not in body:
            raise BenchError(f"{source}: {level} include not found")
        body = body.replace(include, f".include {os.path.join(ROOT, level)}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body, ""])


def transistor_deck(env, name):
    """A locked deck itself, on the same header and netlist."""
    folder = os.path.join(env["folder"], name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.sp"), "w") as stream:
        stream.write(transistor_text(name, env["header"], env["netlist"]))
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"transistor {name} run failed, see {folder}/{name}.log")
    return folder


def save_wave(path, wave, names=("vdd", "gate", "current")):
    """The model's waveform in wrdata's layout, a time column before each vector."""
    columns = []
    for name in names:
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
        pad, pad_residuals = fitted_pad(env, clamp)
        residuals.update(pad_residuals)
        vdd = env["vdd"]

        for name, wave_of in (("hbm_pos", stimuli.hbm_pos_wave), ("hbm_neg", stimuli.hbm_neg_wave)):
            sign = 1 if name == "hbm_pos" else -1

            def peak():
                wave = wave_of(clamp)
                save_wave(os.path.join(env["folder"], f"model_{name}.txt"), wave)
                return figures.peak(sign * wave["vdd"])

            peaks[f"model_{name}"] = measured(f"model {name} peak", peak, unmeasured)

        def pad_peak():
            wave = stimuli.pad_ps_wave(pad)
            save_wave(os.path.join(env["folder"], "model_pad_ps.txt"), wave, ("pad", "rail", "gate", "current"))
            return figures.peak(wave["pad"])

        peaks["model_pad_ps"] = measured("model pad_ps peak", pad_peak, unmeasured)
        own = {}
        ramp = measured("ramp", lambda: stimuli.ramp_wave(clamp, vdd), unmeasured)
        if ramp is not None:
            own["t_on_ns"] = measured("t_on_ns", lambda: stimuli.on_time_ns(ramp), unmeasured)
            own["t_release_us"] = measured("t_release_us", lambda: stimuli.release_us(ramp), unmeasured)
        own["gate_lift_mv"] = measured("gate_lift_mv", lambda: stimuli.step(clamp, vdd)[0]["gate_lift_mv"], unmeasured)
        standby = measured("istandby_na", lambda: stimuli.standby(clamp, vdd)[0], unmeasured)
        if standby is not None:
            own.update({name: standby[name] for name in ("istandby_na", "istandby_bleed_na", "istandby_bigfet_na",
                                                         "istandby_driver_na", "istandby_reverse_diode_na")})
        own["vclamp_1a_v"] = measured("vclamp_1a_v", lambda: stimuli.tlp(clamp, 1.0)[0]["vclamp_v"], unmeasured)
        for name in DECKS:
            folder = transistor_deck(env, name)
            peaks[f"transistor_{name}"] = measured(f"transistor {name} peak",
                                                   lambda: figures.BENCHES[name](folder)["vpeak_v"], unmeasured)
    except (BenchError, blocks.BlockError, fit.FitError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    printed = {}
    for name in DECKS:
        model, transistors = peaks[f"model_{name}"], peaks[f"transistor_{name}"]
        if model is not None and transistors is not None:
            signed = agreement(model, transistors)
            printed[f"{name}_error_pct"] = abs(signed)
            printed[f"{name}_signed_error_pct"] = signed
    for name in DECKS:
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
