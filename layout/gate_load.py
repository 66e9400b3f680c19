"""GATE route load of the assembled clamp: the GATE capacitance of its extraction less the leaves' own.

With --check it compares the figure with the GATE load that the leaf-level clamp carries, and
fails when they differ by more than 5 % and 1 fF.
"""

import re
import sys

CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+([0-9.]+(?:e[+-]?[0-9]+)?)([fpn]?)\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
TOLERANCE = (0.05, 1e-15)


class LoadError(Exception):
    pass


def gate_capacitance(path):
    """Every capacitor on GATE, by the net at its other end, in farad."""
    found = {}
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if not words or words[0][0] not in "cC":
                continue
            match = CAPACITOR.match(line.strip())
            if not match:
                raise LoadError(f"{path}: unparsed capacitor: {line.strip()}")
            nodes = [match[2], match[3]]
            if "gate" not in [node.lower() for node in nodes]:
                continue
            other = [node for node in nodes if node.lower() != "gate"]
            net = other[0].lower().rpartition("xdetector_")[2] if other else "gate"
            found[net] = found.get(net, 0.0) + float(match[4]) * SCALE[match[5].lower()]
    if not found:
        raise LoadError(f"{path}: no capacitor on GATE")
    return found


def route_load(assembled, leaves):
    load = gate_capacitance(assembled)
    for leaf in leaves:
        for net, value in gate_capacitance(leaf).items():
            load[net] = load.get(net, 0.0) - value
    return load


def carried_load(path):
    """The leaf-level clamp's GATE load, which the model reads from its capacitors to VSS alone."""
    found = gate_capacitance(path)
    if set(found) != {"vss"}:
        raise LoadError(f"{path}: GATE load on {', '.join(sorted(set(found) - {'vss'}))} besides VSS")
    return found["vss"]


def main(argv):
    usage = "usage: gate_load.py [--check LEVEL] ASSEMBLED LEAF [LEAF ...]"
    check = None
    if argv[1:2] == ["--check"] and len(argv) > 2:
        check, argv = argv[2], argv[2:]
    if len(argv) < 3 or any(word.startswith("-") for word in argv[1:]):
        sys.exit(usage)
    try:
        load = route_load(argv[1], argv[2:])
        total = sum(load.values())
        parts = ", ".join(f"{net} {value * 1e15:.2f}" for net, value in sorted(load.items()))
        print(f"GATE route load {total * 1e15:.1f} fF ({parts} fF)")
        if check:
            carried = carried_load(check)
            if abs(carried - total) > max(TOLERANCE[0] * total, TOLERANCE[1]):
                raise LoadError(f"{check} carries {carried * 1e15:.1f} fF on GATE, the assembled extraction gives {total * 1e15:.1f} fF")
            print(f"{check} carries {carried * 1e15:.1f} fF, within 5 % or 1 fF")
    except (LoadError, OSError) as error:
        sys.exit(f"gate_load.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
