"""Table of Papwell beside the kit's 1.8 V rail clamp, from the post logs that signoff sim leaves in each run folder."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import record  # noqa: E402
from record import NOT_MEASURED, RecordError, describe_extracted, listed, number  # noqa: E402

CLAMPS = ("papwell", "kit")
KIT_PREFIX = "kit_"

# figures of the specification on the shared benches, in the order printed
FIGURES = [
    ("hbm_pos.vpeak_v", "+2 kV HBM peak"),
    ("hbm_neg.vpeak_v", "-2 kV HBM peak"),
    ("ramp.t_on_ns", "on-time of the 10 ns ramp"),
    ("ramp.t_release_us", "release after the 10 ns ramp"),
    ("powerup.ipeak_ua", "power-up peak current"),
    ("step.gate_lift_mv", "gate lift under the 300 mV step"),
    ("step.t_recover_us", "recovery after the 300 mV step"),
    ("standby.istandby_na", "standby current"),
]


# limits

def load(args):
    """Corners by name and the specification's rows without stretch or mismatch rows, each corner checked."""
    config = record.load_config(args.limits)
    definitions = {corner["name"]: corner for _, corner in config["corner"]}
    rows = [record.Row(entry) for entry in config["spec"] if not entry.get("stretch") and not entry.get("samples")]
    corners = args.corners.split(",")
    for corner in corners:
        if corner not in definitions:
            raise RecordError(f"{args.limits}: no corner {corner}")
    for figure, _ in FIGURES:
        unit_of(figure, rows)
    return corners, definitions, rows


def unit_of(figure, rows):
    units = {row.unit for row in rows if row.figure == figure}
    if len(units) != 1:
        raise RecordError(f"figure {figure} has {len(units)} units among the specification's rows")
    return units.pop()


def bounds_at(figure, corner, rows):
    """Tightest lower and upper limit that the specification's rows set on figure at corner."""
    minimum = maximum = None
    for row in rows:
        if row.figure != figure or (row.corners and corner not in row.corners):
            continue
        if row.minimum is not None:
            minimum = row.minimum if minimum is None else max(minimum, row.minimum)
        if row.maximum is not None:
            maximum = row.maximum if maximum is None else min(maximum, row.maximum)
    return minimum, maximum


# run folders

def bench_folder(runs, clamp, corner, bench):
    name = KIT_PREFIX + bench if clamp == "kit" else bench
    return os.path.join(runs, clamp, corner, "spec", name, corner)


