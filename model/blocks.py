import os
import re
import subprocess

import numpy as np

VMAX = 3.3
AC_HZ = 1e7

# the BigFET's drain runs 1.6 V below its source, past the -2 kV peak, and 5 V above it
BIGFET_GATE_LOW = -1.2
BIGFET_DRAIN_LOW = -1.6
BIGFET_DRAIN_HIGH = 5.0
BIGFET_GATE_GRID = [-1.2, -0.9, -0.6, -0.4, -0.2, 0, 0.4, 0.8, 1.4, 2.0, 3.3]
BIGFET_DRAIN_GRID = [-1.6, -1.3, -1.0, -0.8, -0.6, -0.4, -0.2, 0, 1.0, 5.0]

# under -2 kV the supply falls below TIMER and GATE, and D_P stands reversed. DRIVE then rises above
# the supply, about 0.2 V in the model at tt and 0.64 V in the transistors, which carry it with GATE.
TIMER_ABOVE = 1.5
DRIVE_ABOVE = 0.6
DIODE_LOW = -2.0
GATE_LOW = -1.5
TIMER_BIAS = [-0.4, -0.2, 0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.6, 3.0, 3.3]

# the bleed B_P from the rail's lowest under -2 kV to the BigFET drain's highest, with DRIVE near
# its standby value above 0 V and held about the supply below it
BLEED_DRIVE = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
BLEED_SUPPLY = [round(0.1 * step, 1) for step in range(21)] + [2.2, 2.4, 2.6, 2.8, 3.0, 3.3, 3.6, 4.0, 4.5, 5.0]
BLEED_NEGATIVE = [-1.6, -1.2, -0.8, -0.4]
BLEED_OFFSET = [-0.6, -0.4, -0.2, 0.2, 0.3, 0.4, 0.5, 0.6]
BLEED_POINTS = len(BLEED_DRIVE) * len(BLEED_SUPPLY) + len(BLEED_OFFSET) * len(BLEED_NEGATIVE)

# D_R is swept until it carries the 1.3 A of the -2 kV pulse at every corner
RDIODE_LOW = -3.0

# each pad diode is swept forward past the 1.3 A of a 2 kV pulse at every corner, and reversed
# to 5.5 V, past what the idle diode of every zap mode holds
PAD_FORWARD = 2.5
PAD_REVERSE = 5.5
PAD_BIAS = [0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5]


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


def words(values):
    return " ".join(f"{value:g}" for value in values)


# the gate and drain are excited together, the drain a quarter period late, so one AC run gives
# the gate's own capacitance in the imaginary part and its capacitance to the drain in the real part
BIGFET = f"""
vd d 0 @vdd@
vg g 0 0
xbigfet d g 0 papwell_bigfet
.option num_threads=1
.control
dc vg {BIGFET_GATE_LOW} {VMAX} 0.05 vd 0.1 {BIGFET_DRAIN_HIGH} 0.35
wrdata bigfet_dc.txt v(g) v(d) i(vd)
dc vg {BIGFET_GATE_LOW} {VMAX} 0.1 vd {BIGFET_DRAIN_LOW} 0 0.1
wrdata bigfet_reverse.txt v(g) v(d) i(vd)
alter vg ac = 1
alter vd ac = 1
alter @vd[acphase] = 90
foreach drain {words(BIGFET_DRAIN_GRID)}
  alter vd dc = $drain
  foreach bias {words(BIGFET_GATE_GRID)}
    alter vg dc = $bias
    ac lin 1 {AC_HZ:g} {AC_HZ:g}
    let cgg = -imag(i(vg)) / (2 * pi * {AC_HZ:g})
    let cgd = -real(i(vg)) / (2 * pi * {AC_HZ:g})
    echo capacitance grid $drain $bias $&cgg $&cgd
  end
end
alter vd dc = @vdd@
alter vg dc = 0
alter vg ac = 0
alter @vd[acphase] = 0
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let cgd = imag(i(vg)) / (2 * pi * {AC_HZ:g})
let cdd = -imag(i(vd)) / (2 * pi * {AC_HZ:g})
echo capacitance drain $&cdd $&cgd
.endc
"""

