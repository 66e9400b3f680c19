"""Copy Magic's netlist, giving each kit diode the schematic's perim and rs_int for its model.

Magic writes a drawn diode with its drawn perimeter and no series resistance, on which ngspice
stalls at the sidewall knee. This is a simulator workaround: areas, nodes and every other line
stay as Magic wrote them.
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


def schematic_settings(text):
    settings = {}
    for statement, _ in statements(text):
        if not is_diode(statement):
            continue
        _, positional, parameters = parse_diode(statement)
        model = positional[2].lower()
        values = {key.lower(): value for key, value in parameters}
        missing = [key for key in SETTINGS if key not in values]
        if missing:
            raise NetlistError(f"the schematic gives no {' or '.join(missing)}: {statement}")
        found = {key: values[key] for key in SETTINGS}
        if settings.setdefault(model, found) != found:
            raise NetlistError(f"schematic instances of {model} disagree: {settings[model]} and {found}")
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
            raise NetlistError(f"{positional[2]} is not in the schematic: {statement}")
        wanted = dict(settings[model])
        for parameter in parameters:
            if parameter[0].lower() in wanted:
                parameter[1] = wanted.pop(parameter[0].lower())
        parameters.extend([key, value] for key, value in wanted.items())
        out.append(" ".join([name, *positional] + [f"{key}={value}" for key, value in parameters]))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: diode_settings.py SCHEMATIC EXTRACTED > NETLIST")
    with open(argv[1]) as schematic, open(argv[2]) as extracted:
        schematic_text, extracted_text = schematic.read(), extracted.read()
    try:
        sys.stdout.write(apply_settings(extracted_text, schematic_settings(schematic_text)))
    except NetlistError as error:
        sys.exit(f"diode_settings.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
