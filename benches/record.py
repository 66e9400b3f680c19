"""Writer of the side records, the documents under doc/ that runs outside CI leave behind."""

import argparse
import csv
import datetime
import math
import os
import re
import sys
import tomllib

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS = ("schematic", "configured", "layout")
NOT_MEASURED = "not measured"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
REASON_LINE = re.compile(rf"^{NOT_MEASURED}: (\w+): (.+)$")
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by (.+)$")
PAPWELL_CELLS = ("papwell_bigfet", "papwell_detector", "papwell_rdiode")


class RecordError(Exception):
    pass


# configuration

def load_config(path, root=".", seen=()):
    """Spec rows, corners with the file that names them, library keys and cell entries, over every include."""
    if path in seen:
        raise RecordError(f"{path}: includes itself")
    try:
        with open(os.path.join(root, path), "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    included = config.get("include", [])
    merged = {"spec": [], "corner": [], "library": {}, "cell": []}
    for other in [included] if isinstance(included, str) else included:
        found = load_config(other, root, (*seen, path))
        for key in ("spec", "corner", "cell"):
            merged[key] += found[key]
        merged["library"] |= found["library"]
    merged["spec"] += config.get("spec", [])
    merged["corner"] += [(path, corner) for corner in config.get("corner", [])]
    merged["cell"] += config.get("cell", [])
    merged["library"] |= config.get("library", {})
    return merged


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

    def margin(self, value):
        return margin(value, self.minimum, self.maximum)

    def limit_text(self):
        return limit_text(self.minimum, self.maximum, self.unit)


# limits

def margin(value, minimum, maximum):
    """Distance inside the nearest limit (negative outside) and that limit."""
    bounds = [(sign, bar) for sign, bar in ((1, minimum), (-1, maximum)) if bar is not None]
    return min(((sign * (value - bar), bar) for sign, bar in bounds), default=(math.inf, None))


def limit_text(minimum, maximum, unit):
    words = [f"{word} {quantity(bar, unit)}" for word, bar in (("at least", minimum), ("at most", maximum))
             if bar is not None]
    return " and ".join(words)


def margin_cells(value, minimum, maximum, unit):
    """The margin with its unit and in percent of the limit, both empty where there is no limit."""
    distance, limit = margin(value, minimum, maximum)
    if limit is None:
        return "", ""
    percent = f"{100 * distance / abs(limit):+.1f}" if limit else ""
    return quantity(distance, unit, "+"), percent


# run folders

def read_values(path, rows, corner):
    """Every value of spec/values.csv by row name, as (value, where, netlist)."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise RecordError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {len(line)}")
        name, where, text, unit, netlist = line
        if name not in rows:
            raise RecordError(f"{path}:{number}: no [[spec]] row {name!r}")
        if where.split(" ")[0].rstrip(",") != corner:
            raise RecordError(f"{path}:{number}: value is from {where!r}, not from {corner}")
        if unit != rows[name].unit:
            raise RecordError(f"{path}:{number}: unit {unit!r}, but row {name} is in {rows[name].unit!r}")
        if netlist not in NETLISTS:
            raise RecordError(f"{path}:{number}: unknown netlist {netlist!r}")
        values.setdefault(name, []).append((finite(text, f"{path}:{number}: value"), where, netlist))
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
        raise RecordError(f"table line does not end with '|': {line.strip()}")
    return cells


def read_status(path, rows):
    """Status of each row in spec/table.md, which names a row by its label."""
    try:
        with open(path) as stream:
            lines = [line for line in stream if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise RecordError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    names = {}
    for row in rows.values():
        names.setdefault(row.label, []).append(row.name)
    status = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise RecordError(f"{path}: expected {len(TABLE_HEADER)} columns in: {line.strip()}")
        found = names.get(cells[0], [])
        if len(found) != 1:
            raise RecordError(f"{path}: row {cells[0]!r} matches {len(found)} [[spec]] rows")
        if cells[-1].startswith(NOT_MEASURED):
            raise RecordError(f"{path}: row {found[0]} was not measured")
        if cells[-1].split(" ")[0] not in ("met", "missed", "measured"):
            raise RecordError(f"{path}: row {found[0]} has an unknown status {cells[-1]!r}")
        status[found[0]] = cells[-1]
    return status


def read_spec(folder, corner, rows, expected):
    """Worst value of each row that a signoff sim run folder judged, as (row, value, netlist, status)."""
    values = read_values(os.path.join(folder, "spec", "values.csv"), rows, corner)
    status = read_status(os.path.join(folder, "spec", "table.md"), rows)
    for name in expected:
        if name not in values:
            raise RecordError(f"{corner}: no value for row {name}")
        if name not in status:
            raise RecordError(f"{corner}: no status for row {name}")
    if extra := sorted(set(values) ^ set(status)):
        raise RecordError(f"{corner}: rows {', '.join(extra)} are in only one of values.csv and table.md")
    results = []
    for name in sorted(values, key=list(rows).index):
        row = rows[name]
        value, _, netlist = min(values[name], key=lambda found: row.margin(found[0])[0])
        results.append((row, value, netlist, status[name]))
    return results


def read_post(path, names):
    """Figures that a bench's post printed in post.log: a number, or the reason it gave for printing none."""
    try:
        with open(path) as stream:
            lines = [line.rstrip("\n") for line in stream if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    found = {}
    for number, line in enumerate(lines, start=1):
        if match := FIGURE_LINE.match(line):
            name, text = match.groups()
            value = finite(text, f"{path}:{number}: {name}")
        elif match := REASON_LINE.match(line):
            name, value = match.groups()
        else:
            raise RecordError(f"{path}:{number}: not a figure or a reason: {line.strip()!r}")
        if name in found:
            raise RecordError(f"{path}:{number}: {name} is given twice")
        found[name] = value
    for name in names:
        if name not in found:
            raise RecordError(f"{path}: no figure or reason for {name}")
    return found


def extracted_cells(path):
    """Cells of a run's cells.spice that came from a layout, as sorted (cell, extractor) pairs."""
    try:
        with open(path) as stream:
            return sorted(match.groups() for line in stream if (match := EXTRACTED_LINE.match(line.strip())))
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error


def describe_extracted(extracted):
    """What the cells of Papwell were simulated from, given the pairs of extracted_cells."""
    if not extracted:
        return "every cell of Papwell is simulated from its schematic"
    parts = [f"{name} (extracted by {source})" for name, source in extracted]
    if {name for name, _ in extracted} >= set(PAPWELL_CELLS):
        return f"every cell of Papwell is simulated from its layout: {listed(parts)}"
    verb = "is simulated from its layout" if len(parts) == 1 else "are simulated from their layouts"
    return f"Papwell's {listed(parts)} {verb} and its other cells from their schematics"


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where} {text!r} is not finite")
    return value


# text

def number(value, sign="", digits=4):
    """Significant digits, with large values written out in full rather than with an exponent."""
    text = f"{value:{sign}.{digits}g}"
    return f"{value:{sign}.0f}" if "e+" in text else text


def quantity(value, unit, sign=""):
    return f"{number(value, sign)} {unit}".strip()


def listed(words):
    return " and ".join([", ".join(words[:-1]), words[-1]] if len(words) > 1 else words)


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return out


class Document:
    """Blocks of markdown under the generated-by line and the title, one blank line apart."""

    def __init__(self, target, script, title):
        self.lines = [f"Generated by `make {target}` with {script}. Edit the script, not this file.", "", f"# {title}"]

    def add(self, *lines):
        self.lines += ["", *lines]

    def paragraph(self, *sentences):
        self.add(" ".join(sentences))

    def heading(self, title):
        self.add(f"## {title}")

    def table(self, header, lines):
        self.add(*table(header, lines))

    def run(self, date, command, simulated, note=None):
        """The Run section: when the runs were made, by what command, and what each netlist came from."""
        self.heading("Run")
        if note:
            self.paragraph(note)
        self.table(["item", "value"], [["date", date], ["command", f"`{command}`"], *simulated])

    def text(self):
        return "\n".join(self.lines) + "\n"


# command line

def parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--command", required=True, help="command that made the runs, for the document")
    parser.add_argument("--output", required=True)
    parser.add_argument("--date", default=datetime.date.today().isoformat(), help="date of the runs")
    return parser


def write(path, text):
    # through a second file, so a failed write leaves no half document under the old name
    with open(f"{path}.part", "w") as stream:
        stream.write(text)
    os.replace(f"{path}.part", path)


def main(name, args, build):
    """Writes the document that build makes of args, or nothing, with each line of the error on stderr."""
    try:
        text = build(args)
    except RecordError as error:
        for line in str(error).splitlines():
            print(f"{name}: {line}", file=sys.stderr)
        return 1
    write(args.output, text)
    return 0