def bleed_point(level):
    """One operating point of the bleed sweep, with DRIVE and GATE at level."""
    return "\n".join("    " + line for line in [
        f"let level = {level}",
        "let timer = ($supply + level + abs($supply - level)) / 2",
        "alter vsupply dc = $supply",
        "alter vdrive dc = $&level",
        "alter vgate dc = $&level",
        "alter vtimer dc = $&timer",
        "op",
        "let rail = v(vdd)",
        "let held = v(xdetector.drive)",
        "let current = i(vdrive)",
        "echo $&rail $&held $&current >> detector_bleed.txt",
    ])


# TIMER and DRIVE are held through the detector's own net names
DETECTOR = f"""
vsupply vdd 0 {VMAX}
vtimer xdetector.timer 0 {VMAX}
vdrive xdetector.drive 0 {VMAX}
vgate gate 0 {VMAX + DRIVE_ABOVE:g}
xdetector vdd gate 0 papwell_detector
.option num_threads=1
.control
dc vtimer 0 {VMAX + TIMER_ABOVE:g} 0.1 vdrive 0 {VMAX + DRIVE_ABOVE:g} 0.1
wrdata detector_driver.txt v(xdetector.timer) v(xdetector.drive) i(vtimer) i(vdrive)
alter vtimer dc = {VMAX}
alter vgate dc = 0
dc vdrive {DIODE_LOW} 1.3 0.01
wrdata detector_diode.txt v(xdetector.drive) i(vgate)
* DRIVE below GATE keeps D_P reversed while GATE goes negative
alter vdrive dc = {GATE_LOW - 0.1:g}
dc vgate {GATE_LOW} {VMAX} 0.1
wrdata detector_gate.txt v(gate) i(vgate)
alter vsupply dc = @vdd@
alter vdrive dc = 0.3
alter vgate dc = 0
alter vtimer ac = 1
foreach bias {words(TIMER_BIAS)}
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
* the bleed alone: TIMER at the higher of VDD and DRIVE keeps M_P off either way, and GATE at
* DRIVE keeps D_P off. A loop of operating points, since TIMER must follow the supply. Its lines
* go to a file of their own, because ngspice's notes on stderr can split a line of the log.
echo vdd drive current > detector_bleed.txt
foreach drive {words(BLEED_DRIVE)}
  foreach supply {words(BLEED_SUPPLY)}
{bleed_point("$drive")}
  end
end
* below 0 V DRIVE is held about the supply, as under -2 kV
foreach offset {words(BLEED_OFFSET)}
  foreach supply {words(BLEED_NEGATIVE)}
{bleed_point("$supply + $offset")}
  end
end
.endc
"""

RDIODE = f"""
vsupply vdd 0 @vdd@
xrdiode vdd 0 papwell_rdiode
.option num_threads=1
.control
dc vsupply {RDIODE_LOW} {VMAX} 0.01
wrdata rdiode_dc.txt v(vdd) i(vsupply)
alter vsupply dc = @vdd@
alter vsupply ac = 1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let crail = -imag(i(vsupply)) / (2 * pi * {AC_HZ:g})
echo capacitance rdiode $&crail
.endc
"""

BLOCKS = {"bigfet": BIGFET, "detector": DETECTOR, "rdiode": RDIODE}

# each diode alone: PAD stays at 0 V and the other diode's rail with it, so D_UP is swept from VDD
# and D_DN from VSS, and each current is read at that rail's own source
PADDIODES = f"""
vpad pad 0 0
vsupply vdd 0 0
vground vss 0 0
xpaddiodes pad vdd vss papwell_paddiodes
.option num_threads=1
.control
dc vsupply 0 {-PAD_FORWARD:g} -0.01
wrdata paddiodes_up_forward.txt v(vdd) i(vsupply)
dc vsupply 0 {PAD_REVERSE:g} 0.05
wrdata paddiodes_up_reverse.txt v(vdd) i(vsupply)
alter vsupply dc = 0
dc vground 0 {PAD_FORWARD:g} 0.01
wrdata paddiodes_down_forward.txt v(vss) i(vground)
dc vground 0 {-PAD_REVERSE:g} -0.05
wrdata paddiodes_down_reverse.txt v(vss) i(vground)
alter vground dc = 0
alter vsupply ac = 1
foreach bias {words(PAD_BIAS)}
  alter vsupply dc = $bias
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let cup = -imag(i(vsupply)) / (2 * pi * {AC_HZ:g})
  echo capacitance up $bias $&cup
end
alter vsupply ac = 0
alter vsupply dc = 0
alter vground ac = 1
foreach bias {words([-bias for bias in PAD_BIAS])}
  alter vground dc = $bias
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let cdown = -imag(i(vground)) / (2 * pi * {AC_HZ:g})
  echo capacitance down $bias $&cdown
end
.endc
"""


