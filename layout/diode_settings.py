"""Copy Magic's netlist, giving each kit diode the perim and rs_int that the schematics give its model.

Magic writes a drawn diode with its drawn perimeter and no series resistance, on which ngspice
stalls at the sidewall knee. This is a simulator workaround: areas, nodes and every other line
stay as Magic wrote them. With --sidewalls it writes the drawn perimeters instead, as a cell of
their own for a small-signal bench to hang beside the one it simulates.
"""

import re
import sys

DIODE = re.compile(r"sky130_fd_pr__diode_\w+", re.IGNORECASE)
SETTINGS = ("perim", "rs_int")


class NetlistError(Exception):
    pass


def statements(text):
    """Group continuation lines with the line they continue."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return [(" ".join([group[0]] + [line[1:] for line in group[1:]]), group) for group in groups]


def is_diode(statement):
    return not statement.startswith("*") and DIODE.search(statement) is not None


def parse_diode(statement):
    tokens = statement.split()
    positional = []
    parameters = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"cannot read parameter {token!r}: {statement}")
            parameters.append([key, value])
        elif parameters:
            raise NetlistError(f"word after the parameters: {statement}")
        else:
            positional.append(token)
    if tokens[0][0] not in "xX" or len(positional) != 3 or not DIODE.fullmatch(positional[2]):
        raise NetlistError(f"not an instance with two nodes and a kit diode model: {statement}")
    if "area" not in [key.lower() for key, _ in parameters]:
        raise NetlistError(f"no area: {statement}")
    return tokens[0], positional, parameters


def schematic_settings(schematics):
    """Settings of each kit diode model over every schematic, given as (name, text) pairs."""
    settings, sources = {}, {}
    for source, text in schematics:
        for statement, _ in statements(text):
            if not is_diode(statement):
                continue
            _, positional, parameters = parse_diode(statement)
            model = positional[2].lower()
            values = {key.lower(): value for key, value in parameters}
            missing = [key for key in SETTINGS if key not in values]
            if missing:
                raise NetlistError(f"{source} gives no {' or '.join(missing)}: {statement}")
            found = {key: values[key] for key in SETTINGS}
            sources.setdefault(model, source)
            if settings.setdefault(model, found) != found:
                raise NetlistError(f"schematic instances of {model} disagree: {settings[model]} in {sources[model]} "
                                   f"and {found} in {source}")
    return settings


def apply_settings(text, settings):
    out = []
    for statement, lines in statements(text):
        if not is_diode(statement):
            out.extend(lines)
            continue
        name, positional, parameters = parse_diode(statement)
        model = positional[2].lower()
        if model not in settings:
            raise NetlistError(f"{positional[2]} is in no schematic: {statement}")
        wanted = dict(settings[model])
        for parameter in parameters:
            if parameter[0].lower() in wanted:
                parameter[1] = wanted.pop(parameter[0].lower())
        parameters.extend([key, value] for key, value in wanted.items())
        out.append(" ".join([name, *positional] + [f"{key}={value}" for key, value in parameters]))
    return "\n".join(out) + "\n"


# a thousandth of a square micrometre keeps the kit's area law defined and adds under 1 aF; rs_int
# is zero because at 1 MHz a series resistance of rs_int / area would hide the sidewall
SIDEWALL_AREA = "0.001"


def sidewalls(text):
    """The drawn diodes of the cell with their perimeter alone, as the cell NAME_sidewalls."""
    name, ports, out = None, [], []
    for statement, _ in statements(text):
        words = statement.split()
        if words and words[0].lower() == ".subckt":
            if name is not None:
                raise NetlistError(f"a second subcircuit: {statement}")
            if len(words) < 3:
                raise NetlistError(f"subcircuit without ports: {statement}")
            name, ports = words[1], words[2:]
        elif is_diode(statement):
            if name is None:
                raise NetlistError(f"diode outside a subcircuit: {statement}")
            instance, positional, parameters = parse_diode(statement)
            values = {key.lower(): value for key, value in parameters}
            strays = [node for node in positional[:2] if node not in ports]
            if strays:
                raise NetlistError(f"{' and '.join(strays)} is no port, so the sidewall has no node: {statement}")
            try:
                perimeter = float(values.get("perim", "nan"))
            except ValueError as error:
                raise NetlistError(f"unreadable perim: {statement}") from error
            if not perimeter > 0:
                raise NetlistError(f"no drawn perimeter: {statement}")
            out.append(f"{instance} {' '.join(positional)} area={SIDEWALL_AREA} perim={values['perim']} rs_int=0")
    if name is None:
        raise NetlistError("no subcircuit")
    if not out:
        raise NetlistError(f"{name} holds no kit diode")
    header = [f"* drawn sidewalls of {name}, written by layout/diode_settings.py from Magic's netlist",
              f".subckt {name}_sidewalls {' '.join(ports)}"]
    return "\n".join(header + out + [f".ends {name}_sidewalls"]) + "\n"


def main(argv):
    usage = ("usage: diode_settings.py SCHEMATIC [SCHEMATIC ...] EXTRACTED > NETLIST\n"
             "       diode_settings.py --sidewalls EXTRACTED > NETLIST")
    sidewall_run = len(argv) == 3 and argv[1] == "--sidewalls"
    if not sidewall_run and (len(argv) < 3 or any(word.startswith("-") for word in argv[1:])):
        sys.exit(usage)
    try:
        texts = []
        for path in argv[2:] if sidewall_run else argv[1:]:
            with open(path) as stream:
                texts.append((path, stream.read()))
        if sidewall_run:
            sys.stdout.write(sidewalls(texts[0][1]))
        else:
            sys.stdout.write(apply_settings(texts[-1][1], schematic_settings(texts[:-1])))
    except (NetlistError, OSError) as error:
        sys.exit(f"diode_settings.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