def read_header(path):
    """The lines that signoff puts ahead of the cells: models, corner, options, temperature and supply."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    if ".include cells.spice" not in lines:
        raise RecordError(f"{path}: no '.include cells.spice' line ends the corner header")
    return lines[:lines.index(".include cells.spice")]


def read_corner(runs, corner, definition):
    benches = {}
    for figure, _ in FIGURES:
        bench, _, name = figure.partition(".")
        benches.setdefault(bench, []).append(name)
    expected_first = f"* run at {definition['process']}, {definition['vdd']:g} V, {definition['temp']:g} C"
    results = {clamp: {} for clamp in CLAMPS}
    header = None
    extracted = None
    for clamp in CLAMPS:
        for bench, names in benches.items():
            folder = bench_folder(runs, clamp, corner, bench)
            found = record.read_post(os.path.join(folder, "post.log"), names)
            for name in names:
                results[clamp][f"{bench}.{name}"] = found[name]
            lines = read_header(os.path.join(folder, "run.sp"))
            if not lines or not (lines[0] == expected_first or lines[0].startswith(expected_first + ",")):
                raise RecordError(f"{folder}: the run is not at {corner} ({expected_first!r} expected)")
            if header is None:
                header = lines
            elif lines != header:
                raise RecordError(f"{folder}: its corner header differs from that of the other runs at {corner}")
            if clamp == "papwell":
                cells = record.extracted_cells(os.path.join(folder, "cells.spice"))
                if extracted is None:
                    extracted = cells
                elif cells != extracted:
                    raise RecordError(f"{folder}: cells extracted differently from the other Papwell runs at {corner}")
    return results, extracted


# document

def cell(value, unit):
    if isinstance(value, str):
        return f"{NOT_MEASURED} ({value})"
    return record.quantity(value, unit)


def corner_title(name, corner):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    res, cap = corner.get("res"), corner.get("cap")
    if res and res == cap:
        words.append(f"res and cap {res}")
    else:
        words += [f"{key} {value}" for key, value in (("res", res), ("cap", cap)) if value]
    return f"{name} ({', '.join(words)})"


def reading(corners, results, rows):
    names = {"papwell": "Papwell", "kit": "The kit clamp"}
    sentences = []
    for clamp in CLAMPS:
        misses, unmeasured = [], []
        for corner in corners:
            for figure, label in FIGURES:
                value = results[corner][clamp][figure]
                if isinstance(value, str):
                    unmeasured.append(f"the {label} at {corner}")
                elif record.margin(value, *bounds_at(figure, corner, rows))[0] < 0:
                    misses.append(f"the {label} at {corner} ({cell(value, unit_of(figure, rows))})")
        if misses:
            sentences.append(f"{names[clamp]} misses the specification's limit on {listed(misses)}.")
        else:
            sentences.append(f"{names[clamp]} meets every limit that applies at the corners run.")
        if unmeasured:
            sentences.append(f"{names[clamp]} gave no figure for {listed(unmeasured)}.")
    ratios = []
    for corner in corners:
        kit, papwell = (results[corner][clamp]["standby.istandby_na"] for clamp in ("kit", "papwell"))
        if not isinstance(kit, str) and not isinstance(papwell, str) and papwell > 0:
            ratios.append(kit / papwell)
    if len(ratios) == 1:
        sentences.append(f"The kit clamp's standby current is {number(ratios[0])} times Papwell's.")
    elif ratios:
        sentences.append(f"The kit clamp's standby current is between {number(min(ratios))} and "
                         f"{number(max(ratios))} times Papwell's over these corners.")
    return " ".join(sentences)


def read(runs, corners, definitions):
    """Figures of both clamps at each corner, and the cells of Papwell taken from their layouts."""
    results, extracted = {}, None
    for corner in corners:
        results[corner], cells = read_corner(runs, corner, definitions[corner])
        if extracted is not None and cells != extracted:
            raise RecordError(f"{corner}: Papwell's cells were extracted differently from the other corners")
        extracted = cells
    return results, extracted


def render(corners, definitions, results, extracted, rows, command, date):
    document = record.Document("kitclamp", "benches/kitclamp/table.py", "Papwell beside the kit's 1.8 V rail clamp")
    document.paragraph(
        "The kit's own 1.8 V rail clamp, `sky130_fd_io__top_lvclamp`, is an RC-triggered clamp with no reverse diode. "
        "A generic poly resistor (1950 um at w 0.33 um) from drn_lvc and 476 um2 of nfet_01v8 gate capacitance to "
        "src_bdy_lvc form its timer. A CMOS inverter (pfet_01v8 of 20 x 7 um and nfet_01v8 of 2 x 7 um, L 0.18 um) "
        "drives the gate g_nclamp_lvc1 of 204 nfet_01v8 of 7 um at L 0.18 um, which sit between drn_lvc and src_bdy_lvc. "
        "The cell's layout in the kit is 47.9 x 198.0 um. drn_lvc is the rail and src_bdy_lvc the ground and every body "
        "(supply1 and supply0 in the kit's Verilog). ogc_lvc is a metal 1 power pin that no device touches, in the kit's "
        "netlist or in a Magic extraction of its layout. No kit cell instantiates the clamp. The kit's clamped power and "
        "ground pads carry two clamps of the same form inside `sky130_fd_io__top_power_lvc_wpad` and "
        "`sky130_fd_io__top_ground_lvc_wpad`. In `sky130_ef_io__vccd_lvc_clamped_pad`, for example, both drains are "
        "connected to VCCD, the sources and bodies to VSSIO and VSSD, and OGC_LVC is left unconnected.")
    document.paragraph(
        "The benches connect the kit clamp in the same way, with drn_lvc on VDD, src_bdy_lvc on VSS and ogc_lvc open, "
        "and include it from the kit's SPICE netlist at run time. Its decks are Papwell's with only the device under "
        "test changed, and its gate lift is taken on g_nclamp_lvc1. Both clamps run under `signoff sim` with the same "
        "corner header. The kit's netlist gives its transistors no drain or source areas and perimeters, so the kit "
        "clamp's junction leakage and capacitance are left out of its figures. A figure that could not be measured is "
        "given with its reason.")
    document.run(date, command, [["netlists", describe_extracted(extracted)]])

    for corner in corners:
        body = []
        for figure, label in FIGURES:
            unit = unit_of(figure, rows)
            body.append([label, cell(results[corner]["papwell"][figure], unit), cell(results[corner]["kit"][figure], unit),
                         record.limit_text(*bounds_at(figure, corner, rows), unit) or "none at this corner"])
        document.heading(corner_title(corner, definitions[corner]))
        document.table(["figure", "Papwell", "kit clamp", "specification's limit"], body)

    document.heading("Reading")
    document.paragraph(reading(corners, results, rows))
    return document.text()


def build(args):
    corners, definitions, rows = load(args)
    results, extracted = read(args.runs, corners, definitions)
    return render(corners, definitions, results, extracted, rows, args.command, args.date)


def main(argv):
    parser = record.parser(__doc__)
    parser.add_argument("--runs", required=True, help="folder with papwell/CORNER and kit/CORNER run folders")
    parser.add_argument("--corners", required=True, help="corners run, with commas between them")
    parser.add_argument("--limits", required=True, help="the specification's limits file, for its corners and rows")
    return record.main("kitclamp", parser.parse_args(argv), build)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
