"""Largest pad-ring bus resistance per rail for which the pad's zap modes through the clamp hold the rail limit."""

import functools
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(HERE)]
import record  # noqa: E402
from powerup_ramp import corner_settings, passives  # noqa: E402
from sweep import CORE, SweepError, parallel, parser, simulate  # noqa: E402

CORNERS = ["ss_cold", "ff_hot"]
MODES = {"pad_ps": "PS, +2 kV on PAD, VSS grounded", "pad_nd": "ND, -2 kV on PAD, VDD grounded"}
VALUES_OHM = ["0", "0.1", "0.25", "0.5", "1"]
LIMIT_V = 4.5
NOMINAL_OHM = 0.25
SHEET_OHM = 0.046
PAD = "spice/papwell_pad.spice"
BUS = re.compile(r"^(rbus_v(?:dd|ss)\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_m4\s+w=1\s+)l=([0-9.]+)\s*$")


def bus_variant(text):
    """papwell_pad with both bus resistors scaled from the bench's 0.25 ohm to the parameter pad_bus_ohm.

    A bus of 0 ohm is drawn as 0.1 mohm, since the kit's resistor refuses a zero length."""
    lines, found = [], []
    for line in text.splitlines():
        match = BUS.match(line)
        if match:
            ohm = float(match[2]) * SHEET_OHM
            if abs(ohm - NOMINAL_OHM) > 0.01 * NOMINAL_OHM:
                raise SweepError(f"{PAD}: {line.split()[0]} is {ohm:.4g} ohm, not the bench's {NOMINAL_OHM:g}")
            line = f"{match[1]}l={{{match[2]} * max(pad_bus_ohm, 1e-4) / {NOMINAL_OHM:g}}}"
            found.append(line.split()[0])
        lines.append(line)
    if sorted(found) != ["rbus_vdd", "rbus_vss"]:
        raise SweepError(f"{PAD}: expected one rbus_vdd and one rbus_vss line, found {found or 'none'}")
    return "\n".join(lines) + "\n"


def deck_variant(text, mode, variant):
    """The sign-off deck of the mode, with the bus variant in place of papwell_pad."""
    include = f".include {PAD}"
    lines = text.splitlines()
    if lines.count(include) != 1:
        raise SweepError(f"benches/{mode}.sp: no single '{include}' line")
    lines[lines.index(include)] = f".include {variant}"
    return "\n".join([lines[0], f".param pad_bus_ohm={NOMINAL_OHM:g}", *lines[1:]]) + "\n"


def write_variants(folder):
    os.makedirs(folder, exist_ok=True)
    variant = os.path.join(folder, "papwell_pad.spice")
    with open(PAD) as stream, open(variant, "w") as out:
        out.write(bus_variant(stream.read()))
    for mode in MODES:
        with open(f"benches/{mode}.sp") as stream, open(os.path.join(folder, f"{mode}.sp"), "w") as out:
            out.write(deck_variant(stream.read(), mode, variant))


def sweep(mode, corner, out, reuse=False):
    found = simulate(f"pad_bus_{mode.removeprefix('pad_')}", corner, "pad_bus_ohm", VALUES_OHM,
                     os.path.join(out, mode, corner), cells=(*CORE, "papwell_paddiodes"), reuse=reuse)
    peaks = {}
    for value, (figures, origin) in found.items():
        if "vpeak_v" not in figures:
            raise SweepError(f"{mode} at {corner}, {value:g} ohm: no vpeak_v")
        peaks[value] = (figures["vpeak_v"], origin)
    return peaks


def largest_holding(results):
    """The largest swept bus below which every run of every mode and corner holds the limit, or None."""
    holding = None
    for value in sorted(float(text) for text in VALUES_OHM):
        if all(peaks[value][0] <= LIMIT_V for peaks in results.values()):
            holding = value
        else:
            break
    return holding


def render(command, date, results, settings):
    rule = largest_holding(results)
    sources = {origin for peaks in results.values() for _, origin in peaks.values()}
    document = record.Document("pad-bus", "benches/sweeps/pad_bus.py", "Pad-ring bus")
    document.paragraph(
        f"The pad_ps and pad_nd sign-off decks were run with the bus resistance per rail of papwell_pad set to each of "
        f"{', '.join(VALUES_OHM)} ohm (kit metal 4, scaled from the bench's {NOMINAL_OHM:g} ohm, which the resistor corner "
        f"and temperature then move; 0 ohm is drawn as 0.1 mohm). Each peak is held to the rail's {LIMIT_V:g} V.")
    if rule is None:
        document.paragraph(f"No swept bus holds {LIMIT_V:g} V in both modes at both corners, 0 ohm included.")
    else:
        document.paragraph(f"The largest swept bus for which both modes hold {LIMIT_V:g} V at both corners, with every "
                           f"smaller one holding too, is {rule:g} ohm per rail.")
    document.run(date, command, [[
        "netlists",
        "the detector, the BigFET, the reverse diode and the pad diodes extracted from their layouts in every run"
        if sources == {"extracted core"} else "the last column of each table names the netlist of each run"]])

    for (mode, corner), peaks in results.items():
        setting = settings[corner]
        document.heading(f"{MODES[mode]}, {corner}")
        document.paragraph(f"{setting['process']}, {setting['vdd']:g} V corner, {setting['temp']:g} C, res and cap "
                           f"{passives(setting)}.")
        document.table(["bus per rail (ohm)", "peak (V)", f"within {LIMIT_V:g} V", "source"],
                       [[f"{value:g}", record.number(peak), "yes" if peak <= LIMIT_V else "no", origin]
                        for value, (peak, origin) in sorted(peaks.items())])
    return document.text()


def build(args):
    settings = corner_settings()
    if not args.reuse:
        try:
            write_variants("build/sweeps/pad_bus")
        except OSError as error:
            raise SweepError(str(error)) from error

    # two runs at a time, one ngspice run each
    results = parallel({(mode, corner): functools.partial(sweep, mode, corner, args.out, args.reuse)
                        for mode in MODES for corner in CORNERS})
    rule = largest_holding(results)
    print(f"pad_bus: largest bus holding {LIMIT_V:g} V: {'none' if rule is None else f'{rule:g} ohm'}")
    return render(args.command, args.date, results, settings)


def main(argv=None):
    return record.main("pad_bus", parser(__doc__).parse_args(argv), build)


if __name__ == "__main__":
    sys.exit(main())
