"""Figures of the side runs on the whole clamp: the timer well at its lowest capacitance and the deep n-well path."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import record  # noqa: E402
from figures import MeasureError, load, peak, ramp  # noqa: E402
from record import RecordError  # noqa: E402

RAMP = ["current", "gate", "timer", "drive", "vdd"]
BASE_RAMP = "base_ramp/spec/ramp/ss_cold"
DEEP_CORNERS = ("ss_cold", "ff_hot")
REVERSE_V = 2.7


def whole(path, names, stop):
    """A record that ngspice cut short would still give figures, so each must reach its stop time."""
    time, wave = load(path, names)
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path}: record ends at {time[-1]:g} s, before {stop:g} s")
    return time, wave


def read_timer(runs):
    timer = {}
    for name in (BASE_RAMP, "well_scaled", "well_junction"):
        whole(os.path.join(runs, name, "ramp.txt"), RAMP, 20e-6)
        timer[name] = ramp(os.path.join(runs, name))
    return timer


def read_deep(runs, corner):
    _, wave = whole(os.path.join(runs, f"deep_{corner}", "hbm_neg.txt"), ["vdd", "current", "drive", "clamp"], 1e-6)
    base = load(os.path.join(runs, f"base_hbm_neg/spec/hbm_neg/{corner}/hbm_neg.txt"), ["vdd", "gate", "current"])[1]

    # the source reads DRIVE into D_N's cathode, so forward current is negative
    path = os.path.join(runs, f"deep_dc_{corner}", "deep_dc.txt")
    sweep = np.loadtxt(path, ndmin=2)
    if sweep.shape[0] < 50 or sweep.shape[1] != 2 or not np.all(np.isfinite(sweep)):
        raise MeasureError(f"deep_dc_{corner}: unreadable sweep")
    if abs(sweep[-1, 0] + REVERSE_V) > 1e-6:
        raise MeasureError(f"deep_dc_{corner}: sweep ends at {sweep[-1, 0]:g} V, not {-REVERSE_V:g} V")
    return {
        "base": peak(-base["vdd"]),
        "with": peak(-wave["vdd"]),
        "current": peak(-wave["current"]),
        "drive": float(np.min(wave["drive"])),
        "allocation": float(-sweep[-1, 1]),
    }


def read(runs):
    """Ramp figures of the timer well runs, deep n-well figures by corner, and what the cells came from."""
    try:
        timer = read_timer(runs)
        deep = {corner: read_deep(runs, corner) for corner in DEEP_CORNERS}
    except (MeasureError, OSError, ValueError) as error:
        raise RecordError(str(error)) from error
    extracted = None
    for folder in (BASE_RAMP, *(f"base_hbm_neg/spec/hbm_neg/{corner}" for corner in DEEP_CORNERS)):
        cells = record.extracted_cells(os.path.join(runs, folder, "cells.spice"))
        if extracted is not None and cells != extracted:
            raise RecordError(f"{folder}: cells extracted differently from the other base runs")
        extracted = cells
    return timer, deep, extracted


def render(args, timer, deep, extracted):
    document = record.Document("side-runs", "benches/sideruns/table.py", "Side runs")
    document.paragraph("The runs are copies of the sign-off decks with one change each in the detector's netlist.")
    document.run(args.date, args.command, [["netlists", record.describe_extracted(extracted)]])

    document.heading("Timer well")
    document.paragraph(
        f"Magic extracts the n-well of D_C ({args.well_area:.0f} um2, {args.well_perimeter:.1f} um of edge) as one fixed "
        f"capacitor from TIMER to VSS. The kit's n-well junction is smallest at its {args.well_corner} corner (area "
        f"{args.area_mult:.4g}, sidewall {args.perimeter_mult:.4g} of nominal). The 10 ns ramp at ss_cold:")
    document.table(["TIMER to VSS", "on-time (ns)", "release (us)"], [
        [label, f"{timer[name]['t_on_ns']:.1f}", f"{timer[name]['t_release_us']:.3f}"]
        for name, label in ((BASE_RAMP, "as extracted"),
                            ("well_scaled", f"extracted capacitor times {args.area_mult:.4g}"),
                            ("well_junction", f"kit n-well junction at the {args.well_corner} corner, with its bias"))])

    document.heading("Deep n-well path")
    document.paragraph(
        f"D_N, the deep n-well of D_P to the substrate, is put back as the kit's ps2dn junction on DRIVE at the drawn "
        f"{args.deep_area:.0f} um2. Its {args.deep_perimeter:.1f} um of edge is left out, because the junction with its "
        "perimeter stalled the -2 kV run. Under -2 kV it conducts from VSS into DRIVE and on through M_P's drain junction "
        f"into VDD. The last column holds the detector alone with VSS {REVERSE_V:g} V above VDD, the reverse diode's own "
        "allocation.")
    document.table(["corner", "-2 kV peak without D_N (V)", "with D_N (V)", "D_N peak current (mA)", "lowest DRIVE (V)",
                    f"D_N at {REVERSE_V:g} V (mA)"],
                   [[corner, f"{row['base']:.3f}", f"{row['with']:.3f}", f"{row['current'] * 1e3:.3f}",
                     f"{row['drive']:.3f}", f"{row['allocation'] * 1e3:.1f}"] for corner, row in deep.items()])
    return document.text()


def build(args):
    return render(args, *read(args.runs))


def main(argv):
    parser = record.parser(__doc__)
    parser.add_argument("--runs", required=True, help="folder of the base runs and their edited copies")
    parser.add_argument("--well-area", type=float, required=True, help="area of D_C's n-well (um2)")
    parser.add_argument("--well-perimeter", type=float, required=True, help="edge of D_C's n-well (um)")
    parser.add_argument("--deep-area", type=float, required=True, help="area of the deep n-well (um2)")
    parser.add_argument("--deep-perimeter", type=float, required=True, help="edge of the deep n-well (um)")
    parser.add_argument("--area-mult", type=float, required=True, help="the kit's lowest n-well area factor")
    parser.add_argument("--perimeter-mult", type=float, required=True, help="the sidewall factor at that corner")
    parser.add_argument("--well-corner", required=True, help="the kit corner with the lowest n-well capacitance")
    return record.main("sideruns", parser.parse_args(argv), build)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
