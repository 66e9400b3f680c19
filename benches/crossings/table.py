"""Table of the corner crossings, from the spec tables that signoff sim leaves in each run folder."""

import argparse
import csv
import datetime
import math
import os
import sys
import tomllib

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS = ("schematic", "configured", "layout")
NETLIST_KEYS = ("layout", "extracted", "parasitics", "netlist")


class TableError(Exception):
    pass


# configuration

def load_config(root, path, seen=()):
    """Spec rows, corners with the file that names them, library keys and cell entries, over every include."""
    if path in seen:
        raise TableError(f"{path}: includes itself")
    try:
        with open(os.path.join(root, path), "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error
    included = config.get("include", [])
    merged = {"spec": [], "corner": [], "library": {}, "cell": []}
    for other in [included] if isinstance(included, str) else included:
        found = load_config(root, other, (*seen, path))
        for key in ("spec", "corner", "cell"):
            merged[key] += found[key]
        merged["library"] |= found["library"]
    merged["spec"] += config.get("spec", [])
    merged["corner"] += [(path, corner) for corner in config.get("corner", [])]
    merged["cell"] += config.get("cell", [])
    merged["library"] |= config.get("library", {})
    return merged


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


def own_corners(corners, path):
    return [corner for source, corner in corners if source == path]


class Row:
    def __init__(self, entry):
        self.name = entry["name"]
        self.figure = entry.get("figure", "")
        self.unit = entry.get("unit", "")
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.label = entry.get("about") or self.name
        self.corners = entry.get("corners", [])
        self.samples = entry.get("samples", 0)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def bounds(self):
        return [(sign, bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None]

    def margin(self, value):
        """Distance inside the nearest limit (negative outside) and that limit."""
        return min(((sign * (value - bar), bar) for sign, bar in self.bounds()), default=(math.inf, None))

    def limit_text(self):
        words = [f"{word} {bar:g}" for word, bar in (("at least", self.minimum), ("at most", self.maximum)) if bar is not None]
        return " and ".join(words) + f" {self.unit}" * bool(self.unit and words)


# run folders

def read_values(path, crossing, rows):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise TableError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {len(line)}")
        name, where, text, unit, netlist = line
        if name not in rows:
            raise TableError(f"{path}:{number}: no [[spec]] row {name!r}")
        if where.split(" ")[0].rstrip(",") != crossing:
            raise TableError(f"{path}:{number}: value is from {where!r}, not from {crossing}")
        if unit != rows[name].unit:
            raise TableError(f"{path}:{number}: unit {unit!r}, but row {name} is in {rows[name].unit!r}")
        if netlist not in NETLISTS:
            raise TableError(f"{path}:{number}: unknown netlist {netlist!r}")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {text!r} is not finite")
        values.setdefault(name, []).append((value, where, netlist))
    return values


def split_cells(line):
    cells, cell, escaped = [], "", False
    for character in line.strip()[1:]:
        if escaped:
            cell += character
            escaped = False
        elif character == "\\":
            escaped = True
        elif character == "|":
            cells.append(cell.strip())
            cell = ""
        else:
            cell += character
    if cell.strip():
        raise TableError(f"table line does not end with '|': {line.strip()}")
    return cells


def read_status(path, rows):
    try:
        with open(path) as stream:
            lines = [line for line in stream if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise TableError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    names = {}
    for row in rows.values():
        names.setdefault(row.label, []).append(row.name)
    status = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise TableError(f"{path}: expected {len(TABLE_HEADER)} columns in: {line.strip()}")
        found = names.get(cells[0], [])
        if len(found) != 1:
            raise TableError(f"{path}: row {cells[0]!r} matches {len(found)} [[spec]] rows")
        if cells[-1].startswith("not measured"):
            raise TableError(f"{path}: row {found[0]} was not measured")
        if cells[-1].split(" ")[0] not in ("met", "missed", "measured"):
            raise TableError(f"{path}: row {found[0]} has an unknown status {cells[-1]!r}")
        status[found[0]] = cells[-1]
    return status


def read_crossing(folder, crossing, rows, expected):
    values = read_values(os.path.join(folder, "spec", "values.csv"), crossing, rows)
    status = read_status(os.path.join(folder, "spec", "table.md"), rows)
    for name in expected:
        if name not in values:
            raise TableError(f"{crossing}: no value for row {name}")
        if name not in status:
            raise TableError(f"{crossing}: no status for row {name}")
    if extra := sorted(set(values) ^ set(status)):
        raise TableError(f"{crossing}: rows {', '.join(extra)} are in only one of values.csv and table.md")
    results = []
    for name in sorted(values, key=list(rows).index):
        row = rows[name]
        value, _, netlist = min(values[name], key=lambda found: row.margin(found[0])[0])
        results.append((row, value, netlist, status[name]))
    return results


# document

def listed(words):
    return " and ".join([", ".join(words[:-1]), words[-1]] if len(words) > 1 else words)


def number(value, sign=""):
    text = f"{value:{sign}.4g}"
    return f"{value:{sign}.0f}" if "e+" in text else text


def margin_cells(row, value):
    margin, limit = row.margin(value)
    if limit is None:
        return "", ""
    percent = f"{100 * margin / abs(limit):+.1f}" if limit else ""
    return f"{number(margin, '+')} {row.unit}".strip(), percent


def corner_cells(corner):
    passives = corner.get("res", "nominal")
    if corner.get("cap", passives) != passives:
        passives += f", cap {corner['cap']}"
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives]


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return out


def render(crossings, results, rows, benches, sources, command, date):
    netlists = sorted({netlist for found in results.values() for _, _, netlist, _ in found})
    named = [row.name for row in rows.values() if row.corners and row.bench in benches and not row.samples]
    sampled = [row.name for row in rows.values() if row.samples and row.bench in benches]
    lines = [
        "Generated by `make crossings` with benches/crossings/table.py. Edit the script, not this file.",
        "",
        "# Corner crossings",
        "",
        "The locked corners pair slow transistors with low timer resistance and fast ones with high resistance, "
        "which makes each timer row hardest at one of them. The crossings below are the other combinations of "
        "process, supply, temperature and passives that the specification's ranges allow. At each crossing the "
        f"{listed(benches)} {'benches run' if len(benches) > 1 else 'bench runs'} once under `signoff sim`, "
        "and every row on them is judged there.",
        "",
    ]
    unpowered = [kind for kind, names in (("HBM", {"hbm_pos", "hbm_neg"}), ("pad zap", {"pad_ps", "pad_nd", "pad_pd", "pad_ns"}))
                 if names & set(benches)]
    if unpowered:
        kinds = " and ".join(unpowered)
        lines += [f"The {kinds} benches have no supply, so crossings that differ in supply alone give the same "
                  f"{kinds} peaks.", ""]
    if named:
        lines += [f"Rows that the specification names at fewer corners ({listed(named)}) are judged at every crossing "
                  "as well, because `--corner` replaces a row's own corners.", ""]
    if sampled:
        lines += [f"Mismatch rows ({listed(sampled)}) are left out (`--samples 0`).", ""]
    lines += [
        "## Run",
        "",
        "The netlist column of values.csv reads schematic when any cell on a row's bench was simulated from its "
        "schematic, and configured or layout when every cell came from its layout or from the netlist that the "
        "configuration gives it.",
        "",
        *table(["item", "value"], [
            ["date", date],
            ["command", f"`{command}`"],
            ["netlist column", " and ".join(netlists)],
            ["cells from the schematic", ", ".join(sources[0]) or "none"],
            ["cells from a layout or own netlist", ", ".join(sources[1]) or "none"],
        ]),
        "",
        "## Crossings",
        "",
        *table(["crossing", "process", "supply (V)", "temperature (C)", "resistors and capacitors"],
               [corner_cells(corner) for corner in crossings]),
        "",
        "## Results",
        "",
        "The margin is the distance inside the limit, negative outside it, and in percent of the limit. "
        "The status is signoff's own.",
        "",
    ]
    body = []
    for corner in crossings:
        for row, value, _, status in results[corner["name"]]:
            body.append([corner["name"], row.name, f"{number(value)} {row.unit}".strip(), row.limit_text(),
                         *margin_cells(row, value), status])
    lines += table(["crossing", "row", "figure", "limit", "margin", "margin (%)", "status"], body)

    closest = []
    for row in rows.values():
        found = [(row.margin(value)[0], value, corner["name"]) for corner in crossings
                 for other, value, _, _ in results[corner["name"]] if other is row]
        if found:
            _, value, where = min(found)
            closest.append([row.name, row.limit_text(), f"{number(value)} {row.unit}".strip(), where,
                            *margin_cells(row, value)])
    lines += ["", "## Smallest margin of each row", "", *table(["row", "limit", "figure", "crossing", "margin", "margin (%)"], closest)]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="configuration whose own corners are the crossings")
    parser.add_argument("--runs", required=True, help="folder with one signoff sim run folder for each crossing")
    parser.add_argument("--benches", required=True, help="benches run, with commas between them")
    parser.add_argument("--command", required=True, help="command that made the runs, for the document")
    parser.add_argument("--output", required=True)
    parser.add_argument("--root", default=".", help="project root that the configuration's paths start from")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    args = parser.parse_args(argv)

    try:
        config = load_config(args.root, args.config)
        rows = {entry["name"]: Row(entry) for entry in config["spec"]}
        crossings = own_corners(config["corner"], args.config)
        if not crossings:
            raise TableError(f"{args.config}: no [[corner]] of its own")
        benches = args.benches.split(",")
        expected = [row.name for row in rows.values() if row.bench in benches and not row.samples]
        if not expected:
            raise TableError(f"no [[spec]] row is on the benches {args.benches}")
        results = {corner["name"]: read_crossing(os.path.join(args.runs, corner["name"]), corner["name"], rows, expected)
                   for corner in crossings}
    except TableError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    text = render(crossings, results, rows, benches, cell_sources(config), args.command, args.date)
    with open(args.output, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
