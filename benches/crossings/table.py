"""Table of the corner crossings, from the spec tables that signoff sim leaves in each run folder."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import record  # noqa: E402
from record import RecordError, listed, quantity  # noqa: E402

NETLIST_KEYS = ("layout", "extracted", "parasitics", "netlist")


def cell_sources(config):
    """Cells simulated from their schematic and cells with a layout or a netlist of their own."""
    names = [*config["library"].get("cells", []), *(entry["name"] for entry in config["cell"])]
    schematic, other = [], []
    for name in dict.fromkeys(names):
        entry = dict(config["library"])
        for own in config["cell"]:
            if own.get("name") == name:
                entry |= own
        (other if any(entry.get(key) for key in NETLIST_KEYS) else schematic).append(name)
    return schematic, other


def load(args):
    config = record.load_config(args.config, args.root)
    rows = {entry["name"]: record.Row(entry) for entry in config["spec"]}
    crossings = [corner for source, corner in config["corner"] if source == args.config]
    if not crossings:
        raise RecordError(f"{args.config}: no [[corner]] of its own")
    benches = args.benches.split(",")
    expected = [row.name for row in rows.values() if row.bench in benches and not row.samples]
    if not expected:
        raise RecordError(f"no [[spec]] row is on the benches {args.benches}")
    return config, rows, crossings, benches, expected


def read(runs, crossings, rows, expected):
    return {corner["name"]: record.read_spec(os.path.join(runs, corner["name"]), corner["name"], rows, expected)
            for corner in crossings}


def corner_cells(corner):
    passives = corner.get("res", "nominal")
    if corner.get("cap", passives) != passives:
        passives += f", cap {corner['cap']}"
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives]


def margin_cells(row, value):
    return record.margin_cells(value, row.minimum, row.maximum, row.unit)


def render(crossings, results, rows, benches, sources, command, date):
    netlists = sorted({netlist for found in results.values() for _, _, netlist, _ in found})
    named = [row.name for row in rows.values() if row.corners and row.bench in benches and not row.samples]
    sampled = [row.name for row in rows.values() if row.samples and row.bench in benches]
    document = record.Document("crossings", "benches/crossings/table.py", "Corner crossings")
    document.paragraph(
        "The locked corners pair slow transistors with low timer resistance and fast ones with high resistance, "
        "which makes each timer row hardest at one of them. The crossings below are the other combinations of "
        "process, supply, temperature and passives that the specification's ranges allow. At each crossing the "
        f"{listed(benches)} {'benches run' if len(benches) > 1 else 'bench runs'} once under `signoff sim`, "
        "and every row on them is judged there.")
    unpowered = [kind for kind, names in (("HBM", {"hbm_pos", "hbm_neg"}), ("pad zap", {"pad_ps", "pad_nd", "pad_pd", "pad_ns"}))
                 if names & set(benches)]
    if unpowered:
        kinds = " and ".join(unpowered)
        document.paragraph(f"The {kinds} benches have no supply, so crossings that differ in supply alone give the same "
                           f"{kinds} peaks.")
    if named:
        document.paragraph(f"Rows that the specification names at fewer corners ({listed(named)}) are judged at every "
                           "crossing as well, because `--corner` replaces a row's own corners.")
    if sampled:
        document.paragraph(f"Mismatch rows ({listed(sampled)}) are left out (`--samples 0`).")

    document.run(date, command, [
        ["netlist column", " and ".join(netlists)],
        ["cells from the schematic", ", ".join(sources[0]) or "none"],
        ["cells from a layout or own netlist", ", ".join(sources[1]) or "none"],
    ], note="The netlist column of values.csv reads schematic when any cell on a row's bench was simulated from its "
            "schematic, and configured or layout when every cell came from its layout or from the netlist that the "
            "configuration gives it.")

    document.heading("Crossings")
    document.table(["crossing", "process", "supply (V)", "temperature (C)", "resistors and capacitors"],
                   [corner_cells(corner) for corner in crossings])

    document.heading("Results")
    document.paragraph("The margin is the distance inside the limit, negative outside it, and in percent of the limit. "
                       "The status is signoff's own.")
    body = []
    for corner in crossings:
        for row, value, _, status in results[corner["name"]]:
            body.append([corner["name"], row.name, quantity(value, row.unit), row.limit_text(),
                         *margin_cells(row, value), status])
    document.table(["crossing", "row", "figure", "limit", "margin", "margin (%)", "status"], body)

    closest = []
    for row in rows.values():
        found = [(row.margin(value)[0], value, corner["name"]) for corner in crossings
                 for other, value, _, _ in results[corner["name"]] if other is row]
        if found:
            _, value, where = min(found)
            closest.append([row.name, row.limit_text(), quantity(value, row.unit), where, *margin_cells(row, value)])
    document.heading("Smallest margin of each row")
    document.table(["row", "limit", "figure", "crossing", "margin", "margin (%)"], closest)
    return document.text()


def build(args):
    config, rows, crossings, benches, expected = load(args)
    results = read(args.runs, crossings, rows, expected)
    return render(crossings, results, rows, benches, cell_sources(config), args.command, args.date)


def main(argv):
    parser = record.parser(__doc__)
    parser.add_argument("--config", required=True, help="configuration whose own corners are the crossings")
    parser.add_argument("--runs", required=True, help="folder with one signoff sim run folder for each crossing")
    parser.add_argument("--benches", required=True, help="benches run, with commas between them")
    parser.add_argument("--root", default=".", help="project root that the configuration's paths start from")
    return record.main("crossings", parser.parse_args(argv), build)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
