import os
import re
import subprocess

import numpy as np

VMAX = 3.3
AC_HZ = 1e7


class BlockError(Exception):
    pass


def deck(title, header, netlist, body):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        body.strip(),
        ".end",
        "",
    ])


BIGFET = f"""
vd d 0 @vdd@
vg g 0 0
xbigfet d g 0 papwell_bigfet
.option num_threads=1
.control
dc vg 0 {VMAX} 0.05 vd 0.1 {VMAX} 0.2
wrdata bigfet_dc.txt v(g) v(d) i(vd)
alter vd ac = 0
alter vg ac = 1
foreach bias 0 0.2 0.4 0.6 0.8 1.0 1.2 1.6 2.0 2.4 3.0
  alter vg dc = $bias
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let cgg = -imag(i(vg)) / (2 * pi * {AC_HZ:g})
  echo capacitance gate $bias $&cgg
end
alter vg dc = 0
alter vg ac = 0
alter vd ac = 1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let cgd = imag(i(vg)) / (2 * pi * {AC_HZ:g})
let cdd = -imag(i(vd)) / (2 * pi * {AC_HZ:g})
echo capacitance drain $&cdd $&cgd
.endc
"""

# TIMER and DRIVE are held through the detector's own net names
DETECTOR = f"""
vsupply vdd 0 {VMAX}
vtimer xdetector.timer 0 {VMAX}
vdrive xdetector.drive 0 {VMAX}
vgate gate 0 {VMAX}
xdetector vdd gate 0 papwell_detector
.option num_threads=1
.control
dc vtimer 0 {VMAX} 0.1 vdrive 0 {VMAX} 0.1
wrdata detector_driver.txt v(xdetector.timer) v(xdetector.drive) i(vtimer) i(vdrive)
alter vtimer dc = {VMAX}
alter vgate dc = 0
dc vdrive 0 1.3 0.01
wrdata detector_diode.txt v(xdetector.drive) i(vgate)
alter vdrive dc = 0
dc vgate 0 {VMAX} 0.1
wrdata detector_gate.txt v(gate) i(vgate)
alter vsupply dc = @vdd@
alter vdrive dc = 0.3
alter vtimer ac = 1
foreach bias 0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2
  alter vtimer dc = $bias
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let ctimer = -imag(i(vtimer)) / (2 * pi * {AC_HZ:g})
  echo capacitance timer $bias $&ctimer
end
alter vtimer ac = 0
alter vtimer dc = @vdd@
alter vsupply ac = 1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let csupply = -imag(i(vsupply)) / (2 * pi * {AC_HZ:g})
let ctp = imag(i(vtimer)) / (2 * pi * {AC_HZ:g})
let cgs = imag(i(vgate) + i(vdrive)) / (2 * pi * {AC_HZ:g})
echo capacitance supply $&csupply $&ctp $&cgs
* DRIVE rides on GATE through D_P, so the two are excited together
alter vsupply ac = 0
alter vgate ac = 1
alter vdrive ac = 1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let cgate = -imag(i(vgate) + i(vdrive)) / (2 * pi * {AC_HZ:g})
echo capacitance detector_gate $&cgate
.endc
"""

RDIODE = f"""
vsupply vdd 0 @vdd@
xrdiode vdd 0 papwell_rdiode
.option num_threads=1
.control
dc vsupply -1.2 {VMAX} 0.01
wrdata rdiode_dc.txt v(vdd) i(vsupply)
alter vsupply dc = @vdd@
alter vsupply ac = 1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let crail = -imag(i(vsupply)) / (2 * pi * {AC_HZ:g})
echo capacitance rdiode $&crail
.endc
"""

BLOCKS = {"bigfet": BIGFET, "detector": DETECTOR, "rdiode": RDIODE}