def straps_body(straps):
    """Each strap line of papwell_clamp_leaves on its own node at 1 V, so the kit's metal resistor is
    read at the corner's process and temperature."""
    lines = []
    for number, strap in enumerate(straps):
        lines.append(f"{strap['name']} strap{number} 0 {strap['model']} {strap['params']}")
        lines.append(f"vstrap{number} strap{number} 0 1")
    lines += [".option num_threads=1", ".control", "op"]
    for number, strap in enumerate(straps):
        lines.append(f"let ohm{number} = -1 / i(vstrap{number})")
        lines.append(f"echo strap {strap['name']} $&ohm{number}")
    lines.append(".endc")
    return "\n".join(lines)


def run(name, folder, header, netlist, body, ngspice="ngspice"):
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


def bleed_points(path):
    """The bleed's operating points, a line of VDD, DRIVE and the current into DRIVE's source for
    each, under a header line."""
    if not os.path.exists(path):
        raise BlockError(f"{path}: missing")
    lines = open(path).read().splitlines()
    if not lines or lines[0].split() != ["vdd", "drive", "current"]:
        raise BlockError(f"{path}: no header line")
    rows = []
    for line in lines[1:]:
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise BlockError(f"{path}: unparsed line {line!r}") from error
        if len(values) != 3 or not all(np.isfinite(values)):
            raise BlockError(f"{path}: line without three finite values: {line!r}")
        rows.append(values)
    if len(rows) != BLEED_POINTS:
        raise BlockError(f"{path}: {len(rows)} points, {BLEED_POINTS} expected")
    rows = np.array(rows)
    return {"vdd": rows[:, 0], "drive": rows[:, 1], "i": rows[:, 2]}


def grid(rows):
    """The BigFET's capacitance grid, rows of drain, gate, cgg and cgd, as two axes and two
    tables indexed [gate][drain]. Every pair of the two axes must be there exactly once."""
    rows = np.asarray(rows, float)
    drains = np.unique(rows[:, 0])
    gates = np.unique(rows[:, 1])
    if drains.size < 2 or gates.size < 2 or rows.shape[0] != drains.size * gates.size:
        raise BlockError(f"capacitance grid: {rows.shape[0]} points do not fill {gates.size} gate"
                         f" by {drains.size} drain biases")
    cgg = np.full((gates.size, drains.size), np.nan)
    cgd = np.full((gates.size, drains.size), np.nan)
    for drain, gate, total, to_drain in rows:
        i, j = np.searchsorted(gates, gate), np.searchsorted(drains, drain)
        if not np.isnan(cgg[i, j]):
            raise BlockError(f"capacitance grid: gate {gate:g} V, drain {drain:g} V given twice")
        cgg[i, j], cgd[i, j] = total, to_drain
    if np.any(cgg <= 0):
        raise BlockError("capacitance grid: a gate capacitance is not positive")
    return {"gate": gates.tolist(), "drain": drains.tolist(), "cgg": cgg.tolist(), "cgd": cgd.tolist()}


def strap_values(log_text, straps):
    """Each strap's resistance from the 'strap NAME OHM' lines of the strap deck."""
    found = {}
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != "strap":
            continue
        try:
            name, value = words[1], float(words[2])
        except (IndexError, ValueError) as error:
            raise BlockError(f"unparsed strap line: {line!r}") from error
        if len(words) != 3 or not np.isfinite(value) or value <= 0:
            raise BlockError(f"strap line without a positive resistance: {line!r}")
        if name.lower() in found:
            raise BlockError(f"strap {name} given twice")
        found[name.lower()] = value
    values = {}
    for strap in straps:
        if strap["name"].lower() not in found:
            raise BlockError(f"strap {strap['name']}: no resistance in the log")
        values[strap["role"]] = found[strap["name"].lower()]
    return values


def read_logs(folder, names):
    """The text of each named block run's log, which must be there."""
    logs = {}
    for name in names:
        path = os.path.join(folder, f"{name}.log")
        if not os.path.exists(path):
            raise BlockError(f"{path}: missing")
        logs[name] = open(path).read()
    return logs


