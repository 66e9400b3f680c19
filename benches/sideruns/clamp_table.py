"""The 10 ns ramp on the assembled cell beside the same ramp on its three leaves."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import record  # noqa: E402
from record import RecordError  # noqa: E402

FIGURES = [("ramp.t_on_ns", "t_on_ns", "on-time"), ("ramp.t_release_us", "t_release_us", "release")]
LIMITS = "signoff/papwell.limits.toml"


def rows_of(limits):
    rows = {}
    for entry in record.load_config(limits)["spec"]:
        row = record.Row(entry)
        if row.figure in [figure for figure, _, _ in FIGURES] and not row.corners and not row.samples:
            rows.setdefault(row.figure, row)
    for figure, _, _ in FIGURES:
        if figure not in rows:
            raise RecordError(f"{limits}: no row on {figure} at every corner")
    return rows


def read(runs, corners):
    """Figures of each run folder by corner, and the cells each run simulated."""
    figures, cells = {}, {}
    for level, folder in (("leaves", "leaves/spec/ramp"), ("cell", "cell/spec/clamp_ramp")):
        for corner in corners:
            path = os.path.join(runs, folder, corner)
            found = record.read_post(os.path.join(path, "post.log"), [name for _, name, _ in FIGURES])
            for _, name, _ in FIGURES:
                if not isinstance(found[name], float):
                    raise RecordError(f"{path}: {name} not measured: {found[name]}")
            figures[level, corner] = found
            extracted = record.extracted_cells(os.path.join(path, "cells.spice"))
            if cells.setdefault(level, extracted) != extracted:
                raise RecordError(f"{path}: cells extracted differently from the other corner")
    if [name for name, _ in cells["cell"]] != ["papwell_clamp"]:
        raise RecordError("the whole-cell runs did not simulate papwell_clamp's own extraction")
    return figures, cells


def render(args, rows, figures, cells):
    corners = args.corners.split(",")
    document = record.Document("clamp-ramp", "benches/sideruns/clamp_table.py", "Ramp on the assembled clamp")
    document.paragraph(
        "The sign-off ramp (VDD from 0 in 10 ns through 10 ohm) runs once on the three leaves with the GATE load of "
        "the leaf-level decks, and once on papwell_clamp extracted whole, with the GATE route, the rail straps and "
        "every leaf in one netlist. Both carry the BigFET's counted straps, on the BigFET's pins in the first and at "
        "the cell's ports in the second.")
    source = ", ".join(f"{name} (extracted by {tool})" for name, tool in cells["cell"])
    document.run(args.date, args.command, [["leaves", record.describe_extracted(cells["leaves"])],
                                           ["whole cell", f"{source}, one flat netlist"]])
    document.heading("Results")
    body = []
    for corner in corners:
        for figure, name, label in FIGURES:
            row = rows[figure]
            leaves, whole = figures["leaves", corner][name], figures["cell", corner][name]
            body.append([corner, label, record.quantity(leaves, row.unit), record.quantity(whole, row.unit),
                         record.quantity(whole - leaves, row.unit, "+"), row.limit_text(),
                         *record.margin_cells(whole, row.minimum, row.maximum, row.unit)])
    document.table(["corner", "figure", "leaves", "whole cell", "difference", "limit", "margin of the whole cell",
                    "margin (%)"], body)
    return document.text()


def build(args):
    rows = rows_of(args.limits)
    return render(args, rows, *read(args.runs, args.corners.split(",")))


def main(argv):
    parser = record.parser(__doc__)
    parser.add_argument("--runs", required=True, help="folder with the leaves and cell run folders")
    parser.add_argument("--corners", required=True, help="corners run, with commas between them")
    parser.add_argument("--limits", default=LIMITS, help="the specification's limits file")
    return record.main("clamp-ramp", parser.parse_args(argv), build)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