def run(name, folder, header, netlist, vdd, ngspice="ngspice"):
    # the control language cannot read .param, so the supply is written in as a number
    body = BLOCKS[name].replace("@vdd@", f"{vdd:g}")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(deck(f"model block {name}", header, netlist, body))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as stream:
        status = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if status != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Fatal", text, re.MULTILINE):
        raise BlockError(f"{name}: ngspice failed, see {log}")
    return text


def table(path, columns):
    """Columns of a wrdata file; wrdata writes a scale column before each vector."""
    if not os.path.exists(path):
        raise BlockError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 4 or data.shape[1] != 2 * columns:
        raise BlockError(f"{path}: expected {2 * columns} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: non-finite values")
    return [data[:, 2 * k + 1] for k in range(columns)]


def capacitances(log_text):
    """The 'capacitance NAME values...' lines that the AC runs echo."""
    found = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != "capacitance":
            continue
        if len(words) < 3:
            raise BlockError(f"capacitance line without a value: {line!r}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError as error:
            raise BlockError(f"unparsed capacitance line: {line!r}") from error
        if not all(np.isfinite(values)):
            raise BlockError(f"non-finite capacitance line: {line!r}")
        found.setdefault(words[1], []).append(values)
    if not found:
        raise BlockError("no capacitance line in the log")
    return found


def collect(folder):
    """Every block's data as arrays, read from the files the decks wrote."""
    logs = {}
    for name in BLOCKS:
        path = os.path.join(folder, f"{name}.log")
        if not os.path.exists(path):
            raise BlockError(f"{path}: missing")
        logs[name] = open(path).read()

    gate, drain, current = table(os.path.join(folder, "bigfet_dc.txt"), 3)
    bigfet_caps = capacitances(logs["bigfet"])
    timer, drive, i_timer, i_drive = table(os.path.join(folder, "detector_driver.txt"), 4)
    diode_v, diode_i = table(os.path.join(folder, "detector_diode.txt"), 2)
    gate_v, gate_i = table(os.path.join(folder, "detector_gate.txt"), 2)
    detector_caps = capacitances(logs["detector"])
    rdiode_v, rdiode_i = table(os.path.join(folder, "rdiode_dc.txt"), 2)
    rdiode_caps = capacitances(logs["rdiode"])

    def need(caps, key, count, rows=1):
        if key not in caps or len(caps[key]) < rows or any(len(v) != count for v in caps[key]):
            raise BlockError(f"capacitance {key}: missing or malformed")
        return np.array(caps[key])

    gate_c = need(bigfet_caps, "gate", 2, rows=5)
    drain_c = need(bigfet_caps, "drain", 2)[0]
    timer_c = need(detector_caps, "timer", 2, rows=5)
    supply_c = need(detector_caps, "supply", 3)[0]
    detector_gate_c = need(detector_caps, "detector_gate", 1)[0]
    rdiode_c = need(rdiode_caps, "rdiode", 1)[0]

    # ngspice's source current flows into the source's + terminal
    return {
        "bigfet_dc": {"vgs": gate, "vds": drain, "id": -current},
        "bigfet_gate_c": {"vg": gate_c[:, 0], "c": gate_c[:, 1]},
        "bigfet_drain_c": {"cdd": drain_c[0], "cgd": drain_c[1]},
        "driver_dc": {"vsg": VMAX - timer, "vsd": VMAX - drive,
                      "i": i_drive, "i_timer": i_timer},
        "diode_dc": {"v": diode_v, "i": diode_i},
        "gate_dc": {"v": gate_v, "i": -gate_i},
        "timer_c": {"v": timer_c[:, 0], "c": timer_c[:, 1]},
        "supply_c": {"self": supply_c[0], "timer": supply_c[1], "gate": supply_c[2]},
        "detector_gate_c": detector_gate_c[0],
        "rdiode_dc": {"v": rdiode_v, "i": -rdiode_i},
        "rdiode_c": rdiode_c[0],
    }


def simulate_all(folder, header, netlist, vdd):
    os.makedirs(folder, exist_ok=True)
    for name in BLOCKS:
        run(name, folder, header, netlist, vdd)
    return collect(folder)