def collect(folder, straps):
    """Every block's data as arrays, read from the files the decks wrote."""
    logs = read_logs(folder, [*BLOCKS, "straps"])

    gate, drain, current = table(os.path.join(folder, "bigfet_dc.txt"), 3)
    reverse_gate, reverse_drain, reverse_current = table(os.path.join(folder, "bigfet_reverse.txt"), 3)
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

    bigfet_grid = grid(need(bigfet_caps, "grid", 4, rows=4))
    drain_c = need(bigfet_caps, "drain", 2)[0]
    timer_c = need(detector_caps, "timer", 2, rows=5)
    supply_c = need(detector_caps, "supply", 3)[0]
    detector_gate_c = need(detector_caps, "detector_gate", 1)[0]
    rdiode_c = need(rdiode_caps, "rdiode", 1)[0]

    # ngspice's source current flows into the source's + terminal
    return {
        "bigfet_dc": {"vgs": gate, "vds": drain, "id": -current},
        "bigfet_reverse": {"vgs": reverse_gate, "vds": reverse_drain, "id": -reverse_current},
        "bigfet_grid": bigfet_grid,
        "bigfet_drain_c": {"cdd": drain_c[0], "cgd": drain_c[1]},
        "driver_dc": {"vdd": np.full_like(timer, VMAX), "vsg": VMAX - timer, "vsd": VMAX - drive,
                      "i": i_drive, "i_timer": i_timer},
        "bleed_dc": bleed_points(os.path.join(folder, "detector_bleed.txt")),
        "diode_dc": {"v": diode_v, "i": diode_i},
        "gate_dc": {"v": gate_v, "i": -gate_i},
        "timer_c": {"v": timer_c[:, 0], "c": timer_c[:, 1]},
        "supply_c": {"self": supply_c[0], "timer": supply_c[1], "gate": supply_c[2]},
        "detector_gate_c": detector_gate_c[0],
        "rdiode_dc": {"v": rdiode_v, "i": -rdiode_i},
        "rdiode_c": rdiode_c[0],
        "straps": strap_values(logs["straps"], straps),
    }


def collect_pad(folder, straps):
    """The diode pair's data, each diode's voltage anode over cathode and its current from anode to
    cathode, and the pad cell's bus and strap resistances."""
    logs = read_logs(folder, ["paddiodes", "pad_straps"])

    sweeps = {}
    for name in ("up_forward", "up_reverse", "down_forward", "down_reverse"):
        sweeps[name] = table(os.path.join(folder, f"paddiodes_{name}.txt"), 2)
    caps = capacitances(logs["paddiodes"])
    for key in ("up", "down"):
        if key not in caps or len(caps[key]) < 5 or any(len(values) != 2 for values in caps[key]):
            raise BlockError(f"capacitance {key}: missing or malformed")
    up_c = np.array(caps["up"])
    down_c = np.array(caps["down"])

    # D_UP's cathode is the swept VDD and its current enters that source; D_DN's anode is the swept
    # VSS and its current leaves that source
    data = {}
    for name in ("up_forward", "up_reverse"):
        vdd, current = sweeps[name]
        data[name] = {"v": -vdd, "i": current}
    for name in ("down_forward", "down_reverse"):
        vss, current = sweeps[name]
        data[name] = {"v": vss, "i": -current}
    data["up_c"] = {"v": up_c[:, 0], "c": up_c[:, 1]}
    data["down_c"] = {"v": -down_c[:, 0], "c": down_c[:, 1]}
    data["straps"] = strap_values(logs["pad_straps"], straps)
    return data


def simulate_pad(folder, header, netlist, straps):
    os.makedirs(folder, exist_ok=True)
    run("paddiodes", folder, header, netlist, PADDIODES)
    run("pad_straps", folder, header, netlist, straps_body(straps))
    return collect_pad(folder, straps)


def simulate_all(folder, header, netlist, vdd, straps):
    os.makedirs(folder, exist_ok=True)
    for name, template in BLOCKS.items():
        # the control language cannot read .param, so the supply is written in as a number
        run(name, folder, header, netlist, template.replace("@vdd@", f"{vdd:g}"))
    run("straps", folder, header, netlist, straps_body(straps))
    return collect(folder, straps)
